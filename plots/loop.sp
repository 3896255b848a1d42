* Loop gain and phase at 250 kOhm, extracted leaves
.include $ROOT/benches/lib/setup.spice

* leaves from their own extractions (signoff extract): the loop is broken inside the drawn top cell,
* so the top cell's own wiring is left out
.include $ROOT/build/extracted/park.spice
.include $ROOT/build/extracted/iref.spice
.include $ROOT/build/extracted/ota.spice
.include $ROOT/build/extracted/vcr.spice
.include $ROOT/build/extracted/vcmb.spice
.include $ROOT/build/extracted/cfb.spice
.include $ROOT/build/extracted/alc.spice

* front end broken at the OTA output
xpark vdd 0 pd pdb vbn pg rdy rdyb vcm vcmt iin vout park
xiref vdd 0 pd pdb vbn pg iref
xota  vdd 0 vcm iin voa vbn rdy ota
vi voa vx dc 0 ac 0
ii 0 vx dc 0 ac 0
* Keep 1 mOhm of wire from the probe to vout: with the 0 V source straight onto vout the first DC
* point failed at the slow corner, transient fallback included.
rvx vx vout 1m
xvcmb vdd 0 vcm vcmt vcmt vbn pdb vcmb
xvcr  iin vout vc vbn rdyb 0 vcmt vcr
xcf   iin vout 0 cfb
xalc  vdd 0 iin vout vcm vcmt amb rdyb vbn pg alc
vambs ambs 0 0
ipd vk iin dc 0.5u
vpds pds 0 0

* unit current probe
vun vdd dun 0
xun dun vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* first guesses for the DC points
.nodeset v(vbn)=0.9 v(pg)={vdd - 1.05} v(xota.x1)={vdd - 0.93}
+ v(xota.d2)={vdd - 0.94} v(xota.tail)={vdd - 1.4} v(xvcr.g1)={vdd - 1.55} v(xvcr.t)={vdd - 0.4}
+ v(vout)={vdd - 0.45} v(voa)={vdd - 0.45} v(vx)={vdd - 0.45} v(iin)={vdd - 0.3} v(vcmt)={vdd - 0.3}
+ v(xiref.st)=0 v(xiref.sx)=0 v(xiref.ns)=0.1 v(xota.z)={vdd - 0.93}
+ v(pdb)={vdd} v(rdy)={vdd} v(rdyb)=0 v(xpark.d)=0.1 v(xpark.x1)={vdd}
+ v(xvcmb.x1)={vdd - 0.85} v(xvcmb.d2)={vdd - 0.88} v(xvcmb.tail)={vdd - 1.35} v(xvcmb.z)={vdd - 0.85}
+ v(xalc.ambb)={vdd} v(xalc.act)=0 v(xalc.actb)={vdd} v(xalc.q)=0 v(xalc.qb)={vdd}
+ v(xalc.u)=0 v(xalc.ub)={vdd} v(xalc.h)=0 v(xalc.ho)=0 v(xalc.td)=0
.control
set ztarget = 250e3
set rdynode = rdy
.endc
.include $ROOT/benches/lib/point.ctl
.include $ROOT/benches/lib/search.ctl
.control
destroy all
alter ipd dc = 0.5u
op
.endc
.include $ROOT/benches/lib/opguard.ctl
.control
if $stateok = 1
  let zk = $ztfound / 1e3
  echo "zt_kohm = $&zk"
  echo "vc_v = $vcfound"
end
set measure = 0
if $searchok = 1
  set measure = $opok
end
if $measure = 1

* return ratio from a voltage and a current injection
  alter vi acmag = 1
  alter ii acmag = 0
  ac dec 40 100 100meg
  set pv = $curplot
  alter vi acmag = 0
  alter ii acmag = 1
  ac dec 40 100 100meg
  let tv = -{$pv}.v(voa) / {$pv}.v(vx)
  let ia = -i(vi)
  let ib = 1 + i(vi)
  let ti = ia / ib
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)

* margins, and the curve
  meas ac fc when tdb = 0 fall = 1
  meas ac phc find tph at = fc
  let pm = 180 + phc
  let fck = fc / 1e3
  echo "pm_deg = $&pm"
  echo "fc_khz = $&fck"
  wrdata loop.txt tdb tph
end
.endc
.end
