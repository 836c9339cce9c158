* GYRA levels: code ramp and 16-code pattern at 200 MS/s through the d_cosim decoder
.param rng=1 tclk0=4.9n tadv=0

* KLU, and Gear because trapezoidal integration rings on VBN's 30 pF
* Device bypass stays off, because it moved levels by up to 0.09 LSB against a run at reltol = 1e-4.
* Without it, the looser charge tolerance and the 1 ns maximum step move no level by more than
* 0.0001 LSB. ngspice sets trtol to 1 where XSPICE devices are present, and xtrtol puts back the usual
* 7. That is safe here because the decoder's clock is digital and every decoder event has its own
* time point, so no DIN edge follows the time step.
.option klu bypass=0 method=gear chgtol=1e-12
.include include/supplies.inc
.include include/clock.inc
.include include/decoder.inc
.include include/dac.inc
.include include/align.inc

astimulus [stim0 stim1 stim2 stim3 stim4 stim5 stim6 stim7 stim8] stimulus
.model stimulus d_source input_file="$ROOT/build/patterns/levels.vec"

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vddd) v(tdecv) v(clk) v(ioutp) v(ioutn) v(b0) v(t14)

* alignment run
* With the decoder's clock digital and a time point on every event, one run puts DIN on tdec: a
* second one corrected it by 0 ps in every levels run of the last sign-off run.
tran 100p 20n
meas tran clk_rise2 when v(clk)={vddd/2} rise=2
meas tran din_rise when v(b0)={vddd/2} rise=1
meas tran clk_rise3 when v(clk)={vddd/2} rise=3
meas tran din_fall when v(t14)={vddd/2} fall=1
let advance = (din_rise - clk_rise2 + din_fall - clk_rise3)/2 - v(tdecv)[0]*1e-9
alterparam tadv = $&advance
reset

* main run
* Each DIN may sit up to 50 ps from tdec; a decoder path that is wrong by a bridge delay is further off.
tran 100p 1383n 0 1n
meas tran clk_rise2 when v(clk)={vddd/2} rise=2
meas tran din_rise when v(b0)={vddd/2} rise=1
meas tran clk_rise3 when v(clk)={vddd/2} rise=3
meas tran din_fall when v(t14)={vddd/2} fall=1
let rise_err = abs(din_rise - clk_rise2 - v(tdecv)[0]*1e-9)
let fall_err = abs(din_fall - clk_rise3 - v(tdecv)[0]*1e-9)
let align_err_ps = 1e12 * (rise_err + fall_err + abs(rise_err - fall_err)) / 2
print align_err_ps

* A misaligned decoder writes no levels, so the rows of this bench fail rather than pass with a note.
let vdiff = v(ioutn) - v(ioutp)
let clk = v(clk)
if align_err_ps > 50
  echo "Error: DIN crosses mid-supply more than 50 ps away from tdec after the CLK pin"
else
  wrdata levels.dat vdiff clk
end
.endc
