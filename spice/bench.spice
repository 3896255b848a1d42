* Bench photodiode
* Put the photocurrent in parallel from each deck, so that a deck can alter it.
.subckt pdiode k a
cj k a 10p
bdark k a i = 1n * pow(2, (temper - 27) / 10)
.ends pdiode
