`timescale 1ns / 1ps

module search_monitor (
    input  logic        cal_clk,
    input  logic        rst_n,
    input  logic [53:0] sel,
    input  logic [54:0] cal_a,
    input  logic [54:0] cal_b,
    input  logic        clk_en,
    input  logic        int_en,
    input  logic        int_rst,
    input  logic        int_swap,
    input  logic        int_chop,
    input  logic        cmp_clk,
    output logic        cmp_out
);

    // source currents in uA, index 54 is the reference
    real current [0:54];

    int failures = 0;
    int comparisons = 0;
    int seen_x [0:255];
    int seen_y [0:255];

    int cycle = -1;
    int x = -1, y = -1;
    int rst_cycles, phase1_cycles, phase2_cycles, strobe_cycles, chop_rises;
    logic chop_last;

    // Icarus miscounts $countones of an indexed part-select, so bits are counted here.
    function automatic int ones(input logic [54:0] bits);
        ones = 0;
        for (int i = 0; i < 55; i++)
            if (bits[i] === 1'b1) ones++;
    endfunction

    function automatic int onehot_index(input logic [54:0] bits);
        onehot_index = -1;
        if (ones(bits) == 1 && ^bits !== 1'bx)
            for (int i = 0; i < 55; i++)
                if (bits[i]) onehot_index = i;
    endfunction

    function automatic logic [54:0] onehot(input int index);
        onehot = 55'b0;
        onehot[index] = 1'b1;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%m: %t cycle %0d: %s", $realtime, cycle, what);
    endtask

    // comparator answer, unknown outside the decision window
    initial cmp_out = 1'bx;
    always @(posedge cmp_clk) begin
        #4;
        if (x >= 0 && y >= 0)
            cmp_out = current[x] > current[y];
    end
    always @(negedge cmp_clk) begin
        #1;
        cmp_out = 1'bx;
    end

    // cycle by cycle check; conversion stays stopped for 32 cycles after the last comparison
    localparam int SETTLE_CYCLES = 32;
    int idle_cycles = 1000;

    always @(negedge cal_clk) begin
        if (!rst_n) begin
            cycle = -1;
            idle_cycles = 1000;
        end else begin
            if (cycle >= 0 && cycle < 135)
                cycle++;
            else if (int_rst)
                cycle = 0;
            else begin
                idle_cycles = cycle == 135 ? 1 : idle_cycles < 1000 ? idle_cycles + 1 : idle_cycles;
                cycle = -1;
            end

            if (cycle == 0) begin
                x = onehot_index(cal_a);
                y = onehot_index(cal_b);
                if (x < 0 || y < 0) begin
                    fail("calibration lines are not one-hot at the reset");
                end else begin
                    if (comparisons < 256) begin
                        seen_x[comparisons] = x;
                        seen_y[comparisons] = y;
                    end
                    if (x == 54 || x == y || (y != 54 && x / 6 != y / 6))
                        fail($sformatf("X %0d and Y %0d do not form a valid pair", x, y));
                end
                comparisons++;
                rst_cycles = 0;
                phase1_cycles = 0;
                phase2_cycles = 0;
                strobe_cycles = 0;
                chop_rises = 0;
                chop_last = 1'b0;
            end

            if (cycle < 0) begin
                if ({clk_en, int_en, int_rst, int_swap, int_chop, cmp_clk}
                        !== {idle_cycles > SETTLE_CYCLES, 5'b0}
                    || cal_a !== 55'b0 || cal_b !== 55'b0)
                    fail($sformatf("idle outputs wrong %0d cycles after the last comparison", idle_cycles));
            end else if (x >= 0 && y >= 0) begin
                logic [54:0] line_a, line_b;
                logic        chop;

                line_a = cycle < 68 ? onehot(x) : cycle < 132 ? onehot(y) : 55'b0;
                line_b = cycle < 68 ? onehot(y) : cycle < 132 ? onehot(x) : 55'b0;
                chop = cycle >= 4 && cycle < 132 && ((cycle - 4) % 64) / 4 % 2 == 1;

                if (clk_en !== 1'b0) fail("clk_en high while searching");
                if (int_en !== (cycle < 132)) fail("int_en wrong");
                if (int_rst !== (cycle < 4)) fail("int_rst wrong");
                if (int_swap !== (cycle >= 68)) fail("int_swap wrong");
                if (int_chop !== chop) fail("int_chop wrong");
                if (cmp_clk !== (cycle >= 132)) fail("cmp_clk wrong");
                if (cal_a !== line_a) fail("cal_a wrong");
                if (cal_b !== line_b) fail("cal_b wrong");
                if (sel[x / 6 * 6 +: 6] !== 6'b0) fail("a candidate under test is selected");

                // phase lengths, counted from the outputs alone
                if (int_rst) rst_cycles++;
                if (int_en && !int_rst && !int_swap) phase1_cycles++;
                if (int_en && int_swap) phase2_cycles++;
                if (cmp_clk) strobe_cycles++;
                if (int_chop && !chop_last) chop_rises++;
                chop_last = int_chop;
                if (cycle == 135
                    && {rst_cycles, phase1_cycles, phase2_cycles, strobe_cycles, chop_rises}
                       !== {32'd4, 32'd64, 32'd64, 32'd4, 32'd16})
                    fail($sformatf("phase lengths %0d %0d %0d %0d, chopper rises %0d",
                                   rst_cycles, phase1_cycles, phase2_cycles, strobe_cycles,
                                   chop_rises));
            end

            for (int i = 0; i < 54; i++)
                if (sel[i] !== 1'b0 && (cal_a[i] !== 1'b0 || cal_b[i] !== 1'b0))
                    fail($sformatf("candidate %0d is selected while on a calibration line", i));

            for (int p = 0; p < 9; p++) begin
                logic [5:0] group;

                group = sel[p * 6 +: 6];
                if (!(cycle >= 0 && p == x / 6)
                    && (^group === 1'bx || group == 6'b0 || (group & (group - 6'd1)) != 6'b0))
                    fail($sformatf("position %0d has no single selection", p));
            end
        end
    end

endmodule


module search_smoke_tb;

    localparam logic [8:0] SMALL_POSITIONS  = 9'b000010000;
    localparam logic [5:0] SMALL_CANDIDATES = 6'b000011;
    localparam logic [53:0] SEL_RESET = {9{6'b000001}};
    localparam int SMALL_WAIT = 5;

    logic cal_clk = 1'b0;
    logic rst_n;
    logic start_small = 1'b0, start_full = 1'b0;

    always #16 cal_clk = !cal_clk;

    logic [53:0] sel_small, sel_full;
    logic [54:0] cal_a_small, cal_b_small, cal_a_full, cal_b_full;
    logic [6:0]  control_small, control_full;
    logic        cmp_out_small, cmp_out_full;

    // control = {clk_en, int_en, int_rst, int_swap, int_chop, cmp_clk, cal_done}
    woosa_search #(
        .POSITIONS(SMALL_POSITIONS),
        .CANDIDATES(SMALL_CANDIDATES),
        .WAIT_CYCLES(SMALL_WAIT)
    ) pair_search (
        .cal_clk(cal_clk), .rst_n(rst_n), .cal_start(start_small), .cmp_out(cmp_out_small),
        .sel(sel_small), .cal_a(cal_a_small), .cal_b(cal_b_small),
        .clk_en(control_small[6]), .int_en(control_small[5]), .int_rst(control_small[4]),
        .int_swap(control_small[3]), .int_chop(control_small[2]), .cmp_clk(control_small[1]),
        .cal_done(control_small[0])
    );

    woosa_search full_search (
        .cal_clk(cal_clk), .rst_n(rst_n), .cal_start(start_full), .cmp_out(cmp_out_full),
        .sel(sel_full), .cal_a(cal_a_full), .cal_b(cal_b_full),
        .clk_en(control_full[6]), .int_en(control_full[5]), .int_rst(control_full[4]),
        .int_swap(control_full[3]), .int_chop(control_full[2]), .cmp_clk(control_full[1]),
        .cal_done(control_full[0])
    );

    search_monitor small_monitor (
        .cal_clk(cal_clk), .rst_n(rst_n), .sel(sel_small), .cal_a(cal_a_small),
        .cal_b(cal_b_small), .clk_en(control_small[6]), .int_en(control_small[5]),
        .int_rst(control_small[4]), .int_swap(control_small[3]), .int_chop(control_small[2]),
        .cmp_clk(control_small[1]), .cmp_out(cmp_out_small)
    );

    search_monitor full_monitor (
        .cal_clk(cal_clk), .rst_n(rst_n), .sel(sel_full), .cal_a(cal_a_full),
        .cal_b(cal_b_full), .clk_en(control_full[6]), .int_en(control_full[5]),
        .int_rst(control_full[4]), .int_swap(control_full[3]), .int_chop(control_full[2]),
        .cmp_clk(control_full[1]), .cmp_out(cmp_out_full)
    );

    int failures = 0;

    // behavioural search: expected pairs and selection
    int expected_x [0:255];
    int expected_y [0:255];
    int expected_count;
    logic [53:0] expected_sel;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%t: %s", $realtime, what);
    endtask

    task automatic add_pair(input int x, input int y);
        expected_x[expected_count] = x;
        expected_y[expected_count] = y;
        expected_count++;
    endtask

    task automatic expect_search(input logic [8:0] positions, input logic [5:0] candidates,
                                 input logic which);
        real current [0:54];
        int  members [0:5];
        int  count, best;
        logic any_above;

        for (int i = 0; i < 55; i++)
            current[i] = which ? full_monitor.current[i] : small_monitor.current[i];

        for (int p = 0; p < 9; p++) begin
            if (!positions[p] || candidates == 6'b0) continue;

            count = 0;
            any_above = 1'b0;
            for (int c = 0; c < 6; c++)
                if (candidates[c]) begin
                    add_pair(p * 6 + c, 54);
                    if (current[p * 6 + c] > current[54]) any_above = 1'b1;
                end
            for (int c = 0; c < 6; c++)
                if (candidates[c] && (!any_above || current[p * 6 + c] > current[54])) begin
                    members[count] = c;
                    count++;
                end

            best = members[0];
            for (int m = 1; m < count; m++) begin
                add_pair(p * 6 + members[m], p * 6 + best);
                if (any_above ? !(current[p * 6 + members[m]] > current[p * 6 + best])
                              : current[p * 6 + members[m]] > current[p * 6 + best])
                    best = members[m];
            end
            expected_sel[p * 6 +: 6] = 6'b000001 << best;
        end
    endtask

    task automatic check_idle(input logic [53:0] sel, input logic [54:0] cal_a, cal_b,
                              input logic [6:0] control, input logic done, input string name);
        if (^{sel, cal_a, cal_b, control} === 1'bx)
            fail({name, ": unknown output"});
        if (cal_a !== 55'b0 || cal_b !== 55'b0)
            fail({name, ": calibration switch on while idle"});
        if (control !== {1'b1, 5'b0, done})
            fail($sformatf("%s: control outputs %b", name, control));
    endtask

    task automatic run_small(input real c0, input real c1, input logic pulse, input int winner);
        int start_count, observed, waited;

        small_monitor.current[24] = c0;
        small_monitor.current[25] = c1;
        expected_count = 0;
        expected_sel = SEL_RESET;
        expect_search(SMALL_POSITIONS, SMALL_CANDIDATES, 1'b0);
        if (expected_sel[24 +: 6] !== 6'b000001 << winner)
            fail($sformatf("behavioural search picks %b, not candidate %0d",
                           expected_sel[24 +: 6], winner));

        start_count = small_monitor.comparisons;
        @(negedge cal_clk) start_small = 1'b1;

        // idle through the bias wait, then the first reset exactly SMALL_WAIT + 3 cycles after the start
        waited = 0;
        while (!control_small[4] && waited < SMALL_WAIT + 10) begin
            @(negedge cal_clk);
            if (pulse) start_small = 1'b0;
            waited++;
            // cal_done of the last search clears once the start edge is seen
            if (!control_small[4])
                check_idle(sel_small, cal_a_small, cal_b_small, control_small,
                           waited < 3 ? control_small[0] : 1'b0, "small waiting");
        end
        if (waited != SMALL_WAIT + 3)
            fail($sformatf("first comparison %0d cycles after the start, expected %0d", waited,
                           SMALL_WAIT + 3));
        wait_done(1'b0, 4 * 136 + 10);
        start_small = 1'b0;

        observed = small_monitor.comparisons - start_count;
        if (observed != expected_count)
            fail($sformatf("%0d comparisons, expected %0d", observed, expected_count));
        for (int i = 0; i < expected_count && i < observed; i++)
            if (small_monitor.seen_x[start_count + i] != expected_x[i]
                || small_monitor.seen_y[start_count + i] != expected_y[i])
                fail($sformatf("comparison %0d is %0d against %0d, expected %0d against %0d",
                               i, small_monitor.seen_x[start_count + i],
                               small_monitor.seen_y[start_count + i], expected_x[i],
                               expected_y[i]));
        if (sel_small !== expected_sel)
            fail($sformatf("selection %b, expected %b", sel_small, expected_sel));
        check_idle(sel_small, cal_a_small, cal_b_small, control_small, 1'b1, "small");
    endtask

    task automatic wait_done(input logic which, input int cycles);
        for (int i = 0; i < cycles; i++) begin
            @(negedge cal_clk);
            if ((which ? control_full[0] : control_small[0]) && i > 2) return;
        end
        fail("search did not finish");
    endtask

    initial begin
        int seed;

        $timeformat(-9, 0, " ns", 0);

        // unknown until the reset arrives
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1;
        check_idle(sel_small, cal_a_small, cal_b_small, control_small, 1'b0, "small at reset");
        check_idle(sel_full, cal_a_full, cal_b_full, control_full, 1'b0, "full at reset");
        if (sel_small !== SEL_RESET || sel_full !== SEL_RESET)
            fail("candidate 0 is not selected at reset");

        repeat (3) @(negedge cal_clk);
        rst_n = 1'b1;
        repeat (5) @(negedge cal_clk);
        check_idle(sel_small, cal_a_small, cal_b_small, control_small, 1'b0, "small after reset");
        if (sel_small !== SEL_RESET)
            fail("candidate 0 is not selected after reset");

        for (int i = 0; i < 55; i++) begin
            small_monitor.current[i] = 20.0;
            full_monitor.current[i] = 20.0;
        end

        // two candidates at position 4
        run_small(20.010, 20.030, 1'b0, 0);
        run_small(19.970, 19.990, 1'b1, 1);
        run_small(19.990, 20.020, 1'b1, 1);
        run_small(20.040, 20.010, 1'b0, 1);

        // reset in the middle of a comparison
        small_monitor.current[24] = 20.010;
        @(negedge cal_clk) start_small = 1'b1;
        repeat (90) @(negedge cal_clk);
        #3 rst_n = 1'b0;
        #1;
        check_idle(sel_small, cal_a_small, cal_b_small, control_small, 1'b0,
                   "small reset mid-search");
        if (sel_small !== SEL_RESET)
            fail("candidate 0 is not selected after a reset mid-search");
        start_small = 1'b0;
        repeat (2) @(negedge cal_clk);
        rst_n = 1'b1;
        repeat (2) @(negedge cal_clk);

        // all positions and candidates, with fixed pseudo-random currents
        seed = 7;
        for (int i = 0; i < 54; i++)
            full_monitor.current[i] = 20.0 + ($urandom(seed) % 81 - 40) * 0.001;
        for (int c = 0; c < 6; c++) begin
            full_monitor.current[c] = 19.950 + c * 0.007;
            full_monitor.current[6 + c] = 20.045 - c * 0.006;
        end
        full_monitor.current[54] = 20.0;
        expected_count = 0;
        expected_sel = SEL_RESET;
        expect_search(9'h1ff, 6'h3f, 1'b1);
        @(negedge cal_clk) start_full = 1'b1;
        @(negedge cal_clk) start_full = 1'b0;
        wait_done(1'b1, 640 + 99 * 136 + 40);
        if (full_monitor.comparisons != expected_count)
            fail($sformatf("full search made %0d comparisons, expected %0d",
                           full_monitor.comparisons, expected_count));
        for (int i = 0; i < expected_count && i < full_monitor.comparisons; i++)
            if (full_monitor.seen_x[i] != expected_x[i] || full_monitor.seen_y[i] != expected_y[i])
                fail($sformatf("full comparison %0d is %0d against %0d, expected %0d against %0d",
                               i, full_monitor.seen_x[i], full_monitor.seen_y[i],
                               expected_x[i], expected_y[i]));
        if (sel_full !== expected_sel)
            fail($sformatf("full selection %b, expected %b", sel_full, expected_sel));
        check_idle(sel_full, cal_a_full, cal_b_full, control_full, 1'b1, "full");

        failures += small_monitor.failures + full_monitor.failures;
        $display("small comparisons = %0d", small_monitor.comparisons);
        $display("full comparisons = %0d", full_monitor.comparisons);
        $display("smoke failures = %0d", failures);
        $finish;
    end

    initial begin
        #5ms;
        $display("smoke failures = timeout");
        $finish;
    end

endmodule
