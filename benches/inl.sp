* GYRA static linearity: 256 codes in one DC sweep of the bias and the core, the switch gates on the rails
.param rng=1

* A 10 Gohm shunt on every node gives each code a direct solution without gmin stepping. It moves an
* output by less than 1e-4 LSB.
* KLU and device bypass cut the sweep from 166 s to 47 s and move no level by more than 3e-5 LSB.
.option rshunt=1e10 klu bypass=1

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvbench vbench 0 {vddd}
iiref vdda iref 100u
riref vdda iref 10meg

* range pin through a kit buffer
vrngsrc rngsrc 0 {rng*vddd}
xbufrng rngsrc 0 0 vbench vbench rng sky130_fd_sc_hd__buf_2

* outputs
rloadp vdda ioutp 50
cloadp ioutp 0 2p
rloadn vdda ioutn 50
cloadn ioutn 0 2p

* the DAC without its drivers
* At DC every driver holds SP and SN on its rails, so the gates take the rails directly. Without the
* latches to flip, the sweep needs 27 % fewer iterations, and its nominal levels agree with the whole
* DAC's within 0.0004 LSB. The mismatch samples draw other values for the core than before, because
* ngspice hands out the draws in netlist order and the drivers no longer take theirs first (CPU note).
.include ../spice/gyra_core.spice
.subckt gyra_static SP18 SP17 SP16 SP15 SP14 SP13 SP12 SP11 SP10 SP9 SP8 SP7 SP6 SP5 SP4 SP3 SP2 SP1 SP0
+ SN18 SN17 SN16 SN15 SN14 SN13 SN12 SN11 SN10 SN9 SN8 SN7 SN6 SN5 SN4 SN3 SN2 SN1 SN0
+ RNG IREF IOUTP IOUTN VDDA VSSA
xbias IREF RNG VBN VBC VDDA VSSA gyra_bias
xcore VBN VBC SP18 SP17 SP16 SP15 SP14 SP13 SP12 SP11 SP10 SP9 SP8 SP7 SP6 SP5 SP4 SP3 SP2 SP1 SP0
+ SN18 SN17 SN16 SN15 SN14 SN13 SN12 SN11 SN10 SN9 SN8 SN7 SN6 SN5 SN4 SN3 SN2 SN1 SN0
+ IOUTP IOUTN VSSA gyra_core
.ends gyra_static
xdut sp18 sp17 sp16 sp15 sp14 sp13 sp12 sp11 sp10 sp9 sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn18 sn17 sn16 sn15 sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ rng iref ioutp ioutn vdda 0 gyra_static

* code on the gates
vcode code 0 0
.include include/static_gates.inc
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
rusage totiter
let vdiff = v(ioutn) - v(ioutp)
let code = v(code)
wrdata inl.dat code vdiff
.endc
