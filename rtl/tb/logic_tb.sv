`timescale 1ns / 1ps

module logic_tb;

    parameter logic [8:0] POSITIONS  = 9'h1ff;
    parameter logic [5:0] CANDIDATES = 6'h3f;
    parameter int unsigned WAIT_CYCLES = 16;
    parameter int SEEDED_RUNS = 6;

    localparam int REFERENCE = 54;
    // cal_start passes two synchroniser flops, then its rising edge is found one cycle later
    localparam int START_CYCLES = 3;
    localparam int SETTLE_CYCLES = 32;
    localparam logic [53:0] SEL_RESET = {9{6'b000001}};

    typedef struct packed {
        logic [53:0] sel;
        logic [54:0] cal_a;
        logic [54:0] cal_b;
        logic        clk_en;
        logic        int_en;
        logic        int_rst;
        logic        int_swap;
        logic        int_chop;
        logic        cmp_clk;
        logic        cal_done;
    } outputs_t;

    // device under test
    logic        cal_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cal_start = 1'b0;
    logic        cmp_out = 1'bx;
    logic [53:0] sel;
    logic [54:0] cal_a, cal_b;
    logic        clk_en, int_en, int_rst, int_swap, int_chop, cmp_clk, cal_done;
    outputs_t    observed;

    always #16 cal_clk = !cal_clk;

    woosa_search #(
        .POSITIONS(POSITIONS),
        .CANDIDATES(CANDIDATES),
        .WAIT_CYCLES(WAIT_CYCLES)
    ) search (
        .cal_clk(cal_clk), .rst_n(rst_n), .cal_start(cal_start), .cmp_out(cmp_out),
        .sel(sel), .cal_a(cal_a), .cal_b(cal_b), .clk_en(clk_en), .int_en(int_en),
        .int_rst(int_rst), .int_swap(int_swap), .int_chop(int_chop), .cmp_clk(cmp_clk),
        .cal_done(cal_done)
    );

    assign observed = {sel, cal_a, cal_b, clk_en, int_en, int_rst, int_swap, int_chop, cmp_clk,
                       cal_done};

    // counts
    int failures = 0;
    int cycles = 0;
    int comparisons = 0;
    int runs = 0;
    string run_name = "power-up";

    task automatic fail(input string what);
        failures++;
        if (failures <= 30)
            $display("%s, %t: %s", run_name, $realtime, what);
    endtask

    function automatic logic is_onehot(input logic [54:0] bits);
        return ^bits !== 1'bx && bits != 55'b0 && (bits & (bits - 55'd1)) == 55'b0;
    endfunction

    function automatic int onehot_index(input logic [54:0] bits);
        onehot_index = -1;
        if (is_onehot(bits))
            for (int i = 0; i < 55; i++)
                if (bits[i]) onehot_index = i;
    endfunction

    // seeded generator (xorshift32)
    int unsigned state = 32'h1;

    function automatic int unsigned draw();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    // comparator answers, high when X sank more than Y
    localparam int FROM_CURRENTS = 0, FROM_BITS = 1;
    int answer_kind = FROM_CURRENTS;
    int current [0:54];
    logic random_bits [0:255];

    function automatic logic answer(input int index, input int x, input int y);
        if (answer_kind == FROM_BITS)
            return random_bits[index % 256];
        return current[x] > current[y];
    endfunction

    // behavioural search, written as the expected outputs of every cycle
    logic [$bits(outputs_t) - 1:0] expected [$];
    logic [53:0] model_sel = SEL_RESET;
    logic        model_done = 1'b0;
    int          model_comparisons;

    function automatic outputs_t idle_outputs();
        idle_outputs = '0;
        idle_outputs.sel = model_sel;
        idle_outputs.clk_en = 1'b1;
        idle_outputs.cal_done = model_done;
    endfunction

    task automatic expect_idle(input int count, input logic converting);
        outputs_t want;

        want = idle_outputs();
        want.clk_en = converting;
        repeat (count) expected.push_back(want);
    endtask

    task automatic expect_comparison(input int x, input int y);
        outputs_t want;

        for (int i = 0; i < 136; i++) begin
            want = '0;
            want.sel = model_sel;
            if (i < 68) begin
                want.cal_a = 55'b1 << x;
                want.cal_b = 55'b1 << y;
            end else if (i < 132) begin
                want.cal_a = 55'b1 << y;
                want.cal_b = 55'b1 << x;
            end
            want.int_rst  = i < 4;
            want.int_en   = i < 132;
            want.int_swap = i >= 68;
            // 4-cycle chopper intervals after the reset, low in the first of each phase
            want.int_chop = i >= 4 && i < 132 && (i - 4) / 4 % 2 == 1;
            want.cmp_clk  = i >= 132;
            expected.push_back(want);
        end
        model_comparisons++;
    endtask

    // skip leaves out the first cycles, which the end of a previous search already covers
    task automatic model_search(input int skip = 0);
        int   index, best, x, y;
        logic [5:0] above, members;
        logic decision;

        model_comparisons = 0;
        index = 0;
        expect_idle(START_CYCLES - 1 - skip, 1'b1);
        model_done = 1'b0;
        expect_idle(WAIT_CYCLES, 1'b1);

        for (int p = 0; p < 9; p++) begin
            if (!POSITIONS[p]) continue;
            model_sel[p * 6 +: 6] = 6'b0;

            // every candidate against the reference
            above = 6'b0;
            for (int c = 0; c < 6; c++)
                if (CANDIDATES[c]) begin
                    expect_comparison(p * 6 + c, REFERENCE);
                    above[c] = answer(index, p * 6 + c, REFERENCE);
                    index++;
                end

            // smallest above the reference, else the largest of all
            members = above != 6'b0 ? above : CANDIDATES;
            best = -1;
            for (int c = 0; c < 6; c++)
                if (members[c]) begin
                    if (best < 0) begin
                        best = c;
                    end else begin
                        x = p * 6 + c;
                        y = p * 6 + best;
                        expect_comparison(x, y);
                        decision = answer(index, x, y);
                        index++;
                        if (above != 6'b0 ? !decision : decision)
                            best = c;
                    end
                end
            model_sel[p * 6 +: 6] = 6'b000001 << best;
        end

        expect_idle(SETTLE_CYCLES, 1'b0);
        model_done = 1'b1;
    endtask

    // comparator, answering between the strobe and the next comparison
    int answer_index = 0;
    int x_seen = -1, y_seen = -1;

    always @(posedge int_rst) begin
        #1;
        x_seen = onehot_index(cal_a);
        y_seen = onehot_index(cal_b);
    end

    always @(posedge cmp_clk) begin
        #4;
        cmp_out = x_seen >= 0 && y_seen >= 0 ? answer(answer_index, x_seen, y_seen) : 1'bx;
        answer_index++;
        comparisons++;
    end

    always @(negedge cmp_clk) begin
        #1;
        cmp_out = 1'bx;
    end

    // every cycle against the model
    logic checking = 1'b0;

    always @(posedge cal_clk) begin
        outputs_t want;
        logic [5:0] group;

        #2;
        if (checking) begin
            want = expected.size() > 0 ? expected.pop_front() : idle_outputs();
            cycles++;

            if (observed.sel !== want.sel)
                fail($sformatf("sel %h, expected %h", observed.sel, want.sel));
            if (observed.cal_a !== want.cal_a)
                fail($sformatf("cal_a %h, expected %h", observed.cal_a, want.cal_a));
            if (observed.cal_b !== want.cal_b)
                fail($sformatf("cal_b %h, expected %h", observed.cal_b, want.cal_b));
            if (observed[6:0] !== want[6:0])
                fail($sformatf("clk_en int_en int_rst int_swap int_chop cmp_clk cal_done %b, expected %b",
                               observed[6:0], want[6:0]));

            // rules that hold whatever the model says
            if (int_en === 1'b1 && (!is_onehot(cal_a) || !is_onehot(cal_b) || cal_a === cal_b))
                fail("not exactly one source on each line while integrating");
            if (int_en !== 1'b1 && (cal_a !== 55'b0 || cal_b !== 55'b0))
                fail("a source is on a line outside integration");
            if ((sel & (cal_a[53:0] | cal_b[53:0])) !== 54'b0)
                fail("a candidate is selected while on a line");
            if ((int_en === 1'b1 || cmp_clk === 1'b1) && clk_en !== 1'b0)
                fail("clk_en high during a comparison");
            for (int p = 0; p < 9; p++) begin
                group = sel[p * 6 +: 6];
                if (^group === 1'bx || (group & (group - 6'd1)) != 6'b0)
                    fail($sformatf("position %0d selects %b", p, group));
            end
        end
    end

    task automatic begin_run(input string name);
        run_name = name;
        runs++;
        answer_index = 0;
    endtask

    // one search from a start pulse of the given length
    task automatic run_search(input string name, input int pulse_cycles);
        begin_run(name);

        @(negedge cal_clk);
        model_search();
        cal_start = 1'b1;
        repeat (pulse_cycles) @(negedge cal_clk);
        cal_start = 1'b0;
        finish_search();
    endtask

    task automatic finish_search();
        while (expected.size() > 0) @(negedge cal_clk);
        repeat (4) @(negedge cal_clk);
        if (sel !== model_sel)
            fail($sformatf("final selection %h, expected %h", sel, model_sel));
        if (cal_done !== 1'b1)
            fail("cal_done low after the search");
        if (answer_index != model_comparisons)
            fail($sformatf("%0d comparisons, expected %0d", answer_index, model_comparisons));
    endtask

    // rst_n falls after the given delay, and the outputs must take the reset state 1 ns later
    task automatic assert_reset(input int delay_ns, input string what);
        #(delay_ns) rst_n = 1'b0;
        #1;
        if (observed !== {SEL_RESET, 110'b0, 7'b1000000})
            fail($sformatf("%s %h", what, observed));
        expected.delete();
        model_sel = SEL_RESET;
        model_done = 1'b0;
    endtask

    task automatic apply_reset();
        assert_reset(5, "outputs after reset");
        repeat (3) @(negedge cal_clk);
        rst_n = 1'b1;
    endtask

    // a start pulse of exactly one cycle that rises 5 ns after a rising edge
    task automatic run_one_cycle_start(input string name);
        begin_run(name);

        @(posedge cal_clk);
        #5;
        model_search();
        cal_start = 1'b1;
        #32 cal_start = 1'b0;
        finish_search();
    endtask

    // Further one-cycle pulses during the wait, a comparison and the settle are ignored, and so is a level
    // first sampled two edges before cal_done rises and held after it, which the logic finds in the last
    // settle cycle. Nothing may start while that level is held.
    task automatic run_second_start(input string name);
        int total, cycle;

        begin_run(name);

        @(negedge cal_clk);
        model_search();
        total = expected.size();
        cal_start = 1'b1;
        @(negedge cal_clk);
        cal_start = 1'b0;

        // after the check of edge k, k = total - expected.size(), and a pulse set now is sampled on edge k + 1
        while (expected.size() > 0) begin
            cycle = total - expected.size() + 1;
            if (cycle == START_CYCLES + 2 || cycle == START_CYCLES + WAIT_CYCLES + 70
                    || expected.size() == SETTLE_CYCLES / 2) begin
                cal_start = 1'b1;
                @(negedge cal_clk);
                cal_start = 1'b0;
            end else if (expected.size() == 2) begin
                cal_start = 1'b1;
                @(negedge cal_clk);
            end else begin
                @(negedge cal_clk);
            end
        end
        repeat (WAIT_CYCLES + 8) @(negedge cal_clk);
        cal_start = 1'b0;
        finish_search();
    endtask

    // A start first sampled on the last edge before cal_done rises is found after the settle and starts a
    // second search at once.
    task automatic run_start_at_the_end(input string name);
        int first;

        begin_run(name);

        @(negedge cal_clk);
        model_search();
        first = model_comparisons;
        cal_start = 1'b1;
        @(negedge cal_clk);
        cal_start = 1'b0;

        while (expected.size() != 1) @(negedge cal_clk);
        model_search(1);
        model_comparisons += first;
        cal_start = 1'b1;
        @(negedge cal_clk);
        cal_start = 1'b0;
        finish_search();
    endtask

    // A reset in phase 1 of the first comparison, 7 ns after a rising edge, must reach every output at
    // once. A start pulse while the reset is held is lost, and so is one sampled only on the second edge
    // after the release, on which the logic still leaves its reset. The logic then stays idle until
    // cal_start rises again.
    task automatic run_reset_in_comparison(input string name);
        begin_run(name);

        @(negedge cal_clk);
        model_search();
        cal_start = 1'b1;
        @(negedge cal_clk);
        cal_start = 1'b0;
        repeat (START_CYCLES + WAIT_CYCLES + 30) @(posedge cal_clk);
        assert_reset(7, "outputs 1 ns into the reset");

        @(negedge cal_clk);
        cal_start = 1'b1;
        @(negedge cal_clk);
        cal_start = 1'b0;
        @(posedge cal_clk);
        #9 rst_n = 1'b1;
        repeat (2) @(negedge cal_clk);
        cal_start = 1'b1;
        @(negedge cal_clk);
        cal_start = 1'b0;
        repeat (2 * WAIT_CYCLES + 20) @(negedge cal_clk);
        if (answer_index != 0)
            fail($sformatf("%0d strobes, expected none from the comparison that the reset ended",
                           answer_index));
        run_search({name, ", new start"}, 1);
    endtask

    // source currents in nA about 20 uA, index 54 the reference
    int pattern [0:5];

    task automatic set_currents(input int reference);
        answer_kind = FROM_CURRENTS;
        for (int p = 0; p < 9; p++)
            for (int c = 0; c < 6; c++)
                current[p * 6 + c] = pattern[(c + p) % 6];
        current[REFERENCE] = reference;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        repeat (3) @(negedge cal_clk);
        rst_n = 1'b1;
        checking = 1'b1;
        repeat (3) @(negedge cal_clk);

        // hand-made cases, rotated by one candidate at each position
        pattern = '{5, 3, 9, 1, 7, 11};
        set_currents(0);
        run_search("all above", 1);
        pattern = '{-5, -3, -9, -1, -7, -11};
        set_currents(0);
        run_search("none above", 1);
        pattern = '{-5, -3, -9, -1, -7, -11};
        set_currents(-1);
        run_search("one at the reference", 3);
        pattern = '{-5, 2, -9, -1, -7, 4};
        set_currents(0);
        run_search("two above", 1);
        pattern = '{-5, 0, 3, 8, -7, -4};
        set_currents(0);
        run_search("equal to the reference", 1);
        pattern = '{6, 2, 9, 2, 7, 3};
        set_currents(0);
        run_search("equal pair above", 1);
        pattern = '{-6, -2, -9, -2, -7, -3};
        set_currents(0);
        run_search("equal pair below", 1);
        pattern = '{4, 4, 4, 4, 4, 4};
        set_currents(4);
        run_search("all equal", 1);
        pattern = '{4, 4, 4, 4, 4, 4};
        set_currents(3);
        run_search("all equal above", 1);
        pattern = '{-8, -8, 5, -8, 5, -8};
        set_currents(0);
        run_search("two equal above", 1);

        // a reset in the middle of a comparison, then a search from the reset state
        pattern = '{6, 2, 9, -2, 7, 3};
        set_currents(0);
        run_name = "reset mid-search";
        answer_index = 0;
        @(negedge cal_clk);
        model_search();
        cal_start = 1'b1;
        repeat (WAIT_CYCLES + 2 + 136 + 70) @(negedge cal_clk);
        apply_reset();
        cal_start = 1'b0;
        repeat (2) @(negedge cal_clk);
        run_search("after reset", 200);

        // start pulse timing
        pattern = '{-5, 2, -9, 8, -7, 4};
        set_currents(0);
        run_one_cycle_start("one-cycle start");
        pattern = '{5, -2, 9, 1, -7, 4};
        set_currents(0);
        run_second_start("second start during a search");
        pattern = '{-5, -3, 9, 1, -7, 4};
        set_currents(0);
        run_start_at_the_end("start on the last settle edge");
        pattern = '{6, -2, 9, 2, -7, 3};
        set_currents(0);
        run_reset_in_comparison("reset in a comparison");

        // seeded currents, ties frequent
        for (int run = 0; run < SEEDED_RUNS; run++) begin
            state = 32'h2545f491 + run;
            answer_kind = FROM_CURRENTS;
            for (int i = 0; i < 55; i++)
                current[i] = int'(draw() % 21) - 10;
            run_search($sformatf("seeded currents %0d", run), 1 + run % 3);
        end

        // seeded answers, not from any set of currents
        for (int run = 0; run < SEEDED_RUNS; run++) begin
            state = 32'h9e3779b9 + run;
            answer_kind = FROM_BITS;
            for (int i = 0; i < 256; i++)
                random_bits[i] = draw() >> 31;
            run_search($sformatf("seeded answers %0d", run), 1);
        end

        repeat (10) @(negedge cal_clk);
        $display("runs = %0d", runs);
        $display("comparisons = %0d", comparisons);
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200ms;
        $display("timeout in %s", run_name);
        $fatal(1);
    end

endmodule
