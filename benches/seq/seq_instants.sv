//----------------------------------------------------------------------
// seq_instants.sv  Switching instants of the phase lines a frame
//----------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_instants;

    import frame_lines::FRAME, frame_lines::MODE;

    localparam int FRAMES = 6;

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b0;
    logic        test_en = 1'b0;
    logic [32:0] dout;

    always #50 clk = !clk;

    seq_cosim dut (.din({1'b0, test_en, rst_n, clk}), .dout(dout));

    // ---------------------------------------------------------------- count
    // A period counts once when any line that reaches an analog node
    // differs from the period before. MODE stays digital.
    int          instants [1:FRAMES];
    logic [32:0] previous;
    logic [32:0] lines;

    initial begin
        for (int f = 1; f <= FRAMES; f++)
            instants[f] = 0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        previous = dout & ~(33'd1 << MODE);

        // Frames 1 to 3 are pixel frames, 4 and 6 test frames, 5 a check
        // frame. TEST_EN is taken at the start of frame 4.
        for (int p = 1; p < FRAMES * FRAME; p++) begin
            if (p == 3 * FRAME - 10)
                test_en = 1'b1;
            @(negedge clk);
            lines = dout & ~(33'd1 << MODE);
            if (lines !== previous)
                instants[p / FRAME + 1] = instants[p / FRAME + 1] + 1;
            previous = lines;
        end

        $display("instants_pixel = %0d", instants[3]);
        $display("instants_check = %0d", instants[5]);
        $display("instants_test = %0d", instants[6]);
        $finish;
    end

endmodule
