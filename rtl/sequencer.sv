//----------------------------------------------------------------------
// sequencer.sv  Phase sequencer of the biolinlog column
//----------------------------------------------------------------------
module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic flag,
    output logic rstg,
    output logic selb,
    output logic tselb,
    output logic s_smp,
    output logic s_co,
    output logic s_fi,
    output logic s_out,
    output logic s_park,
    output logic d_smp,
    output logic d_co,
    output logic d_fi,
    output logic d_out,
    output logic d_park,
    output logic i_rst,
    output logic i_ha,
    output logic i_hb,
    output logic i_ts,
    output logic i_tl,
    output logic latch,
    output logic mode,
    output logic i_on
);

    // Frame plan, in clock periods from the start of integration
    localparam int FRAME   = 253;
    localparam int SAMPLE1 = 119;
    localparam int SAMPLE2 = 179;
    localparam int RESET   = 202;
    localparam int RESTORE = 229;
    localparam int SLOPE   = 202;
    localparam int LEVEL   = 254;
    localparam int OUTPUT  = 270;
    localparam int WAKE    = 12;

    logic [8:0] count;
    logic [8:0] next;
    logic       started;
    logic       test;
    logic       test_next;
    logic       primed;
    logic       primed_next;
    logic       odd;
    logic       odd_next;
    logic       check_s_next;
    logic       slope_big;

    // Frame counter
    always_comb next = (count == 9'(FRAME - 1)) ? 9'd0 : count + 9'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count   <= 9'(FRAME - 1);
            started <= 1'b0;
        end else begin
            count   <= next;
            started <= 1'b1;
        end

    // Mode, readout and frame parity taken at each frame start
    // Odd test frames, the first after reset among them, check memory S:
    // the mirror also feeds sample 2, so S stores ITEST and the delta-reset
    // output is ITEST less the copy of S.
    always_comb begin
        test_next    = (next == 9'd0) ? test_en : test;
        primed_next  = (next == 9'd0) ? started : primed;
        odd_next     = (next == 9'd0) ? !odd : odd;
        check_s_next = test_next && odd_next;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            test   <= 1'b0;
            primed <= 1'b0;
            odd    <= 1'b0;
        end else begin
            test   <= test_next;
            primed <= primed_next;
            odd    <= odd_next;
        end

    // A window of this frame
    function automatic logic spans(input logic [8:0] t, input int from, input int to);
        return int'(t) >= from && int'(t) < to;
    endfunction

    // The readout of a frame runs on into the next one. Its windows past
    // FRAME are seen from the next counter, once a frame has gone before.
    function automatic logic late(input logic [8:0] t, input logic live, input int from, input int to);
        return live && int'(t) + FRAME >= from && int'(t) + FRAME < to;
    endfunction

    function automatic logic [8:0] shift(input logic [8:0] t, input int by);
        int moved;
        moved = int'(t) + by;
        if (moved < 0)
            moved = moved + FRAME;
        else if (moved >= FRAME)
            moved = moved - FRAME;
        return 9'(moved);
    endfunction

    // Uses of each memory node and integrator input
    function automatic logic d_out_use(input logic [8:0] t, input logic live);
        return spans(t, SLOPE + 1, SLOPE + 6) || late(t, live, LEVEL + 1, LEVEL + 6)
            || late(t, live, OUTPUT + 1, OUTPUT + 6);
    endfunction

    function automatic logic s_out_use(input logic [8:0] t);
        return spans(t, SLOPE + 7, SLOPE + 12);
    endfunction

    function automatic logic tl_use(input logic [8:0] t, input logic live);
        return late(t, live, LEVEL + 7, LEVEL + 12);
    endfunction

    function automatic logic d_smp_use(input logic [8:0] t);
        return spans(t, SAMPLE1, SAMPLE1 + 22) || spans(t, RESTORE + 1, RESTORE + 23);
    endfunction

    function automatic logic s_smp_use(input logic [8:0] t);
        return spans(t, SAMPLE2, SAMPLE2 + 22) || spans(t, RESTORE + 1, RESTORE + 23);
    endfunction

    // Guards: a park or hold switch stays open one period either side of a use
    logic d_node_near;
    logic s_node_near;
    logic ina_near;
    logic inb_near;
    logic d_out_now;

    always_comb begin
        d_node_near = 1'b0;
        s_node_near = 1'b0;
        ina_near    = 1'b0;
        inb_near    = 1'b0;
        for (int k = -1; k <= 1; k++) begin
            logic [8:0] t;
            t = shift(next, k);
            d_node_near |= d_out_use(t, primed_next) || d_smp_use(t);
            s_node_near |= s_out_use(t) || s_smp_use(t);
            ina_near    |= d_out_use(t, primed_next);
            inb_near    |= s_out_use(t) || tl_use(t, primed_next);
        end
        d_out_now = d_out_use(next, primed_next);
    end

    // Phase registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rstg   <= 1'b0;
            selb   <= 1'b1;
            tselb  <= 1'b1;
            s_smp  <= 1'b0;
            s_co   <= 1'b0;
            s_fi   <= 1'b0;
            s_out  <= 1'b0;
            s_park <= 1'b1;
            d_smp  <= 1'b0;
            d_co   <= 1'b0;
            d_fi   <= 1'b0;
            d_out  <= 1'b0;
            d_park <= 1'b1;
            i_rst  <= 1'b1;
            i_ha   <= 1'b1;
            i_hb   <= 1'b1;
            i_ts   <= 1'b0;
            i_tl   <= 1'b0;
            latch  <= 1'b0;
            i_on   <= 1'b0;
        end else begin
            // Pixel, held in reset through a test frame
            rstg  <= !test_next && spans(next, 0, RESET);
            selb  <= test_next || !(spans(next, SAMPLE1, SAMPLE1 + 23) || spans(next, SAMPLE2, SAMPLE2 + 23)
                                    || spans(next, RESTORE, RESTORE + 24));
            tselb <= !(test_next && spans(next, RESTORE, RESTORE + 24)
                       || check_s_next && spans(next, SAMPLE2, SAMPLE2 + 23));

            // Memory S: sample 2, then back into Z while D restores
            s_smp  <= s_smp_use(next);
            s_co   <= spans(next, SAMPLE2, SAMPLE2 + 10);
            s_fi   <= spans(next, SAMPLE2 + 11, SAMPLE2 + 21);
            s_out  <= s_out_use(next);
            s_park <= !s_node_near;

            // Memory D: sample 1, then the reset less memory S
            d_smp  <= d_smp_use(next);
            d_co   <= spans(next, SAMPLE1, SAMPLE1 + 10) || spans(next, RESTORE + 1, RESTORE + 11);
            d_fi   <= spans(next, SAMPLE1 + 11, SAMPLE1 + 21) || spans(next, RESTORE + 12, RESTORE + 22);
            d_out  <= d_out_now;
            d_park <= !d_node_near;

            // Integrator: held in reset outside its three integrations
            // The reset closes one period after each latch falls, so the
            // comparator has released before its inputs are pulled together.
            i_rst <= !(spans(next, SLOPE, SLOPE + 15) || late(next, primed_next, LEVEL, LEVEL + 15)
                       || late(next, primed_next, OUTPUT, OUTPUT + 11));
            i_ha  <= !ina_near;
            i_hb  <= !inb_near;
            i_ts  <= s_out_use(next);
            i_tl  <= tl_use(next, primed_next);

            // OTA core, awake from WAKE periods before each integration
            // The core stays on for one period of the reset that follows,
            // so the outputs settle under common-mode feedback before it
            // sleeps.
            i_on <= spans(next, SLOPE - WAKE, SLOPE + 16) || spans(next, LEVEL - WAKE, OUTPUT + 12)
                    || late(next, primed_next, LEVEL - WAKE, OUTPUT + 12);

            // Comparator, clocked only at the slope and level decisions
            latch <= spans(next, SLOPE + 13, SLOPE + 14) || late(next, primed_next, LEVEL + 13, LEVEL + 14);
        end

    // Decisions, one period after each latch
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            slope_big <= 1'b0;
            mode      <= 1'b0;
        end else begin
            if (spans(count, SLOPE + 14, SLOPE + 15))
                slope_big <= flag;
            if (late(count, primed, LEVEL + 14, LEVEL + 15))
                mode <= flag && !slope_big;
        end

endmodule
