* Static code on the decoder outputs: the thermometer and binary bits of the swept node code,
* each through a kit buffer as the decoder's flops would drive it.

btherm0 ta0 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 0 ? 1 : 0)
btherm1 ta1 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 1 ? 1 : 0)
btherm2 ta2 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 2 ? 1 : 0)
btherm3 ta3 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 3 ? 1 : 0)
btherm4 ta4 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 4 ? 1 : 0)
btherm5 ta5 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 5 ? 1 : 0)
btherm6 ta6 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 6 ? 1 : 0)
btherm7 ta7 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 7 ? 1 : 0)
btherm8 ta8 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 8 ? 1 : 0)
btherm9 ta9 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 9 ? 1 : 0)
btherm10 ta10 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 10 ? 1 : 0)
btherm11 ta11 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 11 ? 1 : 0)
btherm12 ta12 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 12 ? 1 : 0)
btherm13 ta13 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 13 ? 1 : 0)
btherm14 ta14 0 v = {vddd} * (floor(v(code)/16 + 0.01) > 14 ? 1 : 0)
bbinary0 ba0 0 v = {vddd} * (floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.01))
bbinary1 ba1 0 v = {vddd} * (floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bbinary2 ba2 0 v = {vddd} * (floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bbinary3 ba3 0 v = {vddd} * (floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))

xbuft14 ta14 0 0 vbench vbench t14 sky130_fd_sc_hd__buf_2
xbuft13 ta13 0 0 vbench vbench t13 sky130_fd_sc_hd__buf_2
xbuft12 ta12 0 0 vbench vbench t12 sky130_fd_sc_hd__buf_2
xbuft11 ta11 0 0 vbench vbench t11 sky130_fd_sc_hd__buf_2
xbuft10 ta10 0 0 vbench vbench t10 sky130_fd_sc_hd__buf_2
xbuft9 ta9 0 0 vbench vbench t9 sky130_fd_sc_hd__buf_2
xbuft8 ta8 0 0 vbench vbench t8 sky130_fd_sc_hd__buf_2
xbuft7 ta7 0 0 vbench vbench t7 sky130_fd_sc_hd__buf_2
xbuft6 ta6 0 0 vbench vbench t6 sky130_fd_sc_hd__buf_2
xbuft5 ta5 0 0 vbench vbench t5 sky130_fd_sc_hd__buf_2
xbuft4 ta4 0 0 vbench vbench t4 sky130_fd_sc_hd__buf_2
xbuft3 ta3 0 0 vbench vbench t3 sky130_fd_sc_hd__buf_2
xbuft2 ta2 0 0 vbench vbench t2 sky130_fd_sc_hd__buf_2
xbuft1 ta1 0 0 vbench vbench t1 sky130_fd_sc_hd__buf_2
xbuft0 ta0 0 0 vbench vbench t0 sky130_fd_sc_hd__buf_2
xbufb3 ba3 0 0 vbench vbench b3 sky130_fd_sc_hd__buf_2
xbufb2 ba2 0 0 vbench vbench b2 sky130_fd_sc_hd__buf_2
xbufb1 ba1 0 0 vbench vbench b1 sky130_fd_sc_hd__buf_2
xbufb0 ba0 0 0 vbench vbench b0 sky130_fd_sc_hd__buf_2
