v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCKN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock input, fixed small load on CLK} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=CKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSSD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MCKP1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock input, fixed small load on CLK} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=CKB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MCKN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives both pass gates} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=CK}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=VSSD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MCKP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives both pass gates} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=CK}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MDN1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {data input, small load on the decoder} 1640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=DB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=DIN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSSD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MDP1 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {data input, small load on the decoder} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=DIN}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=DB}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MDN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {true data, low source impedance for the latch} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=D}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=DB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=VSSD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MDP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {true data, low source impedance for the latch} 440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=VDDD}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=DB}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=D}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MDN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {complement data from DBI, so that the charge Q dumps on D cannot slow it} 840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=DBB}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=DBI}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=VSSD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MDP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {complement data from DBI, so that the charge Q dumps on D cannot slow it} 1240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=VDDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=DBI}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=DBB}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MDN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second inverter on DB, gives the complement side a source of its own} 1640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l41 lab=DBI}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=DB}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l43 lab=VSSD}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MDP4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {second inverter on DB, gives the complement side a source of its own} 2040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 lab=VDDD}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=DB}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l47 lab=DBI}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPQ W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pass gate, pulls the rising latch node fast} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=D}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=CK}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=Q}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPQB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pass gate, pulls the rising latch node fast} 440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=DBB}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=CK}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=QB}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MLN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper, weak so the pass gate overrides it} 840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 lab=Q}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=QB}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 lab=VSSD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MLP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper, weak so the pass gate overrides it} 1240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=VDDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=QB}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=Q}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MLN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper, weak so the pass gate overrides it} 1640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 lab=QB}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 lab=VSSD}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MLP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {keeper, weak so the pass gate overrides it} 2040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l69 lab=VDDD}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=Q}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l71 lab=QB}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MAN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fast fall of A starts the make, 2 um to halve its threshold spread} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=A}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=Q}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=VSSD}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MAN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled hold of A} 440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l77 lab=A}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 lab=B}
C {devices/lab_pin.sym} 420 930 0 0 {name=l79 lab=VSSD}
C {devices/lab_pin.sym} 420 900 0 0 {name=l80 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MAP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak series pull-up, sets how late the break follows the make} 840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l81 lab=VDDD}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} 820 930 0 0 {name=l83 lab=AM}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MAP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled gate lowers the crossing of A and B} 1240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l85 lab=AM}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=B}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l87 lab=A}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l88 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MBN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fast fall of B starts the make, 2 um to halve its threshold spread} 1640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l89 lab=B}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l91 lab=VSSD}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l92 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled hold of B} 2040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l93 lab=B}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 lab=A}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l95 lab=VSSD}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l96 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak series pull-up, sets how late the break follows the make} 40 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=VDDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=QB}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=BM}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cross-coupled gate lowers the crossing of A and B} 440 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l101 lab=BM}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=A}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l103 lab=B}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MON1 W=1.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {break edge within 150 ps at ss, soft enough to keep the X dip small} 840 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l105 lab=SP}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 lab=A}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l107 lab=VSSD}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MOP1 W=3.8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {make edge within 150 ps at ss; a faster one lifts X by more than 60 mV} 1240 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l109 lab=VDDD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=A}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l111 lab=SP}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MON2 W=1.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {break edge within 150 ps at ss, soft enough to keep the X dip small} 1640 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l113 lab=SN}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 lab=B}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l115 lab=VSSD}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l116 lab=VSSD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MOP2 W=3.8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {make edge within 150 ps at ss; a faster one lifts X by more than 60 mV} 2040 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l117 lab=VDDD}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 lab=B}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l119 lab=SN}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l120 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNQ W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NMOS half of the pass gate, pulls the falling latch node so that no keeper times an edge} 40 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l121 lab=Q}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=CKB}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l123 lab=D}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l124 lab=VSSD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNQB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NMOS half of the pass gate, pulls the falling latch node so that no keeper times an edge} 440 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l125 lab=QB}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l126 lab=CKB}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l127 lab=DBB}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l128 lab=VSSD}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=DIN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=SP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=SN}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSSD}
