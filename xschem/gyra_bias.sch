v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIN W=2 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reference, 16 composite fingers of 6.25 uA, long L for matching} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=NIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MINC W=16 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {upper half of the self-cascode, wide so that the lower device keeps 0.2 V, long for output resistance} 440 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=IREF}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=NIN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MLO W=2 L=4 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {always-on leg, 5/16 of IREF} 840 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=NLO}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLOC W=16 L=4 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {self-cascode of the always-on leg} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=NLO}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MHI W=2 L=4 nf=1 mult=15 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {range leg, three times the always-on leg} 1640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=NHI}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MHIC W=16 L=4 nf=1 mult=15 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {self-cascode of the range leg} 2040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=NHS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=NHI}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSW W=32 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {range switch above the self-cascode, wide so that NHS stays near VBP} 40 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=VBP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=RNG}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=NHS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MCP W=2 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {12.5 uA for the gate bias of the top-up MPK} 440 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=NCP}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=IREF}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MCPC W=16 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {self-cascode of the bias leg} 840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=VCP}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=IREF}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=NCP}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MPB W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode for the top-up gate VCP, fixed in both ranges} 1240 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=VCP}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=VCP}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MPD W=32 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror input, low-VT because the plain pfet needs 1.25 V of gate} 1640 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l43 lab=PDM}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MPDC W=96 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low-voltage cascode of the input, wide for a low VDSAT at ff} 2040 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 lab=PDM}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 lab=VCM}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l47 lab=VBP}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPO W=32.06 L=2 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {IREP source, twice MPD times 256/255, less 0.2 % that centres the systematic error over corners and ranges} 40 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=POM}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MPOC W=96.18 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {IREP cascode, same density as MPDC} 440 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 lab=POM}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 lab=VCM}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=IREP}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPV W=34 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica leg, about 2 I_LSB, uncascoded for headroom below VBC; its W sets VBC} 840 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 lab=VBC}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MPK W=1.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fixed 5 uA top-up, lifts the 1 mA margin} 1240 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 lab=VCP}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 lab=VBC}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MRC W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode replica (cell finger W=1.5 L=0.3) at about 7 times the cell's current density} 1640 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 lab=VBC}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 lab=VBC}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 lab=CSR}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MRU W=7 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four unit replicas (unit W=7 L=4) at about 2.3 I_LSB, held in triode} 2040 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l69 lab=CSR}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 lab=IREP}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MCM W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode-bias leg, one finger in both ranges} 40 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l75 lab=NCM}
C {devices/lab_pin.sym} -20 900 0 0 {name=l76 lab=IREF}
C {devices/lab_pin.sym} 20 930 0 0 {name=l77 lab=VSSA}
C {devices/lab_pin.sym} 20 900 0 0 {name=l78 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MCMC W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {self-cascode of the cascode-bias leg} 440 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l79 lab=VCM}
C {devices/lab_pin.sym} 380 900 0 0 {name=l80 lab=IREF}
C {devices/lab_pin.sym} 420 930 0 0 {name=l81 lab=NCM}
C {devices/lab_pin.sym} 420 900 0 0 {name=l82 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MCMH W=2 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode-bias range leg, two more fingers at 4 mA} 840 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l83 lab=NMH}
C {devices/lab_pin.sym} 780 900 0 0 {name=l84 lab=IREF}
C {devices/lab_pin.sym} 820 930 0 0 {name=l85 lab=VSSA}
C {devices/lab_pin.sym} 820 900 0 0 {name=l86 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MCMHC W=16 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {self-cascode of the cascode-bias range leg} 1240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l87 lab=NMS}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l88 lab=IREF}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l89 lab=NMH}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l90 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MCMSW W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {range switch of the cascode-bias leg} 1640 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l91 lab=VCM}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l92 lab=RNG}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l93 lab=NMS}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l94 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MPM W=4.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {VCM diode, its current follows the range so that MPD and MPDC stay saturated in both} 2040 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l95 lab=VCM}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l96 lab=VCM}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l98 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
T {VBC decoupling, 14.6 pF keeps the cascode-gate kick under 1 mV} 40 1350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l73 lab=VBC}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l74 lab=VSSA}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=RNG}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=IREP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VBC}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSSA}
