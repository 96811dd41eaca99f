// Reset test of the trim register, with its inputs unknown under reset, then its first loads after release.
`timescale 1ns / 10ps

module bif_trim_reset_tb;

    localparam logic [3:0] TYPICAL_CODE = 4'd7;
    localparam logic [3:0] CODE_IN_RESET = 4'd8;   // written while reset is asserted, never taken
    localparam logic [3:0] FIRST_CODE = 4'd10;
    localparam logic [3:0] SECOND_CODE = 4'd5;
    localparam real PERIOD = 10.0;
    localparam int CASES = 3;
    localparam int HELD_CYCLES = 3;

    // CASES
    // 0: clock idle low, 1: clock idle high, 2: clock running from time zero. The idle clocks join
    // clock 2 once the checks with unknown inputs are done.
    logic             clk [CASES];
    logic             clocks_joined = 1'b0;
    logic             rst_n;
    logic             we;
    logic [3:0]       wdata;
    logic [3:0]       trim [CASES];

    int unknown_outputs = 0;
    int reset_failures = 0;
    int reset_checks = 0;
    int load_failures = 0;
    int load_checks = 0;

    for (genvar index = 0; index < CASES; index++) begin : dut
        bif_trim trim_register (
            .clk   (clk[index]),
            .rst_n (rst_n),
            .we    (we),
            .wdata (wdata),
            .trim  (trim[index])
        );
    end

    // CLOCKS
    always #(PERIOD / 2) clk[2] = ~clk[2];

    always @(clk[2])
        if (clocks_joined) begin
            clk[0] = clk[2];
            clk[1] = clk[2];
        end

    // CHECKS
    // Every output bit must be exactly 0 or 1, and the word the expected code. A check under reset
    // counts in reset_checks, one after release in load_checks.
    task automatic check(input logic [3:0] expected, input string step);
        for (int index = 0; index < CASES; index++) begin
            bit wrong;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (trim[index][bit_index] !== 1'b0 && trim[index][bit_index] !== 1'b1) begin
                    unknown_outputs++;
                    $display("unknown output at %0.1f ns (%s), case %0d: trim[%0d] = %b", $realtime, step,
                             index, bit_index, trim[index][bit_index]);
                end
            wrong = trim[index] !== expected;
            if (rst_n === 1'b0) begin
                reset_checks++;
                reset_failures += wrong;
            end else begin
                load_checks++;
                load_failures += wrong;
            end
            if (wrong)
                $display("wrong code at %0.1f ns (%s), case %0d: trim %b, expected %b", $realtime, step, index,
                         trim[index], expected);
        end
    endtask

    // Waits for the next rising edge of clock 2, then the given time into the cycle
    task automatic at_offset(input real offset);
        @(posedge clk[2]);
        #(offset);
    endtask

    // SEQUENCE
    initial begin
        rst_n = 1'b0;
        we = 1'bx;
        wdata = 4'bx;
        clk[0] = 1'b0;
        clk[1] = 1'b1;
        clk[2] = 1'b0;

        // RESET WITH UNKNOWN INPUTS
        #(1.0);
        check(TYPICAL_CODE, "reset, inputs unknown");
        #(PERIOD * 2.2);
        check(TYPICAL_CODE, "reset, inputs unknown");
        #(PERIOD * 10);
        check(TYPICAL_CODE, "reset, inputs unknown");

        // WRITES UNDER RESET
        at_offset(6.0);
        clocks_joined = 1'b1;
        clk[0] = clk[2];
        clk[1] = clk[2];
        we = 1'b1;
        wdata = CODE_IN_RESET;
        repeat (2) begin
            at_offset(2.0);
            check(TYPICAL_CODE, "write under reset");
        end

        // RELEASE AND FIRST LOADS
        // Reset is released mid-cycle with we already high, so the first edge after release writes.
        #(4.0);
        wdata = FIRST_CODE;
        rst_n = 1'b1;
        #(1.0);
        check(TYPICAL_CODE, "released, before the first edge");
        at_offset(2.0);
        check(FIRST_CODE, "first write after release");
        wdata = SECOND_CODE;
        at_offset(2.0);
        check(SECOND_CODE, "second write after release");

        // HOLD WITHOUT A WRITE
        we = 1'b0;
        wdata = ~SECOND_CODE;
        repeat (HELD_CYCLES) begin
            at_offset(2.0);
            check(SECOND_CODE, "held with we low");
        end

        $display("reset_checks = %0d", reset_checks);
        $display("reset_failures = %0d", reset_failures);
        $display("load_checks = %0d", load_checks);
        $display("load_failures = %0d", load_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
