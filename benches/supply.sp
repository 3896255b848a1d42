* Supply current
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
.include $ROOT/benches/lib/nodeset.spice
ipd vk iin dc 0.6u
vpds pds 0 dc 0 pulse(0 {vdd} 50u 10n 10n 1 2)

* park length, and amb raised 5 us into the park when ambpark = 1 (a row sets both)
.param tpark = 100u
.param ambpark = 0
vtpk tpk 0 {tpark}
vapk apk 0 {ambpark}
vambs ambs 0 dc 0 pulse(0 {ambpark * vdd} {55u + (1 - ambpark)} 10n 10n 1 2)

* unit current probe
vun vdd dun 0
xun dun xdut.vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.include $ROOT/benches/lib/point.ctl
.control

* read the park length and the ambient pin's level while parked
let tpk = v(tpk)
let apk = v(apk)
let tstop = 50e-6 + tpk
let tmax = 100e-9
if tpk gt 200e-6
  let tmax = tpk / 2000
end
let ambx = apk * $vddv
let tpus = tpk * 1e6
let tw1 = tstop - 20e-6
set tstop = "$&tstop"
set tmax = "$&tmax"
set tw1 = "$&tw1"
set ambx = "$&ambx"
echo "tpark_us = $&tpus"
echo "amb_park_v = $&ambx"

* active 50 us, then parked
destroy all
save i(vsup) i(vun) v(xdut.rdy) v(pd) v(amb)
tran 20n $tstop 0 $tmax
let iu = i(vun)
let isd = -i(vsup) - iu
let n = length(time)
let tend = time[n - 1]

* mean currents over the last 20 us of the active window
let k = vector(n)
let k1 = vecmin(k + n * (time lt 30e-6))
let k2 = vecmax(k - n * (time gt 50e-6))
let iuavg = (integ(iu)[k2] - integ(iu)[k1]) / (time[k2] - time[k1])
let isavg = (integ(isd)[k2] - integ(isd)[k1]) / (time[k2] - time[k1])
let isua = isavg * 1e6
let iuua = iuavg * 1e6
let idua = $iunitd * 1e6
echo "isup_ua = $&isua"
echo "iunit_ua = $&iuua"
echo "iunit_design_ua = $&idua"

* check the active window
let okunit = (iuavg gt 0.5 * $iunitd) * (iuavg lt 2 * $iunitd)
let oksup = (isavg gt 0.5 * $ratio * iuavg) * (isavg lt 2 * $ratio * iuavg)
let active = time lt 50e-6
let rdlo = vecmin(v(xdut.rdy) + 10 * (1 - active))
let okrdy = rdlo gt 0.9 * $vddv

* check the last 20 us of the parked window
let parked = time ge $tw1
let rdpark = vecmax(v(xdut.rdy) * parked)
let pdpark = vecmin(v(pd) + 10 * (1 - parked))
let okpark = (rdpark lt 0.1 * $vddv) * (pdpark gt 0.9 * $vddv)
let okamb = vecmax(abs(v(amb) - $ambx) * parked) lt 0.1 * $vddv
let okstop = abs(tend - $tstop) lt 1e-9
let okall = okunit * oksup * okrdy * okpark * okamb * okstop
set runok = 0
if okall = 1
  set runok = 1
end

* figures
if $runok = 1
  let isup = -i(vsup) - i(vun)
  meas tran iact avg isup from = 30u to = 50u
  meas tran ipark avg isup from = $tw1 to = $tstop
  let iua = iact * 1e6
  let ina = ipark * 1e9
  echo "iactive_ua = $&iua"
  echo "ipd_na = $&ina"
else
  set told = 0
  if okunit = 0
    echo "guard unit: the unit current over 30..50 us lies outside 0.5x..2x of its design value: no figure"
    set told = 1
  end
  if oksup = 0
    echo "guard supply: the supply current over 30..50 us lies outside 0.5x..2x of $ratio times the unit current: no figure"
    set told = 1
  end
  if okrdy = 0
    echo "guard ready: rdy fell to $&rdlo V, under 0.9 VDD, while active: no figure"
    set told = 1
  end
  if okpark = 0
    echo "guard park: over the last 20 us, rdy rose to $&rdpark V or pd fell to $&pdpark V (rdy under 0.1 VDD and pd over 0.9 VDD expected): no figure"
    set told = 1
  end
  if okamb = 0
    echo "guard amb: amb strayed more than 0.1 VDD from $ambx V over the last 20 us: no figure"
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
.endc
.end
