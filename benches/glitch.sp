* GYRA glitch charge: single binary and unary steps and the major carry about code 112, through the real drivers
.param rng=1 tclk0=4.9n
.param cvbn=1f cvbc=1f

* device bypass off, as in the levels bench
.option klu bypass=0 method=gear
.include include/supplies.inc
.include include/dac.inc

* pin clock, low at the start so the latches take the first code
vclksrc clksrc 0 pulse(0 {vddd} {tclk0} 100p 100p 2.4n 5n)
xbufclk clksrc 0 0 vbench vbench clk sky130_fd_sc_hd__buf_8

* codes by cycle, each converted at the falling edge of its cycle:
* 112 112 113 112 120 112 128 112 127 127 128 127 112 112
* T0 to T6 stay high and T8 to T14 low, so only T7 and the binary bits move.
.func tc(k) {tclk0 + k*5n + tdec*1e-9}
.func up(k) {tc(k)+100p}
vta7 ta7 0 pwl(0 0 {tc(6)} 0 {up(6)} {vddd} {tc(7)} {vddd} {up(7)} 0
+ {tc(10)} 0 {up(10)} {vddd} {tc(11)} {vddd} {up(11)} 0)
vba3 ba3 0 pwl(0 0 {tc(4)} 0 {up(4)} {vddd} {tc(5)} {vddd} {up(5)} 0
+ {tc(8)} 0 {up(8)} {vddd} {tc(10)} {vddd} {up(10)} 0 {tc(11)} 0 {up(11)} {vddd} {tc(12)} {vddd} {up(12)} 0)
vba2 ba2 0 pwl(0 0 {tc(8)} 0 {up(8)} {vddd} {tc(10)} {vddd} {up(10)} 0
+ {tc(11)} 0 {up(11)} {vddd} {tc(12)} {vddd} {up(12)} 0)
vba1 ba1 0 pwl(0 0 {tc(8)} 0 {up(8)} {vddd} {tc(10)} {vddd} {up(10)} 0
+ {tc(11)} 0 {up(11)} {vddd} {tc(12)} {vddd} {up(12)} 0)
vba0 ba0 0 pwl(0 0 {tc(2)} 0 {up(2)} {vddd} {tc(3)} {vddd} {up(3)} 0
+ {tc(8)} 0 {up(8)} {vddd} {tc(10)} {vddd} {up(10)} 0
+ {tc(11)} 0 {up(11)} {vddd} {tc(12)} {vddd} {up(12)} 0)
vtaon taon 0 {vddd}
vtaoff taoff 0 0

* every decoder output through a kit buffer, as the decoder's flops would drive it
xbuft14 taoff 0 0 vbench vbench t14 sky130_fd_sc_hd__buf_2
xbuft13 taoff 0 0 vbench vbench t13 sky130_fd_sc_hd__buf_2
xbuft12 taoff 0 0 vbench vbench t12 sky130_fd_sc_hd__buf_2
xbuft11 taoff 0 0 vbench vbench t11 sky130_fd_sc_hd__buf_2
xbuft10 taoff 0 0 vbench vbench t10 sky130_fd_sc_hd__buf_2
xbuft9 taoff 0 0 vbench vbench t9 sky130_fd_sc_hd__buf_2
xbuft8 taoff 0 0 vbench vbench t8 sky130_fd_sc_hd__buf_2
xbuft7 ta7 0 0 vbench vbench t7 sky130_fd_sc_hd__buf_2
xbuft6 taon 0 0 vbench vbench t6 sky130_fd_sc_hd__buf_2
xbuft5 taon 0 0 vbench vbench t5 sky130_fd_sc_hd__buf_2
xbuft4 taon 0 0 vbench vbench t4 sky130_fd_sc_hd__buf_2
xbuft3 taon 0 0 vbench vbench t3 sky130_fd_sc_hd__buf_2
xbuft2 taon 0 0 vbench vbench t2 sky130_fd_sc_hd__buf_2
xbuft1 taon 0 0 vbench vbench t1 sky130_fd_sc_hd__buf_2
xbuft0 taon 0 0 vbench vbench t0 sky130_fd_sc_hd__buf_2
xbufb3 ba3 0 0 vbench vbench b3 sky130_fd_sc_hd__buf_2
xbufb2 ba2 0 0 vbench vbench b2 sky130_fd_sc_hd__buf_2
xbufb1 ba1 0 0 vbench vbench b1 sky130_fd_sc_hd__buf_2
xbufb0 ba0 0 0 vbench vbench b0 sky130_fd_sc_hd__buf_2

