* GYRA bench supplies, reference, range pin and output loads

* supplies
* vbench feeds the bench's own logic buffers, so their power stays out of the IP's figures
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvbench vbench 0 {vddd}

* 100 uA reference from VDDA, with the source's own 10 Mohm
iiref vdda iref 100u
riref vdda iref 10meg

* range pin through a kit buffer
vrngsrc rngsrc 0 {rng*vddd}
xbufrng rngsrc 0 0 vbench vbench rng sky130_fd_sc_hd__buf_2

* outputs: 50 ohm to VDDA and 2 pF of pad and bench load
rloadp vdda ioutp 50
cloadp ioutp 0 2p
rloadn vdda ioutn 50
cloadn ioutn 0 2p
