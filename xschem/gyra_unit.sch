v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=7 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W L = 28 um2 gives 0.96 % sigma(I_LSB) at 1 mA} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=S}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=G}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=S}
