//----------------------------------------------------------------------
// frame_model.sv  Reference frame of the sequencer, period by period
//----------------------------------------------------------------------
package frame_lines;

    // Lines, in the bit order of the cosimulation vector
    localparam int RSTG   = 0;
    localparam int SELB   = 1;
    localparam int TSELB  = 2;
    localparam int S_SMP  = 3;
    localparam int S_CO   = 4;
    localparam int S_FI   = 5;
    localparam int S_OUT  = 6;
    localparam int S_PARK = 7;
    localparam int D_SMP  = 8;
    localparam int D_CO   = 9;
    localparam int D_FI   = 10;
    localparam int D_OUT  = 11;
    localparam int D_PARK = 12;
    localparam int I_RST  = 13;
    localparam int I_HA   = 14;
    localparam int I_HB   = 15;
    localparam int I_TS   = 16;
    localparam int I_TL   = 17;
    localparam int LATCH  = 18;
    localparam int MODE   = 19;
    localparam int I_ON   = 20;
    localparam int LINES  = 21;

    localparam int FRAME      = 253;           // 25.3 us in 0.1 us periods
    localparam int MAX_FRAMES = 20;
    localparam int SPAN       = (MAX_FRAMES + 1) * FRAME;

    // Pixel in hard reset, selects open, nodes parked, inputs held, integrator in reset
    localparam logic [LINES-1:0] IDLE = (1 << SELB) | (1 << TSELB) | (1 << S_PARK) | (1 << D_PARK)
                                      | (1 << I_RST) | (1 << I_HA) | (1 << I_HB);

    // Periods of 0.1 us in a time given in us
    function automatic int periods(input real us);
        return $rtoi(us * 10.0 + 0.5);
    endfunction

endpackage


