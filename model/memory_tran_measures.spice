*----------------------------------------------------------------------
* memory_tran_measures.spice  Figures of each memory cycle
*----------------------------------------------------------------------
* Cycle k starts at 1 us + k 5 us, and its D is read 1.9 us into the next.
* Stored currents are read 2 ns before the edge of the fine phase, held
* gates 0.1 us after it, and a read current is the charge of its whole
* window over the window length.

* cycle 0
.meas tran bus_0       avg v(X) from=2.2u to=3.2u
.meas tran stored_s_0  find i(vins) at={3.2u-th-2n}
.meas tran node_s_0    find v(xmem.n_s) at={3.2u-th-2n}
.meas tran gp_s_0      find v(xmem.gp_s) at=3.3u
.meas tran gn_s_0      find v(xmem.gn_s) at=3.3u
.meas tran restore_s_0 find i(vins) at={5.8u-th-2n}
.meas tran stored_d_0  find i(vind) at={5.8u-th-2n}
.meas tran node_d_0    find v(xmem.n_d) at={5.8u-th-2n}
.meas tran gp_d_0      find v(xmem.gp_d) at=5.9u
.meas tran gn_d_0      find v(xmem.gn_d) at=5.9u
.meas tran charge_d_0  integ i(voutd) from=7.85u to=8.45u
.meas tran vod_d_0     find par('v(OUTP) - v(OUTN)') at=8.45u
.meas tran ina_d_0     avg v(INA) from=7.95u to=8.35u
.meas tran vcmi_d_0    avg v(VCMI) from=7.95u to=8.35u
.meas tran vod_t_0     find par('v(OUTP) - v(OUTN)') at=1.75u

* cycle 1
.meas tran bus_1       avg v(X) from=7.2u to=8.2u
.meas tran stored_s_1  find i(vins) at={8.2u-th-2n}
.meas tran node_s_1    find v(xmem.n_s) at={8.2u-th-2n}
.meas tran gp_s_1      find v(xmem.gp_s) at=8.3u
.meas tran gn_s_1      find v(xmem.gn_s) at=8.3u
.meas tran restore_s_1 find i(vins) at={10.8u-th-2n}
.meas tran stored_d_1  find i(vind) at={10.8u-th-2n}
.meas tran node_d_1    find v(xmem.n_d) at={10.8u-th-2n}
.meas tran gp_d_1      find v(xmem.gp_d) at=10.9u
.meas tran gn_d_1      find v(xmem.gn_d) at=10.9u
.meas tran charge_d_1  integ i(voutd) from=12.85u to=13.45u
.meas tran vod_d_1     find par('v(OUTP) - v(OUTN)') at=13.45u
.meas tran ina_d_1     avg v(INA) from=12.95u to=13.35u
.meas tran vcmi_d_1    avg v(VCMI) from=12.95u to=13.35u
.meas tran vod_t_1     find par('v(OUTP) - v(OUTN)') at=6.75u

* cycle 2
.meas tran bus_2       avg v(X) from=12.2u to=13.2u
.meas tran stored_s_2  find i(vins) at={13.2u-th-2n}
.meas tran node_s_2    find v(xmem.n_s) at={13.2u-th-2n}
.meas tran gp_s_2      find v(xmem.gp_s) at=13.3u
.meas tran gn_s_2      find v(xmem.gn_s) at=13.3u
.meas tran restore_s_2 find i(vins) at={15.8u-th-2n}
.meas tran stored_d_2  find i(vind) at={15.8u-th-2n}
.meas tran node_d_2    find v(xmem.n_d) at={15.8u-th-2n}
.meas tran gp_d_2      find v(xmem.gp_d) at=15.9u
.meas tran gn_d_2      find v(xmem.gn_d) at=15.9u
.meas tran charge_d_2  integ i(voutd) from=17.85u to=18.45u
.meas tran vod_d_2     find par('v(OUTP) - v(OUTN)') at=18.45u
.meas tran ina_d_2     avg v(INA) from=17.95u to=18.35u
.meas tran vcmi_d_2    avg v(VCMI) from=17.95u to=18.35u
.meas tran vod_t_2     find par('v(OUTP) - v(OUTN)') at=11.75u

