* loop: loop gain and phase margin at 250 kOhm with 10 pF at the input (bench contract "loop"; R9)
* The front end's blocks as in spice/dalvane.spice, with the loop broken at the OTA output by a
* Middlebrook probe (a 0 V source vi from the OTA output voa to vx, and a current source ii into
* vx, 1 mOhm from vout): the return ratio T = (Tv Ti - 1)/(Tv + Ti + 2), positive at DC for negative feedback,
* Tv = -v(voa)/v(vx) with vi driven, Ti = i_a/i_b with ii driven, i_a = -i(vi) into the OTA's side and i_b = 1 + i(vi) into the network. The 10 pF at the
* input is the photodiode's. Vc for 250 kOhm by the guarded search, Ipd = 0.5 uA.
* Prints pm_deg, fc_khz, gm_db (where the phase reaches -180 degrees), zt_kohm.
.include $ROOT/benches/lib/setup.spice
* -- the front end, as spice/dalvane.spice, broken at the OTA output --------------------------
xpark vdd 0 pd pdb vbn pg rdy rdyb vcm iin vout park
xiref vdd 0 pd pdb vbn pg iref
xota  vdd 0 vcm iin voa vbn rdy ota
vi voa vx dc 0 ac 0
ii 0 vx dc 0 ac 0
* 1 mOhm of wire from the probe to vout: with the 0 V source straight onto vout the first DC point
* failed at the slow corner, transient fallback included (docs/failures.md)
rvx vx vout 1m
xvcr  iin vout vc vbn rdyb 0 vcr
xcf   iin vout 0 cfb
ipd vk iin dc 0.5u
vpds pds 0 0
* first guesses for the DC points, as benches/lib/nodeset.spice for the unbroken front end
.nodeset v(vbn)=0.9 v(pg)={vdd - 1.05} v(xota.x1)={vdd - 0.93}
+ v(xota.d2)={vdd - 0.94} v(xota.tail)={vdd - 1.4} v(xvcr.g1)={vdd - 1.55}
+ v(vout)={vdd - 0.45} v(voa)={vdd - 0.45} v(vx)={vdd - 0.45} v(iin)={vdd - 0.3}
+ v(xiref.st)=0 v(xiref.sx)=0 v(xiref.ns)=0.1 v(xota.z)={vdd - 0.93}
+ v(pdb)={vdd} v(rdy)={vdd} v(rdyb)=0 v(xpark.d)=0.1 v(xpark.x1)={vdd}
.control
set ztarget = 250e3
.endc
.include $ROOT/benches/lib/corner.ctl
.include $ROOT/benches/lib/search.ctl
.control
let zk = $ztfound / 1e3
echo "zt_kohm = $&zk"
echo "vc_v = $vcfound"
if $searchok = 1
  destroy all
  alter ipd dc = 0.5u
  op
* the supply guard, zeroed when the loop does not hold iin within 10 mV of vcm
  let is0 = -i(vsup) * (abs(v(iin) - v(vcm)) lt 10e-3)
  set is0 = "$&is0"
  if $is0 > 0.5 * $idesign
    if $is0 < 2 * $idesign
      alter vi acmag = 1
      alter ii acmag = 0
      ac dec 40 100 100meg
      set pv = $curplot
      alter vi acmag = 0
      alter ii acmag = 1
      ac dec 40 100 100meg
      let tv = -{$pv}.v(voa) / {$pv}.v(vx)
      let ia = -i(vi)
      let ib = 1 + i(vi)
      let ti = ia / ib
      let t = (tv * ti - 1) / (tv + ti + 2)
      let tdb = db(t)
      let tph = 180 / pi * cph(t)
      meas ac fc when tdb = 0 fall = 1
      meas ac phc find tph at = fc
      let pm = 180 + phc
      let fck = fc / 1e3
      let t1k = tdb[0]
      echo "pm_deg = $&pm"
      echo "fc_khz = $&fck"
      echo "t_dc_db = $&t1k"
* gain margin only where the phase reaches -180 degrees inside the sweep
      if vecmin(tph) < -180
        meas ac f180 when tph = -180 fall = 1
        meas ac gdb find tdb at = f180
        let gmd = -gdb
        echo "gm_db = $&gmd"
      else
        echo "gain margin: the phase stays above -180 degrees up to 100 MHz"
      end
    end
  end
end
.endc
.end
