* Transimpedance span
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
vambs ambs 0 0
.include $ROOT/benches/lib/nodeset.spice
ipd vk iin dc 0.2u
vpds pds 0 0

* unit current probe
vun vdd dun 0
xun dun xdut.vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.include $ROOT/benches/lib/point.ctl
.control
let vstop = $vddv + 0.01
set vstop = "$&vstop"
set stateok = 1
destroy all
set step = 0
repeat 2

* sweep Vc at one photocurrent
  let ip = 0.2e-6 + $step * 0.6e-6
  set ip = "$&ip"
  alter ipd dc = $ip
  dc vcs 0 $vstop 0.1
  if $step = 0
    set plo = $curplot
  end

* guard every point of the sweep
  let iu = i(vun)
  let isd = -i(vsup) - iu
  let okunit = vecmin((iu gt 0.5 * $iunitd) * (iu lt 2 * $iunitd))
  let oksup = vecmin((isd gt 0.5 * $ratio * iu) * (isd lt 2 * $ratio * iu))
  let okrdy = vecmin(v(xdut.rdy) gt 0.9 * $vddv)
  let okreg = vecmax(abs(v(iin) - v(vcm))) lt 10e-3
  let okall = okunit * oksup * okrdy * okreg
  set sweepok = 0
  if okall = 1
    set sweepok = 1
  end
  if $sweepok = 0
    set stateok = 0
    let ipua = $ip * 1e6
    let iulo = vecmin(iu) * 1e6
    let iuhi = vecmax(iu) * 1e6
    let idua = $iunitd * 1e6
    let rlo = vecmin(isd / iu)
    let rhi = vecmax(isd / iu)
    let rdlo = vecmin(v(xdut.rdy))
    let rgmv = vecmax(abs(v(iin) - v(vcm))) * 1e3
    echo "zt: sweep at Ipd $&ipua uA: unit $&iulo to $&iuhi uA (design $&idua), supply over unit $&rlo to $&rhi (design $ratio), least rdy $&rdlo V, largest |iin - vcm| $&rgmv mV"
    set told = 0
    if okunit = 0
      echo "guard unit: the unit current lies outside 0.5x..2x of its design value on the sweep at Ipd $&ipua uA: no figure"
      set told = 1
    end
    if oksup = 0
      echo "guard supply: the supply current lies outside 0.5x..2x of $ratio times the unit current on the sweep at Ipd $&ipua uA: no figure"
      set told = 1
    end
    if okrdy = 0
      echo "guard ready: rdy lies under 0.9 VDD on the sweep at Ipd $&ipua uA: no figure"
      set told = 1
    end
    if okreg = 0
      echo "guard regulation: iin lies more than 10 mV from vcm on the sweep at Ipd $&ipua uA: no figure"
      set told = 1
    end
    if $told = 0
      echo "guard point: the sweep at Ipd $&ipua uA gave no reading: no figure"
    end
  end
  let imean = mean(isd)
  let iumean = mean(iu)
  set imean = "$&imean"
  set iumean = "$&iumean"
  set step = 1
end

* Zt over the sweep
let zt = ({$plo}.v(vout) - v(vout)) / 0.6e-6
let vcv = v(vcs)
let n = length(zt)
let z0 = zt[0] / 1e3
let zdd = zt[n - 1] / 1e3

* check that the sweep ends at VDD
let vend = vcv[n - 1]
let okend = abs(vend - $vddv) lt 1e-3
set endok = 0
if okend = 1
  set endok = 1
end
if $endok = 0
  set stateok = 0
  echo "guard sweep: the sweep ended at $&vend V, not within 1 mV of VDD ($vddv V): no figure"
end

* interpolate Vc for 250 and 500 kOhm
let v250 = -1
let v500 = -1
let k = 1
repeat $&n
  if k < n
    if zt[k - 1] < 250e3
      if zt[k] >= 250e3
        let v250 = vcv[k - 1] + (250e3 - zt[k - 1]) * (vcv[k] - vcv[k - 1]) / (zt[k] - zt[k - 1])
      end
    end
    if zt[k - 1] < 500e3
      if zt[k] >= 500e3
        let v500 = vcv[k - 1] + (500e3 - zt[k - 1]) * (vcv[k] - vcv[k - 1]) / (zt[k] - zt[k - 1])
      end
    end
  end
  let k = k + 1
end

* print
let iua = $imean * 1e6
let iuua = $iumean * 1e6
let rsk = $rsample / 1e3
let idua = $iunitd * 1e6
echo "isup_ua = $&iua"
echo "iunit_ua = $&iuua"
echo "iunit_design_ua = $&idua"
echo "rsample_kohm = $&rsk"
if $stateok = 1
  echo "at_vc0_kohm = $&z0"
  echo "at_vcdd_kohm = $&zdd"
  if v250 > 0
    echo "vc_250k_v = $&v250"
  end
  if v500 > 0
    echo "vc_500k_v = $&v500"
  end
end
.endc
.end
