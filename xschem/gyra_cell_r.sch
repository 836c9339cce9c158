v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC W=1.5 L=0.3 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBC}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=REP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {replica cascode, the unary cascode's 16 fingers, so the replica units sit at the cells' V(CS)} 150 40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=REP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VBC}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VSSA}
