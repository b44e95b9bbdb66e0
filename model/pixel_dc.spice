model pixel_dc: pixel readout and log-load sweeps and photodiode capacitance
*----------------------------------------------------------------------
* pixel_dc.spice  Pixel readout, log load and PD capacitance
*----------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ../benches/references.spice

* ---------------------------------------------------------------- supplies
VDD   vdd  0 {vdd}
VDIG  vdig 0 {vdig}

* ---------------------------------------------------------------- readout
* PD is forced and the select is on. The bus goes into a conveyor whose Z
* feeds a PMOS diode of the memory's coarse size, as in the pixel benches.
* Every sweep starts at the VRST that vrstref gives at this corner, which
* the control block reads from the operating point.
XPR    vdd pdr rstgr vrst selbr busr pixel
VPDR   pdr 0 {vrst}
XLRR   vdig vlog 0 vdig rstgr lvshift
XLSR   vdig vdd  0 0    selbr lvshift
CWRR   rstgr 0 50f
CWSR   selbr 0 50f
VBUSR  busr xr 0
CBUSR  xr 0 2p
IBCCR  vdd ibccr 2.5u
RBCCR  ibccr 0 100Meg
RYR    vy_s vyr 100
XCCR   vdd 0 xr vyr zr ibccr cci
VZR    zr zl 0
XLDR   zl zl vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---------------------------------------------------------------- log load
* RSTG at VLOG as while integrating, select off. The photocurrent is
* 10^v(decades) pA, so one linear sweep covers every decade.
XPL    vdd pdl rstgl vrstl selbl busl pixel
RRSTL  vrst_s vrstl 100
BPHL   vdd pdl i = 1e-12 * pow(10, v(decades))
VDEC   decades 0 0
XLRL   vdig vlog 0 vdig rstgl lvshift
XLSL   vdig vdd  0 vdig selbl lvshift
CWRL   rstgl 0 50f
CWSL   selbl 0 50f
RYL    vy_s busl 100

* ---------------------------------------------------------------- dark current
* PD forced with M1 off (RSTG at VDD), so the current of the source is
* the leakage of the photodiode and the junctions on PD.
XPD    vdd pdd rstgd vrst selbd busd pixel
VPDD   pdd 0 {vrst}
XLRD   vdig vdd 0 vdig rstgd lvshift
XLSD   vdig vdd 0 vdig selbd lvshift
CWRD   rstgd 0 50f
CWSD   selbd 0 50f
RYD    vy_s busd 100

* ---------------------------------------------------------------- PD capacitance
* Eight pixels with PD forced across the integration range, from VRST to
* 0.8 V below VDD, and an AC volt on each. RSTG at VLOG, select off.
* The control block sets the levels. Their VRST is forced to the level of
* vrstref, because M1 conducts at the top and through a shared feed would
* raise VRST above the lower PD levels, whose M1 then conducts as well.
VRSTC  vrstc 0 dc {vrst}
XPC0   vdd pdc0 rstgc vrstc selbc busc pixel
XPC1   vdd pdc1 rstgc vrstc selbc busc pixel
XPC2   vdd pdc2 rstgc vrstc selbc busc pixel
XPC3   vdd pdc3 rstgc vrstc selbc busc pixel
XPC4   vdd pdc4 rstgc vrstc selbc busc pixel
XPC5   vdd pdc5 rstgc vrstc selbc busc pixel
XPC6   vdd pdc6 rstgc vrstc selbc busc pixel
XPC7   vdd pdc7 rstgc vrstc selbc busc pixel
VPC0   pdc0 0 dc {vrst} ac 1
VPC1   pdc1 0 dc {vrst} ac 1
VPC2   pdc2 0 dc {vrst} ac 1
VPC3   pdc3 0 dc {vrst} ac 1
VPC4   pdc4 0 dc {vrst} ac 1
VPC5   pdc5 0 dc {vrst} ac 1
VPC6   pdc6 0 dc {vrst} ac 1
VPC7   pdc7 0 dc {vrst} ac 1
XLRC   vdig vlog 0 vdig rstgc lvshift
XLSC   vdig vdd  0 vdig selbc lvshift
CWRC   rstgc 0 50f
CWSC   selbc 0 50f
RYC    vy_s busc 100

* ---------------------------------------------------------------- analyses
.csparam top_c = {vdd - 0.35}
.csparam cap_top_c = {vdd - 0.8}

.control
set wr_singlescale
set wr_vecnames
op
let vrst_v = v(vrst)
let vlog_v = v(vlog)
let vy_v   = v(vy)
print vrst_v vlog_v vy_v

* levels kept as variables, because each analysis makes a new plot
let cspan_v = (cap_top_c - vrst_v) / 7
set vrst_level = "$&vrst_v"
set cap_span = "$&cspan_v"
let level1 = vrst_v + 1 * cspan_v
let level2 = vrst_v + 2 * cspan_v
let level3 = vrst_v + 3 * cspan_v
let level4 = vrst_v + 4 * cspan_v
let level5 = vrst_v + 5 * cspan_v
let level6 = vrst_v + 6 * cspan_v
let level7 = vrst_v + 7 * cspan_v
alter VRSTC dc = vrst_v
alter VPC0 dc = vrst_v
alter VPC1 dc = level1
alter VPC2 dc = level2
alter VPC3 dc = level3
alter VPC4 dc = level4
alter VPC5 dc = level5
alter VPC6 dc = level6
alter VPC7 dc = level7

dc VPDR $vrst_level $&top_c 20m
wrdata pixel_readout.txt v(pdr) i(VBUSR) v(xpr.mid) v(xr) i(VZR)
dc VDEC 0 6 0.2
wrdata pixel_log.txt v(decades) v(pdl) v(vlog)
dc VPDD $vrst_level $&top_c 100m
wrdata pixel_dark.txt v(pdd) i(VPDD)
ac lin 1 1meg 1meg
wrdata pixel_cap.txt i(VPC0) i(VPC1) i(VPC2) i(VPC3) i(VPC4) i(VPC5) i(VPC6) i(VPC7)
echo vrst_c = $vrst_level
echo cspan_c = $cap_span
.endc
.end
