* Supply rejection at 500 kOhm
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
vambs ambs 0 0
.include $ROOT/benches/lib/nodeset.spice
ipd vk iin dc 0.6u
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

* 1 V on the supply alone
  alter vsup acmag = 1
  ac lin 1 1k 1k
  let ps = -db(v(vout))
  echo "psrr_db = $&ps"
end
.endc
.end
