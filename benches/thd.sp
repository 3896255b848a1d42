* Harmonic distortion at 500 kOhm
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
vambs ambs 0 0
.include $ROOT/benches/lib/nodeset.spice
ipd vk iin dc 0.6u sin(0.6u 0.6u 1k)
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
if $searchok = 1

* two periods to settle, four to analyse
  destroy all
  save v(vout) i(vsup) i(vun) v(xdut.rdy) i(vcmq) v(xdut.vcmt) v(vcm)
  tran 0.5u 6m 0 2u

* read the whole run
  let iu = i(vun)
  let isd = -i(vsup) - iu
  let n = length(time)
  let tend = time[n - 1]
  let iuavg = integ(iu)[n - 1] / tend
  let isavg = integ(isd)[n - 1] / tend
  let rdlo = vecmin(v(xdut.rdy))
  let isua = isavg * 1e6
  let iuua = iuavg * 1e6
  let idua = $iunitd * 1e6
  echo "isup_ua = $&isua"
  echo "iunit_ua = $&iuua"
  echo "iunit_design_ua = $&idua"

* supply and pin currents over the four analysed periods
  let late = time ge 2e-3
  let ispk = vecmax(isd * late) * 1e6
  let ivpk = vecmax(abs(i(vcmq)) * late) * 1e9
  let vto = (v(xdut.vcmt)[0] - v(vcm)[0]) * 1e3

* check it
  let okunit = (iuavg gt 0.5 * $iunitd) * (iuavg lt 2 * $iunitd)
  let oksup = (isavg gt 0.5 * $ratio * iuavg) * (isavg lt 2 * $ratio * iuavg)
  let okrdy = rdlo gt 0.9 * $vddv
  let okall = okunit * oksup * okrdy
  set runok = 0
  if okall = 1
    set runok = 1
  end
  if $runok = 1
    wrdata thd.txt v(vout)
    echo "isup_peak_ua = $&ispk"
    echo "ivcm_peak_na = $&ivpk"
    echo "vcmt_offset_mv = $&vto"
    echo "f0 = 1000" > thd.params
    echo "periods = 4" >> thd.params
    echo "t_end = 6e-3" >> thd.params
  else
    set told = 0
    if okunit = 0
      echo "guard unit: the mean unit current lies outside 0.5x..2x of its design value: no figure"
      set told = 1
    end
    if oksup = 0
      echo "guard supply: the mean supply current lies outside 0.5x..2x of $ratio times the unit current: no figure"
      set told = 1
    end
    if okrdy = 0
      echo "guard ready: rdy fell to $&rdlo V, under 0.9 VDD, during the run: no figure"
      set told = 1
    end
    if $told = 0
      echo "guard point: the run gave no reading: no figure"
    end
  end
end
.endc
.end
