GYRA switch driver: delay, crossing, edges, switch source node, power and hold

* switch load, one unary cell of 16 slices on its 16 units, 4 mA range
.param cwire=10f iunit=15.686u vcasc=1.22

* clock and data timing
* thold is set at the sources so that din2 reaches its pin 0.15 ns after clk at tt, because
* buf_2 on the data is about 20 ps slower than buf_4 on the clock (hold_din_ns prints it).
.param tper=5n trf=100p tdin={tdec*1e-9} thold=0.13n

* supplies, split so that the driver and its clock share can be read apart
vdda vdda 0 {vdd}
vdrv vddd_drv 0 {vddd}
vclk vddd_clk 0 {vddd}
vaux vddd_aux 0 {vddd}

* clock through the buffer that stands for the clock tree
vck ck_src 0 pulse(0 {vddd} {tper/2} {trf} {trf} {tper/2-trf} {tper})
xckbuf ck_src 0 0 vddd_clk vddd_clk clk sky130_fd_sc_hd__buf_4
cclk clk 0 10f

* data pattern, one bit per cycle k, set after rising edge k and taken at falling edge k
* bits 1 0 1 0 1 0 1 1 1 0 0 0 1 0
.param t0={tper/2+trf/2}
.func tc(k) {t0+k*tper}
.func tf(k) {t0+k*tper+tper/2}
vdin din_src 0 pwl(0 0
+ {tc(0)+tdin} 0 {tc(0)+tdin+trf} {vddd}
+ {tc(1)+tdin} {vddd} {tc(1)+tdin+trf} 0
+ {tc(2)+tdin} 0 {tc(2)+tdin+trf} {vddd}
+ {tc(3)+tdin} {vddd} {tc(3)+tdin+trf} 0
+ {tc(4)+tdin} 0 {tc(4)+tdin+trf} {vddd}
+ {tc(5)+tdin} {vddd} {tc(5)+tdin+trf} 0
+ {tc(6)+tdin} 0 {tc(6)+tdin+trf} {vddd}
+ {tc(9)+tdin} {vddd} {tc(9)+tdin+trf} 0
+ {tc(12)+tdin} 0 {tc(12)+tdin+trf} {vddd}
+ {tc(13)+tdin} {vddd} {tc(13)+tdin+trf} 0)
xdinbuf din_src 0 0 vddd_aux vddd_aux din sky130_fd_sc_hd__buf_2

* the same pattern, arriving just after the clock rises, for the hold check
vhold hold_src 0 pwl(0 0
+ {tc(0)+thold} 0 {tc(0)+thold+trf} {vddd}
+ {tc(1)+thold} {vddd} {tc(1)+thold+trf} 0
+ {tc(2)+thold} 0 {tc(2)+thold+trf} {vddd}
+ {tc(3)+thold} {vddd} {tc(3)+thold+trf} 0
+ {tc(4)+thold} 0 {tc(4)+thold+trf} {vddd}
+ {tc(5)+thold} {vddd} {tc(5)+thold+trf} 0
+ {tc(6)+thold} 0 {tc(6)+thold+trf} {vddd}
+ {tc(9)+thold} {vddd} {tc(9)+thold+trf} 0
+ {tc(12)+thold} 0 {tc(12)+thold+trf} {vddd}
+ {tc(13)+thold} {vddd} {tc(13)+thold+trf} 0)
xholdbuf hold_src 0 0 vddd_aux vddd_aux din2 sky130_fd_sc_hd__buf_2

* drivers under test
x1 din clk sp sn vddd_drv 0 gyra_drv
x2 din2 clk sp2 sn2 vddd_aux 0 gyra_drv

* unary cell under each driver
.include build/xschem/gyra_unit.spice
.include build/xschem/gyra_slice.spice
.include spice/gyra_cells.spice
.subckt cell_load sp sn outp outn vdda vbn
xu1 cs vbn 0 gyra_unit
xu2 cs vbn 0 gyra_unit
xu3 cs vbn 0 gyra_unit
xu4 cs vbn 0 gyra_unit
xu5 cs vbn 0 gyra_unit
xu6 cs vbn 0 gyra_unit
xu7 cs vbn 0 gyra_unit
xu8 cs vbn 0 gyra_unit
xu9 cs vbn 0 gyra_unit
xu10 cs vbn 0 gyra_unit
xu11 cs vbn 0 gyra_unit
xu12 cs vbn 0 gyra_unit
xu13 cs vbn 0 gyra_unit
xu14 cs vbn 0 gyra_unit
xu15 cs vbn 0 gyra_unit
xu16 cs vbn 0 gyra_unit
xcell cs vcas sp sn outp outn 0 gyra_cell_u
cwirecs cs 0 40f
csp sp 0 {cwire}
csn sn 0 {cwire}
rp vdda outp 50
cp outp 0 2p
rn vdda outn 50
cn outn 0 2p
vcas vcas 0 {vcasc}
.ends

