*----------------------------------------------------------------------
* comparator.spice  Dynamic latched comparator with SR output latch
*----------------------------------------------------------------------
.subckt comparator VDD VSS INP INN LATCH FLAG

*---------------------------------------------------------------- latch
* large input pair, its mismatch sets most of the offset
XTL   tail    LATCH   VSS     VSS  sg13_hv_nmos w=12u  l=0.45u ng=2 as=6p ad=6p ps=15u pd=15u
XIP   dn      INP     tail    VSS  sg13_hv_nmos w=40u  l=2u ng=5 as=20p ad=20p ps=50u pd=50u
XIN   dp      INN     tail    VSS  sg13_hv_nmos w=40u  l=2u ng=5 as=20p ad=20p ps=50u pd=50u
XCN1  om      op      dn      VSS  sg13_hv_nmos w=8u   l=1u ng=2 as=4p ad=4p ps=10u pd=10u
XCN2  op      om      dp      VSS  sg13_hv_nmos w=8u   l=1u ng=2 as=4p ad=4p ps=10u pd=10u
XCP1  om      op      VDD     VDD  sg13_hv_pmos w=8u   l=1u ng=2 as=4p ad=4p ps=10u pd=10u
XCP2  op      om      VDD     VDD  sg13_hv_pmos w=8u   l=1u ng=2 as=4p ad=4p ps=10u pd=10u

* precharge while LATCH is low
XPR1  om      LATCH   VDD     VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p   ad=1p   ps=5u pd=5u
XPR2  op      LATCH   VDD     VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p   ad=1p   ps=5u pd=5u
XPR3  dn      LATCH   VDD     VDD  sg13_hv_pmos w=4u   l=0.4u  as=2p   ad=2p   ps=9u pd=9u
XPR4  dp      LATCH   VDD     VDD  sg13_hv_pmos w=4u   l=0.4u  as=2p   ad=2p   ps=9u pd=9u

*---------------------------------------------------------------- SR latch
* Inverters isolate om and op from the latch, whose state would otherwise
* load one side more than the other and add hysteresis to the offset. Their
* threshold is low because om and op first fall together before one recovers.
XBSP  set     om      VDD     VDD  sg13_hv_pmos w=0.5u l=1u    as=0.25p ad=0.25p ps=2u pd=2u
XBSN  set     om      VSS     VSS  sg13_hv_nmos w=2u   l=0.45u as=1p    ad=1p    ps=5u pd=5u
XBRP  reset   op      VDD     VDD  sg13_hv_pmos w=0.5u l=1u    as=0.25p ad=0.25p ps=2u pd=2u
XBRN  reset   op      VSS     VSS  sg13_hv_nmos w=2u   l=0.45u as=1p    ad=1p    ps=5u pd=5u

* NOR latch, q follows set
XQP1  qmid    reset   VDD     VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p   ad=1p   ps=5u pd=5u
XQP2  q       qb      qmid    VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p   ad=1p   ps=5u pd=5u
XQN1  q       reset   VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XQN2  q       qb      VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XBP1  qbmid   set     VDD     VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p   ad=1p   ps=5u pd=5u
XBP2  qb      q       qbmid   VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p   ad=1p   ps=5u pd=5u
XBN1  qb      set     VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
XBN2  qb      q       VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* output buffer
XOP   FLAG    qb      VDD     VDD  sg13_hv_pmos w=2u   l=0.4u  as=1p   ad=1p   ps=5u pd=5u
XON   FLAG    qb      VSS     VSS  sg13_hv_nmos w=1u   l=0.45u as=0.5p ad=0.5p ps=3u pd=3u
.ends comparator
