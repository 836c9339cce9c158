* GYRA supply rejection at mid-scale (code 128), 4 mA range, CLK low, every DIN tied to a rail

* KLU for speed
.option klu

* supplies with their AC sources
vvdda vdda 0 dc {vdd} ac 1
vvddd vddd 0 dc {vddd} ac 0
iiref vdda iref 100u
riref vdda iref 10meg

* outputs
rloadp vdda ioutp 50
cloadp ioutp 0 2p
rloadn vdda ioutn 50
cloadn ioutn 0 2p

* code 128: thermometer bits 0 to 7 high, the rest and every binary bit low
.include ../spice/gyra.spice
xdut 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd 0 0 0 0
+ 0 vddd iref ioutp ioutn vdda 0 vddd 0 gyra

.control
ac dec 20 1 100meg
let gain = db(v(ioutn) - v(ioutp))
meas ac psrr_vdda_db max gain
alter vvdda acmag = 0
alter vvddd acmag = 1
ac dec 20 1 100meg
let gain = db(v(ioutn) - v(ioutp))
meas ac psrr_vddd_db max gain
.endc
