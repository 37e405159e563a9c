* RUNNING STATE
* The operating point can land in the dead state. These starting values steer it to
* the running one, and the floor below catches a miss.
.nodeset v(xdut.pg)={vdd-0.83} v(xdut.pc)={vdd-1.22} v(xdut.kick)=1.08 v(rsense)=0.14
+ v(xdut.xcore.gn)=0.80 v(xdut.xcore.y1)=0.34 v(xdut.xcore.y2)=0.40
+ v(xdut.xcore.x3)={vdd-0.27} v(xdut.xcore.x4)={vdd-0.27}
+ v(xdut.xmirror.x0)={vdd-0.27} v(xdut.xmirror.x1)={vdd-0.27}
+ v(xdut.xmirror.x2)={vdd-0.27} v(xdut.xmirror.x3)={vdd-0.27} v(xdut.xmirror.gate)={vdd-0.83}
+ v(xdut.xstart.sense)={vdd} v(xdut.xstart.sc)={vdd} v(xdut.xstart.pwd)=0 v(xdut.xstart.pwu)={vdd}
+ v(xdut.xstart.vbn)=0 v(xdut.xstart.w2)={vdd-0.22} v(xdut.xstart.wout)={vdd-0.22}

* TC SWITCH GATES
* The resistor's only DC path runs through one switch of each TC bit. With the gates
* left to the solver, the operating point at times fell back on gmin or source stepping,
* and on the way RTOP, the open TC paths or the core's strings passed r3_cmc's vmax
* (9.9e9 V).
.nodeset v(xdut.xtrim.tc0_inverted)={vdd*(1-tcbit0)} v(xdut.xtrim.tc0_buffered)={vdd*tcbit0}
+ v(xdut.xtrim.tc1_inverted)={vdd*(1-tcbit1)} v(xdut.xtrim.tc1_buffered)={vdd*tcbit1}
+ v(xdut.xtrim.tc2_inverted)={vdd*(1-tcbit2)} v(xdut.xtrim.tc2_buffered)={vdd*tcbit2}
