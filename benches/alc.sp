* Ambient servo frame
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
.include $ROOT/benches/lib/nodeset.spice

* ambient, LED and search sources
.param iamb = 1u
* the search current also holds the frame's operating point; each waveform starts at its DC value
ipd vk iin dc 0.2u pwl(0 0.2u 10n 0 1 0)
vambon ambon 0 dc 0 pwl(0 0 10n 1 1 1)
bamb vk iin i = {iamb} * v(ambon)
iled vk iin dc 0 pwl(0 0 100u 0 100.01u 0.5u 200u 0.5u 200.01u 0)

* parked to 20 us, amb high from 40 to 90 us
vpds pds 0 dc 0 pwl(0 0 10n {vdd} 20u {vdd} 20.01u 0)
vambs ambs 0 dc 0 pwl(0 0 40u 0 40.01u {vdd} 90u {vdd} 90.01u 0)

* unit current probe
vun vdd dun 0
xun dun xdut.vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* target transimpedance, as a node that the control section reads
.param ztk = 500e3
vzt ztset 0 {ztk}
rzt ztset 0 1meg

* ambient current, as a node for the sink's reading
viamb iambset 0 {iamb}
riamb iambset 0 1meg

.control
set rdynode = xdut.rdy
.endc
.include $ROOT/benches/lib/point.ctl
.control
let zts = v(ztset)
set ztarget = "$&zts"
let iambs = v(iambset)
set iambv = "$&iambs"
.endc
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
set vhi = $vddv
set framed = 0
if $measure = 1

* the frame: the photodiode carries the ambient from the dark operating point on, the LED on top
* while held
  destroy all
  save v(vout) v(vcm) i(vsup) i(vun) v(xdut.rdy) v(pd) v(xdut.xalc.act) v(xdut.xalc.h)
  tran 20n 325u 0 200n
  let n = length(time)
  let tend = time[n - 1]
  let rd = v(xdut.rdy)
  let ac = v(xdut.xalc.act)

* rdy low with pd high while parked, from 1 us after the park edge; high from 40 us on
  let parked = (time gt 1e-6) * (time lt 19e-6)
  let rdpark = vecmax(rd * parked)
  let pdpark = vecmin(v(pd) + 10 * (1 - parked))
  let okpark = (rdpark lt 0.1 * $vddv) * (pdpark gt 0.9 * $vddv)
  let awake = time gt 40e-6
  let rdlow = vecmin(rd + 10 * (1 - awake))
  let okrdy = rdlow gt 0.9 * $vddv

* the servo idle before amb, acquiring from 50 us, holding after amb falls
  let idle = (time gt 21e-6) * (time lt 40e-6)
  let acidle = vecmax(ac * idle)
  let acq = (time gt 50e-6) * (time lt 90e-6)
  let aclow = vecmin(ac + 10 * (1 - acq))
  let held = time gt 91e-6
  let acheld = vecmax(ac * held)
  let okservo = (acidle lt 0.1 * $vddv) * (aclow gt 0.9 * $vddv) * (acheld lt 0.1 * $vddv)

* unit and supply currents while held, after the pulse
  let iu = i(vun)
  let isd = -i(vsup) - iu
  let k = vector(n)
  let k1 = vecmin(k + n * (time lt 220e-6))
  let k2 = vecmax(k - n * (time gt 320e-6))
  let iuavg = (integ(iu)[k2] - integ(iu)[k1]) / (time[k2] - time[k1])
  let isavg = (integ(isd)[k2] - integ(isd)[k1]) / (time[k2] - time[k1])
  let okunit = (iuavg gt 0.5 * $iunitd) * (iuavg lt 2 * $iunitd)
  let oksup = (isavg gt 0.5 * $ratio * iuavg) * (isavg lt 2 * $ratio * iuavg)
  let okstop = abs(tend - 325e-6) lt 1e-9
  let okall = okpark * okrdy * okservo * okunit * oksup * okstop
  set runok = 0
  if okall = 1
    set runok = 1
  end

  if $runok = 1

* the gate before the first acquisition, the pedestal while acquiring and held
    meas tran hidle find v(xdut.xalc.h) at = 39u
    meas tran vacq find v(vout) at = 89.5u
    meas tran vheld find v(vout) at = 99.5u
    meas tran cheld find v(vcm) at = 99.5u
    meas tran vled find v(vout) at = 199.5u
    meas tran vd1 find v(vout) at = 220u
    meas tran vd2 find v(vout) at = 320u
    let hmv = hidle * 1e3
    let pacq = (vacq - cheld) * 1e3
    let pheld = (vheld - cheld) * 1e3
    let stepmv = (vheld - vacq) * 1e3
    let droop = abs(vd2 - vd1) / $ztfound * 1e9
    let led = (vheld - vled) / (0.5e-6 * $ztfound)
    let lederr = abs(led - 1) * 100
    echo "h_idle_mv = $&hmv"
    echo "pedestal_acq_mv = $&pacq"
    echo "pedestal_mv = $&pheld"
    echo "hold_step_mv = $&stepmv"
    echo "droop_na = $&droop"
    echo "led_ratio = $&led"
    echo "err_pct = $&lederr"

* the sink's current once held: the photocurrent less what the pair carries
    let idark = 1e-9 * 2 ^ (($tc - 27) / 10)
    let isink = ($iambv + idark - (cheld - vheld) / $ztfound) * 1e6
    echo "sink_ua = $&isink"

* the servo's own supply while acquiring, over the held front end's
    meas tran iacq avg isd from = 75u to = 89u
    let isv = (iacq - isavg) * 1e6
    echo "servo_supply_ua = $&isv"
    set framed = 1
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
      echo "guard unit: the unit current over 220..320 us lies outside 0.5x..2x of its design value: no figure"
      set told = 1
    end
    if oksup = 0
      echo "guard supply: the supply current over 220..320 us lies outside 0.5x..2x of $ratio times the unit current: no figure"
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

* acquisition: the same frame with amb held high for 200 us and no LED
if $framed = 1
  destroy all
  alter @iled[pwl] = [ 0 0 1 0 ]
  alter @vambs[pwl] = [ 0 0 40e-6 0 40.01e-6 $vhi 240e-6 $vhi 240.01e-6 0 ]
  save v(vout) v(xdut.rdy) v(xdut.xalc.act)
  tran 20n 240u 0 200n
  let n = length(time)
  let tend = time[n - 1]
  let awake = time gt 40e-6
  let rdlow = vecmin(v(xdut.rdy) + 10 * (1 - awake))
  let acq = (time gt 50e-6) * (time lt 239e-6)
  let aclow = vecmin(v(xdut.xalc.act) + 10 * (1 - acq))
  let okacq = (rdlow gt 0.9 * $vddv) * (aclow gt 0.9 * $vddv) * (abs(tend - 240e-6) lt 1e-9)
  if okacq = 1
    meas tran vstart find v(vout) at = 40u
    meas tran vfin find v(vout) at = 240u
    let step = abs(vfin - vstart)
    let tolp = 100 * 6e-3 / step
    let tailp = 100 * 3e-3 / step
    wrdata acquire.txt v(vout)
    echo "t0 = 40e-6" > acquire.params
    echo "v_final = $&vfin" >> acquire.params
    echo "v_start = $&vstart" >> acquire.params
    echo "tol_pct = $&tolp" >> acquire.params
    echo "tail_us = 20" >> acquire.params
    echo "tail_pct = $&tailp" >> acquire.params
  else
    echo "guard acquisition: rdy fell to $&rdlow V or act to $&aclow V while amb was high, or the transient stopped at $&tend s: no figure"
  end
end
.endc
.end
