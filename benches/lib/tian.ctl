* Return ratio by a Tian probe
* The deck names the probe's nodes in probeout and probein and sets measure.
.control
if $measure = 1

* voltage and current injection
  alter vi acmag = 1
  alter ii acmag = 0
  ac dec 40 100 100meg
  set pv = $curplot
  alter vi acmag = 0
  alter ii acmag = 1
  ac dec 40 100 100meg
  let tv = -{$pv}.v($probeout) / {$pv}.v($probein)
  let ia = -i(vi)
  let ib = 1 + i(vi)
  let ti = ia / ib
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)

* margins
  meas ac fc when tdb = 0 fall = 1
  meas ac phc find tph at = fc
  let pm = 180 + phc
  let fck = fc / 1e3
  let t1k = tdb[0]
  set gmfound = 0
  if vecmin(tph) < -180
    meas ac f180 when tph = -180 fall = 1
    meas ac gdb find tdb at = f180
    let gmd = -gdb
    set gmfound = 1
  end
end
.endc
