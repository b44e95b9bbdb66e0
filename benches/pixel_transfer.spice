pixel_transfer: delta-reset output against photocurrent from 10 pA to 500 nA
*----------------------------------------------------------------------
* pixel_transfer.spice  Pixel transfer through one frame
*----------------------------------------------------------------------
.include ../cells/pixel.spice
.include ../cells/cci.spice
.include pixel_frame.spice

* ---------------------------------------------------------------- columns
* One pixel, bus and CCI for each photocurrent. Z goes into a PMOS diode
* of the memory's coarse size in place of the memory pair. Each CCI has
* its own 100 Ohm from the VY source, as in the column, because one
* resistor carrying every Y current would move VY with their sum.
* Each pixel also has a VRST reference of its own, as every column has,
* because fifteen release charges on one line lifted VRST during the
* release and added about 0.2 uA to every linear output at ff_hot.

IPH1    vdd pd1 pwl(0 0 50n 0 250n 10p)
IRST1   vrst_vdd irst1 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST1  irst1 0 100Meg
XVRST1  vrst_vdd 0 vy irst1 vrst_s1 vrst1 vrstref
RRST1   vrst_s1 vrst1 100
XPIX1   vdd pd1 rstg vrst1 selb bus1 pixel
VBUS1   bus1 x1 0
CBUS1   x1 0 2p
IBCCI1  vdd ibcci1 pwl(0 0 50n 0 250n 2.5u)
RBCCI1  ibcci1 0 100Meg
RY1     vy_s vy1 100
XCCI1   vdd 0 x1 vy1 z1 ibcci1 cci
XLOAD1  z1 z1 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH2    vdd pd2 pwl(0 0 50n 0 250n 30p)
IRST2   vrst_vdd irst2 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST2  irst2 0 100Meg
XVRST2  vrst_vdd 0 vy irst2 vrst_s2 vrst2 vrstref
RRST2   vrst_s2 vrst2 100
XPIX2   vdd pd2 rstg vrst2 selb bus2 pixel
VBUS2   bus2 x2 0
CBUS2   x2 0 2p
IBCCI2  vdd ibcci2 pwl(0 0 50n 0 250n 2.5u)
RBCCI2  ibcci2 0 100Meg
RY2     vy_s vy2 100
XCCI2   vdd 0 x2 vy2 z2 ibcci2 cci
XLOAD2  z2 z2 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH3    vdd pd3 pwl(0 0 50n 0 250n 100p)
IRST3   vrst_vdd irst3 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST3  irst3 0 100Meg
XVRST3  vrst_vdd 0 vy irst3 vrst_s3 vrst3 vrstref
RRST3   vrst_s3 vrst3 100
XPIX3   vdd pd3 rstg vrst3 selb bus3 pixel
VBUS3   bus3 x3 0
CBUS3   x3 0 2p
IBCCI3  vdd ibcci3 pwl(0 0 50n 0 250n 2.5u)
RBCCI3  ibcci3 0 100Meg
RY3     vy_s vy3 100
XCCI3   vdd 0 x3 vy3 z3 ibcci3 cci
XLOAD3  z3 z3 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH4    vdd pd4 pwl(0 0 50n 0 250n 200p)
IRST4   vrst_vdd irst4 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST4  irst4 0 100Meg
XVRST4  vrst_vdd 0 vy irst4 vrst_s4 vrst4 vrstref
RRST4   vrst_s4 vrst4 100
XPIX4   vdd pd4 rstg vrst4 selb bus4 pixel
VBUS4   bus4 x4 0
CBUS4   x4 0 2p
IBCCI4  vdd ibcci4 pwl(0 0 50n 0 250n 2.5u)
RBCCI4  ibcci4 0 100Meg
RY4     vy_s vy4 100
XCCI4   vdd 0 x4 vy4 z4 ibcci4 cci
XLOAD4  z4 z4 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH5    vdd pd5 pwl(0 0 50n 0 250n 300p)
IRST5   vrst_vdd irst5 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST5  irst5 0 100Meg
XVRST5  vrst_vdd 0 vy irst5 vrst_s5 vrst5 vrstref
RRST5   vrst_s5 vrst5 100
XPIX5   vdd pd5 rstg vrst5 selb bus5 pixel
VBUS5   bus5 x5 0
CBUS5   x5 0 2p
IBCCI5  vdd ibcci5 pwl(0 0 50n 0 250n 2.5u)
RBCCI5  ibcci5 0 100Meg
RY5     vy_s vy5 100
XCCI5   vdd 0 x5 vy5 z5 ibcci5 cci
XLOAD5  z5 z5 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH6    vdd pd6 pwl(0 0 50n 0 250n 400p)
IRST6   vrst_vdd irst6 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST6  irst6 0 100Meg
XVRST6  vrst_vdd 0 vy irst6 vrst_s6 vrst6 vrstref
RRST6   vrst_s6 vrst6 100
XPIX6   vdd pd6 rstg vrst6 selb bus6 pixel
VBUS6   bus6 x6 0
CBUS6   x6 0 2p
IBCCI6  vdd ibcci6 pwl(0 0 50n 0 250n 2.5u)
RBCCI6  ibcci6 0 100Meg
RY6     vy_s vy6 100
XCCI6   vdd 0 x6 vy6 z6 ibcci6 cci
XLOAD6  z6 z6 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH7    vdd pd7 pwl(0 0 50n 0 250n 500p)
IRST7   vrst_vdd irst7 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST7  irst7 0 100Meg
XVRST7  vrst_vdd 0 vy irst7 vrst_s7 vrst7 vrstref
RRST7   vrst_s7 vrst7 100
XPIX7   vdd pd7 rstg vrst7 selb bus7 pixel
VBUS7   bus7 x7 0
CBUS7   x7 0 2p
IBCCI7  vdd ibcci7 pwl(0 0 50n 0 250n 2.5u)
RBCCI7  ibcci7 0 100Meg
RY7     vy_s vy7 100
XCCI7   vdd 0 x7 vy7 z7 ibcci7 cci
XLOAD7  z7 z7 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH8    vdd pd8 pwl(0 0 50n 0 250n 700p)
IRST8   vrst_vdd irst8 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST8  irst8 0 100Meg
XVRST8  vrst_vdd 0 vy irst8 vrst_s8 vrst8 vrstref
RRST8   vrst_s8 vrst8 100
XPIX8   vdd pd8 rstg vrst8 selb bus8 pixel
VBUS8   bus8 x8 0
CBUS8   x8 0 2p
IBCCI8  vdd ibcci8 pwl(0 0 50n 0 250n 2.5u)
RBCCI8  ibcci8 0 100Meg
RY8     vy_s vy8 100
XCCI8   vdd 0 x8 vy8 z8 ibcci8 cci
XLOAD8  z8 z8 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH9    vdd pd9 pwl(0 0 50n 0 250n 1n)
IRST9   vrst_vdd irst9 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST9  irst9 0 100Meg
XVRST9  vrst_vdd 0 vy irst9 vrst_s9 vrst9 vrstref
RRST9   vrst_s9 vrst9 100
XPIX9   vdd pd9 rstg vrst9 selb bus9 pixel
VBUS9   bus9 x9 0
CBUS9   x9 0 2p
IBCCI9  vdd ibcci9 pwl(0 0 50n 0 250n 2.5u)
RBCCI9  ibcci9 0 100Meg
RY9     vy_s vy9 100
XCCI9   vdd 0 x9 vy9 z9 ibcci9 cci
XLOAD9  z9 z9 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH10   vdd pd10 pwl(0 0 50n 0 250n 3n)
IRST10  vrst_vdd irst10 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST10 irst10 0 100Meg
XVRST10 vrst_vdd 0 vy irst10 vrst_s10 vrst10 vrstref
RRST10  vrst_s10 vrst10 100
XPIX10  vdd pd10 rstg vrst10 selb bus10 pixel
VBUS10  bus10 x10 0
CBUS10  x10 0 2p
IBCCI10 vdd ibcci10 pwl(0 0 50n 0 250n 2.5u)
RBCCI10 ibcci10 0 100Meg
RY10    vy_s vy10 100
XCCI10  vdd 0 x10 vy10 z10 ibcci10 cci
XLOAD10 z10 z10 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH11   vdd pd11 pwl(0 0 50n 0 250n 10n)
IRST11  vrst_vdd irst11 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST11 irst11 0 100Meg
XVRST11 vrst_vdd 0 vy irst11 vrst_s11 vrst11 vrstref
RRST11  vrst_s11 vrst11 100
XPIX11  vdd pd11 rstg vrst11 selb bus11 pixel
VBUS11  bus11 x11 0
CBUS11  x11 0 2p
IBCCI11 vdd ibcci11 pwl(0 0 50n 0 250n 2.5u)
RBCCI11 ibcci11 0 100Meg
RY11    vy_s vy11 100
XCCI11  vdd 0 x11 vy11 z11 ibcci11 cci
XLOAD11 z11 z11 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH12   vdd pd12 pwl(0 0 50n 0 250n 30n)
IRST12  vrst_vdd irst12 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST12 irst12 0 100Meg
XVRST12 vrst_vdd 0 vy irst12 vrst_s12 vrst12 vrstref
RRST12  vrst_s12 vrst12 100
XPIX12  vdd pd12 rstg vrst12 selb bus12 pixel
VBUS12  bus12 x12 0
CBUS12  x12 0 2p
IBCCI12 vdd ibcci12 pwl(0 0 50n 0 250n 2.5u)
RBCCI12 ibcci12 0 100Meg
RY12    vy_s vy12 100
XCCI12  vdd 0 x12 vy12 z12 ibcci12 cci
XLOAD12 z12 z12 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH13   vdd pd13 pwl(0 0 50n 0 250n 100n)
IRST13  vrst_vdd irst13 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST13 irst13 0 100Meg
XVRST13 vrst_vdd 0 vy irst13 vrst_s13 vrst13 vrstref
RRST13  vrst_s13 vrst13 100
XPIX13  vdd pd13 rstg vrst13 selb bus13 pixel
VBUS13  bus13 x13 0
CBUS13  x13 0 2p
IBCCI13 vdd ibcci13 pwl(0 0 50n 0 250n 2.5u)
RBCCI13 ibcci13 0 100Meg
RY13    vy_s vy13 100
XCCI13  vdd 0 x13 vy13 z13 ibcci13 cci
XLOAD13 z13 z13 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH14   vdd pd14 pwl(0 0 50n 0 250n 300n)
IRST14  vrst_vdd irst14 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST14 irst14 0 100Meg
XVRST14 vrst_vdd 0 vy irst14 vrst_s14 vrst14 vrstref
RRST14  vrst_s14 vrst14 100
XPIX14  vdd pd14 rstg vrst14 selb bus14 pixel
VBUS14  bus14 x14 0
CBUS14  x14 0 2p
IBCCI14 vdd ibcci14 pwl(0 0 50n 0 250n 2.5u)
RBCCI14 ibcci14 0 100Meg
RY14    vy_s vy14 100
XCCI14  vdd 0 x14 vy14 z14 ibcci14 cci
XLOAD14 z14 z14 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

