* Ambient servo acquisition
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
.include $ROOT/benches/lib/nodeset.spice

* ambient and search sources: iamb comes from signoff sim --at iamb=...
.param iamb = 1u
.csparam iambset = {iamb}
* the search current also holds the frame's operating point; each waveform starts at its DC value
ipd vk iin dc 0.2u pwl(0 0.2u 10n 0 1 0)
vambon ambon 0 dc 0 pwl(0 0 10n 1 1 1)
bamb vk iin i = {iamb} * v(ambon)

* parked to 20 us, amb high from 40 to 240 us
vpds pds 0 dc 0 pwl(0 0 10n {vdd} 20u {vdd} 20.01u 0)
vambs ambs 0 dc 0 pwl(0 0 40u 0 40.01u {vdd} 240u {vdd} 240.01u 0)

* unit current probe
vun vdd dun 0
xun dun xdut.vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.control
set ztarget = 500e3
set rdynode = xdut.rdy
set iambv = "$&iambset"
.endc
.include $ROOT/benches/lib/point.ctl
.include $ROOT/benches/lib/search.ctl
.control
destroy all
alter ipd dc = 0.2u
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

* the frame: the ambient from the dark operating point on, no LED
  destroy all
  save v(vout) v(vcm) i(vsup) i(vun) v(xdut.rdy) v(pd) v(xdut.xalc.act)
  tran 20n 250u 0 50n
  let n = length(time)
  let tend = time[n - 1]
  let rd = v(xdut.rdy)
  let ac = v(xdut.xalc.act)

* rdy low with pd high while parked, from 1 us after the park edge; high from 40 us on
  let parked = (time gt 1e-6) * (time lt 20e-6)
  let rdpark = vecmax(rd * parked)
  let pdpark = vecmin(v(pd) + 10 * (1 - parked))
  let okpark = (rdpark lt 0.1 * $vddv) * (pdpark gt 0.9 * $vddv)
  let awake = time gt 40e-6
  let rdlow = vecmin(rd + 10 * (1 - awake))
  let okrdy = rdlow gt 0.9 * $vddv

* the servo idle before amb, acquiring from 45 us, holding after amb falls
  let idle = (time gt 22e-6) * (time lt 40e-6)
  let acidle = vecmax(ac * idle)
  let acq = (time gt 45e-6) * (time lt 240e-6)
  let aclow = vecmin(ac + 10 * (1 - acq))
  let held = time gt 241e-6
  let acheld = vecmax(ac * held)
  let okservo = (acidle lt 0.1 * $vddv) * (aclow gt 0.9 * $vddv) * (acheld lt 0.1 * $vddv)

* unit and supply currents once acquired
  let iu = i(vun)
  let isd = -i(vsup) - iu
  let k = vector(n)
  let k1 = vecmin(k + n * (time lt 200e-6))
  let k2 = vecmax(k - n * (time gt 239e-6))
  let iuavg = (integ(iu)[k2] - integ(iu)[k1]) / (time[k2] - time[k1])
  let isavg = (integ(isd)[k2] - integ(isd)[k1]) / (time[k2] - time[k1])
  let okunit = (iuavg gt 0.5 * $iunitd) * (iuavg lt 2 * $iunitd)
  let oksup = (isavg gt 0.5 * $ratio * iuavg) * (isavg lt 2 * $ratio * iuavg)
  let okstop = abs(tend - 250e-6) lt 1e-9
  let okall = okpark * okrdy * okservo * okunit * oksup * okstop
  set runok = 0
  if okall = 1
    set runok = 1
  end

  if $runok = 1

* the pedestal as amb falls
    meas tran vstart find v(vout) at = 40u
    meas tran vfinal find v(vout) at = 239.5u
    meas tran cfinal find v(vcm) at = 239.5u
    let iaua = $iambv * 1e6
    let pmv = (vfinal - cfinal) * 1e3
    echo "iamb_ua = $&iaua"
    echo "pedestal_mv = $&pmv"

* acquisition: from amb's edge to vout within 6 mV of its value as amb falls
    let step = abs(vfinal - vstart)
    let tolp = 100 * 6e-3 / step
    let tailp = 100 * 3e-3 / step
    let pedestal = v(vout) - v(vcm)
    wrdata acquire.txt v(vout) pedestal
    echo "t0 = 40e-6" > acquire.params
    echo "t_end = 239.5e-6" >> acquire.params
    echo "v_final = $&vfinal" >> acquire.params
    echo "v_start = $&vstart" >> acquire.params
    echo "tol_pct = $&tolp" >> acquire.params
    echo "tail_us = 5" >> acquire.params
    echo "tail_pct = $&tailp" >> acquire.params
  else
    set told = 0
    if okpark = 0
      echo "guard park: while parked, rdy rose to $&rdpark V or pd fell to $&pdpark V: no figure"
      set told = 1
    end
    if okrdy = 0
      echo "guard ready: rdy fell to $&rdlow V after 40 us, under 0.9 VDD: no figure"
      set told = 1
    end
    if okservo = 0
      echo "guard servo: act reached $&acidle V before amb, fell to $&aclow V while acquiring, or reached $&acheld V while held: no figure"
      set told = 1
    end
    if okunit = 0
      echo "guard unit: the unit current over 200..239 us lies outside 0.5x..2x of its design value: no figure"
      set told = 1
    end
    if oksup = 0
      echo "guard supply: the supply current over 200..239 us lies outside 0.5x..2x of $ratio times the unit current: no figure"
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
