* GYRA output impedance at code 240 and code 0, 4 mA range, with a 0 V source in series with IOUTP

* KLU for speed
.option klu

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iiref vdda iref 100u
riref vdda iref 10meg

* outputs, IOUTP through the sense source
* The AC current enters the load node, so the source's current over V(IOUTP) is the core's own admittance.
rloadp vdda outp 50
cloadp outp 0 2p
iprobe 0 outp dc 0 ac 1
vsense outp ioutp 0
rloadn vdda ioutn 50
cloadn ioutn 0 2p

* code 240: every thermometer bit high, every binary bit low; CLK low
vtherm therm 0 {vddd}
.include ../spice/gyra.spice
xdut therm therm therm therm therm therm therm therm therm therm therm therm therm therm therm 0 0 0 0
+ 0 vddd iref ioutp ioutn vdda 0 vddd 0 gyra

.control
set wr_singlescale
set wr_vecnames
ac lin 1 100meg 100meg
let i_re_on = real(i(vsense))
let i_im_on = imag(i(vsense))
let v_re_on = real(v(ioutp))
let v_im_on = imag(v(ioutp))
alter vtherm dc = 0
ac lin 1 100meg 100meg
let i_re_off = real(i(vsense))
let i_im_off = imag(i(vsense))
let v_re_off = real(v(ioutp))
let v_im_off = imag(v(ioutp))
let i_re_on = ac1.i_re_on
let i_im_on = ac1.i_im_on
let v_re_on = ac1.v_re_on
let v_im_on = ac1.v_im_on
wrdata zout.dat i_re_on i_im_on v_re_on v_im_on i_re_off i_im_off v_re_off v_im_off
.endc
