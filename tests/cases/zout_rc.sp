* zout measurement case: an RC of known value in place of the core
* 100 kohm with 0.1 pF stands for code 240 and 1 Mohm with 0.15 pF for code 0, so at 100 MHz
* 15/|Y_on| = 235.77 kohm and 15/|Y_on - Y_off| = 459.00 kohm.
vvdda vdda 0 1.8
rloadp vdda outp 50
cloadp outp 0 2p
iprobe 0 outp dc 0 ac 1
vsense outp ioutp 0
rcore ioutp 0 {rcore}
ccore ioutp 0 {ccore}
.param rcore=100k ccore=0.1p

.control
set wr_singlescale
set wr_vecnames
ac lin 1 100meg 100meg
let i_re_on = real(i(vsense))
let i_im_on = imag(i(vsense))
let v_re_on = real(v(ioutp))
let v_im_on = imag(v(ioutp))
alterparam rcore = 1meg
alterparam ccore = 0.15p
reset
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
quit
.endc
.end