* This deck characterises the driver alone, so the cell's bias is ideal: an ideal current into a
* 16-unit replica, and an ideal cascode gate near the bias block's VBC at tt.
ibias vdda vbn {16*iunit}
xrep1 vbn vbn 0 gyra_unit
xrep2 vbn vbn 0 gyra_unit
xrep3 vbn vbn 0 gyra_unit
xrep4 vbn vbn 0 gyra_unit
xrep5 vbn vbn 0 gyra_unit
xrep6 vbn vbn 0 gyra_unit
xrep7 vbn vbn 0 gyra_unit
xrep8 vbn vbn 0 gyra_unit
xrep9 vbn vbn 0 gyra_unit
xrep10 vbn vbn 0 gyra_unit
xrep11 vbn vbn 0 gyra_unit
xrep12 vbn vbn 0 gyra_unit
xrep13 vbn vbn 0 gyra_unit
xrep14 vbn vbn 0 gyra_unit
xrep15 vbn vbn 0 gyra_unit
xrep16 vbn vbn 0 gyra_unit
xload1 sp sn outp outn vdda vbn cell_load
xload2 sp2 sn2 outp2 outn2 vdda vbn cell_load

.options method=gear
.tran 2p 73n
.save v(clk) v(sp) v(sn) v(sp2) v(sn2) v(xload1.xcell.xs1.x) v(din) v(din2) i(vdrv) i(vclk)

* falling clock edges k at the driver's pin
.meas tran tf2 when v(clk)='vddd/2' fall=3
.meas tran tf3 when v(clk)='vddd/2' fall=4
.meas tran tf4 when v(clk)='vddd/2' fall=5
.meas tran tf5 when v(clk)='vddd/2' fall=6
.meas tran tf9 when v(clk)='vddd/2' fall=10
.meas tran tf12 when v(clk)='vddd/2' fall=13
.meas tran tf13 when v(clk)='vddd/2' fall=14

* crossings of SP and SN
.meas tran tx2 when v(sp)=v(sn) td='tc(2)+tper/2-0.2n' cross=1
.meas tran tx3 when v(sp)=v(sn) td='tc(3)+tper/2-0.2n' cross=1
.meas tran tx4 when v(sp)=v(sn) td='tc(4)+tper/2-0.2n' cross=1
.meas tran tx5 when v(sp)=v(sn) td='tc(5)+tper/2-0.2n' cross=1
.meas tran tx9 when v(sp)=v(sn) td='tc(9)+tper/2-0.2n' cross=1
.meas tran tx12 when v(sp)=v(sn) td='tc(12)+tper/2-0.2n' cross=1
.meas tran tx13 when v(sp)=v(sn) td='tc(13)+tper/2-0.2n' cross=1
.meas tran vx2 find v(sp) when v(sp)=v(sn) td='tc(2)+tper/2-0.2n' cross=1
.meas tran vx3 find v(sp) when v(sp)=v(sn) td='tc(3)+tper/2-0.2n' cross=1
.meas tran vx4 find v(sp) when v(sp)=v(sn) td='tc(4)+tper/2-0.2n' cross=1
.meas tran vx5 find v(sp) when v(sp)=v(sn) td='tc(5)+tper/2-0.2n' cross=1
.meas tran vx9 find v(sp) when v(sp)=v(sn) td='tc(9)+tper/2-0.2n' cross=1
.meas tran vx12 find v(sp) when v(sp)=v(sn) td='tc(12)+tper/2-0.2n' cross=1
.meas tran vx13 find v(sp) when v(sp)=v(sn) td='tc(13)+tper/2-0.2n' cross=1

