* GYRA unary cell on its 16 units: operating point and output impedance, on and off

.include build/xschem/gyra_unit.spice
.include build/xschem/gyra_slice.spice
.include spice/gyra_cells.spice

* range: rng=1 is 4 mA, rng=0 is 1 mA
.param rng=1
.param irep={rng ? 250.98u : 62.75u}
.param ilsb={irep/16}
.param vcs={rng ? 0.35 : 0.24}

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* Bias from ideal sources, because this deck characterises the cell alone.
* Each copy has its own replica and VBC, so the AC probe of one cannot reach the other.
* VBC comes from a copy of the 16-finger cascode standing on an ideal V(CS) reference, which is what
* the bias block does: it holds CS about 0.1 V above the unit VDSAT in each range.
irepon vdda vbnon {irep}
irepoff vdda vbnoff {irep}
vcsref vcsref 0 {vcs}
icason vdda vbcon {irep}
icasoff vdda vbcoff {irep}
xcason vbcon vbcon vcsref 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=16 m=16
xcasoff vbcoff vbcoff vcsref 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=16 m=16

* replicas
xron1 vbnon vbnon 0 gyra_unit
xron2 vbnon vbnon 0 gyra_unit
xron3 vbnon vbnon 0 gyra_unit
xron4 vbnon vbnon 0 gyra_unit
xron5 vbnon vbnon 0 gyra_unit
xron6 vbnon vbnon 0 gyra_unit
xron7 vbnon vbnon 0 gyra_unit
xron8 vbnon vbnon 0 gyra_unit
xron9 vbnon vbnon 0 gyra_unit
xron10 vbnon vbnon 0 gyra_unit
xron11 vbnon vbnon 0 gyra_unit
xron12 vbnon vbnon 0 gyra_unit
xron13 vbnon vbnon 0 gyra_unit
xron14 vbnon vbnon 0 gyra_unit
xron15 vbnon vbnon 0 gyra_unit
xron16 vbnon vbnon 0 gyra_unit
xroff1 vbnoff vbnoff 0 gyra_unit
xroff2 vbnoff vbnoff 0 gyra_unit
xroff3 vbnoff vbnoff 0 gyra_unit
xroff4 vbnoff vbnoff 0 gyra_unit
xroff5 vbnoff vbnoff 0 gyra_unit
xroff6 vbnoff vbnoff 0 gyra_unit
xroff7 vbnoff vbnoff 0 gyra_unit
xroff8 vbnoff vbnoff 0 gyra_unit
xroff9 vbnoff vbnoff 0 gyra_unit
xroff10 vbnoff vbnoff 0 gyra_unit
xroff11 vbnoff vbnoff 0 gyra_unit
xroff12 vbnoff vbnoff 0 gyra_unit
xroff13 vbnoff vbnoff 0 gyra_unit
xroff14 vbnoff vbnoff 0 gyra_unit
xroff15 vbnoff vbnoff 0 gyra_unit
xroff16 vbnoff vbnoff 0 gyra_unit

* cell switched on: SP high
xuon1 cson vbnon 0 gyra_unit
xuon2 cson vbnon 0 gyra_unit
xuon3 cson vbnon 0 gyra_unit
xuon4 cson vbnon 0 gyra_unit
xuon5 cson vbnon 0 gyra_unit
xuon6 cson vbnon 0 gyra_unit
xuon7 cson vbnon 0 gyra_unit
xuon8 cson vbnon 0 gyra_unit
xuon9 cson vbnon 0 gyra_unit
xuon10 cson vbnon 0 gyra_unit
xuon11 cson vbnon 0 gyra_unit
xuon12 cson vbnon 0 gyra_unit
xuon13 cson vbnon 0 gyra_unit
xuon14 cson vbnon 0 gyra_unit
xuon15 cson vbnon 0 gyra_unit
xuon16 cson vbnon 0 gyra_unit
xcellon cson vbcon vddd 0 ioutpon ioutnon 0 gyra_cell_u

* cell switched off: SN high
xuoff1 csoff vbnoff 0 gyra_unit
xuoff2 csoff vbnoff 0 gyra_unit
xuoff3 csoff vbnoff 0 gyra_unit
xuoff4 csoff vbnoff 0 gyra_unit
xuoff5 csoff vbnoff 0 gyra_unit
xuoff6 csoff vbnoff 0 gyra_unit
xuoff7 csoff vbnoff 0 gyra_unit
xuoff8 csoff vbnoff 0 gyra_unit
xuoff9 csoff vbnoff 0 gyra_unit
xuoff10 csoff vbnoff 0 gyra_unit
xuoff11 csoff vbnoff 0 gyra_unit
xuoff12 csoff vbnoff 0 gyra_unit
xuoff13 csoff vbnoff 0 gyra_unit
xuoff14 csoff vbnoff 0 gyra_unit
xuoff15 csoff vbnoff 0 gyra_unit
xuoff16 csoff vbnoff 0 gyra_unit
xcelloff csoff vbcoff 0 vddd ioutpoff ioutnoff 0 gyra_cell_u

* wire estimates
* CS runs across the four quadrants to the cell. X has no metal, so its junction is all it carries.
cwirecson cson 0 40f
cwirecsoff csoff 0 40f

* loads, with IOUTP through a 0 V sense source
* The ideal sinks carry the rest of full scale, so every output sits at VDDA - 0.2 V as at the worst code.
rloadpon vdda outpon 50
cloadpon outpon 0 2p
vsenseon outpon ioutpon 0
irestpon outpon 0 {239*ilsb}
iprobeon 0 outpon dc 0 ac 1
rloadnon vdda ioutnon 50
cloadnon ioutnon 0 2p
irestnon ioutnon 0 {255*ilsb}

