* GYRA settling: full-scale steps 0 to 255 and back at 200 MS/s, 4 mA range
.param rng=1 tclk0=4.9n tadv=0

* KLU, and Gear because trapezoidal integration rings on VBN's 30 pF
* Device bypass stays off, because it moved levels by up to 0.09 LSB against a run at reltol = 1e-4.
* The band is 0.5 LSB, 0.05 % of the output's level, so the tails need short steps: with the usual
* 100 ps maximum step the settling time came out 140 ps early against a run at reltol = 1e-4 and 10 ps.
* The grid source puts a PWL corner every 50 ps for 2.5 ns after each full-scale step, and ngspice lands
* a time point on each, so the tails get short steps while the plateaus keep 100 ps. The settling time
* is read where the output crosses the band's edge between two points, so it does not move with the step.
.option klu bypass=0 method=gear
.include include/supplies.inc
.include include/clock.inc
.include include/decoder.inc
.include include/dac.inc
.include include/align.inc
.include ../build/patterns/settle_grid.inc

astimulus [stim0 stim1 stim2 stim3 stim4 stim5 stim6 stim7 stim8] stimulus
.model stimulus d_source input_file="$ROOT/build/patterns/settle.vec"

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vddd) v(tdecv) v(clk) v(ioutp) v(ioutn) v(xdut.vbn) v(b0) v(t14)

* alignment run, as in the levels bench
tran 100p 20n
meas tran clk_rise3 when v(clk)={vddd/2} rise=3
meas tran din_rise when v(b0)={vddd/2} rise=1
let advance = din_rise - clk_rise3 - v(tdecv)[0]*1e-9
alterparam tadv = $&advance
reset

* main run
tran 100p 118n
meas tran clk_rise3 when v(clk)={vddd/2} rise=3
meas tran din_rise when v(b0)={vddd/2} rise=1
let align_err_ps = 1e12 * abs(din_rise - clk_rise3 - v(tdecv)[0]*1e-9)
print align_err_ps

* A misaligned decoder writes no record, so the rows of this bench fail rather than pass with a note.
let vdiff = v(ioutn) - v(ioutp)
let clk = v(clk)
let vbn = v(xdut.vbn)
if align_err_ps > 50
  echo "Error: DIN crosses mid-supply more than 50 ps away from tdec after the CLK pin"
else
  wrdata settle.dat vdiff clk vbn
end
.endc
