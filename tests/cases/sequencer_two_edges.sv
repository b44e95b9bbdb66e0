//----------------------------------------------------------------------
// sequencer_two_edges.sv  Test sequencer with two phase edges a frame
//----------------------------------------------------------------------
// S_SMP rises at period 10 and falls at period 20 of every frame, and
// MODE toggles every period, so a frame holds exactly two instants.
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

    logic [8:0] count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count <= 9'd252;
            s_smp <= 1'b0;
            mode  <= 1'b0;
        end else begin
            count <= (count == 9'd252) ? 9'd0 : count + 9'd1;
            s_smp <= (count >= 9'd9 && count < 9'd19);
            mode  <= !mode;
        end

    assign {rstg, selb, tselb, s_co, s_fi, s_out, s_park, d_smp, d_co, d_fi, d_out, d_park} = '0;
    assign {i_rst, i_ha, i_hb, i_ts, i_tl, latch, i_on} = '0;

endmodule
