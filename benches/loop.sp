* Loop gain at 250 kOhm
.include $ROOT/benches/lib/setup.spice

* leaves from their schematics, with wire loads: the loop is broken inside the drawn top cell
.include $ROOT/build/spice/park.spice
.include $ROOT/build/spice/iref.spice
.include $ROOT/build/spice/ota.spice
.include $ROOT/build/spice/vcr.spice
.include $ROOT/build/spice/vcmb.spice
.include $ROOT/build/spice/cfb.spice
.include $ROOT/build/spice/alc.spice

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

* dark
.control
destroy all
alter ipd dc = 0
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
set probeout = voa
set probein = vx
set pmdark = 0
.endc
.include $ROOT/benches/lib/tian.ctl
.control
if $measure = 1
  set pmdark = "$&pm"
  echo "pm_dark_deg = $&pm"
  echo "fc_dark_khz = $&fck"
  if $gmfound = 1
    echo "gm_dark_db = $&gmd"
  else
    echo "gain margin, dark: the phase stays above -180 degrees up to 100 MHz"
  end
end
set darkok = $measure

* 0.5 uA
if $searchok = 1
  destroy all
  alter ipd dc = 0.5u
  op
end
.endc
.include $ROOT/benches/lib/opguard.ctl
.control
set measure = 0
if $searchok = 1
  set measure = $opok
end
.endc
.include $ROOT/benches/lib/tian.ctl
.control
if $measure = 1
  echo "pm_lit_deg = $&pm"
  echo "fc_khz = $&fck"
  echo "t_dc_db = $&t1k"
  if $gmfound = 1
    echo "gm_db = $&gmd"
  else
    echo "gain margin: the phase stays above -180 degrees up to 100 MHz"
  end

* the worse of dark and 0.5 uA
  if $darkok = 1
    let pmw = pm
    if $pmdark lt pm
      let pmw = $pmdark
    end
    echo "pm_deg = $&pmw"
  end
end
.endc
.end