rloadpoff vdda outpoff 50
cloadpoff outpoff 0 2p
vsenseoff outpoff ioutpoff 0
irestpoff outpoff 0 {255*ilsb}
iprobeoff 0 outpoff dc 0 ac 1
rloadnoff vdda ioutnoff 50
cloadnoff ioutnoff 0 2p
irestnoff ioutnoff 0 {239*ilsb}

.control
op

* operating point of the on cell
let vx = v(xcellon.xs1.x)
let vcs = v(cson)
let vbc = v(vbcon)
let vbn = v(vbnon)
let vout = v(ioutpon)
let icell_ua = 1e6 * i(vsenseon)
let src_margin_mv = 1000 * (vcs - @m.xuon1.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let casc_margin_mv = 1000 * (vx - vcs - @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[vdsat])
let sw_margin_mv = 1000 * (vout - vx - @m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
print vx vcs vbc vbn vout icell_ua src_margin_mv casc_margin_mv sw_margin_mv

* margins with X moved 60 mV the wrong way during a transition
let casc_margin_dyn_mv = casc_margin_mv - 60
let sw_margin_dyn_mv = sw_margin_mv - 60
print casc_margin_dyn_mv sw_margin_dyn_mv

* overdrives and the switch threshold that saturation at high VDDD needs
let vgst_src = @m.xuon1.xm1.msky130_fd_pr__nfet_01v8[vgs] - @m.xuon1.xm1.msky130_fd_pr__nfet_01v8[vth]
let vgst_casc = @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[vgs] - @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[vth]
let vgst_sw = @m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[vgs] - @m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[vth]
let vth_sw = @m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[vth]
let vgsteff_casc = @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[vgsteff]
let vgsteff_sw = @m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[vgsteff]
print vgst_src vgst_casc vgst_sw vth_sw vgsteff_casc vgsteff_sw

* zone-3 terms: gains, C0 on CS and C1 on X, and the impedance they predict at 100 MHz
* The cell is sixteen slices in parallel, so C1 is sixteen slices' X and C0 takes sixteen cascode sources.
let a_sw = 1 + (@m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[gm] + @m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[gmbs]) / @m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[gds]
let a_casc = 1 + (@m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[gm] + @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[gmbs]) / @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[gds]
let c_unit = @m.xuon1.xm1.msky130_fd_pr__nfet_01v8[capbd] + @m.xuon1.xm1.msky130_fd_pr__nfet_01v8[cgdo] + abs(@m.xuon1.xm1.msky130_fd_pr__nfet_01v8[cgd])
let c_cas_s = @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[capbs] + @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[cgso] + abs(@m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[cgs])
let c0_ff = 1e15 * (16 * c_unit + 16 * c_cas_s + 40f)
let c_cas_d = @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[capbd] + @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[cgdo] + abs(@m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[cgd])
let c_sw_on = @m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[capbs] + @m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[cgso] + abs(@m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[cgs])
let c_sw_off = @m.xcellon.xs1.xmsn.msky130_fd_pr__nfet_01v8[capbs] + @m.xcellon.xs1.xmsn.msky130_fd_pr__nfet_01v8[cgso] + abs(@m.xcellon.xs1.xmsn.msky130_fd_pr__nfet_01v8[cgs])
let c1_ff = 1e15 * 16 * (c_cas_d + c_sw_on + c_sw_off)
let c_switch_gate_ff = 1e15 * (c_sw_on - @m.xcellon.xs1.xmsp.msky130_fd_pr__nfet_01v8[capbs])
let c_casc_overlap_ff = 1e15 * @m.xcellon.xs1.xmc.msky130_fd_pr__nfet_01v8[cgdo]
let lcasc_bound_um = 4 * (vgst_casc / vgst_sw)^2 * 0.15
let lcasc_bound_eff_um = 4 * (vgsteff_casc / vgsteff_sw)^2 * 0.15
let overlap_ratio = c_casc_overlap_ff / c_switch_gate_ff
let z_pred_kohm = 1e-3 * a_sw / (2 * pi * 1e8 * 1e-15 * (c1_ff + c0_ff / a_casc))
print a_sw a_casc c0_ff c1_ff c_switch_gate_ff c_casc_overlap_ff lcasc_bound_um lcasc_bound_eff_um overlap_ratio z_pred_kohm

* impedance into IOUTP, on and off
ac dec 20 1k 10g
let y_on = i(vsenseon) / v(outpon)
let y_off = i(vsenseoff) / v(outpoff)
let z_on = 1 / abs(y_on)
let z_off = 1 / abs(y_off)
let z_switched = 1 / abs(y_on - y_off)
meas ac z_on_100m find z_on at=100meg
meas ac z_switched_100m find z_switched at=100meg
meas ac z_switched_1k find z_switched at=1k
meas ac z_switched_1g find z_switched at=1g
let z_on_kohm = z_on_100m / 1000
let z_switched_kohm = z_switched_100m / 1000
let z_switched_dc_mohm = z_switched_1k / 1e6
let z_switched_1g_kohm = z_switched_1g / 1000
print z_on_kohm z_switched_kohm z_switched_dc_mohm z_switched_1g_kohm
set wr_singlescale
set wr_vecnames
wrdata cell_ac_z.dat z_on z_off z_switched
.endc

.end
