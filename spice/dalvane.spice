* dalvane: the duty-cycled photodiode transimpedance front end, top cell (hand-written SPICE).
* Ports: vdd vss iin vout vcm vc pd.  vout = VCM - Ipd * Zt(Vc), Zt 250..500 kOhm.
*   iin  the photodiode anode (photocurrent flows in), the loop's virtual ground
*   vcm  common-mode reference, VDD - 0.3 V, from outside
*   vc   tuning voltage, 0..VDD (M2's gate only)
*   pd   power-down, high = parked and off
* The leaves are xschem schematics (xschem/*.sch), netlisted by `make` into build/spice/.
.subckt dalvane vdd vss iin vout vcm vc pd
* pd buffer, ready detector on the vbn and pg copies, switches holding iin and vout at vcm until ready (R4)
xpark vdd vss pd pdb vbn pg rdy rdyb vcm iin vout park
* self-biased beta multiplier with rhigh and start-up; vbn is pulled to vss in power-down
xiref vdd vss pd pdb vbn pg iref
* two-stage Miller OTA, NMOS input: inp = vcm, inn = iin, second stage held off until rdy
xota  vdd vss vcm iin vout vbn rdy ota
* the enhancement-mode PMOS linear resistor: M1, M2 and the Vt replica Mr, wells on iin
xvcr  iin vout vc vbn rdyb vss vcm vcr
* Cf = 3.5 pF cap_cmim, top plate on iin
xcf   iin vout vss cfb
.ends dalvane
