`timescale 1ns / 1ps

module reset_tb;

    parameter logic [8:0] POSITIONS  = 9'h1ff;
    parameter logic [5:0] CANDIDATES = 6'h3f;
    parameter int unsigned WAIT_CYCLES = 640;
    // level of cal_start and cmp_out while the reset is held
    parameter logic INPUTS = 1'b0;

    logic        cal_clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        cal_start = 1'bx;
    logic        cmp_out = 1'bx;
    logic [53:0] sel;
    logic [54:0] cal_a, cal_b;
    logic        clk_en, int_en, int_rst, int_swap, int_chop, cmp_clk, cal_done;
    logic [170:0] outputs;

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

    assign outputs = {sel, cal_a, cal_b, clk_en, int_en, int_rst, int_swap, int_chop, cmp_clk,
                      cal_done};

    function automatic int unknown_bits(input logic [170:0] bits);
        unknown_bits = 0;
        for (int i = 0; i < 171; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown_bits++;
    endfunction

    initial begin
        int at_power_up, during_reset, after_reset;

        // the registers start unknown, and the clock runs before the reset
        #1 at_power_up = unknown_bits(outputs);
        cal_start = INPUTS;
        cmp_out = INPUTS;
        repeat (2) begin
            #16 cal_clk = 1'b1;
            #16 cal_clk = 1'b0;
        end

        rst_n = 1'b0;
        repeat (3) begin
            #16 cal_clk = 1'b1;
            #16 cal_clk = 1'b0;
        end
        during_reset = unknown_bits(outputs);

        // the logic leaves its reset on the second edge after the release, then runs four cycles
        #5 rst_n = 1'b1;
        after_reset = 0;
        repeat (6) begin
            #11 cal_clk = 1'b1;
            #16 cal_clk = 1'b0;
            #5;
            after_reset = unknown_bits(outputs) > after_reset ? unknown_bits(outputs) : after_reset;
        end

        $display("unknown_at_power_up = %0d", at_power_up);
        $display("unknown_during_reset = %0d", during_reset);
        $display("unknown_after_reset = %0d", after_reset);
        $finish;
    end

endmodule
