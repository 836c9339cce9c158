* GYRA static linearity: 256 codes in one DC sweep with CLK low, so every driver latch is transparent
.param rng=1

* A 10 Gohm shunt on every node gives the drivers' internal nodes a DC path, so each code converges
* without gmin stepping. It moves an output by less than 1e-4 LSB.
* KLU and device bypass cut the sweep from 166 s to 47 s and move no level by more than 3e-5 LSB.
.option rshunt=1e10 klu bypass=1

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvbench vbench 0 {vddd}
iiref vdda iref 100u
riref vdda iref 10meg

* range and clock pins through kit buffers
vrngsrc rngsrc 0 {rng*vddd}
xbufrng rngsrc 0 0 vbench vbench rng sky130_fd_sc_hd__buf_2
vclksrc clksrc 0 0
xbufclk clksrc 0 0 vbench vbench clk sky130_fd_sc_hd__buf_8

* outputs
rloadp vdda ioutp 50
cloadp ioutp 0 2p
rloadn vdda ioutn 50
cloadn ioutn 0 2p

* code levels through kit buffers
vcode code 0 0
.include include/static_code.inc

.include include/dac.inc
.include include/nodeset.inc


.control
set wr_singlescale
set wr_vecnames

* continuation between codes
* The kit needs ngspice's HSPICE mode while the netlist is read, and in that mode every point of a
* DC sweep is solved from scratch, which takes about seven times as long. The models are read by
* now, so the sweep itself runs with the flags cleared. The levels agree to 15 nV.
unset ngbehavior
source $ROOT/benches/include/plain_dc.cmd
dc vcode 0 255 1
let vdiff = v(ioutn) - v(ioutp)
let code = v(code)
wrdata inl.dat code vdiff
.endc
