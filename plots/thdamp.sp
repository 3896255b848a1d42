* Harmonic distortion against output amplitude
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
vambs ambs 0 0
.include $ROOT/benches/lib/nodeset.spice

* vout swings vpp under VCM at 500 kOhm: vpp comes from signoff sim --at vpp=...
.param vpp = 0.6
.csparam vppset = {vpp}
ipd vk iin dc {vpp / 1e6} sin({vpp / 1e6} {vpp / 1e6} 1k)
vpds pds 0 0

* unit current probe
vun vdd dun 0
xun dun xdut.vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.control
set ztarget = 500e3
set rdynode = xdut.rdy
set vppv = "$&vppset"
.endc
.include $ROOT/benches/lib/point.ctl
.include $ROOT/benches/lib/search.ctl
.control
if $stateok = 1
  let zk = $ztfound / 1e3
  echo "zt_kohm = $&zk"
  echo "vc_v = $vcfound"
end
if $searchok = 1

* two periods to settle, four to analyse
  destroy all
  save v(vout) i(vsup) i(vun) v(xdut.rdy)
  tran 0.5u 6m 0 1u

* guard the whole run
  let iu = i(vun)
  let isd = -i(vsup) - iu
  let n = length(time)
  let tend = time[n - 1]
  let iuavg = integ(iu)[n - 1] / tend
  let isavg = integ(isd)[n - 1] / tend
  let okunit = (iuavg gt 0.5 * $iunitd) * (iuavg lt 2 * $iunitd)
  let oksup = (isavg gt 0.5 * $ratio * iuavg) * (isavg lt 2 * $ratio * iuavg)
  let okrdy = vecmin(v(xdut.rdy)) gt 0.9 * $vddv
  let okall = okunit * oksup * okrdy

* the swing over the four analysed periods
  let late = time ge 2e-3
  let vhi = vecmax(v(vout) * late)
  let vlo = vecmin(v(vout) + 10 * (1 - late))
  let swing = vhi - vlo
  if okall = 1
    echo "vpp_set_v = $vppv"
    echo "vpp_v = $&swing"
    wrdata thd.txt v(vout)
    echo "f0 = 1000" > thd.params
    echo "periods = 4" >> thd.params
    echo "t_end = 6e-3" >> thd.params
  else
    echo "guard state: unit $&okunit, supply $&oksup, ready $&okrdy over the run: no figure"
  end
end
.endc
.end
