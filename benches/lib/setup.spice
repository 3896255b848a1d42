* Bench set-up

* supply through 1 Ohm
vsup vsup 0 {vdd}
rsup vsup vdd 1

* quiet common mode through its source resistance
.param rvcm = 1k
vcmq vcmq 0 {vdd - 0.3}
rcm vcmq vcm {rvcm}

* tuning voltage through 10 kOhm
vcs vcs 0 0
rvc vcs vc 10k

* power-down driver through 1 kOhm
rpd pds pd 1k

* ambient servo pin through 1 kOhm, low unless a deck drives it
ramb ambs amb 1k

* photodiode on a quiet cathode bias
vkq vk 0 {vdd}
xpd vk iin pdiode

* sampling capacitor of the next stage
cl vout 0 5p

* temperature as a node
btemp tnode 0 v = temper
rtemp tnode 0 1meg

.include rsample.spice
.include ../../spice/bench.spice
.option method=gear reltol=1e-4
