* Ambient servo at the edges of its use
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
.include $ROOT/benches/lib/nodeset.spice

* search photocurrent, which also holds each frame's operating point; ambient and LED as each
* frame sets them, every waveform from its DC value
ipd vk iin dc 0.2u pwl(0 0.2u 10n 0 1 0)
iamb vk iin dc 0 pwl(0 0 1 0)
iled vk iin dc 0 pwl(0 0 1 0)

* pd and amb, low for the DC points; each frame sets their waveforms
vpds pds 0 dc 0 pwl(0 0 1 0)
vambs ambs 0 dc 0 pwl(0 0 1 0)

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
set done = 0
set vcfix = $vcfound
set vhi = $vddv

foreach k 1 2 3
  if $searchok = 1
    destroy all
    alter vcs dc = $vcfix
    alter ipd dc = 0.2u

* early: amb already high while parked, 1 uA of ambient, LED at 120..160 us
    if $k = 1
      set tag = early
      alter @iamb[pwl] = [ 0 0 10e-9 1e-6 300e-6 1e-6 ]
      alter @iled[pwl] = [ 0 0 120e-6 0 120.01e-6 0.5e-6 160e-6 0.5e-6 160.01e-6 0 ]
      alter @vpds[pwl] = [ 0 0 10e-9 $vhi 10e-6 $vhi 10.01e-6 0 ]
      alter @vambs[pwl] = [ 0 0 10e-9 $vhi 90e-6 $vhi 90.01e-6 0 ]
      set tdark = 118e-6
      set tled = 158e-6
      set theld = 110e-6
      set tend = 170e-6
    end

* overload: 40 uA held, parked, then a frame at 1 uA
    if $k = 2
      set tag = overload
      alter @iamb[pwl] = [ 0 0 10e-9 40e-6 112e-6 40e-6 112.01e-6 1e-6 300e-6 1e-6 ]
      alter @iled[pwl] = [ 0 0 250e-6 0 250.01e-6 0.5e-6 290e-6 0.5e-6 290.01e-6 0 ]
      alter @vpds[pwl] = [ 0 0 10e-9 $vhi 10e-6 $vhi 10.01e-6 0 110e-6 0 110.01e-6 $vhi 130e-6 $vhi 130.01e-6 0 ]
      alter @vambs[pwl] = [ 0 0 30e-6 0 30.01e-6 $vhi 90e-6 $vhi 90.01e-6 0 160e-6 0 160.01e-6 $vhi 220e-6 $vhi 220.01e-6 0 ]
      set tdark = 248e-6
      set tled = 288e-6
      set theld = 240e-6
      set tend = 300e-6
    end

* resumed: amb dropped 8 us into its phase, raised again later, driven 0.5 V past either rail
    if $k = 3
      set tag = resumed
      let over = $vhi + 0.5
      set over = "$&over"
      alter @iamb[pwl] = [ 0 0 10e-9 5e-6 300e-6 5e-6 ]
      alter @iled[pwl] = [ 0 0 150e-6 0 150.01e-6 0.5e-6 190e-6 0.5e-6 190.01e-6 0 ]
      alter @vpds[pwl] = [ 0 0 10e-9 $vhi 10e-6 $vhi 10.01e-6 0 ]
      alter @vambs[pwl] = [ 0 0 10e-9 -0.5 30e-6 -0.5 30.01e-6 $over 38e-6 $over 38.01e-6 -0.5 60e-6 -0.5 60.01e-6 $over 120e-6 $over 120.01e-6 -0.5 ]
      set tdark = 148e-6
      set tled = 188e-6
      set theld = 140e-6
      set tend = 200e-6
    end

    tran 20n $tend 0 200n
    let n = length(time)
    let tstop = time[n - 1]
    let ac = v(xdut.xalc.act)
    let rd = v(xdut.rdy)

* ready from 30 us after the last wake on, the servo holding once amb is low for good
    let lastwake = 10e-6
    if $k = 2
      let lastwake = 130e-6
    end
    let awake = time gt (lastwake + 20e-6)
    let rdlow = vecmin(rd + 10 * (1 - awake))
    let held = time gt ($theld - 15e-6)
    let acheld = vecmax(ac * held)
    let okrun = (rdlow gt 0.9 * $vddv) * (acheld lt 0.1 * $vddv) * (abs(tstop - $tend) lt 1e-9)
    if okrun = 1
      meas tran vheld find v(vout) at = $theld
      meas tran cheld find v(vcm) at = $theld
      meas tran vdark find v(vout) at = $tdark
      meas tran vled find v(vout) at = $tled
      let ped = (vheld - cheld) * 1e3
      let led = (vdark - vled) / (0.5e-6 * $ztfound)
      let lederr = abs(led - 1) * 100
      echo "pedestal_mv_$tag = $&ped"
      echo "led_err_pct_$tag = $&lederr"
      let dn = $done + 1
      set done = "$&dn"
    else
      echo "guard frame: at $tag, rdy fell to $&rdlow V after the wake, act reached $&acheld V while held, or the transient stopped at $&tstop s: no figure"
    end
  end
end
.endc
.end
