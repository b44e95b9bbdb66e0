//----------------------------------------------------------------------
// seq_reset.sv  Unknown outputs of the sequencer after reset
//----------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_reset;

    localparam int FRAME   = 253;
    localparam int WIDTH   = 33;
    localparam int CASES   = 108;
    localparam int SAMPLES = 2 + 2 * FRAME + 30;
    localparam int SHOWN   = 20;

    logic clk      = 1'b0;
    logic rst_n    = 1'bx;
    logic released = 1'b0;

    wire [CASES * WIDTH - 1:0] outputs;

    always #50 clk = !clk;

    function automatic logic held(input int choice);
        case (choice)
            0:       return 1'bx;
            1:       return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    // ---------------------------------------------------------------- one sequencer a case
    // While rst_n is low the clock runs, stays low or is unknown, and TEST_EN
    // and FLAG are unknown, low or high. Each case then takes its own values
    // of TEST_EN and FLAG at the release.
    genvar k;
    generate
        for (k = 0; k < CASES; k++) begin : case_k
            localparam int CLOCKING   = k % 3;
            localparam int TEST_HELD  = (k / 3) % 3;
            localparam int FLAG_HELD  = (k / 9) % 3;
            localparam int TEST_AFTER = (k / 27) % 2;
            localparam int FLAG_AFTER = (k / 54) % 2;

            wire clock   = (released || CLOCKING == 0) ? clk : (CLOCKING == 1 ? 1'b0 : 1'bx);
            wire test_en = released ? TEST_AFTER[0] : held(TEST_HELD);
            wire flag    = released ? FLAG_AFTER[0] : held(FLAG_HELD);

            seq_cosim dut (.din({flag, test_en, rst_n, clock}), .dout(outputs[k * WIDTH +: WIDTH]));
        end
    endgenerate

    // ---------------------------------------------------------------- count
    int unknown = 0;
    int samples = 0;
    int shown   = 0;

    task automatic count(input string moment);
        samples = samples + 1;
        if (^outputs !== 1'bx)
            return;
        for (int b = 0; b < CASES * WIDTH; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
                unknown = unknown + 1;
                if (shown < SHOWN)
                    $display("unknown: case %0d, output bit %0d, %s", b / WIDTH, b % WIDTH, moment);
                shown = shown + 1;
            end
    endtask

    // The reset is asserted from power-up and held for four periods. Counted
    // are the outputs in reset, at the first edge after the release and in
    // the middle of every period of the next two frames and the readout that
    // runs on past them.
    initial begin
        #5 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        count("in reset");
        #20;
        released = 1'b1;
        rst_n    = 1'b1;
        @(posedge clk);
        count("at the first edge after the release");
        for (int p = 0; p < SAMPLES - 2; p++) begin
            @(negedge clk);
            count($sformatf("in period %0d after the release", p));
        end

        if (shown > SHOWN)
            $display("%0d more unknown bits not shown", shown - SHOWN);
        if (samples != SAMPLES) begin
            $display("%0d of %0d samples taken", samples, SAMPLES);
            unknown = unknown + SAMPLES - samples;
        end
        $display("cases: %0d, samples a case: %0d", CASES, samples);
        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
