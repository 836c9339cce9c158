* GYRA tone: coherent full-scale sine of 123 cycles in 256 samples at 200 MS/s through the d_cosim decoder
.param rng=1 tclk0=4.9n tadv=0

* KLU, and Gear because trapezoidal integration rings on VBN's 30 pF
* Device bypass stays off, because it moved levels by up to 0.09 LSB in the levels bench.
.option klu bypass=0 method=gear
.include include/supplies.inc
.include include/clock.inc
.include include/decoder.inc
.include include/dac.inc
.include include/align.inc

astimulus [stim0 stim1 stim2 stim3 stim4 stim5 stim6 stim7 stim8] stimulus
.model stimulus d_source input_file="$ROOT/build/patterns/tone.vec"

.control
set wr_singlescale
set wr_vecnames
save v(vddd) v(tdecv) v(clk) v(ioutp) v(ioutn) v(b0) v(t14)

* alignment run, as in the levels bench
tran 100p 20n
meas tran clk_rise2 when v(clk)={vddd/2} rise=2
meas tran din_rise when v(b0)={vddd/2} rise=1
meas tran clk_rise3 when v(clk)={vddd/2} rise=3
meas tran din_fall when v(t14)={vddd/2} fall=1
let advance = (din_rise - clk_rise2 + din_fall - clk_rise3)/2 - v(tdecv)[0]*1e-9
alterparam tadv = $&advance
reset

* main run: three warm-up steps, 48 warm-up samples, then the 256-sample record
tran 100p 1545n
meas tran clk_rise2 when v(clk)={vddd/2} rise=2
meas tran din_rise when v(b0)={vddd/2} rise=1
meas tran clk_rise3 when v(clk)={vddd/2} rise=3
meas tran din_fall when v(t14)={vddd/2} fall=1
let rise_err = din_rise - clk_rise2 - v(tdecv)[0]*1e-9
let fall_err = din_fall - clk_rise3 - v(tdecv)[0]*1e-9
if abs(rise_err) > 50e-12 | abs(fall_err) > 50e-12
  echo "Error: DIN crosses mid-supply more than 50 ps away from tdec after the CLK pin"
end

let vdiff = v(ioutn) - v(ioutp)
let clk = v(clk)
wrdata tone.dat vdiff clk
.endc
