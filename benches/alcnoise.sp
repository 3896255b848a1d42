* Input noise with the ambient held
.include $ROOT/benches/lib/setup.spice
.include $ROOT/spice/dalvane.spice
xdut vdd 0 iin vout vcm vc pd amb dalvane
.include $ROOT/benches/lib/nodeset.spice

* search photocurrent and ambient
* the search current also holds the frame's operating point; each waveform starts at its DC value
ipd vk iin dc 0.2u ac 0 pwl(0 0.2u 10n 0 1 0)
iamb vk iin dc 0 pwl(0 0 1 0)

* parked to 10 us, amb high from 30 to 90 us; the DC values hold both low
vpds pds 0 dc 0 pwl(0 0 10n {vdd} 10u {vdd} 10.01u 0)
vambs ambs 0 dc 0 pwl(0 0 30u 0 30.01u {vdd} 90u {vdd} 90.01u 0)

* Measurement probe: vhold sets the held gate from the frame for .noise, which would otherwise
* solve the held node to 0 V; open through the frame itself.
rhold xdut.xalc.h hh 1e15
vhold hh 0 0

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
set ratioworst = 0
set points = 0
set vcfix = $vcfound

foreach k 1 2 3
  set measure = 0
  if $searchok = 1
    set tag = weak
    set iap = 1e-6
    if $k = 2
      set tag = mid
      set iap = 5e-6
    end
    if $k = 3
      set tag = strong
      set iap = 20e-6
    end

* acquire in a frame; the ambient steps in after the dark operating point
    destroy all
    alter vcs dc = $vcfix
    alter ipd dc = 0.2u
    alter iamb dc = 0
    alter @iamb[pwl] = [ 0 0 10e-9 $iap 100e-6 $iap ]
    alter rhold r = 1e15
    tran 50n 89.5u 0 100n
    let n = length(time)
    let hv = v(xdut.xalc.h)[n - 1]
    let pedacq = (v(vout)[n - 1] - v(vcm)[n - 1]) * 1e3
    let okact = v(xdut.xalc.act)[n - 1] gt 0.9 * $vddv
    let okrdy = v(xdut.rdy)[n - 1] gt 0.9 * $vddv
    let okped = (pedacq lt -20) * (pedacq gt -250)
    let okstop = abs(time[n - 1] - 89.5e-6) lt 1e-9
    let okf = okact * okrdy * okped * okstop
    if okf = 1
      set measure = 1
    else
      echo "guard frame: at $tag the frame ended with act or rdy low, the pedestal at $&pedacq mV, or the transient short: no figure"
    end
  end
  if $measure = 1

* held: amb low, the gate from the frame, also as its nodeset
    set hv = "$&hv"
    destroy all
    alterparam hset = $hv
    reset
    alter vcs dc = $vcfix
    alter ipd dc = 0
    alter iamb dc = $iap
    alter vhold dc = $hv
    alter rhold r = 1
    op
    let vheld = v(vout)
    let pedheld = (v(vout) - v(vcm)) * 1e3
    set vheld = "$&vheld"
    let okheld = (pedheld lt -20) * (pedheld gt -250)
    set measure = 0
    if okheld = 1
      set measure = 1
    else
      echo "guard held: at $tag the held operating point left the pedestal at $&pedheld mV: no figure"
    end
  end
  if $measure = 1
    noise v(vout) ipd dec 20 0.5 1k 1
    let inheld = inoise_total * 1e12
    set inheld = "$&inheld"

* keep the held point's contributions at 1 uA for the split by block
    if $k = 1
      print all > noise_contrib.txt
      echo "zt_ohm = $ztfound" > noise.params
    end

* dark: the sink off, the photocurrent that puts vout where it was held
    destroy all
    alterparam hset = 0
    reset
    alter vcs dc = $vcfix
    alter vhold dc = 0
    alter rhold r = 1
    alter iamb dc = 0
    dc ipd 0 3u 0.02u
    let e = length(v(vout)) - 1
    let okdark = (v(vout)[0] gt $vheld) * (v(vout)[e] lt $vheld)
    set measure = 0
    if okdark = 1
      set measure = 1
    else
      echo "guard dark: at $tag the dark sweep does not reach $vheld V: no figure"
    end
  end
  if $measure = 1
    meas dc idark when v(vout) = $vheld
    set idark = "$&idark"
    alter ipd dc = $idark
    op
    noise v(vout) ipd dec 20 0.5 1k 1
    let indark = inoise_total * 1e12
    let inet = $idark * 1e6

* the ambient's own shot noise over the band, by equation
    let shot = sqrt(2 * 1.602177e-19 * $iap * (1000 - 0.5)) * 1e12
    let ratio = sqrt($inheld^2 + shot^2) / sqrt(indark^2 + shot^2)
    echo "in_held_pa_$tag = $inheld"
    echo "in_dark_pa_$tag = $&indark"
    echo "inet_ua_$tag = $&inet"
    echo "shot_pa_$tag = $&shot"
    echo "ratio_$tag = $&ratio"
    if ratio > $ratioworst
      set ratioworst = "$&ratio"
    end
    let pts = $points + 1
    set points = "$&pts"
  end
end
if $points = 3
  echo "ratio = $ratioworst"
end
.endc
.end
