* GYRA bench decoder: gyra_dec through d_cosim, its outputs through bridges and kit buffers

adec [clkdig stim0 stim1 stim2 stim3 stim4 stim5 stim6 stim7 stim8]
+ [o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] decoder
.model decoder d_cosim simulation="$ROOT/build/cosim/gyra_dec_cosim.so" delay={tdec*1e-9}

* outputs to analog with 100 ps edges
abridge [o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0]
+ [ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0 ba3 ba2 ba1 ba0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* one kit buffer per decoder output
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
