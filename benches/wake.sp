* Wake-up at 500 kOhm
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
vambs ambs 0 0
.include $ROOT/benches/lib/nodeset.spice
ipd vk iin dc 1u
vpds pds 0 dc 0 pulse({vdd} 0 20u 10n 10n 1 2)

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

* final values from the operating point
destroy all
alter ipd dc = 1u
op
let vf = v(vout)
let gf = v(xdut.xvcr.g1)
let sf = v(xdut.xvcr.s)
let vto = (v(xdut.vcmt) - v(vcm)) * 1e3
set vto = "$&vto"
set vf = "$&vf"
set gf = "$&gf"
set sf = "$&sf"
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

* parked 20 us, then woken; Newton starts the transient from the parked front end
  alterparam parked = 1
  reset
  alter vcs dc = $vcfound
  alter ipd dc = 1u
  destroy all
  save v(vout) v(xdut.xvcr.g1) v(xdut.xvcr.s) v(xdut.rdy) v(pd) v(xdut.vcmt) v(vcm) i(vcmq)
  tran 10n 80u 0 50n
  let vs = v(vout)[0]
  let gs = v(xdut.xvcr.g1)[0]
  let n = length(time)
  let tend = time[n - 1]
  echo "vout_final_v = $vf"
  echo "g1_final_v = $gf"

* rdy low with pd high while parked
  let parked = time lt 20e-6
  let rdpark = vecmax(v(xdut.rdy) * parked)
  let pdpark = vecmin(v(pd) + 10 * (1 - parked))
  let okpark = (rdpark lt 0.1 * $vddv) * (pdpark gt 0.9 * $vddv)

* rdy up within 20 us of the edge, and high from then on
  let up = (v(xdut.rdy) gt 0.9 * $vddv) * (time gt 20e-6)
  let tup = vecmin(time + (1 - up))
  let fell = (v(xdut.rdy) lt 0.9 * $vddv) * (time gt tup)
  let okrise = tup lt 40e-6
  let okhold = vecmax(fell) lt 0.5
  let okstop = abs(tend - 80e-6) lt 1e-9
  let okall = okpark * okrise * okhold * okstop
  set runok = 0
  if okall = 1
    set runok = 1
  end
  if $runok = 1
    let trdy = (tup - 20e-6) * 1e6
    echo "t_rdy_us = $&trdy"
    wrdata wake.txt v(vout)
    echo "t0 = 20e-6" > wake.params
    echo "v_final = $vf" >> wake.params
    echo "v_start = $&vs" >> wake.params
    echo "tol_pct = 1" >> wake.params
    echo "tail_us = 5" >> wake.params
    echo "tail_pct = 0.5" >> wake.params

* settling of g1: the last sample outside its 1% band; a band that g1 enters from one side only
* leaves one of two crossing measures empty, so no measure is used
    let gstep = abs($gf - gs)
    let gout = time * (abs(v(xdut.xvcr.g1) - $gf) gt 0.01 * gstep)
    let tg = vecmax(gout)
    if tg < 20e-6
      let tg = 20e-6
    end
    let tgus = (tg - 20e-6) * 1e6
    echo "g1_settle_us = $&tgus"

* settling of E1 = s - g1: the last sample outside 1% of its own step
    let e1 = v(xdut.xvcr.s) - v(xdut.xvcr.g1)
    let e1f = $sf - $gf
    let e1band = 0.01 * abs(e1f - e1[0])
    let e1out = time * (abs(e1 - e1f) gt e1band)
    let te1 = (vecmax(e1out) - 20e-6) * 1e6
    echo "e1_settle_us = $&te1"

* the buffer's output against the pin as rdy starts to rise, and at the final point
    let r10 = (v(xdut.rdy) gt 0.1 * $vddv) * (time gt 20e-6)
    let t10 = vecmin(time + (1 - r10))
    let vdiff = abs(v(xdut.vcmt) - v(vcm)) * 1e3
    meas tran vterr find vdiff at = t10
    echo "vcmt_err_mv = $&vterr"
    echo "vcmt_offset_mv = $vto"

* the pin's current and vout's lowest point after the edge
    let woke = time gt 20e-6
    let ivw = vecmax(abs(i(vcmq)) * woke) * 1e6
    let vlo = vecmin(v(vout) + 10 * (1 - woke))
    echo "ivcm_wake_peak_ua = $&ivw"
    echo "vout_low_v = $&vlo"
  else
    set told = 0
    if okpark = 0
      echo "guard park: while parked, rdy rose to $&rdpark V or pd fell to $&pdpark V (rdy under 0.1 VDD and pd over 0.9 VDD expected): no figure"
      set told = 1
    end
    if okrise = 0
      if tup gt 1
        echo "guard wake: rdy never rose over 0.9 VDD after the edge: no figure"
      else
        let tupus = (tup - 20e-6) * 1e6
        echo "guard wake: rdy rose over 0.9 VDD $&tupus us after the edge, later than 20 us: no figure"
      end
      set told = 1
    end
    if okhold = 0
      echo "guard wake: rdy rose after the edge but fell under 0.9 VDD again: no figure"
      set told = 1
    end
    if okstop = 0
      echo "guard stop: the transient stopped at $&tend s: no figure"
      set told = 1
    end
    if $told = 0
      echo "guard point: the transient gave no reading: no figure"
    end
  end
end
.endc
.end
