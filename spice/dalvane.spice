* Dalvane front end
.subckt dalvane vdd vss iin vout vcm vc pd amb

* power-down buffer, ready detector, park switches
xpark vdd vss pd pdb vbn pg rdy rdyb vcm vcmt iin vout park

* beta-multiplier reference
xiref vdd vss pd pdb vbn pg iref

* two-stage OTA
xota  vdd vss vcm iin vout vbn rdy ota

* buffer of vcm for the tap's return
xvcmb vdd vss vcm vcmt vcmt vbn pdb vcmb

* PMOS linear resistor with its tap
xvcr  iin vout vc vbn rdyb vss vcmt vcr

* feedback capacitor
xcf   iin vout vss cfb

* ambient servo
xalc  vdd vss iin vout vcm vcmt amb rdyb vbn pg alc
.ends dalvane