* Stiff bias for the kick experiments only: cvbn and cvbc default to 1 fF, which changes nothing.
cstiffvbn xdut.vbn 0 {cvbn}
cstiffvbc xdut.vbc 0 {cvbc}

.control
set wr_singlescale
set wr_vecnames
save v(vddd) v(clk) v(ioutp) v(ioutn) v(xdut.vbn) v(xdut.vbc) v(xdut.xcore.xcellu8.xs1.x) v(xdut.xcore.xcellb1.xs1.x)
save v(xdut.sp11) v(xdut.sn11) v(xdut.sp3) v(xdut.sn3) v(xdut.sp0) v(xdut.sn0)
tran 20p 78n
let vdiff = v(ioutn) - v(ioutp)
let period = 5e-9

* settled level at 90 % of each cycle and the area of the output about it over the cycle
let level = vector(14)
let area = vector(14)
let edge = vector(14)
let k = 0
while k < 14
  let count = k + 1
  meas tran fall_edge when v(clk)={vddd/2} fall=$&count
  let sample = fall_edge + 0.9*period
  let stop = fall_edge + period
  meas tran settled find vdiff at=$&sample
  meas tran integral integ vdiff from=$&fall_edge to=$&stop
  let level[k] = settled
  let area[k] = integral - period*settled
  let edge[k] = fall_edge
  let k = k + 1
end

* The unary step fixes the common delay and the LSB. What is left of each step's area is charge that
* no linear response would give, in LSB periods (78 fC in the 4 mA range, 20 fC in the 1 mA range).
let step = vector(14)
let k = 1
while k < 14
  let step[k] = level[k] - level[k-1]
  let k = k + 1
end
let lsb = (level[6] - level[7])/16
let tau = -(area[6] - area[7])/(step[6] - step[7])
let excess = (area + step*tau)/(lsb*period)
let tau_ps = tau*1e12
let lsb_mv = lsb*1e3
echo "tau_ps = $&tau_ps"
echo "lsb_mv = $&lsb_mv"
let q_static_112 = excess[13]
echo "q_static_112 = $&q_static_112"
let q_b1_on = excess[2]
echo "q_b1_on = $&q_b1_on"
let q_b1_off = excess[3]
echo "q_b1_off = $&q_b1_off"
let q_b8_on = excess[4]
echo "q_b8_on = $&q_b8_on"
let q_b8_off = excess[5]
echo "q_b8_off = $&q_b8_off"
let q_u_even = excess[6]
echo "q_u_even = $&q_u_even"
let q_0_to_15 = excess[8]
echo "q_0_to_15 = $&q_0_to_15"
let q_static_127 = excess[9]
echo "q_static_127 = $&q_static_127"
let q_carry_up = excess[10]
echo "q_carry_up = $&q_carry_up"
let q_carry_down = excess[11]
echo "q_carry_down = $&q_carry_down"
let q_15_to_0 = excess[12]
echo "q_15_to_0 = $&q_15_to_0"

