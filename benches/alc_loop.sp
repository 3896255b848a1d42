* Ambient servo loop gain
.include $ROOT/benches/lib/setup.spice

* leaves from their schematics, with wire loads: the loop is broken inside the drawn top cell
.include $ROOT/build/spice/park.spice
.include $ROOT/build/spice/iref.spice
.include $ROOT/build/spice/ota.spice
.include $ROOT/build/spice/vcr.spice
.include $ROOT/build/spice/vcmb.spice
.include $ROOT/build/spice/cfb.spice
.include $ROOT/build/spice/alc.spice

* the front end with the servo's sense input on a port of its own
.subckt servo_front vdd vss iin vout vcm vc pd amb vs
xpark vdd vss pd pdb vbn pg rdy rdyb vcm vcmt iin vout park
xiref vdd vss pd pdb vbn pg iref
xota  vdd vss vcm iin vout vbn rdy ota
xvcmb vdd vss vcm vcmt vcmt vbn pdb vcmb
xvcr  iin vout vc vbn rdyb vss vcmt vcr
xcf   iin vout vss cfb
xalc  vdd vss iin vs vcm vcmt amb rdyb vbn pg alc
.ends servo_front

* front end closed, the servo broken at its sense input
xdut vdd 0 iin vout vcm vc pd amb vs servo_front
vi vout vx dc 0 ac 0
ii 0 vx dc 0 ac 0
rvx vx vs 1m
.include $ROOT/benches/lib/nodeset.spice
.nodeset v(xdut.xalc.ambi)=0 v(xdut.xalc.pre)=0 v(xdut.xalc.preb)={vdd}

* search photocurrent, ambient, amb and pd
ipd vk iin dc 0.2u
iamb vk iin dc 0
vambs ambs 0 0
vpds pds 0 0

* unit current probe
vun vdd dun 0
xun dun xdut.vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.control
set ztarget = 500e3
set rdynode = xdut.rdy
.endc
.include $ROOT/benches/lib/point.ctl
.include $ROOT/benches/lib/search.ctl
.control
if $stateok = 1
  let zk = $ztfound / 1e3
  echo "zt_kohm = $&zk"
  echo "vc_v = $vcfound"
end
set probeout = vout
set probein = vx
set pmworst = 1000
set points = 0
set vc500 = $vcfound
.endc

* the servo acquiring at each point: 500 kOhm and Vc = VDD, 1 and 20 uA of ambient
.control
foreach k 1 2 3 4
  set measure = 0
  if $searchok = 1
    set vcp = $vc500
    set iap = 1u
    set tag = mid_weak
    if $k = 2
      set iap = 20u
      set tag = mid_strong
    end
    if $k = 3
      set vcp = $vddv
      set tag = top_weak
    end
    if $k = 4
      set vcp = $vddv
      set iap = 20u
      set tag = top_strong
    end
    alter vcs dc = $vcp
    destroy all
    alter ipd dc = 0
    alter iamb dc = $iap
    alter vambs dc = $vddv
    op
    set measure = 1
  end
.endc
.include $ROOT/benches/lib/opguard.ctl
.control

* acquiring: act high, vout on its pedestal
  if $measure = 1
    set measure = $opok
    let okact = v(xdut.xalc.act) gt 0.9 * $vddv
    let ped = (v(vout) - v(vcm)) * 1e3
    let okped = (ped lt -20) * (ped gt -250)
    if okact = 0
      echo "guard servo: act lies under 0.9 VDD at $tag: no figure"
      set measure = 0
    end
    if okped = 0
      echo "guard pedestal: vout - vcm is $&ped mV at $tag, outside -250..-20 mV: the servo does not regulate: no figure"
      set measure = 0
    end
  end
.endc
.include $ROOT/benches/lib/tian.ctl
.control
  if $measure = 1
    echo "pm_$tag = $&pm"
    echo "fc_$tag = $&fck"
    if pm < $pmworst
      set pmworst = "$&pm"
    end
    let pts = $points + 1
    set points = "$&pts"
  end
end
if $points = 4
  echo "pm_deg = $pmworst"
end
.endc
.end
