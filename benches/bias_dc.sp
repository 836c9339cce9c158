gyra_bias testbench: IREP, VBC and range settling
* vcs_margin_mv reads the unit's vdsat, so run this deck with --schematic.

.param rng=1
.param wu=7 lu=4 wc=1.5 lc=0.3
.param tswitch1=0.2u tswitch2=2.2u

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpower vdda vdda_bias 0
vrngflag rngflag 0 {rng}

* 100 uA reference from VDDA with 10 Mohm source impedance
iref vdda iref 100u
rref vdda iref 10meg

* range input through a kit buffer, toggled twice
vrng rng_in 0 pwl(0 {rng*vddd} {tswitch1} {rng*vddd} {tswitch1+0.2n} {(1-rng)*vddd}
+ {tswitch2} {(1-rng)*vddd} {tswitch2+0.2n} {rng*vddd})
xbuf rng_in 0 0 vddd vddd rng sky130_fd_sc_hd__buf_2

x1 iref rng irep vbc vdda_bias 0 gyra_bias

* IREP into the 16-unit replica
virep irep vbn 0
xrep1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep5 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep6 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep7 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep8 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep9 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep10 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep11 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep12 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep13 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep14 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep15 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}
xrep16 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}

* gates of the other 255 units
vcsload csload 0 0.4
xgates csload vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} m=255 ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}

* one unary cell: 16 units under 16 cascode fingers, X a switch V_GS below VDDD
vx x 0 {vddd-0.85}
xcasc x vbc cs 0 sky130_fd_pr__nfet_01v8 W={wc} L={lc} m=16 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xunit cs vbn 0 0 sky130_fd_pr__nfet_01v8 W={wu} L={lu} m=16 ad={wu*0.29} as={wu*0.29} pd={2*(wu+0.29)} ps={2*(wu+0.29)}

* cascode gates of the other 18 cells
cvbc vbc 0 0.5p

* Gear integration, because trapezoidal steps leave a slowly decaying false current
* in the 30 pF of VBN gate that reads as a 600 ns settling tail.
.option method=gear

.control
op
let irep_ua = i(virep)*1e6
let irep_ideal_ua = 62.745*(1+3*v(rngflag))
let irep_err_pct = (irep_ua/irep_ideal_ua-1)*100
let vbn = v(vbn)
let vbc = v(vbc)
let vcs = v(cs)
let vcs_margin_mv = (v(cs)-@m.xunit.msky130_fd_pr__nfet_01v8[vdsat])*1000
let bias_power_uw = v(vdda)*(i(vpower)-i(virep))*1e6
print irep_ua irep_err_pct vbn vbc vcs vcs_margin_mv bias_power_uw

* settling after each range change, to 0.5 LSB of full scale
tran 1n 4.2u
meas tran irep_final1 avg i(virep) from=2.0u to=2.2u
meas tran irep_final2 avg i(virep) from=4.0u to=4.2u
let excess1 = abs(i(virep)-irep_final1)-irep_final1*0.5/255
let excess2 = abs(i(virep)-irep_final2)-irep_final2*0.5/255
meas tran tlast1 when excess1=0 cross=last from=0.2u to=2.2u
meas tran tlast2 when excess2=0 cross=last from=2.2u to=4.2u
let settle1 = (tlast1-0.2e-6)*1e9
let settle2 = (tlast2-2.2e-6)*1e9
let rng_settle_ns = max(settle1, settle2)
print settle1 settle2 rng_settle_ns
.endc

.end
