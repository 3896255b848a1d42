* Transimpedance against Vc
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
  dc vcs 0 $vstop 0.05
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
  if okall = 0
    set stateok = 0
    let ipua = $ip * 1e6
    echo "guard state: unit $&okunit, supply $&oksup, ready $&okrdy, regulation $&okreg on the sweep at Ipd $&ipua uA: no figure"
  end
  set step = 1
end

* Zt over the sweep, written only when every point passed
let ztk = ({$plo}.v(vout) - v(vout)) / 0.6e-6 / 1e3
let n = length(ztk)
let z0 = ztk[0]
let zdd = ztk[n - 1]
if $stateok = 1
  wrdata ztvc.txt ztk
  echo "points = $&n"
  echo "at_vc0_kohm = $&z0"
  echo "at_vcdd_kohm = $&zdd"
end
.endc
.end
