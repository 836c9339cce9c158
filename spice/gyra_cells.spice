* gyra_cell_u and gyra_cell_b8 to b1: sixteen gyra_slice leaves per cell

.subckt gyra_cell_u CS VBC SP SN IOUTP IOUTN VSSA
xs1 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs2 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs3 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs4 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs5 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs6 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs7 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs8 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs9 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs10 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs11 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs12 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs13 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs14 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs15 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs16 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
.ends gyra_cell_u

* binary cells
* A binary cell keeps the unary cell's sixteen slices, so its driver and both outputs see the same
* load. The slices beyond its weight are dummies with the cascode and CS on VSSA. Half of them
* have their drains crossed, so the gate charge that they couple into the outputs cancels in pairs
* (the 1-unit cell keeps one crossed dummy over).

.subckt gyra_cell_b8 CS VBC SP SN IOUTP IOUTN VSSA
* active
xs1 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs2 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs3 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs4 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs5 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs6 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs7 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs8 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
* dummies, straight
xs9 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs10 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs11 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs12 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
* dummies, crossed
xs13 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs14 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs15 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs16 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
.ends gyra_cell_b8

.subckt gyra_cell_b4 CS VBC SP SN IOUTP IOUTN VSSA
* active
xs1 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs2 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs3 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs4 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
* dummies, straight
xs5 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs6 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs7 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs8 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs9 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs10 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
* dummies, crossed
xs11 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs12 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs13 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs14 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs15 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs16 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
.ends gyra_cell_b4

.subckt gyra_cell_b2 CS VBC SP SN IOUTP IOUTN VSSA
* active
xs1 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
xs2 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
* dummies, straight
xs3 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs4 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs5 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs6 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs7 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs8 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs9 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
* dummies, crossed
xs10 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs11 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs12 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs13 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs14 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs15 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs16 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
.ends gyra_cell_b2

.subckt gyra_cell_b1 CS VBC SP SN IOUTP IOUTN VSSA
* active
xs1 CS VBC SP SN IOUTP IOUTN VSSA gyra_slice
* dummies, straight
xs2 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs3 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs4 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs5 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs6 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs7 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
xs8 VSSA VSSA SP SN IOUTP IOUTN VSSA gyra_slice
* dummies, crossed
xs9 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs10 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs11 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs12 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs13 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs14 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs15 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
xs16 VSSA VSSA SP SN IOUTN IOUTP VSSA gyra_slice
.ends gyra_cell_b1