* delay, rising bits at k = 2, 4, 12 and falling bits at k = 3, 5, 9, 13
.meas tran d2 param='tx2-tf2'
.meas tran d3 param='tx3-tf3'
.meas tran d4 param='tx4-tf4'
.meas tran d5 param='tx5-tf5'
.meas tran d9 param='tx9-tf9'
.meas tran d12 param='tx12-tf12'
.meas tran d13 param='tx13-tf13'
.meas tran t_delay_rise_ns param='max(max(d2,d4),d12)*1e9'
.meas tran t_delay_fall_ns param='max(max(d3,d5),max(d9,d13))*1e9'
.meas tran t_delay_spread_ps param='(max(max(max(d2,d4),d12),max(max(d3,d5),max(d9,d13)))-min(min(min(d2,d4),d12),min(min(d3,d5),min(d9,d13))))*1e12'
.meas tran v_cross_frac param='min(min(min(vx2,vx3),min(vx4,vx5)),min(min(vx9,vx12),vx13))/vddd'

* 10-90 % edges at the switch gates, both directions on both gates
.meas tran spr trig v(sp) val='0.1*vddd' rise=3 targ v(sp) val='0.9*vddd' rise=3
.meas tran spf trig v(sp) val='0.9*vddd' fall=3 targ v(sp) val='0.1*vddd' fall=3
.meas tran snr trig v(sn) val='0.1*vddd' rise=3 targ v(sn) val='0.9*vddd' rise=3
.meas tran snf trig v(sn) val='0.9*vddd' fall=3 targ v(sn) val='0.1*vddd' fall=3
.meas tran t_edge_ps param='max(max(spr,spf),max(snr,snf))*1e12'

* switch source node, settled value just before each edge and its extremes after it
.meas tran xs2 find v(xload1.xcell.xs1.x) at='tf(2)'
.meas tran xs3 find v(xload1.xcell.xs1.x) at='tf(3)'
.meas tran xs9 find v(xload1.xcell.xs1.x) at='tf(9)'
.meas tran xs12 find v(xload1.xcell.xs1.x) at='tf(12)'
.meas tran xn2 min v(xload1.xcell.xs1.x) from='tf(2)' to='tf(2)+1.5n'
.meas tran xn3 min v(xload1.xcell.xs1.x) from='tf(3)' to='tf(3)+1.5n'
.meas tran xn9 min v(xload1.xcell.xs1.x) from='tf(9)' to='tf(9)+1.5n'
.meas tran xn12 min v(xload1.xcell.xs1.x) from='tf(12)' to='tf(12)+1.5n'
.meas tran xm2 max v(xload1.xcell.xs1.x) from='tf(2)' to='tf(2)+1.5n'
.meas tran xm3 max v(xload1.xcell.xs1.x) from='tf(3)' to='tf(3)+1.5n'
.meas tran xm9 max v(xload1.xcell.xs1.x) from='tf(9)' to='tf(9)+1.5n'
.meas tran xm12 max v(xload1.xcell.xs1.x) from='tf(12)' to='tf(12)+1.5n'
.meas tran x_settled_v param='xs2'
.meas tran x_dip_mv param='max(max(xs2-xn2,xs3-xn3),max(xs9-xn9,xs12-xn12))*1e3'
.meas tran x_rise_mv param='max(max(xm2-xs2,xm3-xs3),max(xm9-xs9,xm12-xs12))*1e3'

* power over four whole periods of toggling data
* The clock buffer drives both drivers, so half of its power is charged to each.
.meas tran idrv avg i(vdrv) from='tf(1)' to='tf(5)'
.meas tran iclk avg i(vclk) from='tf(1)' to='tf(5)'
.meas tran drv_power_uw param='-(idrv+iclk/2)*vddd*1e6'
.meas tran clk_share_uw param='-iclk/2*vddd*1e6'

* hold check: data for cycle k reaches din2 just after rising edge k and must wait for falling edge k
.meas tran tr2 when v(clk)='vddd/2' rise=3
.meas tran tr3 when v(clk)='vddd/2' rise=4
.meas tran th2 when v(din2)='vddd/2' rise=2
.meas tran hold_din_ns param='(th2-tr2)*1e9'
.meas tran gsp2 max v(sp2) from='tc(2)' to='tf(2)'
.meas tran gsn2 min v(sn2) from='tc(2)' to='tf(2)'
.meas tran gsp3 min v(sp2) from='tc(3)' to='tf(3)'
.meas tran gsn3 max v(sn2) from='tc(3)' to='tf(3)'
.meas tran hold_glitch_mv param='max(max(gsp2,vddd-gsn2),max(vddd-gsp3,gsn3))*1e3'

.end
