* Reference start-up

.option method=gear reltol=1e-4

* supply ramp through 1 Ohm
vr r 0 pwl(0 0 1u 1)
esup vs 0 r 0 {vdd}
rs vs vdd 1
* power-down driver through 1 kOhm
vq q 0 pwl(0 0 1 0)
epd pdd 0 q 0 {vdd}
rpd pdd pd 1k
* common mode, tuning voltage and the loads on iin and vout
ecm cms 0 r 0 {vdd-0.3}
rcm cms vcm 1k
rvc vc 0 10k
ciin iin 0 10p
cout vout 0 5p

* whole front end: the reference's next stage is its own
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
ramb ambs amb 1k
vambs ambs 0 0

* metered unit on vbn
vum vdd dum 0
XLM  dum xdut.vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.nodeset v(xdut.vbn)=0.9 v(xdut.pg)={vdd-1.1} v(xdut.xiref.st)=0 v(xdut.xiref.sx)=0 v(xdut.xiref.ns)=0.1
+ v(xdut.pdb)={vdd} v(xdut.rdy)={vdd} v(xdut.rdyb)=0 v(xdut.xpark.d)=0.1 v(xdut.xpark.x1)={vdd}
+ v(xdut.xota.x1)={vdd - 0.93} v(xdut.xota.d2)={vdd - 0.94} v(xdut.xota.tail)={vdd - 1.4}
+ v(xdut.xvcr.g1)={vdd - 1.55} v(vout)={vdd - 0.3} v(iin)={vdd - 0.3}
+ v(xdut.xvcmb.x1)={vdd - 0.85} v(xdut.xvcmb.d2)={vdd - 0.88} v(xdut.xvcmb.tail)={vdd - 1.35}
+ v(xdut.xvcmb.z)={vdd - 0.85} v(xdut.vcmt)={vdd - 0.3}
+ v(xdut.xalc.ambb)={vdd} v(xdut.xalc.act)=0 v(xdut.xalc.actb)={vdd} v(xdut.xalc.q)=0 v(xdut.xalc.qb)={vdd}
+ v(xdut.xalc.u)=0 v(xdut.xalc.ub)={vdd} v(xdut.xalc.h)=0 v(xdut.xalc.ho)=0 v(xdut.xalc.td)=0
* temperature as a node
btemp tnode 0 v = temper
rtemp tnode 0 1meg
.include $ROOT/benches/lib/rsample.spice

.include $ROOT/benches/lib/point.ctl

.control
set num_threads=1

save i(vum) v(xdut.vbn) v(vdd) v(xdut.rdy) v(tnode) v(xdut.xiref.st)

* forced start: full supply from t = 0, pd low
alter @vr[pwl] = [ 0 1 1 1 ]
alter @vq[pwl] = [ 0 0 1 0 ]
set okf = 0
op
let if_a = i(vum)
let vf_a = v(xdut.vbn)
let idua = $iunitd * 1e6
echo "iunit_design_ua = $&idua"
if if_a > 0.5 * $iunitd
  if if_a < 2 * $iunitd
    set okf = 1
    set iforced = "$&if_a"
    set vforced = "$&vf_a"
  end
end
if $okf = 0
  let ifua = if_a * 1e6
  echo "guard unit: the forced operating point's unit current $&ifua uA lies outside 0.5x..2x of its design value: no figures"
  quit 1
end

* case A: 1 us supply ramp
alter @vr[pwl] = [ 0 0 1e-6 1 ]
set oka = 0
tran 10n 60u 0 20n
let n = length(time)
let tend = time[n-1]
if tend > 59.99e-6
  if tend < 60.01e-6
    set oka = 1
  end
end
if $oka = 1
  let ia = i(vum)[n-1]
  let sa = v(xdut.xiref.st)[n-1]
  set iend_a = "$&ia"
  set ist_a = "$&sa"

* last time vbn lies outside 1% of its forced value
  let outa = abs(v(xdut.vbn) / $vforced - 1) gt 0.01
  let tup = vecmax(outa * time)
  set tup = "$&tup"
end

* case B: 1 ms supply ramp
alter @vr[pwl] = [ 0 0 1e-3 1 ]
set okb = 0
tran 100n 1.1m
let n = length(time)
let tend = time[n-1]
if tend > 1.0999e-3
  if tend < 1.1001e-3
    set okb = 1
  end
end
if $okb = 1
  let ib = i(vum)[n-1]
  let sb = v(xdut.xiref.st)[n-1]
  set iend_b = "$&ib"
  set ist_b = "$&sb"
end

* case C: pd released at full supply
alter @vr[pwl] = [ 0 1 1 1 ]
alter @vq[pwl] = [ 0 1 10e-6 1 10.01e-6 0 1 0 ]
set okc = 0
tran 10n 61u
let n = length(time)
let tend = time[n-1]
if tend > 60.99e-6
  if tend < 61.01e-6
    set okc = 1
  end
end
if $okc = 1
  let ic = i(vum)[n-1]
  let sc = v(xdut.xiref.st)[n-1]
  set iend_c = "$&ic"
  set ist_c = "$&sc"
  let outc = abs(v(xdut.vbn) / $vforced - 1) gt 0.01
  let tpd = vecmax(outc * time) - 10.005e-6
  set tpd = "$&tpd"

* first time rdy passes VDD/2 after pd falls
  let vh = v(vdd)[n-1] / 2
  let upc = (v(xdut.rdy) gt vh) * (time gt 10.005e-6)
  let trdy = vecmin(time + (1 - upc)) - 10.005e-6
  if trdy > 50e-6
    let trdy = -1
  end
  set trdy = "$&trdy"
end

set okall = 0
if $oka = 1
  if $okb = 1
    if $okc = 1
      set okall = 1
    end
  end
end
if $okall = 0
  echo "guard stop: a transient did not complete: no figures"
  quit 1
end

* worst end current against the forced one
setplot const
let ifo = $iforced
let da = abs($iend_a / ifo - 1)
let db = abs($iend_b / ifo - 1)
let dc = abs($iend_c / ifo - 1)
let worst = da
if db > worst
  let worst = db
end
if dc > worst
  let worst = dc
end
let minp = 100 - worst * 100
let sw = $ist_a
if $ist_b > sw
  let sw = $ist_b
end
if $ist_c > sw
  let sw = $ist_c
end

* figures
let iua = ifo * 1e6
let ia_ua = $iend_a * 1e6
let ib_ua = $iend_b * 1e6
let ic_ua = $iend_c * 1e6
echo "iend_ramp1us_ua = $&ia_ua"
echo "iend_ramp1ms_ua = $&ib_ua"
echo "iend_pd_ua = $&ic_ua"
echo "iref_ua = $&iua"
echo "vst_end_v = $&sw"
echo "min_pct = $&minp"
if $tup > 0
  let tupu = $tup * 1e6
  echo "t_up_us = $&tupu"
end
if $tpd > 0
  let tpdu = $tpd * 1e6
  echo "t_pd_us = $&tpdu"
end
if $trdy > 0
  let trdyu = $trdy * 1e6
  echo "t_rdy_us = $&trdyu"
end
quit 0
.endc
.end
