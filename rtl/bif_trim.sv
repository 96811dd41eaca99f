// Trim register of bitimage-filter, written from the register bus and reset to the typical code.
module bif_trim #(
    parameter logic [3:0] RESET_CODE = 4'd7
) (
    input  logic       clk,
    input  logic       rst_n,  // asynchronous, active low
    input  logic       we,
    input  logic [3:0] wdata,
    output logic [3:0] trim
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= RESET_CODE;
        else if (we)
            trim <= wdata;
    end

endmodule
