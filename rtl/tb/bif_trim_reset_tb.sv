// Reset test of the trim register with its inputs unknown.
`timescale 1ns / 10ps

module bif_trim_reset_tb;

    localparam logic [3:0] TYPICAL_CODE = 4'd7;
    localparam real PERIOD = 10.0;
    localparam int CASES = 3;

    // CASES
    // 0: clock idle low, 1: clock idle high, 2: clock running from time zero
    logic             clk [CASES];
    logic             rst_n;
    logic             we;
    logic [3:0]       wdata;
    logic [3:0]       trim [CASES];

    int unknown_outputs = 0;
    int failures = 0;
    int checks = 0;

    for (genvar index = 0; index < CASES; index++) begin : dut
        bif_trim trim_register (
            .clk   (clk[index]),
            .rst_n (rst_n),
            .we    (we),
            .wdata (wdata),
            .trim  (trim[index])
        );
    end

    // STIMULUS
    // Reset is asserted at time zero and every other input stays unknown.
    initial begin
        rst_n = 1'b0;
        we = 1'bx;
        wdata = 4'bx;
        clk[0] = 1'b0;
        clk[1] = 1'b1;
        clk[2] = 1'b0;
    end

    always #(PERIOD / 2) clk[2] = ~clk[2];

    // CHECKS
    // Every output bit must be exactly 0 or 1, and the word the typical code.
    task automatic check_outputs();
        for (int index = 0; index < CASES; index++) begin
            checks++;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (trim[index][bit_index] !== 1'b0 && trim[index][bit_index] !== 1'b1) begin
                    unknown_outputs++;
                    $display("unknown output at %0.1f ns, case %0d: trim[%0d] = %b", $realtime, index,
                             bit_index, trim[index][bit_index]);
                end
            if (trim[index] !== TYPICAL_CODE) begin
                failures++;
                $display("wrong reset code at %0.1f ns, case %0d: trim %b", $realtime, index, trim[index]);
            end
        end
    endtask

    initial begin
        #(1.0);
        check_outputs();
        #(PERIOD * 2.2);
        check_outputs();
        #(PERIOD * 10);
        check_outputs();
        $display("reset_checks = %0d", checks);
        $display("reset_failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
