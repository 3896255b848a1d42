* Input-referred noise at 500 kOhm
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
vambs ambs 0 0
.include $ROOT/benches/lib/nodeset.spice
ipd vk iin dc 0.6u ac 0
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
destroy all
alter ipd dc = 0.6u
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

* noise over 0.5 Hz..1 kHz, with the default solver
  noise v(vout) ipd dec 20 0.5 1k 1
  setplot noise1
  let in1 = inoise_spectrum[0] * 1e15
  echo "in_0p5hz_fa = $&in1"
  setplot noise2
  let inpa = inoise_total * 1e12
  let onuv = onoise_total * 1e6
  echo "in_pa = $&inpa"
  echo "vout_noise_uv = $&onuv"

* contributions for the split
  print all > noise_contrib.txt
  echo "zt_ohm = $ztfound" > noise.params
end
.endc
.end
