* retention state of the mode cell's timing nodes, for a bench that starts with RET high:
* gmin stepping alone can stall from zero there
.nodeset v(xdut.xmode.y)=0 v(xdut.xmode.z)=0 v(xdut.xmode.rlp)={vdd} v(xdut.xmode.act)=0 v(xdut.xmode.rlb)={vdd} v(xdut.xmode.acb)=0 v(xdut.rsg)=0 v(xdut.xmode.yb)={vdd} v(xdut.xmode.ble)=0 v(xdut.xmode.enb)={vdd} v(xdut.xmode.q)=0 v(xdut.clb)=0 v(xdut.xmode.d1)=0 v(xdut.xmode.d2)=0 v(xdut.xmode.rcm)=0 v(xdut.xmode.rch)=0 v(xdut.xmode.rcd)=0 v(xdut.xmode.p2)={vdd} v(xdut.xmode.rsgb)={vdd} v(xdut.a)={vdd-0.6} v(xdut.g)={vdd-0.3} v(vout)=1.1
