* Starting guesses for the bias and core nodes, by range
* From ngspice's default start the bias needs gmin stepping in the 1 mA range. These guesses put Newton
* close to the answer, so the first code of the sweep converges directly. They move no result.

.nodeset v(xdut.vbn)={0.67+0.139*rng}
.nodeset v(xdut.vbc)={1.019+0.206*rng}
.nodeset v(xdut.xcore.rep)={0.24+0.1*rng}
.nodeset v(xdut.xbias.csr)={0.111-0.008*rng}
.nodeset v(xdut.xbias.vcp)={vdd-0.954}
.nodeset v(xdut.xbias.vbp)={vdd-0.599-0.152*rng}
.nodeset v(xdut.xbias.pdm)={vdd-0.272-0.113*rng}
.nodeset v(xdut.xbias.pom)={vdd-0.281-0.108*rng}
.nodeset v(xdut.xbias.vcm)={vdd-0.797-0.227*rng}
.nodeset v(iref)=0.901
.nodeset v(xdut.xcore.u1)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u2)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u3)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u4)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u5)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u6)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u7)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u8)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u9)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u10)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u11)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u12)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u13)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u14)={0.24+0.1*rng}
.nodeset v(xdut.xcore.u15)={0.24+0.1*rng}
.nodeset v(xdut.xcore.b0)={0.24+0.1*rng}
.nodeset v(xdut.xcore.b1)={0.24+0.1*rng}
.nodeset v(xdut.xcore.b2)={0.24+0.1*rng}
.nodeset v(xdut.xcore.b3)={0.24+0.1*rng}
