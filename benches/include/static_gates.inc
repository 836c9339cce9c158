* Static code on the switch gates: SP and SN of each cell at the rails that its driver holds at DC,
* from the thermometer and binary bits of the swept node code.

* thermometer bit k on SP(k+4) and SN(k+4)
bsp4 sp4 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 0 ? 1 : 0)
bsp5 sp5 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 1 ? 1 : 0)
bsp6 sp6 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 2 ? 1 : 0)
bsp7 sp7 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 3 ? 1 : 0)
bsp8 sp8 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 4 ? 1 : 0)
bsp9 sp9 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 5 ? 1 : 0)
bsp10 sp10 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 6 ? 1 : 0)
bsp11 sp11 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 7 ? 1 : 0)
bsp12 sp12 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 8 ? 1 : 0)
bsp13 sp13 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 9 ? 1 : 0)
bsp14 sp14 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 10 ? 1 : 0)
bsp15 sp15 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 11 ? 1 : 0)
bsp16 sp16 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 12 ? 1 : 0)
bsp17 sp17 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 13 ? 1 : 0)
bsp18 sp18 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 14 ? 1 : 0)

* binary bit k on SP(k) and SN(k)
bsp0 sp0 0 v = {vddd} * (floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.01))
bsp1 sp1 0 v = {vddd} * (floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bsp2 sp2 0 v = {vddd} * (floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bsp3 sp3 0 v = {vddd} * (floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))

* each SN the complement of its SP
bsn0 sn0 0 v = {vddd} - v(sp0)
bsn1 sn1 0 v = {vddd} - v(sp1)
bsn2 sn2 0 v = {vddd} - v(sp2)
bsn3 sn3 0 v = {vddd} - v(sp3)
bsn4 sn4 0 v = {vddd} - v(sp4)
bsn5 sn5 0 v = {vddd} - v(sp5)
bsn6 sn6 0 v = {vddd} - v(sp6)
bsn7 sn7 0 v = {vddd} - v(sp7)
bsn8 sn8 0 v = {vddd} - v(sp8)
bsn9 sn9 0 v = {vddd} - v(sp9)
bsn10 sn10 0 v = {vddd} - v(sp10)
bsn11 sn11 0 v = {vddd} - v(sp11)
bsn12 sn12 0 v = {vddd} - v(sp12)
bsn13 sn13 0 v = {vddd} - v(sp13)
bsn14 sn14 0 v = {vddd} - v(sp14)
bsn15 sn15 0 v = {vddd} - v(sp15)
bsn16 sn16 0 v = {vddd} - v(sp16)
bsn17 sn17 0 v = {vddd} - v(sp17)
bsn18 sn18 0 v = {vddd} - v(sp18)