IPH15   vdd pd15 pwl(0 0 50n 0 250n 500n)
IRST15  vrst_vdd irst15 dc {irst_a} pwl(0 0 50n 0 250n {irst_a})
RBRST15 irst15 0 100Meg
XVRST15 vrst_vdd 0 vy irst15 vrst_s15 vrst15 vrstref
RRST15  vrst_s15 vrst15 100
XPIX15  vdd pd15 rstg vrst15 selb bus15 pixel
VBUS15  bus15 x15 0
CBUS15  x15 0 2p
IBCCI15 vdd ibcci15 pwl(0 0 50n 0 250n 2.5u)
RBCCI15 ibcci15 0 100Meg
RY15    vy_s vy15 100
XCCI15  vdd 0 x15 vy15 z15 ibcci15 cci
XLOAD15 z15 z15 vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---------------------------------------------------------------- measures
.save v(vrst15) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
.save i(VBUS1) i(VBUS2) i(VBUS3) i(VBUS4) i(VBUS5) i(VBUS6) i(VBUS7) i(VBUS8) i(VBUS9) i(VBUS10) i(VBUS11) i(VBUS12) i(VBUS13) i(VBUS14) i(VBUS15)
* KLU, because the default solver's pivot order took 68 ms a factorisation
* with a reference a pixel at ss_cold, 1032 CPU-s for pixel_transfer
.options klu
.tran 5n {tend}

