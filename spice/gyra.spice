* gyra: 19 switch drivers, the bias and the core

.include gyra_core.spice

.subckt gyra T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0
+ CLK RNG IREF IOUTP IOUTN VDDA VSSA VDDD VSSD

* drivers: thermometer bit k on SP(k+4) and SN(k+4), binary bit k on SP(k) and SN(k)
xdrvt0 T0 CLK SP4 SN4 VDDD VSSD gyra_drv
xdrvt1 T1 CLK SP5 SN5 VDDD VSSD gyra_drv
xdrvt2 T2 CLK SP6 SN6 VDDD VSSD gyra_drv
xdrvt3 T3 CLK SP7 SN7 VDDD VSSD gyra_drv
xdrvt4 T4 CLK SP8 SN8 VDDD VSSD gyra_drv
xdrvt5 T5 CLK SP9 SN9 VDDD VSSD gyra_drv
xdrvt6 T6 CLK SP10 SN10 VDDD VSSD gyra_drv
xdrvt7 T7 CLK SP11 SN11 VDDD VSSD gyra_drv
xdrvt8 T8 CLK SP12 SN12 VDDD VSSD gyra_drv
xdrvt9 T9 CLK SP13 SN13 VDDD VSSD gyra_drv
xdrvt10 T10 CLK SP14 SN14 VDDD VSSD gyra_drv
xdrvt11 T11 CLK SP15 SN15 VDDD VSSD gyra_drv
xdrvt12 T12 CLK SP16 SN16 VDDD VSSD gyra_drv
xdrvt13 T13 CLK SP17 SN17 VDDD VSSD gyra_drv
xdrvt14 T14 CLK SP18 SN18 VDDD VSSD gyra_drv
xdrvb0 B0 CLK SP0 SN0 VDDD VSSD gyra_drv
xdrvb1 B1 CLK SP1 SN1 VDDD VSSD gyra_drv
xdrvb2 B2 CLK SP2 SN2 VDDD VSSD gyra_drv
xdrvb3 B3 CLK SP3 SN3 VDDD VSSD gyra_drv

* bias
xbias IREF RNG VBN VBC VDDA VSSA gyra_bias

* core
xcore VBN VBC SP18 SP17 SP16 SP15 SP14 SP13 SP12 SP11 SP10 SP9 SP8 SP7 SP6 SP5 SP4 SP3 SP2 SP1 SP0
+ SN18 SN17 SN16 SN15 SN14 SN13 SN12 SN11 SN10 SN9 SN8 SN7 SN6 SN5 SN4 SN3 SN2 SN1 SN0
+ IOUTP IOUTN VSSA gyra_core

* estimated wire loads
* Every switch gate line gets the same length, so the drivers see equal loads.
cwiresp0 SP0 VSSD 10f
cwiresn0 SN0 VSSD 10f
cwiresp1 SP1 VSSD 10f
cwiresn1 SN1 VSSD 10f
cwiresp2 SP2 VSSD 10f
cwiresn2 SN2 VSSD 10f
cwiresp3 SP3 VSSD 10f
cwiresn3 SN3 VSSD 10f
cwiresp4 SP4 VSSD 10f
cwiresn4 SN4 VSSD 10f
cwiresp5 SP5 VSSD 10f
cwiresn5 SN5 VSSD 10f
cwiresp6 SP6 VSSD 10f
cwiresn6 SN6 VSSD 10f
cwiresp7 SP7 VSSD 10f
cwiresn7 SN7 VSSD 10f
cwiresp8 SP8 VSSD 10f
cwiresn8 SN8 VSSD 10f
cwiresp9 SP9 VSSD 10f
cwiresn9 SN9 VSSD 10f
cwiresp10 SP10 VSSD 10f
cwiresn10 SN10 VSSD 10f
cwiresp11 SP11 VSSD 10f
cwiresn11 SN11 VSSD 10f
cwiresp12 SP12 VSSD 10f
cwiresn12 SN12 VSSD 10f
cwiresp13 SP13 VSSD 10f
cwiresn13 SN13 VSSD 10f
cwiresp14 SP14 VSSD 10f
cwiresn14 SN14 VSSD 10f
cwiresp15 SP15 VSSD 10f
cwiresn15 SN15 VSSD 10f
cwiresp16 SP16 VSSD 10f
cwiresn16 SN16 VSSD 10f
cwiresp17 SP17 VSSD 10f
cwiresn17 SN17 VSSD 10f
cwiresp18 SP18 VSSD 10f
cwiresn18 SN18 VSSD 10f
cwireclk CLK VSSD 150f
.ends gyra
