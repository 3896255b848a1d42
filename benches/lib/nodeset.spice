* Front end nodesets
* Guess the reference, OTA, buffer, ready, hold and servo nodes: without them Newton fails at the slow
* corner and ngspice silently takes a transient operating point, which can hold the reference at
* zero current. A bench that holds the servo's gate at a value sets hset to it; a bench whose
* transient starts parked sets parked to 1 (alterparam, reset) before it, so that Newton starts
* from the parked front end.
.param hset = 0
.param parked = 0
.nodeset v(xdut.vbn)={parked ? 0 : 0.9} v(xdut.pg)={parked ? vdd : vdd - 1.05}
+ v(xdut.xota.x1)={parked ? vdd : vdd - 0.93} v(xdut.xota.d2)={parked ? vdd : vdd - 0.94}
+ v(xdut.xota.tail)={parked ? vdd - 0.82 : vdd - 1.4} v(xdut.xvcr.g1)={parked ? 0 : vdd - 1.55}
+ v(xdut.xvcr.t)={parked ? vdd - 0.3 : vdd - 0.4}
+ v(vout)={parked ? vdd - 0.3 : vdd - 0.45} v(iin)={vdd - 0.3}
+ v(xdut.xiref.st)={parked ? vdd : 0} v(xdut.xiref.sx)={parked ? vdd - 0.76 : 0}
+ v(xdut.xiref.ns)={parked ? 0 : 0.1} v(xdut.xota.z)={parked ? vdd : vdd - 0.93}
+ v(xdut.pdb)={parked ? 0 : vdd} v(xdut.rdy)={parked ? 0 : vdd} v(xdut.rdyb)={parked ? vdd : 0}
+ v(xdut.xpark.d)={parked ? vdd : 0.1} v(xdut.xpark.x1)={parked ? 0 : vdd}
+ v(xdut.xvcmb.x1)={parked ? vdd : vdd - 0.85} v(xdut.xvcmb.d2)={parked ? vdd : vdd - 0.88}
+ v(xdut.xvcmb.tail)={parked ? vdd - 0.8 : vdd - 1.35} v(xdut.xvcmb.z)={parked ? vdd : vdd - 0.85}
+ v(xdut.vcmt)={vdd - 0.3}
+ v(xdut.xalc.ambb)={vdd} v(xdut.xalc.act)=0 v(xdut.xalc.actb)={vdd} v(xdut.xalc.q)=0 v(xdut.xalc.qb)={vdd}
+ v(xdut.xalc.u)=0 v(xdut.xalc.ub)={vdd} v(xdut.xalc.h)={hset} v(xdut.xalc.ho)=0 v(xdut.xalc.td)=0
