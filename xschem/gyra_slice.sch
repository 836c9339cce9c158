v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC W=1.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2316 pd=1.913 as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, L at the zone-3 bound} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBC}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=CS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0.2316 ps=1.913
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch to DP, minimum L, width from ss_cold headroom} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=DP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=SP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as=0.2316 ps=1.913
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch to DN, the same as MSP} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=DN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=SN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=X}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSSA}
T {X is one uncontacted island of 0.695 um2 with 5.74 um of edge, gate edges included: the stem above
the cascode gate, a 2.47 x 0.175 um crossbar and the two legs below the switch gates. The extraction
gives each of the three devices a third of that area and edge, and so does this schematic.} 0 700 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=CS}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VBC}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=SP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=SN}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=DP}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=DN}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSSA}
