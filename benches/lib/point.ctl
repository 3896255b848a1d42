* Point and guard values
.control
set noaskquit
destroy all
op

* read the point
let vddv = v(vdd)
let tc = v(tnode)
let rsample = -0.1 / i(vrs)
set vddv = "$&vddv"
set tc = "$&tc"
set rsample = "$&rsample"

* design unit current at the point
* Fitted once at tt: 1.906 uA at 65.2 kOhm and 27 C, as R^-1.6 and T^0.7 in kelvin.
let iunitd = 1.906e-6 * (65.2e3 / rsample) ^ 1.6 * ((tc + 273.15) / 300.15) ^ 0.7
set iunitd = "$&iunitd"

* design ratio of active supply to unit current
set ratio = 29.5
.endc