* cycle 3
.meas tran bus_3       avg v(X) from=17.2u to=18.2u
.meas tran stored_s_3  find i(vins) at={18.2u-th-2n}
.meas tran node_s_3    find v(xmem.n_s) at={18.2u-th-2n}
.meas tran gp_s_3      find v(xmem.gp_s) at=18.3u
.meas tran gn_s_3      find v(xmem.gn_s) at=18.3u
.meas tran restore_s_3 find i(vins) at={20.8u-th-2n}
.meas tran stored_d_3  find i(vind) at={20.8u-th-2n}
.meas tran node_d_3    find v(xmem.n_d) at={20.8u-th-2n}
.meas tran gp_d_3      find v(xmem.gp_d) at=20.9u
.meas tran gn_d_3      find v(xmem.gn_d) at=20.9u
.meas tran charge_d_3  integ i(voutd) from=22.85u to=23.45u
.meas tran vod_d_3     find par('v(OUTP) - v(OUTN)') at=23.45u
.meas tran ina_d_3     avg v(INA) from=22.95u to=23.35u
.meas tran vcmi_d_3    avg v(VCMI) from=22.95u to=23.35u
.meas tran vod_t_3     find par('v(OUTP) - v(OUTN)') at=16.75u

* cycle 4
.meas tran bus_4       avg v(X) from=22.2u to=23.2u
.meas tran stored_s_4  find i(vins) at={23.2u-th-2n}
.meas tran node_s_4    find v(xmem.n_s) at={23.2u-th-2n}
.meas tran gp_s_4      find v(xmem.gp_s) at=23.3u
.meas tran gn_s_4      find v(xmem.gn_s) at=23.3u
.meas tran restore_s_4 find i(vins) at={25.8u-th-2n}
.meas tran stored_d_4  find i(vind) at={25.8u-th-2n}
.meas tran node_d_4    find v(xmem.n_d) at={25.8u-th-2n}
.meas tran gp_d_4      find v(xmem.gp_d) at=25.9u
.meas tran gn_d_4      find v(xmem.gn_d) at=25.9u
.meas tran charge_d_4  integ i(voutd) from=27.85u to=28.45u
.meas tran vod_d_4     find par('v(OUTP) - v(OUTN)') at=28.45u
.meas tran ina_d_4     avg v(INA) from=27.95u to=28.35u
.meas tran vcmi_d_4    avg v(VCMI) from=27.95u to=28.35u
.meas tran vod_t_4     find par('v(OUTP) - v(OUTN)') at=21.75u

* cycle 5
.meas tran bus_5       avg v(X) from=27.2u to=28.2u
.meas tran stored_s_5  find i(vins) at={28.2u-th-2n}
.meas tran node_s_5    find v(xmem.n_s) at={28.2u-th-2n}
.meas tran gp_s_5      find v(xmem.gp_s) at=28.3u
.meas tran gn_s_5      find v(xmem.gn_s) at=28.3u
.meas tran restore_s_5 find i(vins) at={30.8u-th-2n}
.meas tran stored_d_5  find i(vind) at={30.8u-th-2n}
.meas tran node_d_5    find v(xmem.n_d) at={30.8u-th-2n}
.meas tran gp_d_5      find v(xmem.gp_d) at=30.9u
.meas tran gn_d_5      find v(xmem.gn_d) at=30.9u
.meas tran charge_d_5  integ i(voutd) from=32.85u to=33.45u
.meas tran vod_d_5     find par('v(OUTP) - v(OUTN)') at=33.45u
.meas tran ina_d_5     avg v(INA) from=32.95u to=33.35u
.meas tran vcmi_d_5    avg v(VCMI) from=32.95u to=33.35u
.meas tran vod_t_5     find par('v(OUTP) - v(OUTN)') at=26.75u

* cycle 6
.meas tran bus_6       avg v(X) from=32.2u to=33.2u
.meas tran stored_s_6  find i(vins) at={33.2u-th-2n}
.meas tran node_s_6    find v(xmem.n_s) at={33.2u-th-2n}
.meas tran gp_s_6      find v(xmem.gp_s) at=33.3u
.meas tran gn_s_6      find v(xmem.gn_s) at=33.3u
.meas tran restore_s_6 find i(vins) at={35.8u-th-2n}
.meas tran stored_d_6  find i(vind) at={35.8u-th-2n}
.meas tran node_d_6    find v(xmem.n_d) at={35.8u-th-2n}
.meas tran gp_d_6      find v(xmem.gp_d) at=35.9u
.meas tran gn_d_6      find v(xmem.gn_d) at=35.9u
.meas tran charge_d_6  integ i(voutd) from=37.85u to=38.45u
.meas tran vod_d_6     find par('v(OUTP) - v(OUTN)') at=38.45u
.meas tran ina_d_6     avg v(INA) from=37.95u to=38.35u
.meas tran vcmi_d_6    avg v(VCMI) from=37.95u to=38.35u
.meas tran vod_t_6     find par('v(OUTP) - v(OUTN)') at=31.75u
