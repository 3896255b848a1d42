* Operating point guard
.control

* read the operating point
let iu = i(vun)
let isd = -i(vsup) - iu
let rd = v($rdynode)
let rg = abs(v(iin) - v(vcm))
let isua = isd * 1e6
let iuua = iu * 1e6
let idua = $iunitd * 1e6
echo "isup_ua = $&isua"
echo "iunit_ua = $&iuua"
echo "iunit_design_ua = $&idua"

* check it
let okunit = (iu gt 0.5 * $iunitd) * (iu lt 2 * $iunitd)
let oksup = (isd gt 0.5 * $ratio * iu) * (isd lt 2 * $ratio * iu)
let okrdy = rd gt 0.9 * $vddv
let okreg = rg lt 10e-3
let okall = okunit * oksup * okrdy * okreg
set opok = 0
if okall = 1
  set opok = 1
end

* say why
if $opok = 0
  let rgmv = rg * 1e3
  echo "operating point: rdy $&rd V, |iin - vcm| $&rgmv mV"
  set told = 0
  if okunit = 0
    echo "guard unit: the unit current lies outside 0.5x..2x of its design value at the operating point: no figure"
    set told = 1
  end
  if oksup = 0
    echo "guard supply: the supply current lies outside 0.5x..2x of $ratio times the unit current at the operating point: no figure"
    set told = 1
  end
  if okrdy = 0
    echo "guard ready: rdy lies under 0.9 VDD at the operating point: no figure"
    set told = 1
  end
  if okreg = 0
    echo "guard regulation: iin lies more than 10 mV from vcm at the operating point: no figure"
    set told = 1
  end
  if $told = 0
    echo "guard point: the operating point gave no reading: no figure"
  end
end
.endc
