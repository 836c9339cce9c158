* GYRA model parameters: cell currents, admittances, switching transients and a 32-code sweep from one draw
.include @HEADER@
.include @NETLIST@
.include @CELLS_HD@
.include @TOP@

* A 10 Gohm shunt on every node gives each DC point a direct solution, as in the INL bench.
.option klu rshunt=1e10 bypass=1

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvbench vbench 0 {vddd}
iiref vdda iref 100u
riref vdda iref 10meg

* range pin through a kit buffer
vrngsrc rngsrc 0 {rng*vddd}
xbufrng rngsrc 0 0 vbench vbench rng sky130_fd_sc_hd__buf_2

* outputs, each through a 0 V sense source into the core
* The AC current enters the IOUTP load node, so the source's current over V(IOUTP) is the core's own
* admittance on that side.
rloadp vdda outp 50
cloadp outp 0 2p
iprobe 0 outp dc 0 ac 1
vsensep outp ioutp 0
rloadn vdda outn 50
cloadn outn 0 2p
vsensen outn ioutn 0

* pin clock, low at the start so the latches take the first code
vclksrc clksrc 0 pulse(0 {vddd} @TCLK0@ 100p 100p 2.4n 5n)
xbufclk clksrc 0 0 vbench vbench clk sky130_fd_sc_hd__buf_8

* step selector for the DC sweep and the AC runs: -1 is code 0, 0 to 18 steers cell k alone,
* 19 to 50 are the codes round(255 k/31)
vselect select 0 -1
rselect select 0 1meg
bcode code 0 v = v(select) > 18.5 ? floor(255*(v(select) - 19)/31 + 0.5) : 0
rcode code 0 1meg

* decoder outputs
.include din.inc

xdut t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+ clk rng iref ioutp ioutn vdda 0 vddd 0 gyra

.include @ROOT@/benches/include/nodeset.inc

.control
set wr_singlescale
set wr_vecnames
rusage cputime

* DC: every cell alone, then the 32 codes
* The sweep runs with ngspice's compatibility flags cleared, as in the INL bench.
unset ngbehavior
source @ROOT@/benches/include/plain_dc.cmd
dc vselect 0 50 1
let select = v(select)
let code = v(code)
let ip = i(vsensep)
let in = i(vsensen)
let vp = v(ioutp)
let vn = v(ioutn)
wrdata dc.dat select code ip in vp vn
echo "part dc"
rusage cputime
rusage totiter

* AC at 95 MHz on IOUTP, at code 0 and with one cell of each measured type alone
foreach selection @AC_SELECTIONS@
  alter vselect dc = $selection
  ac lin 1 95meg 95meg
  let yi_re = real(i(vsensep))
  let yi_im = imag(i(vsensep))
  let yv_re = real(v(ioutp))
  let yv_im = imag(v(ioutp))
  wrdata ac_$selection yi_re yi_im yv_re yv_im
end
echo "part ac"
rusage cputime
rusage totiter

* transient of the drivers with their cells
* Device bypass is off here, because on this run it moved a unary cell's switching charge by 1.8 fC.
* Gear, the default charge tolerance and the 200 ps step stay. Against a run with reltol = 1e-4,
* chgtol = 1e-12 moved the model's 1 mA tone by 2.2 dB, and trap rang by 0.3 uA in the waves' tails.
alter vselect dc = -1
option bypass=0 method=gear
save v(clk) i(vsensep) i(vsensen) v(ioutp) v(ioutn) @GATES@
tran 100p @TSTOP@ 0 @TMAX@
let ip = i(vsensep)
let in = i(vsensen)
let vp = v(ioutp)
let vn = v(ioutn)
let clk = v(clk)
wrdata tran.dat clk ip in vp vn
@GATE_TABLE@
echo "part tran"
rusage cputime
rusage totiter traniter tranpoints accept rejected
.endc
.end