module frame_model;

    import frame_lines::*;

    localparam int NO_DECISION    = 0;
    localparam int SLOPE_DECISION = 1;
    localparam int LEVEL_DECISION = 2;

    logic [LINES-1:0] level [0:SPAN-1];
    int               decision      [0:SPAN-1];
    int               decision_frame[0:SPAN-1];
    bit               plan_test       [1:MAX_FRAMES];
    bit               plan_slope_big  [1:MAX_FRAMES];
    bit               plan_level_above[1:MAX_FRAMES];
    int               frames;

    // ---------------------------------------------------------------- painting
    task automatic clear();
        for (int p = 0; p < SPAN; p++) begin
            level[p]          = IDLE;
            decision[p]       = NO_DECISION;
            decision_frame[p] = 0;
        end
        frames = 0;
    endtask

    function automatic int at(input int frame, input real us);
        return (frame - 1) * FRAME + periods(us);
    endfunction

    task automatic paint(input int line, input bit value, input int frame,
                         input real from_us, input real to_us);
        for (int p = at(frame, from_us); p < at(frame, to_us); p++)
            level[p][line] = value;
    endtask

    task automatic mark(input int kind, input int frame, input real us);
        decision[at(frame, us)]       = kind;
        decision_frame[at(frame, us)] = frame;
    endtask

    // ---------------------------------------------------------------- one frame
    // Times in us from the reset release that starts the integration. Level
    // and Output lie past 25.3 us, inside the next frame, so the first frame
    // after reset meets no readout of a frame before it.
    task automatic add_frame(input bit test, input bit slope_big, input bit level_above);
        int f;
        bit check;

        frames = frames + 1;
        f = frames;
        check = test && (f % 2 == 1);
        plan_test[f]        = test;
        plan_slope_big[f]   = slope_big;
        plan_level_above[f] = level_above;

        // Integration
        // The hard reset waits for SEL to open after sample 2.
        if (!test)
            paint(RSTG, 1, f, 0.0, 20.2);

        // Sample 1
        // SMP opens one period after the fine phase and SEL one after SMP.
        if (!test)
            paint(SELB, 0, f, 11.9, 14.2);
        paint(D_SMP, 1, f, 11.9, 14.1);
        paint(D_CO,  1, f, 11.9, 12.9);
        paint(D_FI,  1, f, 13.0, 14.0);

        // Sample 2
        if (!test)
            paint(SELB, 0, f, 17.9, 20.2);
        if (check)
            paint(TSELB, 0, f, 17.9, 20.2);
        paint(S_SMP, 1, f, 17.9, 20.1);
        paint(S_CO,  1, f, 17.9, 18.9);
        paint(S_FI,  1, f, 19.0, 20.0);

        // OTA core, 1.2 us ahead of each integration and one period past it
        paint(I_ON, 1, f, 19.0, 21.8);
        paint(I_ON, 1, f, 24.2, 28.2);

        // Slope
        // The reset closes one period after the latch falls.
        paint(I_RST, 0, f, 20.2, 21.7);
        paint(D_OUT, 1, f, 20.3, 20.8);
        paint(S_OUT, 1, f, 20.9, 21.4);
        paint(I_TS,  1, f, 20.9, 21.4);
        paint(LATCH, 1, f, 21.5, 21.6);
        mark(SLOPE_DECISION, f, 21.5);

        // Reset slot, D takes the reset less the copy that S returns
        // SEL leads SMP by one period and both open in the same order as
        // after a sample, so the slot starts at 22.9 us to end with the frame.
        if (!test)
            paint(SELB, 0, f, 22.9, 25.3);
        if (test)
            paint(TSELB, 0, f, 22.9, 25.3);
        paint(S_SMP, 1, f, 23.0, 25.2);
        paint(D_SMP, 1, f, 23.0, 25.2);
        paint(D_CO,  1, f, 23.0, 24.0);
        paint(D_FI,  1, f, 24.1, 25.1);

        // Level
        paint(I_RST, 0, f, 25.4, 26.9);
        paint(D_OUT, 1, f, 25.5, 26.0);
        paint(I_TL,  1, f, 26.1, 26.6);
        paint(LATCH, 1, f, 26.7, 26.8);
        mark(LEVEL_DECISION, f, 26.7);

        // Output, held out of reset for the readout
        paint(I_RST, 0, f, 27.0, 28.1);
        paint(D_OUT, 1, f, 27.1, 27.6);
    endtask

    // ---------------------------------------------------------------- guards and mode
    function automatic bit used(input int p, input logic [LINES-1:0] lines);
        if (p < 0 || p >= SPAN)
            return 1'b0;
        return |(level[p] & lines);
    endfunction

    function automatic bit near(input int p, input logic [LINES-1:0] lines);
        return used(p - 1, lines) || used(p, lines) || used(p + 1, lines);
    endfunction

    // A park or hold switch opens one period ahead of a use of its node and
    // closes one period after it. The mode register takes the level decision
    // at the end of the period that follows the latch.
    task automatic close_segment();
        logic [LINES-1:0] s_uses;
        logic [LINES-1:0] d_uses;
        logic [LINES-1:0] a_uses;
        logic [LINES-1:0] b_uses;
        bit               mode;

        s_uses = (1 << S_SMP) | (1 << S_OUT);
        d_uses = (1 << D_SMP) | (1 << D_OUT);
        a_uses = (1 << D_OUT);
        b_uses = (1 << S_OUT) | (1 << I_TS) | (1 << I_TL);

        mode = 1'b0;
        for (int p = 0; p < SPAN; p++) begin
            level[p][S_PARK] = !near(p, s_uses);
            level[p][D_PARK] = !near(p, d_uses);
            level[p][I_HA]   = !near(p, a_uses);
            level[p][I_HB]   = !near(p, b_uses);
            if (p >= 2 && decision[p - 2] == LEVEL_DECISION)
                mode = plan_level_above[decision_frame[p - 2]] && !plan_slope_big[decision_frame[p - 2]];
            level[p][MODE] = mode;
        end
    endtask

    // ---------------------------------------------------------------- queries
    function automatic logic [LINES-1:0] want(input int p);
        return level[p];
    endfunction

    function automatic bit planned_test(input int frame);
        return plan_test[frame];
    endfunction

    // Answer of the comparator to a latch in period p, unknown where the
    // frame plans no decision
    function automatic logic answer(input int p);
        if (decision[p] == SLOPE_DECISION)
            return plan_slope_big[decision_frame[p]];
        if (decision[p] == LEVEL_DECISION)
            return plan_level_above[decision_frame[p]];
        return 1'bx;
    endfunction

    function automatic string name(input int line);
        case (line)
            RSTG:    return "rstg";
            SELB:    return "selb";
            TSELB:   return "tselb";
            S_SMP:   return "s_smp";
            S_CO:    return "s_co";
            S_FI:    return "s_fi";
            S_OUT:   return "s_out";
            S_PARK:  return "s_park";
            D_SMP:   return "d_smp";
            D_CO:    return "d_co";
            D_FI:    return "d_fi";
            D_OUT:   return "d_out";
            D_PARK:  return "d_park";
            I_RST:   return "i_rst";
            I_HA:    return "i_ha";
            I_HB:    return "i_hb";
            I_TS:    return "i_ts";
            I_TL:    return "i_tl";
            LATCH:   return "latch";
            MODE:    return "mode";
            I_ON:    return "i_on";
            default: return "unknown line";
        endcase
    endfunction

endmodule
