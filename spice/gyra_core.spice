* gyra_core: current-source array, the 19 switched cells and the replica cascode (drawn in layout/gyra_core.tcl)

.subckt gyra_core VBN VBC SP18 SP17 SP16 SP15 SP14 SP13 SP12 SP11 SP10 SP9 SP8 SP7 SP6 SP5 SP4 SP3 SP2 SP1 SP0
+ SN18 SN17 SN16 SN15 SN14 SN13 SN12 SN11 SN10 SN9 SN8 SN7 SN6 SN5 SN4 SN3 SN2 SN1 SN0
+ IOUTP IOUTN VSSA

* array
xarray VBN REP U15 U14 U13 U12 U11 U10 U9 U8 U7 U6 U5 U4 U3 U2 U1 B3 B2 B1 B0 VSSA gyra_array

* replica cascode
* The replica's own cascode holds its drains at the cells' V(CS), so the mirror copies IREP
* into every unit at the same drain voltage.
xcellr REP VBC VBN VSSA gyra_cell_r

* unary cells: thermometer bit k steers U(k+1) through SP(k+4) and SN(k+4)
xcellu1 U1 VBC SP4 SN4 IOUTP IOUTN VSSA gyra_cell_u
xcellu2 U2 VBC SP5 SN5 IOUTP IOUTN VSSA gyra_cell_u
xcellu3 U3 VBC SP6 SN6 IOUTP IOUTN VSSA gyra_cell_u
xcellu4 U4 VBC SP7 SN7 IOUTP IOUTN VSSA gyra_cell_u
xcellu5 U5 VBC SP8 SN8 IOUTP IOUTN VSSA gyra_cell_u
xcellu6 U6 VBC SP9 SN9 IOUTP IOUTN VSSA gyra_cell_u
xcellu7 U7 VBC SP10 SN10 IOUTP IOUTN VSSA gyra_cell_u
xcellu8 U8 VBC SP11 SN11 IOUTP IOUTN VSSA gyra_cell_u
xcellu9 U9 VBC SP12 SN12 IOUTP IOUTN VSSA gyra_cell_u
xcellu10 U10 VBC SP13 SN13 IOUTP IOUTN VSSA gyra_cell_u
xcellu11 U11 VBC SP14 SN14 IOUTP IOUTN VSSA gyra_cell_u
xcellu12 U12 VBC SP15 SN15 IOUTP IOUTN VSSA gyra_cell_u
xcellu13 U13 VBC SP16 SN16 IOUTP IOUTN VSSA gyra_cell_u
xcellu14 U14 VBC SP17 SN17 IOUTP IOUTN VSSA gyra_cell_u
xcellu15 U15 VBC SP18 SN18 IOUTP IOUTN VSSA gyra_cell_u

* binary cells
xcellb8 B3 VBC SP3 SN3 IOUTP IOUTN VSSA gyra_cell_b8
xcellb4 B2 VBC SP2 SN2 IOUTP IOUTN VSSA gyra_cell_b4
xcellb2 B1 VBC SP1 SN1 IOUTP IOUTN VSSA gyra_cell_b2
xcellb1 B0 VBC SP0 SN0 IOUTP IOUTN VSSA gyra_cell_b1

.ends gyra_core
