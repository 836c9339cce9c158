* GYRA under test, with the decoder outputs on its thermometer and binary inputs

.include ../../spice/gyra.spice
xdut t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+ clk rng iref ioutp ioutn vdda 0 vddd 0 gyra
