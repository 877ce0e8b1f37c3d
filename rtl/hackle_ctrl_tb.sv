// Self-checking testbench of the conversion control.
`timescale 1ns/1ps

module hackle_ctrl_tb;

    localparam time PERIOD = 1000;
    localparam int  HOLD = 12;      // cycles that clk_a stays high after release

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  osr = 2'd2;
    logic        bs = 1'b0;
    logic        clk_a, pd, swap, rst, busy, done;
    logic [11:0] result;

    int failures = 0;
    int unknown_outputs = 0;

    hackle_ctrl dut (
        .clk(clk), .rst_n(rst_n), .start(start), .osr(osr), .bs(bs),
        .clk_a(clk_a), .pd(pd), .swap(swap), .rst(rst),
        .busy(busy), .done(done), .result(result)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // CLOCK GATE
    // clk_a must never be high while clk is low, and never run in power-down.
    always @(posedge clk_a or negedge clk_a)
        if ($time > 0 && rst_n) check(clk === clk_a, "clk_a edge away from a clk edge");

    int gated_edges = 0;
    always @(posedge clk_a) begin
        #1;
        if (pd !== 1'b0) gated_edges++;
    end

    // A glitch shows as two clk_a edges closer than half a period.
    time last_edge = 0;
    always @(clk_a) begin
        if (rst_n && last_edge > 0)
            check($time - last_edge >= PERIOD / 2, "clk_a pulse shorter than half a period");
        last_edge = $time;
    end

    // HOLD AFTER RELEASE
    int clk_a_rises = 0;
    int held_lows = 0;
    always @(posedge clk_a) clk_a_rises++;
    always @(negedge clk) begin
        #1;
        if (clk_a === 1'b1) held_lows++;
    end

    // PATTERNS
    function automatic bit pattern(input int kind, input int cycle);
        case (kind)
            0: pattern = (cycle % 8) < 3;
            1: pattern = 1'b1;
            2: pattern = (cycle % 5) == 0;
            default: pattern = 1'b0;
        endcase
    endfunction

    // CONVERSION
    task automatic convert(input logic [1:0] rate, input int kind);
        int n, shift, expected, ones, cycle, pd_low, rst_cycles, done_cycles;
        int swap_at, done_at, clk_a_edges;
        bit rst_seen;

        n = 4096 >> (2 * rate);
        shift = 2 * rate;
        ones = 0;
        for (int k = 1; k <= n; k++) ones += pattern(kind, k);
        expected = (ones << shift) > 4095 ? 4095 : (ones << shift);

        osr = rate;
        clk_a_rises = 0;
        held_lows = 0;
        @(negedge clk) start = 1'b1;
        @(posedge clk);
        #1;
        check(pd === 1'b0 && busy === 1'b1 && clk_a === 1'b1, "pd, busy and clk_a at start");
        @(negedge clk) start = 1'b0;

        // cycle counts posedges after the one that saw start
        cycle = 0;
        pd_low = 1;
        rst_cycles = 0;
        done_cycles = 0;
        swap_at = -1;
        done_at = -1;
        clk_a_edges = 0;
        rst_seen = 0;
        bs = 1'b0;
        while (done_at < 0 && cycle < 5000) begin
            @(posedge clk);
            cycle++;
            #1;
            if (clk_a === 1'b1) clk_a_edges++;
            if (!pd) pd_low++;
            if (rst) begin
                rst_cycles++;
                check(cycle == 20, "rst outside cycle 0");
            end
            if (swap && swap_at < 0) swap_at = cycle;
            if (done) done_at = cycle;
            // the next cycle's bit arrives 150 ns after the edge, as from the quantizer
            #149;
            bs = (cycle >= 21 && cycle <= 20 + n) ? pattern(kind, cycle - 20) : 1'b0;
        end

        check(rst_cycles == 1, $sformatf("rst high for %0d cycles", rst_cycles));
        check(swap_at == 21 + n / 2, $sformatf("swap at %0d, expected %0d", swap_at, 21 + n / 2));
        check(done_at == 21 + n, $sformatf("done at %0d, expected %0d", done_at, 21 + n));
        check(pd_low == 21 + n, $sformatf("pd low for %0d cycles, expected %0d", pd_low, 21 + n));
        check(clk_a_edges == 20 + n, $sformatf("%0d clk_a pulses, expected %0d", clk_a_edges, 20 + n));
        check(held_lows == HOLD, $sformatf("clk_a held over %0d low phases, expected %0d", held_lows, HOLD));
        check(clk_a_rises == 21 + n - HOLD,
              $sformatf("%0d clk_a rising edges, expected %0d", clk_a_rises, 21 + n - HOLD));
        check(pd === 1'b1 && busy === 1'b0, "pd and busy at done");
        check(result === 12'(expected), $sformatf("result %0d, expected %0d", result, expected));
        $display("osr %0d: count = %0d, result = %0d", rate, ones, result);

        @(posedge clk);
        #1;
        check(done === 1'b0, "done longer than one cycle");
        check(swap === 1'b0, "swap left set");
        repeat (5) @(posedge clk);
    endtask

    initial begin
        // RESET
        #(3 * PERIOD + 100);
        foreach (result[i]) if (result[i] !== 1'b0 && result[i] !== 1'b1) unknown_outputs++;
        if ($isunknown(clk_a)) unknown_outputs++;
        if ($isunknown(pd)) unknown_outputs++;
        if ($isunknown(swap)) unknown_outputs++;
        if ($isunknown(rst)) unknown_outputs++;
        if ($isunknown(busy)) unknown_outputs++;
        if ($isunknown(done)) unknown_outputs++;
        check(pd === 1'b1 && busy === 1'b0 && clk_a === 1'b0, "idle state in reset");
        rst_n = 1'b1;
        repeat (10) @(posedge clk);
        check(gated_edges == 0, "clk_a ran in power-down");

        convert(2'd2, 0);
        convert(2'd1, 0);
        convert(2'd2, 1);
        convert(2'd2, 2);
        check(gated_edges == 0, "clk_a ran in power-down");

        // a reset in the middle of a conversion returns to idle
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (30) @(posedge clk);
        #200 rst_n = 1'b0;
        #1;
        check(pd === 1'b1 && busy === 1'b0 && clk_a === 1'b0 && rst === 1'b0,
              "asynchronous reset mid-conversion");
        #(2 * PERIOD) rst_n = 1'b1;

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("sequence_failures = %0d", failures);
        // With +figures the bench only prints its counts, and the caller judges them.
        if ((failures != 0 || unknown_outputs != 0) && !$test$plusargs("figures"))
            $fatal(1, "%0d sequence failures and %0d unknown outputs", failures, unknown_outputs);
        $finish;
    end

endmodule