* switch gate crossings against the clock edge: a binary cell against the unary cell, both directions
let edge2 = edge[2]
let edge3 = edge[3]
let edge4 = edge[4]
let edge5 = edge[5]
let edge6 = edge[6]
let edge7 = edge[7]
let edge8 = edge[8]
meas tran cross_u_on when v(xdut.sp11)=v(xdut.sn11) from=$&edge6 to=$&edge7
meas tran cross_u_off when v(xdut.sp11)=v(xdut.sn11) from=$&edge7 to=$&edge8
meas tran cross_b1_on when v(xdut.sp0)=v(xdut.sn0) from=$&edge2 to=$&edge3
meas tran cross_b1_off when v(xdut.sp0)=v(xdut.sn0) from=$&edge3 to=$&edge4
meas tran cross_b8_on when v(xdut.sp3)=v(xdut.sn3) from=$&edge4 to=$&edge5
meas tran cross_b8_off when v(xdut.sp3)=v(xdut.sn3) from=$&edge5 to=$&edge6
let skew_b1_on_ps = (cross_b1_on - edge[2] - cross_u_on + edge[6])*1e12
let skew_b1_off_ps = (cross_b1_off - edge[3] - cross_u_off + edge[7])*1e12
let skew_b8_on_ps = (cross_b8_on - edge[4] - cross_u_on + edge[6])*1e12
let skew_b8_off_ps = (cross_b8_off - edge[5] - cross_u_off + edge[7])*1e12
echo "skew_b1_on_ps = $&skew_b1_on_ps"
echo "skew_b1_off_ps = $&skew_b1_off_ps"
echo "skew_b8_on_ps = $&skew_b8_on_ps"
echo "skew_b8_off_ps = $&skew_b8_off_ps"

* bias kicks over the cycle of the unary step, and the switch source node
let unary = edge[6]
let unary_end = edge[6] + 2e-9
let cycle_end = edge[6] + period
meas tran vbn0 find v(xdut.vbn) at=$&unary
meas tran vbnmax max v(xdut.vbn) from=$&unary to=$&cycle_end
meas tran vbnmin min v(xdut.vbn) from=$&unary to=$&cycle_end
meas tran vbc0 find v(xdut.vbc) at=$&unary
meas tran vbcmax max v(xdut.vbc) from=$&unary to=$&cycle_end
meas tran vbcmin min v(xdut.vbc) from=$&unary to=$&cycle_end
meas tran x0 find v(xdut.xcore.xcellu8.xs1.x) at=$&unary
meas tran xmax max v(xdut.xcore.xcellu8.xs1.x) from=$&unary to=$&unary_end
meas tran xmin min v(xdut.xcore.xcellu8.xs1.x) from=$&unary to=$&unary_end
let binary = edge[2]
let binary_end = edge[2] + 2e-9
meas tran xb0 find v(xdut.xcore.xcellb1.xs1.x) at=$&binary
meas tran xbmax max v(xdut.xcore.xcellb1.xs1.x) from=$&binary to=$&binary_end
meas tran xbmin min v(xdut.xcore.xcellb1.xs1.x) from=$&binary to=$&binary_end
let vbn_up_mv = (vbnmax - vbn0)*1e3
let vbn_down_mv = (vbn0 - vbnmin)*1e3
let vbc_up_mv = (vbcmax - vbc0)*1e3
let vbc_down_mv = (vbc0 - vbcmin)*1e3
let x_rise_mv = (xmax - x0)*1e3
let x_dip_mv = (x0 - xmin)*1e3
echo "vbn_up_mv = $&vbn_up_mv"
echo "vbn_down_mv = $&vbn_down_mv"
echo "vbc_up_mv = $&vbc_up_mv"
echo "vbc_down_mv = $&vbc_down_mv"
echo "x_rise_mv = $&x_rise_mv"
echo "x_dip_mv = $&x_dip_mv"
let xb_rise_mv = (xbmax - xb0)*1e3
let xb_dip_mv = (xb0 - xbmin)*1e3
echo "xb1_rise_mv = $&xb_rise_mv"
echo "xb1_dip_mv = $&xb_dip_mv"

let clk = v(clk)
wrdata glitch.dat vdiff clk
.endc