* delta-reset output, I_R at the end of the reset slot less I_S at the
* end of sample 2
.meas tran is1  avg i(VBUS1) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir1  avg i(VBUS1) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_10p_ua param='1e6 * (ir1 - is1)'
.meas tran is2  avg i(VBUS2) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir2  avg i(VBUS2) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_30p_ua param='1e6 * (ir2 - is2)'
.meas tran is3  avg i(VBUS3) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir3  avg i(VBUS3) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_100p_ua param='1e6 * (ir3 - is3)'
.meas tran is4  avg i(VBUS4) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir4  avg i(VBUS4) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_200p_ua param='1e6 * (ir4 - is4)'
.meas tran is5  avg i(VBUS5) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir5  avg i(VBUS5) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_300p_ua param='1e6 * (ir5 - is5)'
.meas tran is6  avg i(VBUS6) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir6  avg i(VBUS6) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_400p_ua param='1e6 * (ir6 - is6)'
.meas tran is7  avg i(VBUS7) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir7  avg i(VBUS7) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_500p_ua param='1e6 * (ir7 - is7)'
.meas tran is8  avg i(VBUS8) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir8  avg i(VBUS8) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_700p_ua param='1e6 * (ir8 - is8)'
.meas tran is9  avg i(VBUS9) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir9  avg i(VBUS9) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_1n_ua param='1e6 * (ir9 - is9)'
.meas tran is10 avg i(VBUS10) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir10 avg i(VBUS10) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_3n_ua param='1e6 * (ir10 - is10)'
.meas tran is11 avg i(VBUS11) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir11 avg i(VBUS11) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_10n_ua param='1e6 * (ir11 - is11)'
.meas tran is12 avg i(VBUS12) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir12 avg i(VBUS12) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_30n_ua param='1e6 * (ir12 - is12)'
.meas tran is13 avg i(VBUS13) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir13 avg i(VBUS13) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_100n_ua param='1e6 * (ir13 - is13)'
.meas tran is14 avg i(VBUS14) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir14 avg i(VBUS14) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_300n_ua param='1e6 * (ir14 - is14)'
.meas tran is15 avg i(VBUS15) from={t0 + 19.8u} to={t0 + 19.98u}
.meas tran ir15 avg i(VBUS15) from={t0 + 24.98u} to={t0 + 25.16u}
.meas tran idr_500n_ua param='1e6 * (ir15 - is15)'

* PD of the brightest pixel against VRST at the end of the reset slot
.meas tran reset_error_mv find par('1e3 * abs(v(pd15) - v(vrst15))') at={t0 + 25.16u}

* level threshold of the flag, for the crossing
.meas tran ibtl_ua param='1e6 * ibtl_a'

.end
