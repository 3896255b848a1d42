* Front end nodesets
* Guess the reference, OTA, buffer, ready, hold and servo nodes: without them Newton fails at the slow
* corner and ngspice silently takes a transient operating point, which can hold the reference at
* zero current. A bench that holds the servo's gate at a value sets hset to it.
.param hset = 0
.nodeset v(xdut.vbn)=0.9 v(xdut.pg)={vdd - 1.05} v(xdut.xota.x1)={vdd - 0.93}
+ v(xdut.xota.d2)={vdd - 0.94} v(xdut.xota.tail)={vdd - 1.4} v(xdut.xvcr.g1)={vdd - 1.55} v(xdut.xvcr.t)={vdd - 0.4}
+ v(vout)={vdd - 0.45} v(iin)={vdd - 0.3}
+ v(xdut.xiref.st)=0 v(xdut.xiref.sx)=0 v(xdut.xiref.ns)=0.1 v(xdut.xota.z)={vdd - 0.93}
+ v(xdut.pdb)={vdd} v(xdut.rdy)={vdd} v(xdut.rdyb)=0 v(xdut.xpark.d)=0.1 v(xdut.xpark.x1)={vdd}
+ v(xdut.xvcmb.x1)={vdd - 0.85} v(xdut.xvcmb.d2)={vdd - 0.88} v(xdut.xvcmb.tail)={vdd - 1.35}
+ v(xdut.xvcmb.z)={vdd - 0.85} v(xdut.vcmt)={vdd - 0.3}
+ v(xdut.xalc.ambb)={vdd} v(xdut.xalc.act)=0 v(xdut.xalc.actb)={vdd} v(xdut.xalc.q)=0 v(xdut.xalc.qb)={vdd}
+ v(xdut.xalc.u)=0 v(xdut.xalc.ub)={vdd} v(xdut.xalc.h)={hset} v(xdut.xalc.ho)=0 v(xdut.xalc.td)=0
