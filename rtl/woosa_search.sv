`timescale 1ns / 1ps

module woosa_search #(
    parameter logic [8:0] POSITIONS  = 9'h1ff,
    parameter logic [5:0] CANDIDATES = 6'h3f,
    // The bias may still be starting when cal_start rises at power-up, and the startup row allows it
    // 20 us, so the first comparison waits 640 cycles. Only a run that starts from a settled bias may
    // shorten this.
    parameter int unsigned WAIT_CYCLES = 640
) (
    input  logic        cal_clk,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        cmp_out,
    output logic [53:0] sel,
    output logic [54:0] cal_a,
    output logic [54:0] cal_b,
    output logic        clk_en,
    output logic        int_en,
    output logic        int_rst,
    output logic        int_swap,
    output logic        int_chop,
    output logic        cmp_clk,
    output logic        cal_done
);

    // cycles of one comparison
    localparam logic [7:0] RESET_END  = 8'd4;
    localparam logic [7:0] PHASE2     = 8'd68;
    localparam logic [7:0] STROBE     = 8'd132;
    localparam logic [7:0] LAST_CYCLE = 8'd135;
    // The last selected source's drain collapsed while its position was searched. Its recovery kicks
    // the bias line, so conversion resumes only after these cycles.
    localparam logic [7:0] SETTLE_CYCLES = 8'd32;
    localparam logic [5:0] REFERENCE  = 6'd54;
    localparam logic [53:0] SEL_RESET = {9{6'b000001}};

    function automatic logic [2:0] lowest_candidate(input logic [5:0] mask);
        lowest_candidate = 3'd0;
        for (int i = 5; i >= 0; i--)
            if (mask[i]) lowest_candidate = 3'(i);
    endfunction

    function automatic logic [3:0] lowest_position(input logic [8:0] mask);
        lowest_position = 4'd0;
        for (int i = 8; i >= 0; i--)
            if (mask[i]) lowest_position = 4'(i);
    endfunction

    // synchronisers
    logic reset_meta_n, reset_n;
    logic start_meta, start_synced, start_last;

    // The reset is asserted at once and released on the second cal_clk edge after rst_n rises, so that
    // every state flop leaves its reset in the same cycle.
    always_ff @(posedge cal_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // state
    logic       waiting;
    logic [9:0] wait_count;
    logic       running;
    logic       settling;
    logic       tournament;
    logic       use_above;
    logic [3:0] position;
    logic [2:0] candidate;
    logic [2:0] best;
    logic [5:0] above;
    logic [7:0] count;

    logic        waiting_next;
    logic [9:0]  wait_count_next;
    logic        running_next, settling_next, tournament_next, use_above_next, done_next;
    logic [3:0]  position_next;
    logic [2:0]  candidate_next, best_next;
    logic [5:0]  above_next;
    logic [7:0]  count_next;
    logic [53:0] sel_next;

    logic [5:0] decided, members, later;
    logic [8:0] later_positions;
    logic       position_finished;

    localparam logic [2:0] FIRST_CANDIDATE = lowest_candidate(CANDIDATES);
    localparam logic [3:0] FIRST_POSITION  = lowest_position(POSITIONS);
    localparam logic       ANY_SEARCHED    = POSITIONS != 9'b0 && CANDIDATES != 6'b0;
    localparam logic [9:0] LAST_WAIT       = WAIT_CYCLES == 0 ? 10'd0 : 10'(WAIT_CYCLES - 1);

    // search sequence
    always_comb begin
        waiting_next    = waiting;
        wait_count_next = wait_count;
        running_next    = running;
        settling_next   = settling;
        tournament_next = tournament;
        use_above_next  = use_above;
        position_next   = position;
        candidate_next  = candidate;
        best_next       = best;
        above_next      = above;
        count_next      = count;
        sel_next        = sel;
        done_next       = cal_done;

        decided           = above;
        members           = CANDIDATES;
        later             = 6'b0;
        later_positions   = 9'b0;
        position_finished = 1'b0;

        if (settling) begin
            if (count == SETTLE_CYCLES - 8'd1) begin
                settling_next = 1'b0;
                done_next     = 1'b1;
                count_next    = 8'd0;
            end else begin
                count_next = count + 8'd1;
            end
        end else if (waiting) begin
            if (wait_count == LAST_WAIT) begin
                waiting_next    = 1'b0;
                wait_count_next = 10'd0;
                running_next    = 1'b1;
                tournament_next = 1'b0;
                position_next   = FIRST_POSITION;
                candidate_next  = FIRST_CANDIDATE;
                above_next      = 6'b0;
                count_next      = 8'd0;
                sel_next[FIRST_POSITION * 6 +: 6] = 6'b0;
            end else begin
                wait_count_next = wait_count + 10'd1;
            end
        end else if (!running) begin
            // a start found during the wait, the search or the settle is ignored
            if (start_synced && !start_last) begin
                done_next    = !ANY_SEARCHED;
                waiting_next = ANY_SEARCHED;
            end
        end else if (count != LAST_CYCLE) begin
            count_next = count + 8'd1;
        end else begin
            // cmp_out is sampled on the edge that ends the last strobe cycle, cmp_clk still high
            count_next = 8'd0;

            if (!tournament) begin
                decided    = above | (6'(cmp_out) << candidate);
                above_next = decided;
                later      = CANDIDATES & (6'b111110 << candidate);
                if (later != 6'b0) begin
                    candidate_next = lowest_candidate(later);
                end else begin
                    use_above_next    = decided != 6'b0;
                    members           = use_above_next ? decided : CANDIDATES;
                    best_next         = lowest_candidate(members);
                    later             = members & (6'b111110 << best_next);
                    tournament_next   = later != 6'b0;
                    candidate_next    = lowest_candidate(later);
                    position_finished = later == 6'b0;
                end
            end else begin
                // above the reference keep the smaller, otherwise the larger
                if (cmp_out != use_above)
                    best_next = candidate;
                members = use_above ? above : CANDIDATES;
                later   = members & (6'b111110 << candidate);
                if (later != 6'b0)
                    candidate_next = lowest_candidate(later);
                else
                    position_finished = 1'b1;
            end

            if (position_finished) begin
                sel_next[position * 6 +: 6] = 6'b000001 << best_next;
                later_positions = POSITIONS & (9'b111111110 << position);
                if (later_positions != 9'b0) begin
                    tournament_next = 1'b0;
                    position_next   = lowest_position(later_positions);
                    candidate_next  = FIRST_CANDIDATE;
                    above_next      = 6'b0;
                    sel_next[position_next * 6 +: 6] = 6'b0;
                end else begin
                    running_next  = 1'b0;
                    settling_next = 1'b1;
                end
            end
        end
    end

    // switch pattern of the next cycle
    logic [5:0]  x_next, y_next;
    logic [54:0] cal_a_next, cal_b_next;
    logic        phase1_next, phase2_next;

    always_comb begin
        x_next = 6'(position_next * 6 + candidate_next);
        y_next = tournament_next ? 6'(position_next * 6 + best_next) : REFERENCE;

        phase1_next = running_next && count_next < PHASE2;
        phase2_next = running_next && count_next >= PHASE2 && count_next < STROBE;

        cal_a_next = 55'b0;
        cal_b_next = 55'b0;
        if (phase1_next) begin
            cal_a_next[x_next] = 1'b1;
            cal_b_next[y_next] = 1'b1;
        end
        if (phase2_next) begin
            cal_b_next[x_next] = 1'b1;
            cal_a_next[y_next] = 1'b1;
        end
    end

    // registers
    always_ff @(posedge cal_clk or negedge reset_n) begin
        if (!reset_n) begin
            start_meta    <= 1'b0;
            start_synced  <= 1'b0;
            start_last    <= 1'b0;
            waiting       <= 1'b0;
            wait_count    <= 10'd0;
            running       <= 1'b0;
            settling      <= 1'b0;
            tournament    <= 1'b0;
            use_above     <= 1'b0;
            position      <= 4'd0;
            candidate     <= 3'd0;
            best          <= 3'd0;
            above         <= 6'b0;
            count         <= 8'd0;
            sel           <= SEL_RESET;
            cal_a         <= 55'b0;
            cal_b         <= 55'b0;
            clk_en        <= 1'b1;
            int_en        <= 1'b0;
            int_rst       <= 1'b0;
            int_swap      <= 1'b0;
            int_chop      <= 1'b0;
            cmp_clk       <= 1'b0;
            cal_done      <= 1'b0;
        end else begin
            start_meta    <= cal_start;
            start_synced  <= start_meta;
            start_last    <= start_synced;
            waiting       <= waiting_next;
            wait_count    <= wait_count_next;
            running       <= running_next;
            settling      <= settling_next;
            tournament    <= tournament_next;
            use_above     <= use_above_next;
            position      <= position_next;
            candidate     <= candidate_next;
            best          <= best_next;
            above         <= above_next;
            count         <= count_next;
            sel           <= sel_next;
            cal_a         <= cal_a_next;
            cal_b         <= cal_b_next;
            clk_en        <= !(running_next || settling_next);
            int_en        <= phase1_next || phase2_next;
            int_rst       <= running_next && count_next < RESET_END;
            // held through the decision, so that the capacitors do not meet the other line
            int_swap      <= running_next && count_next >= PHASE2;
            // toggles every 4 cycles from cycle 4, low in the first interval of each phase
            int_chop      <= running_next && count_next >= RESET_END && count_next < STROBE
                             && !count_next[2];
            cmp_clk       <= running_next && count_next >= STROBE;
            cal_done      <= done_next;
        end
    end

endmodule
