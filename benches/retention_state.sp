* retention state of the mode cell's timing nodes, for a bench that starts with RET high:
* gmin stepping alone can stall from zero there
.nodeset v(xdut.xmode.y)=0 v(xdut.xmode.z)=0 v(xdut.xmode.rlp)={vdd} v(xdut.xmode.act)=0 v(xdut.xmode.rlb)={vdd} v(xdut.xmode.acb)=0 v(xdut.rsg)=0 v(xdut.xmode.yb)={vdd} v(xdut.xmode.ble)=0 v(xdut.xmode.enb)={vdd} v(xdut.xmode.q)=0 v(vout)=1.1
