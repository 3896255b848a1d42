* Vc search
.control
set vlo = 0
set vhi = $vddv
set stateok = 1
repeat 22
  destroy all
  let vm = ($vlo + $vhi) / 2
  let vst = vm / 20
  let vmx = vm + vst / 1000
  set vm = "$&vm"
  set vst = "$&vst"
  set vmx = "$&vmx"
  set vout1 = none
  set ztm = none
  set step = 0
  repeat 2
    destroy all
    let ip = 0.2e-6 + $step * 0.6e-6
    set ip = "$&ip"
    alter ipd dc = $ip

* Reach each point by a sweep of Vc from zero: an operating point taken straight from the last
* one can land on a false solution with the loop out of regulation.
    dc vcs 0 $vmx $vst

* guard the end point
    let e = length(v(vout)) - 1
    let iu = i(vun)[e]
    let isd = -i(vsup)[e] - iu
    let rd = v($rdynode)[e]
    let rg = abs(v(iin)[e] - v(vcm)[e])
    let ve = v(vcs)[e]
    let okunit = (iu gt 0.5 * $iunitd) * (iu lt 2 * $iunitd)
    let oksup = (isd gt 0.5 * $ratio * iu) * (isd lt 2 * $ratio * iu)
    let okrdy = rd gt 0.9 * $vddv
    let okreg = rg lt 10e-3
    let okend = abs(ve - $vm) lt 1e-4
    let okall = okunit * oksup * okrdy * okreg * okend
    set pointok = 0
    if okall = 1
      set pointok = 1
    end
    if $pointok = 0
      if $stateok = 1
        let iuua = iu * 1e6
        let idua = $iunitd * 1e6
        let isua = isd * 1e6
        let irua = $ratio * iu * 1e6
        let rgmv = rg * 1e3
        let ipua = $ip * 1e6
        echo "search: first failed point, at Vc $vm V and Ipd $&ipua uA: unit $&iuua uA (design $&idua), supply $&isua uA (design $&irua), rdy $&rd V, |iin - vcm| $&rgmv mV, sweep end $&ve V"
        set told = 0
        if okunit = 0
          echo "guard unit: the unit current lies outside 0.5x..2x of its design value at Vc $vm V and Ipd $&ipua uA: no figure"
          set told = 1
        end
        if oksup = 0
          echo "guard supply: the supply current lies outside 0.5x..2x of $ratio times the unit current at Vc $vm V and Ipd $&ipua uA: no figure"
          set told = 1
        end
        if okrdy = 0
          echo "guard ready: rdy lies under 0.9 VDD at Vc $vm V and Ipd $&ipua uA: no figure"
          set told = 1
        end
        if okreg = 0
          echo "guard regulation: iin lies more than 10 mV from vcm at Vc $vm V and Ipd $&ipua uA: no figure"
          set told = 1
        end
        if okend = 0
          echo "guard sweep: the sweep ended off its point at Vc $vm V and Ipd $&ipua uA: no figure"
          set told = 1
        end
        if $told = 0
          echo "guard point: the DC point gave no reading at Vc $vm V and Ipd $&ipua uA: no figure"
        end
      end
      set stateok = 0
    end

* Zt between the two photocurrents
    if $step = 0
      let vout1 = v(vout)[e]
      set vout1 = "$&vout1"
    else
      let ztm = ($vout1 - v(vout)[e]) / 0.6e-6
      set ztm = "$&ztm"
    end
    set step = 1
  end

* bisect: Zt rises with Vc
  if $ztm < $ztarget
    set vlo = $vm
  else
    set vhi = $vm
  end
end

* check the end of the search
set vcfound = $vm
set ztfound = $ztm
set searchok = 0
let err = abs($ztm / $ztarget - 1)
if err < 0.005
  set searchok = $stateok
end
if err < 0.005
else
  echo "guard search: Zt of $ztarget Ohm not reached within 0.5% ($ztm Ohm at Vc = $vm V): no figure"
end
destroy all
alter vcs dc = $vcfound
.endc
