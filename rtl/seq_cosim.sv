//----------------------------------------------------------------------
// seq_cosim.sv  Vector wrapper of the sequencer for d_cosim
//----------------------------------------------------------------------
// vlnggen reorders scalar ports, so the sequencer is seen through one
// input vector and one output vector. The output is 33 bits wide because
// vlnggen reads no width from a port of 17 to 32 bits.
module seq_cosim (
    input  logic [3:0]  din,
    output logic [32:0] dout
);

    assign dout[32:21] = '0;

    sequencer core (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .test_en (din[2]),
        .flag    (din[3]),
        .rstg    (dout[0]),
        .selb    (dout[1]),
        .tselb   (dout[2]),
        .s_smp   (dout[3]),
        .s_co    (dout[4]),
        .s_fi    (dout[5]),
        .s_out   (dout[6]),
        .s_park  (dout[7]),
        .d_smp   (dout[8]),
        .d_co    (dout[9]),
        .d_fi    (dout[10]),
        .d_out   (dout[11]),
        .d_park  (dout[12]),
        .i_rst   (dout[13]),
        .i_ha    (dout[14]),
        .i_hb    (dout[15]),
        .i_ts    (dout[16]),
        .i_tl    (dout[17]),
        .latch   (dout[18]),
        .mode    (dout[19]),
        .i_on    (dout[20])
    );

endmodule
