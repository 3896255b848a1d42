* Duty-cycled front end at Vc = 0
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
vambs ambs 0 0
.include $ROOT/benches/lib/nodeset.spice
ipd vk iin dc 0.2u pwl(0 0.2u 50u 0.2u 50.1u 1.0u 80u 1.0u 80.1u 0.6u 110u 0.6u 110.1u 1.4u
+ 140u 1.4u 140.1u 0.2u 185u 0.2u 185.1u 1.0u)
vpds pds 0 dc 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 170u 0 170.01u {vdd} 190u {vdd} 190.01u 0)

* unit current probe
vun vdd dun 0
xun dun xdut.vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.include $ROOT/benches/lib/point.ctl
.control

* parked, woken, stepped, parked and woken again
destroy all
save v(vout) i(vsup) i(vun) v(xdut.rdy) v(pd)
tran 20n 240u 0 100n
let iu = i(vun)
let isd = -i(vsup) - iu
let rd = v(xdut.rdy)
let n = length(time)
let tend = time[n - 1]

* mean currents over 150..169 us
let k = vector(n)
let k1 = vecmin(k + n * (time lt 150e-6))
let k2 = vecmax(k - n * (time gt 169e-6))
let iuavg = (integ(iu)[k2] - integ(iu)[k1]) / (time[k2] - time[k1])
let isavg = (integ(isd)[k2] - integ(isd)[k1]) / (time[k2] - time[k1])
let isua = isavg * 1e6
let iuua = iuavg * 1e6
let idua = $iunitd * 1e6
echo "isup_ua = $&isua"
echo "iunit_ua = $&iuua"
echo "iunit_design_ua = $&idua"
let okunit = (iuavg gt 0.5 * $iunitd) * (iuavg lt 2 * $iunitd)
let oksup = (isavg gt 0.5 * $ratio * iuavg) * (isavg lt 2 * $ratio * iuavg)

* rdy low with pd high while parked
let park1 = time lt 10e-6
let park2 = (time ge 180e-6) * (time lt 190e-6)
let parked = park1 + park2
let rdpark = vecmax(rd * parked)
let pdpark = vecmin(v(pd) + 10 * (1 - parked))
let okpark = (rdpark lt 0.1 * $vddv) * (pdpark gt 0.9 * $vddv)

* rdy up within 20 us of each wake, and high until the next park
let up1 = (rd gt 0.9 * $vddv) * (time gt 10e-6)
let tup1 = vecmin(time + (1 - up1))
let fell1 = (rd lt 0.9 * $vddv) * (time gt tup1) * (time lt 170e-6)
let up2 = (rd gt 0.9 * $vddv) * (time gt 190e-6)
let tup2 = vecmin(time + (1 - up2))
let fell2 = (rd lt 0.9 * $vddv) * (time gt tup2)
let okrise = (tup1 lt 30e-6) * (tup2 lt 210e-6)
let okhold = vecmax(fell1 + fell2) lt 0.5
let okwake = okrise * okhold
let okstop = abs(tend - 240e-6) lt 1e-9
let okall = okunit * oksup * okpark * okwake * okstop
set runok = 0
if okall = 1
  set runok = 1
end

* settled output at the end of each step
if $runok = 1
  let tr1 = (tup1 - 10e-6) * 1e6
  let tr2 = (tup2 - 190e-6) * 1e6
  echo "t_rdy1_us = $&tr1"
  echo "t_rdy2_us = $&tr2"
  meas tran v1 find v(vout) at = 49u
  meas tran v2 find v(vout) at = 79u
  meas tran v3 find v(vout) at = 109u
  meas tran v4 find v(vout) at = 139u
  meas tran v5 find v(vout) at = 169u
  meas tran v6 find v(vout) at = 239u
  echo "ipd vout" > fit.txt
  echo "0.2e-6 $&v1" >> fit.txt
  echo "1.0e-6 $&v2" >> fit.txt
  echo "0.6e-6 $&v3" >> fit.txt
  echo "1.4e-6 $&v4" >> fit.txt
  echo "0.2e-6 $&v5" >> fit.txt
  echo "1.0e-6 $&v6" >> fit.txt
else
  set told = 0
  if okunit = 0
    echo "guard unit: the unit current over 150..169 us lies outside 0.5x..2x of its design value: no figure"
    set told = 1
  end
  if oksup = 0
    echo "guard supply: the supply current over 150..169 us lies outside 0.5x..2x of $ratio times the unit current: no figure"
    set told = 1
  end
  if okpark = 0
    echo "guard park: over 0..10 us or 180..190 us, rdy rose to $&rdpark V or pd fell to $&pdpark V (rdy under 0.1 VDD and pd over 0.9 VDD expected): no figure"
    set told = 1
  end
  if okrise = 0
    set said = 0
    if tup1 gt 1
      echo "guard wake: rdy never rose over 0.9 VDD after the first wake: no figure"
      set said = 1
    end
    if tup2 gt 1
      echo "guard wake: rdy never rose over 0.9 VDD after the second wake: no figure"
      set said = 1
    end
    if $said = 0
      let tr1 = (tup1 - 10e-6) * 1e6
      let tr2 = (tup2 - 190e-6) * 1e6
      echo "guard wake: rdy rose over 0.9 VDD $&tr1 us and $&tr2 us after the two wakes, at most 20 us allowed: no figure"
    end
    set told = 1
  end
  if okhold = 0
    echo "guard wake: rdy rose after a wake but fell under 0.9 VDD again before the park: no figure"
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
