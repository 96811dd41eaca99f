// Self-checking testbench of the trim register against a reference model.
`timescale 1ns / 10ps

module bif_trim_tb;

    localparam logic [3:0] TYPICAL_CODE = 4'd7;
    localparam real PERIOD = 10.0;
    localparam int RANDOM_CYCLES = 4000;
    localparam int GLITCH_CYCLES = 1000;
    localparam int REPORTED_MISMATCHES = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       we;
    logic [3:0] wdata;
    logic [3:0] trim;

    logic [3:0] expected;          // reference model state
    int         checks = 0;
    int         failures = 0;
    int         seed = 1867;
    bit         traffic_started = 1'b0;
    bit         traffic_done = 1'b0;

    bif_trim dut (
        .clk   (clk),
        .rst_n (rst_n),
        .we    (we),
        .wdata (wdata),
        .trim  (trim)
    );

    // CLOCK
    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE MODEL
    // The model takes a write only with reset released and we high at the rising edge, and it is read
    // by checks that never fall on a clock edge or on a reset transition.
    always @(rst_n)
        if (rst_n !== 1'b1)
            expected = TYPICAL_CODE;

    always @(posedge clk)
        if (rst_n === 1'b1 && we === 1'b1)
            expected = wdata;

    // CHECKS
    task automatic check(input string step);
        checks++;
        if ($isunknown(trim) || trim !== expected) begin
            failures++;
            if (failures <= REPORTED_MISMATCHES)
                $display("mismatch at %0.1f ns (%s): trim %b, expected %b", $realtime, step, trim, expected);
        end
    endtask

    always @(posedge clk) begin
        #1;
        check("after the edge");
    end

    always @(negedge clk)
        check("mid-cycle");

    // STIMULUS HELPERS
    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // Waits for the next rising edge, then the given time into the cycle
    task automatic at_offset(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic write(input logic [3:0] code);
        at_offset(2.0);
        we = 1'b1;
        wdata = code;
        at_offset(2.0);
        we = 1'b0;
        wdata = ~code;
    endtask

    // RESETS DURING TRAFFIC
    // Asserted and released at times that keep clear of the clock edges and the checks
    initial begin
        wait (traffic_started);
        while (!traffic_done) begin
            repeat (20 + pick(150)) @(posedge clk);
            if (traffic_done)
                break;
            #(2.5);
            rst_n = 1'b0;
            if (pick(4) == 0) begin
                #(1.0);
            end else begin
                repeat (1 + pick(3)) @(posedge clk);
                #(pick(2) ? 3.5 : 8.5);
            end
            rst_n = 1'b1;
        end
    end

    // MAIN SEQUENCE
    initial begin
        rst_n = 1'b0;
        we = 1'b0;
        wdata = 4'd0;
        repeat (3) @(posedge clk);
        #(3.0);
        check("during reset");
        rst_n = 1'b1;

        // DIRECTED WRITES
        for (int code = 0; code < 16; code++) begin
            write(code[3:0]);
            at_offset(2.0);
        end

        // Back-to-back writes with we held high
        at_offset(2.0);
        we = 1'b1;
        for (int code = 15; code >= 0; code--) begin
            wdata = code[3:0];
            at_offset(2.0);
        end
        we = 1'b0;

        // Reset in the middle of a held write, then a write straight after release
        write(4'd12);
        at_offset(3.0);
        rst_n = 1'b0;
        we = 1'b1;
        wdata = 4'd3;
        at_offset(3.0);
        rst_n = 1'b1;
        at_offset(2.0);
        we = 1'b0;

        // RANDOM TRAFFIC
        traffic_started = 1'b1;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            at_offset(pick(2) ? 2.0 : 7.0);
            we = pick(3) != 0;
            wdata = pick(16);
        end
        traffic_done = 1'b1;
        at_offset(2.0);
        we = 1'b0;
        wait (rst_n === 1'b1);

        // WRITE-ENABLE GLITCHES
        // Pulses inside one cycle, from 0.1 ns after an edge up to 0.1 ns before the next
        for (int cycle = 0; cycle < GLITCH_CYCLES; cycle++) begin
            int rise;
            int width;
            rise = 1 + pick(97);
            width = 1 + pick(99 - rise);
            at_offset(0.1 * rise);
            we = 1'b1;
            wdata = pick(16);
            #(0.1 * width);
            we = 1'b0;
        end

        // we and wdata moving 0.1 to 0.3 ns either side of an edge
        for (int cycle = 0; cycle < GLITCH_CYCLES; cycle++) begin
            real lead;
            real lag;
            lead = 0.1 * (1 + pick(3));
            lag = 0.1 * (1 + pick(3));
            at_offset(PERIOD - lead);
            case (pick(4))
                0: begin                            // spans the edge, so it writes
                    we = 1'b1;
                    wdata = pick(16);
                    #(lead + lag);
                    we = 1'b0;
                end
                1: begin                            // falls just before the edge
                    we = 1'b1;
                    wdata = pick(16);
                    #(lead - 0.05);
                    we = 1'b0;
                end
                2: begin                            // rises just after the edge
                    #(lead + lag);
                    we = 1'b1;
                    wdata = pick(16);
                    #(1.0);
                    we = 1'b0;
                end
                default: begin                      // data changes just after the write
                    we = 1'b1;
                    wdata = pick(16);
                    #(lead + lag);
                    we = 1'b0;
                    wdata = ~wdata;
                end
            endcase
        end

        at_offset(2.0);
        at_offset(2.0);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * (RANDOM_CYCLES + 3 * GLITCH_CYCLES + 200));
        $display("error: the sequence did not finish");
        $fatal(1);
    end

endmodule
