//----------------------------------------------------------------------
// seq_check.sv  Self-checking testbench of the sequencer
//----------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_check;

    import frame_lines::*;

    localparam int MESSAGES   = 8;
    localparam int MAX_EVENTS = 32;
    localparam int MAX_PAIRS  = 32;
    localparam int WAKE       = 12;           // start-up of the OTA core, in periods

    // Check groups
    localparam int REFERENCE   = 0;
    localparam int RESET_STATE = 1;
    localparam int LENGTHS     = 2;
    localparam int GUARDS      = 3;
    localparam int SAMPLING    = 4;
    localparam int INTEGRATOR  = 5;
    localparam int DECISIONS   = 6;
    localparam int TEST_FRAMES = 7;
    localparam int MODE_CHANGE = 8;
    localparam int COVERAGE    = 9;
    localparam int GROUPS      = 10;

    localparam int NO_LATCH    = 0;
    localparam int SLOPE_LATCH = 1;
    localparam int LEVEL_LATCH = 2;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        test_en;
    logic        flag;
    wire  [32:0] dout;

    seq_cosim dut (.din({flag, test_en, rst_n, clk}), .dout(dout));

    frame_model model ();

    always #50 clk = !clk;

    // ---------------------------------------------------------------- tally
    int failures = 0;
    int segment  = 0;
    int checks [0:GROUPS-1];
    int failed [0:GROUPS-1];
    int shown  [0:GROUPS-1];

    function automatic bit judge(input int group, input bit ok);
        checks[group] = checks[group] + 1;
        if (!ok) begin
            failed[group] = failed[group] + 1;
            failures      = failures + 1;
        end
        return ok;
    endfunction

    // The first few failures of each group are shown.
    task automatic report(input int group, input string text);
        if (shown[group] < MESSAGES)
            $display("fail: %s", text);
        shown[group] = shown[group] + 1;
    endtask

    function automatic string group_name(input int group);
        case (group)
            REFERENCE:   return "reference";
            RESET_STATE: return "reset state";
            LENGTHS:     return "lengths";
            GUARDS:      return "guards";
            SAMPLING:    return "sampling";
            INTEGRATOR:  return "integrator";
            DECISIONS:   return "decisions";
            TEST_FRAMES: return "test frames";
            MODE_CHANGE: return "mode change";
            COVERAGE:    return "coverage";
            default:     return "unknown group";
        endcase
    endfunction

    function automatic string where(input int p);
        return $sformatf("segment %0d frame %0d at %.1f us", segment, p / FRAME + 1, (p % FRAME) / 10.0);
    endfunction

    // ---------------------------------------------------------------- segment state
    int          period  = -1;
    bit          running = 1'b0;
    int          observe = 0;
    int          compared;
    logic [32:0] seen          [0:SPAN-1];
    logic        flag_driven   [0:SPAN-1];
    int          latch_kind    [0:SPAN-1];
    logic        test_at_start [1:MAX_FRAMES + 1];

    int          event_period [0:MAX_EVENTS-1];
    int          event_delay  [0:MAX_EVENTS-1];
    bit          event_value  [0:MAX_EVENTS-1];
    int          events;

    int          level_decisions [0:3];
    int          to_test;
    int          to_pixel;

    // TEST_EN set delay ns after the clock edge that starts a period
    task automatic change(input int frame, input int count, input int delay, input bit value);
        event_period[events] = (frame - 1) * FRAME + count;
        event_delay[events]  = delay;
        event_value[events]  = value;
        events = events + 1;
    endtask

    // ---------------------------------------------------------------- clock edge
    always @(posedge clk)
        if (running) begin
            period = period + 1;
            if (period % FRAME == 0)
                test_at_start[period / FRAME + 1] = test_en;
            for (int e = 0; e < events; e++)
                if (event_period[e] == period) begin
                    #(event_delay[e]);
                    test_en = event_value[e];
                end
        end

    // ---------------------------------------------------------------- comparator
    // FLAG is unknown while the comparator decides and settles 150 ns after
    // the latch, half a period before the edge that takes the decision. It
    // holds until the next latch. A latch where the frame takes no decision
    // gets an unknown answer.
    always @(posedge dout[LATCH]) begin : comparator
        int p;
        #10;
        p    = period;
        flag = 1'bx;
        #140;
        flag = (running && p >= 0) ? model.answer(p) : 1'bx;
        if (running && p >= 0 && p < SPAN)
            flag_driven[p] = flag;
    end

    // ---------------------------------------------------------------- per period
    always @(negedge clk)
        if (rst_n !== 1'b1)
            check_reset_state();
        else if (running && period >= 0 && period < observe) begin
            seen[period] = dout;
            compare(period);
            compared = compared + 1;
        end

    task automatic check_reset_state();
        for (int line = 0; line < LINES; line++)
            if (!judge(RESET_STATE, dout[line] === IDLE[line]))
                report(RESET_STATE, $sformatf("segment %0d in reset: %s is %b, wanted %b", segment,
                                              model.name(line), dout[line], IDLE[line]));
        if (!judge(RESET_STATE, dout[32:21] === '0))
            report(RESET_STATE, $sformatf("segment %0d in reset: unused bits are %b", segment, dout[32:21]));
    endtask

    // A mismatch is shown where it starts and counted in every period.
    logic [LINES-1:0] wrong;

    task automatic compare(input int p);
        logic [LINES-1:0] want;
        want = model.want(p);
        for (int line = 0; line < LINES; line++) begin
            if (!judge(REFERENCE, dout[line] === want[line])) begin
                if (!wrong[line])
                    report(REFERENCE, $sformatf("%s: %s is %b, reference %b", where(p), model.name(line),
                                                dout[line], want[line]));
            end
            wrong[line] = dout[line] !== want[line];
        end
        if (!judge(REFERENCE, dout[32:21] === '0))
            report(REFERENCE, $sformatf("%s: unused bits are %b", where(p), dout[32:21]));
    endtask

    // ---------------------------------------------------------------- observed lines
    // An unknown level counts as a closed switch.
    function automatic bit on(input int p, input int line);
        if (p < 0 || p >= observe)
            return 1'b0;
        if (line == SELB || line == TSELB)
            return seen[p][line] !== 1'b1;
        return seen[p][line] !== 1'b0;
    endfunction

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    function automatic bit window(input int p);
        return on(p, D_OUT) || on(p, S_OUT) || on(p, I_TS) || on(p, I_TL);
    endfunction

    function automatic bit selected(input int p);
        return on(p, SELB) || on(p, TSELB);
    endfunction

    // ---------------------------------------------------------------- window lengths
    task automatic check_lengths();
        check_runs(S_CO,  1'b1, 10, 10);
        check_runs(S_FI,  1'b1, 10, 10);
        check_runs(D_CO,  1'b1, 10, 10);
        check_runs(D_FI,  1'b1, 10, 10);
        check_runs(S_SMP, 1'b1, 22, 22);
        check_runs(D_SMP, 1'b1, 22, 22);
        check_runs(D_OUT, 1'b1, 5, 5);
        check_runs(S_OUT, 1'b1, 5, 5);
        check_runs(I_TS,  1'b1, 5, 5);
        check_runs(I_TL,  1'b1, 5, 5);
        check_runs(LATCH, 1'b1, 1, 1);
        check_runs(SELB,  1'b1, 23, 24);
        check_runs(TSELB, 1'b1, 23, 24);
        check_runs(I_RST, 1'b0, 15, 11);
        check_runs(I_ON,  1'b1, 28, 40);
    endtask

    // Every whole run of a line in the state given has one of two lengths
    task automatic check_runs(input int line, input bit state, input int first, input int second);
        int start;
        start = -1;
        for (int p = 1; p < observe; p++) begin
            if (on(p, line) == state && on(p - 1, line) != state)
                start = p;
            if (on(p, line) != state && on(p - 1, line) == state && start > 0) begin
                if (!judge(LENGTHS, p - start == first || p - start == second))
                    report(LENGTHS, $sformatf("%s: %s runs %0d periods", where(start), model.name(line),
                                              p - start));
                start = -1;
            end
        end
    endtask

    // ---------------------------------------------------------------- nodes shared by two phases
    int pair_a [0:MAX_PAIRS-1];
    int pair_b [0:MAX_PAIRS-1];
    int pairs;

    task automatic pair(input int a, input int b);
        pair_a[pairs] = a;
        pair_b[pairs] = b;
        pairs = pairs + 1;
    endtask

    // One whole period between phases that share a node. IBTS enters INB
    // with the copy of S, and the hold and reset switches both tie an input
    // to VCMI, so those pairs are not listed. The latch and the reset share
    // the integrator outputs, so the reset closes only after the period in
    // which the latch falls.
    task automatic check_guards();
        pairs = 0;
        pair(S_SMP, S_OUT);
        pair(S_SMP, S_PARK);
        pair(S_OUT, S_PARK);
        pair(D_SMP, D_OUT);
        pair(D_SMP, D_PARK);
        pair(D_OUT, D_PARK);
        pair(D_OUT, I_HA);
        pair(D_OUT, I_RST);
        pair(S_OUT, I_HB);
        pair(S_OUT, I_RST);
        pair(S_OUT, I_TL);
        pair(I_TS,  I_HB);
        pair(I_TS,  I_RST);
        pair(I_TS,  I_TL);
        pair(I_TL,  I_HB);
        pair(I_TL,  I_RST);
        pair(LATCH, I_RST);
        pair(SELB,  TSELB);
        pair(S_CO,  S_FI);
        pair(D_CO,  D_FI);

        for (int k = 0; k < pairs; k++)
            for (int p = 0; p < observe; p++)
                if (on(p, pair_a[k]))
                    if (!judge(GUARDS, !(on(p - 1, pair_b[k]) || on(p, pair_b[k]) || on(p + 1, pair_b[k]))))
                        report(GUARDS, $sformatf("%s: %s meets %s within a period", where(p),
                                                 model.name(pair_a[k]), model.name(pair_b[k])));
    endtask

    // ---------------------------------------------------------------- order of a sample
    // The storage switches close only while the node samples and open a
    // period before SMP does, and SMP opens a period before the bus select.
    task automatic check_sampling();
        for (int p = 0; p + 1 < observe; p++) begin
            if (on(p, S_CO) || on(p, S_FI))
                if (!judge(SAMPLING, on(p, S_SMP) && on(p + 1, S_SMP)))
                    report(SAMPLING, $sformatf("%s: S storage switch without sampling after it", where(p)));
            if (on(p, D_CO) || on(p, D_FI))
                if (!judge(SAMPLING, on(p, D_SMP) && on(p + 1, D_SMP)))
                    report(SAMPLING, $sformatf("%s: D storage switch without sampling after it", where(p)));
            if ((on(p, S_SMP) || on(p, D_SMP)) && selected(p))
                if (!judge(SAMPLING, selected(p + 1)))
                    report(SAMPLING, $sformatf("%s: bus select opens with a sample switch", where(p)));
        end
    endtask

    // ---------------------------------------------------------------- integrator
    // Each integration starts with a reset period and a gap, D comes first,
    // Slope adds S with IBTS and Level adds IBTL, and both latch in their
    // last period but one, between two quiet periods.
    task automatic check_integrator();
        int start;
        if (!judge(INTEGRATOR, on(0, I_RST)))
            report(INTEGRATOR, $sformatf("%s: integrator out of reset after the release", where(0)));
        for (int p = 0; p < observe; p++)
            latch_kind[p] = NO_LATCH;

        start = -1;
        for (int p = 1; p < observe; p++) begin
            if (!on(p, I_RST) && on(p - 1, I_RST))
                start = p;
            if (on(p, I_RST) && !on(p - 1, I_RST) && start > 0) begin
                check_integration(start, p - 1);
                start = -1;
            end
        end

        for (int p = 0; p < observe; p++)
            if (on(p, LATCH))
                if (!judge(INTEGRATOR, latch_kind[p] != NO_LATCH))
                    report(INTEGRATOR, $sformatf("%s: latch outside the end of an integration", where(p)));

        // The core sleeps unless an integration opens within the wake time
        // or ended in the period before. Periods past the segment count as
        // possible integrations.
        for (int p = 0; p < observe; p++)
            if (!judge(INTEGRATOR, seen[p][I_ON] === 1'b0 || integration_near(p)))
                report(INTEGRATOR, $sformatf("%s: OTA core on with no integration near", where(p)));
    endtask

    function automatic bit integration_near(input int p);
        for (int q = p - 1; q <= p + WAKE; q++)
            if (q >= observe || (q >= 0 && !on(q, I_RST)))
                return 1'b1;
        return 1'b0;
    endfunction

    // The core is awake from WAKE periods ahead of the release of the
    // reset to one period after the integration.
    task automatic check_wake(input int first, input int last);
        for (int p = first - WAKE; p <= last + 1; p++)
            if (p >= 0 && p < observe)
                if (!judge(INTEGRATOR, seen[p][I_ON] === 1'b1))
                    report(INTEGRATOR, $sformatf("%s: OTA core off %0d periods from the reset release at %s",
                                                 where(p), p - first, where(first)));
    endtask

    task automatic check_integration(input int first, input int last);
        bit has_s;
        bit has_level;
        int windows;
        int latches;

        has_s     = 1'b0;
        has_level = 1'b0;
        windows   = 0;
        latches   = 0;
        for (int p = first; p <= last; p++) begin
            has_s     |= on(p, S_OUT) || on(p, I_TS);
            has_level |= on(p, I_TL);
            if (window(p) && !window(p - 1))
                windows = windows + 1;
            if (on(p, LATCH))
                latches = latches + 1;
        end

        check_wake(first, last);

        if (!judge(INTEGRATOR, !window(first) && on(first + 1, D_OUT)))
            report(INTEGRATOR, $sformatf("%s: integration opens without a gap and D", where(first)));
        if (!judge(INTEGRATOR, !(has_s && has_level)))
            report(INTEGRATOR, $sformatf("%s: S and IBTL in one integration", where(first)));

        if (has_s || has_level) begin
            if (!judge(INTEGRATOR, windows == 2 && latches == 1 && on(last - 1, LATCH)
                                   && !window(last) && !window(last - 1) && !window(last - 2)))
                report(INTEGRATOR, $sformatf("%s: %0d windows and %0d latches, latch before the end %b",
                                             where(first), windows, latches, on(last - 1, LATCH)));
            if (on(last - 1, LATCH))
                latch_kind[last - 1] = has_s ? SLOPE_LATCH : LEVEL_LATCH;
        end else if (!judge(INTEGRATOR, windows == 1 && latches == 0))
            report(INTEGRATOR, $sformatf("%s: output integration with %0d windows and %0d latches",
                                         where(first), windows, latches));
    endtask

    // ---------------------------------------------------------------- decisions and mode
    // Mode is LOG when the level decision says above and the slope decision
    // of the same frame says small. It changes only two periods after the
    // level latch.
    task automatic check_decisions();
        int   gap;
        logic slope_answer;
        logic level_answer;
        logic mode;
        logic mode_before;

        gap         = periods(26.7) - periods(21.5);
        mode        = 1'b0;
        mode_before = 1'b0;
        for (int p = 0; p < observe; p++) begin
            if (p >= 2 && latch_kind[p - 2] == LEVEL_LATCH) begin
                level_answer = flag_driven[p - 2];
                slope_answer = (p - 2 - gap >= 0) ? flag_driven[p - 2 - gap] : 1'bx;
                if (!judge(DECISIONS, p - 2 - gap >= 0 && latch_kind[p - 2 - gap] == SLOPE_LATCH))
                    report(DECISIONS, $sformatf("%s: level decision without a slope decision", where(p - 2)));
                if (!judge(DECISIONS, known(slope_answer) && known(level_answer)))
                    report(DECISIONS, $sformatf("%s: decision on an undefined comparison", where(p - 2)));
                mode = level_answer && !slope_answer;
                if (known(slope_answer) && known(level_answer))
                    level_decisions[{slope_answer, level_answer}] += 1;
            end
            if (!judge(DECISIONS, seen[p][MODE] === mode) && (p == 0 || seen[p - 1][MODE] === mode_before))
                report(DECISIONS, $sformatf("%s: mode is %b, the decisions give %b", where(p), seen[p][MODE],
                                            mode));
            mode_before = mode;
        end
    endtask

    // ---------------------------------------------------------------- test frames
    // The pixel stays in reset with SEL off, and the mirror is on in the reset
    // slot and, in odd frames, through sample 2 as well.
    task automatic check_test_frames();
        int   start;
        bit   mirror;
        logic test;

        for (int f = 1; f * FRAME <= observe; f++) begin
            start = (f - 1) * FRAME;
            test  = test_at_start[f];
            for (int c = 0; c < FRAME; c++) begin
                mirror = (c >= periods(22.9)) || (f % 2 == 1 && c >= periods(17.9) && c < periods(20.2));
                if (test === 1'b1) begin
                    if (!judge(TEST_FRAMES, seen[start + c][RSTG] === 1'b0 && seen[start + c][SELB] === 1'b1))
                        report(TEST_FRAMES, $sformatf("%s: pixel released or selected in a test frame",
                                                      where(start + c)));
                    if (!judge(TEST_FRAMES, seen[start + c][TSELB] === !mirror))
                        report(TEST_FRAMES, $sformatf("%s: mirror select is %b in a test frame",
                                                      where(start + c), seen[start + c][TSELB]));
                end else if (!judge(TEST_FRAMES, test === 1'b0 && seen[start + c][TSELB] === 1'b1))
                    report(TEST_FRAMES, $sformatf("%s: mirror on in a pixel frame, or TEST_EN unknown",
                                                  where(start + c)));
            end
        end
    endtask

    // ---------------------------------------------------------------- change of mode
    // TEST_EN at the edge that starts a frame sets the whole frame. A pixel
    // frame releases the pixel in its first period and ends with SEL on, a
    // test frame holds the pixel and ends with the mirror on.
    task automatic check_mode_change();
        int   start;
        int   last;
        logic test;

        for (int f = 1; (f - 1) * FRAME < observe; f++) begin
            start = (f - 1) * FRAME;
            last  = start + FRAME - 1;
            test  = test_at_start[f];
            if (!judge(MODE_CHANGE, test === model.planned_test(f)))
                report(MODE_CHANGE, $sformatf("%s: TEST_EN was %b, not as the bench planned", where(start),
                                              test));
            if (!judge(MODE_CHANGE, seen[start][RSTG] === !test))
                report(MODE_CHANGE, $sformatf("%s: rstg %b with TEST_EN %b at the frame start", where(start),
                                              seen[start][RSTG], test));
            if (last < observe)
                if (!judge(MODE_CHANGE, seen[last][SELB] === test && seen[last][TSELB] === !test))
                    report(MODE_CHANGE, $sformatf("%s: selb %b and tselb %b with TEST_EN %b at the frame start",
                                                  where(last), seen[last][SELB], seen[last][TSELB], test));
            if (f > 1 && test === 1'b1 && test_at_start[f - 1] === 1'b0)
                to_test = to_test + 1;
            if (f > 1 && test === 1'b0 && test_at_start[f - 1] === 1'b1)
                to_pixel = to_pixel + 1;
        end
    endtask

    // ---------------------------------------------------------------- one segment from reset
    task automatic run_segment(input logic test_in_reset, input logic test_at_release,
                               input int stop_frame, input int stop_count, input bit reset_at_end);
        model.close_segment();
        segment  = segment + 1;
        compared = 0;
        wrong    = '0;
        observe  = (stop_frame - 1) * FRAME + stop_count;

        test_en = test_in_reset;
        repeat (3) @(negedge clk);
        test_en = test_at_release;
        period  = -1;
        running = 1'b1;
        #20 rst_n = 1'b1;

        while (period < observe - 1)
            @(negedge clk);
        @(posedge clk);
        #20;
        if (reset_at_end) begin
            rst_n = 1'b0;
            flag  = 1'bx;
        end
        running = 1'b0;
        @(negedge clk);

        if (!judge(COVERAGE, compared == observe))
            report(COVERAGE, $sformatf("segment %0d: %0d of %0d periods compared", segment, compared,
                                       observe));
        check_lengths();
        check_guards();
        check_sampling();
        check_integrator();
        check_decisions();
        check_test_frames();
        check_mode_change();
    endtask

    // ---------------------------------------------------------------- scenario
    initial begin
        for (int g = 0; g < GROUPS; g++) begin
            checks[g] = 0;
            failed[g] = 0;
            shown[g]  = 0;
        end
        for (int k = 0; k < 4; k++)
            level_decisions[k] = 0;
        to_test  = 0;
        to_pixel = 0;

        rst_n   = 1'bx;
        test_en = 1'bx;
        flag    = 1'bx;
        #5 rst_n = 1'b0;

        // From a check frame through both changes of mode, into a reset
        // during sample 1. Arguments: test, slope big, level above.
        model.clear();
        events = 0;
        model.add_frame(1, 1, 0);
        model.add_frame(1, 0, 1);
        model.add_frame(0, 0, 1);
        change(2, 100, 30, 0);
        model.add_frame(0, 1, 1);
        model.add_frame(0, 0, 0);
        change(4, 50, 30, 1);
        change(4, 60, 30, 0);
        model.add_frame(0, 1, 0);
        model.add_frame(1, 0, 1);
        change(6, 252, 90, 1);
        model.add_frame(1, 1, 1);
        change(7, 150, 30, 0);
        change(7, 151, 30, 1);
        model.add_frame(1, 0, 0);
        model.add_frame(0, 0, 1);
        change(9, 0, 10, 0);
        model.add_frame(0, 1, 1);
        model.add_frame(1, 0, 1);
        change(11, 0, 10, 1);
        model.add_frame(0, 1, 0);
        change(12, 252, 90, 0);
        model.add_frame(0, 0, 1);
        run_segment(1'bx, 1'b1, 14, 125, 1'b1);

        // From a pixel frame, with the mirror frames on both parities
        model.clear();
        events = 0;
        model.add_frame(0, 0, 1);
        model.add_frame(1, 1, 0);
        change(1, 200, 30, 1);
        model.add_frame(1, 0, 1);
        model.add_frame(0, 1, 1);
        change(3, 10, 30, 0);
        model.add_frame(1, 0, 0);
        change(4, 240, 30, 1);
        model.add_frame(0, 0, 1);
        change(5, 252, 90, 0);
        model.add_frame(0, 1, 0);
        run_segment(1'bx, 1'b0, 7, 40, 1'b0);

        // Both decisions both ways, and both changes of mode
        for (int k = 0; k < 4; k++)
            if (!judge(COVERAGE, level_decisions[k] > 0))
                report(COVERAGE, $sformatf("no level decision with slope big %b and level above %b", k[1],
                                           k[0]));
        if (!judge(COVERAGE, to_test > 0 && to_pixel > 0))
            report(COVERAGE, $sformatf("%0d changes to test mode and %0d to pixel mode", to_test, to_pixel));

        for (int g = 0; g < GROUPS; g++) begin
            if (!judge(COVERAGE, checks[g] > 0))
                report(COVERAGE, $sformatf("no check ran in group %s", group_name(g)));
            $display("%-12s %7d checks, %0d failed", group_name(g), checks[g], failed[g]);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
