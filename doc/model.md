# The Verilog-A model

`model/dalvane.va` is a behavioural model of the whole front end, with the ports of the top cell
(`vdd vss iin vout vcm vc pd amb`). It models the feedback network as it is built. The linear
resistor is written as its two devices, M2 under Vc and M1 under the replica's bias, with one K
for both. The tap's upper resistor runs from the pair's node t to vout, and its lower resistor
from t to a node that a unity buffer holds at vcm. The feedback capacitor runs from iin to vout,
and an OTA with high gain holds iin at vcm. The model is continuous-time only and compiles with
OpenVAF. Its parameters are fitted by the command bench `model` at each corner from simulations
of the extracted front end, and the same bench compares the model's transimpedance with the
transistors'.

## Equations

The pair sees V = V(iin) - V(t), and M2's gate drive is VSG,c = V(iin) - V(vc). M2 is written as
a forward less a reverse term, each the square of a smooth overdrive:

    Vf = S(VSG,c - |Vtp|),   Vr = S(VSG,c - |Vtp| - n V),   S(z) = w ln(1 + exp(z / w)),   w = 2 nsub kT/q

    I2 = K / (2 n) x (Vf^2 - Vr^2) / (1 + theta Vf)

In triode (both terms above threshold) this is K [Vov V - (n/2) V^2] / (1 + theta Vov). Beyond
V = Vov / n the reverse term vanishes and I2 holds its saturation value K Vov^2 / (2 n), divided
by the same mobility term. Below threshold both terms fall off exponentially, with the slope
factor nsub, so M2 turns off smoothly as Vc approaches VDD.

M1's gate sits E1 below the node s, which sees (1 + kappa) V. The replica's body effect raises E1
by (n - 1)(1 + kappa) V, so M1's overdrive is delta + n (1 + kappa) V with delta = E1 - |Vtp|, and
in triode

    I1 = K [delta V + (n/2)(1 + 2 kappa) V^2] / (1 + theta delta)

When the pair is reversed beyond V = -delta / [n (1 + 2 kappa)], where M1 would saturate, I1 is
held at its value there.

The pair carries I(iin, t) = I1 + I2. While M2 is in triode, and with theta = 0, the square terms
cancel up to K n kappa V^2 and

    Req = 1 / [K (VSG,c - 2|Vtp| + E1)]

At Vc near VDD, M2 is off and M1 alone remains, with Req = (1 + theta delta) / (K delta). The
two-device form has no pole where M2 stops conducting.

The tap carries I(t, vout) = V(t, vout) / ra and I(t, r) = V(t, r) / rb. The node r is held at
V(vcm) by an ideal unity buffer, so the model draws no current from the vcm pin while it is
active. With iin held at vcm, the DC transimpedance is

    Zt = Req + ra + Req ra / rb

with Req the pair's chord resistance, and the feedback capacitor cf sets the closed loop's pole
at 1 / (2 pi Zt cf).

The OTA has the DC gain a0 and a single pole at gbw / a0, and its output drives vout through
rout. The output is limited to the range from vss + vsat to vdd - vsat by smooth knees of width
vknee. The pd input enables the front end through en = (1 - tanh((V(pd) - VDD/2) / vpd_width)) / 2.
While parked (en = 0) the OTA's state returns to zero, vout and iin are each held at vcm through
rpark, and the supply current is ipark in place of iactive.

The photodiode's capacitance cpd and dark current idark x 2^((T - tdark) / tdouble) are placed
from vdd to iin, so the model takes the cathode to be on vdd. The benches add their own photodiode
on a quiet cathode, and then set cpd = 0 and idark = 0.

## Parameters

| parameter | default | unit | how it is taken |
|---|---|---|---|
| `k` | 6.666 u | A/V^2 | K of each pair device, fitted |
| `vtp` | 0.681 | V | \|Vtp\|, fitted |
| `n` | 1.287 | | bulk-charge factor, fitted |
| `theta` | 0.1262 | 1/V | mobility reduction, fitted |
| `nsub` | 2.173 | | slope factor below threshold, fitted |
| `delta` | 0.324 | V | E1 - \|Vtp\|, from the replica's node voltages and the fitted threshold |
| `kappa` | 0.0583 | | the replica's extra share of the swing, from the tap's node voltages |
| `ra`, `rb` | 22.53 k, 18.41 k | Ohm | tap resistors, from the tap's node voltages |
| `cf` | 4.651 p | F | from the closed loop's pole at 500 kOhm |
| `a0` | 1e5 | | OTA DC gain, fixed |
| `gbw` | 10 M | Hz | OTA gain-bandwidth, fixed |
| `rout` | 100 | Ohm | OTA output resistance, fixed |
| `vsat`, `vknee` | 0.1, 0.02 | V | output range from each rail and the width of its knee, fixed; the upper knee lies above vcm (VDD - 0.3 V), where the output's crest sits |
| `rpark` | 5 k | Ohm | park switches, fixed |
| `vpd_width` | 0.05 | V | width of the pd threshold, fixed |
| `iactive` | 41.96 u | A | the front end's own supply current at the AC point |
| `ipark` | 0.5 n | A | parked supply current, the fast corner's figure of the schematic sign-off |
| `cpd`, `idark` | 10 p, 1 n | F, A | photodiode; 0 in every bench |
| `tdark`, `tdouble` | 27, 10 | C | dark current doubles every tdouble above tdark |

The fitted defaults are the tt fit of the bench. `model/defaults.params` is that run's
`model.params` as the bench wrote it (its first line names the bench), and the defaults in
`dalvane.va` are its values to four digits. The test model-10.1 holds the two within 0.2 %.

## Ambient servo

The servo is written as one state, the sink current Is, which the internal node h carries in
microamps (1 V for 1 uA). It acquires while amb is high and the front end is enabled, with the
weight

    ea = en x (1 + tanh((V(amb) - VDD/2) / vamb_width)) / 2

and its error is the shortfall of vout under the target, e = V(vcm) - vped - V(vout), positive
while the ambient pulls vout below the target. The state follows

    dIs/dt = ea ki [R(e) S((imax - Is) / iwin) - R(-e) S(Is / iwin)] - (1 - en) Is / tclear - Is / thold

R(z) is zero below zero, a parabola z^2 / (2 eknee) up to eknee and z - eknee / 2 beyond. S(u) is
zero below zero, 3u^2 - 2u^3 up to one and one beyond. A shortfall raises Is until it comes within
iwin of imax, and an excess lowers it until it comes within iwin of zero, so Is stays between 0
and imax with no stiff term, and the limits are continuous in value and slope. While amb is low,
Is holds and decays only with thold (3 pA over 100 us at 30 uA), which also keeps h defined at
DC. While pd is high, Is is cleared with tclear.

The sink draws Is from iin to vss. While acquiring, the proportional path draws

    Ip = ea ipmax tanh(gp e / ipmax)

out of iin, gp e at small errors and limited to +-ipmax. When amb falls, Ip stops and Is holds, so
the photocurrent of the LED phase reads on top of the pedestal with the front end's own Zt.

Both paths act through the front end's Zt and its closed-loop pole, tau_f = Zt cf, so the
acquisition has the characteristic equation

    tau_f s^2 + (1 + gp Zt) s + ki Zt = 0

At 500 kOhm (tau_f = 2.3 us, gp Zt = 1) the default ki puts the slow root at 8 us, and with 1 uA
of ambient vout settles within 2 mV of vcm - vped 36 us after amb rises. At 250 kOhm the slow
root is 13 us.

With amb at 0 V, ea is exactly zero in double precision, so Is stays at zero and the model is
the front end without its servo. An operating point with amb high finds the servo settled, with
vout at vcm - vped. The bench `model` holds amb at 0 V, and the servo's parameters are design
values, not fitted:

| parameter | default | unit | meaning |
|---|---|---|---|
| `vped` | 0.1 | V | vout's target under vcm (the transistors' pedestal lies between 0.07 and 0.14 V over the corners) |
| `ki` | 0.43 | A/(V s) | the sink current's slope per volt of error |
| `gp` | 2 u | S | proportional path |
| `imax` | 30 u | A | largest sink current (25 to 35 uA in the transistors) |
| `ipmax` | 1.5 u | A | limit of the proportional path |
| `vamb_width` | 0.05 | V | width of the amb threshold at VDD/2 |
| `iwin` | 50 n | A | window at 0 and imax over which the slope fades |
| `eknee` | 1 u | V | knee of R where the error changes sign |
| `tclear` | 0.1 u | s | time constant of the clearing while parked |
| `thold` | 1 k | s | time constant of the held current's decay |

The model leaves out the circuit's dead zone, preset and boost, the servo's own supply current,
the hold capacitor's droop and switch charge, and the wait for the front end to settle. It
acquires as soon as pd is low and amb is high.

The test `tests/meas/model_servo.test` runs the model in the bench set-up at Vc = 1.92 V (about
500 kOhm) with 1 uA of ambient, amb high from 20 to 120 us, a 0.5 uA step from 140 to 180 us and
power-down from 200 to 220 us. It checks that with amb never raised Is stays under 1 pA and vout
is the value of the equations without the servo within 0.1 mV, that vout settles within 2 mV of
vcm - vped before amb falls, that the tail's time constant is the slow root above within 10 %,
that the held step reads 0.5 uA x Zt within 1 %, that power-down clears Is, and that 40 uA of
ambient stops Is at imax.

## How the parameters are taken

The command bench `model` (`meas/model.tcl`, with the fit in `meas/model_fit.tcl`) runs its
ngspice decks in its run folder, all on the netlist and models that signoff gives it at the
corner. The tap returns through vcmb, whose output is the top cell's net vcmt, so the pin's
source resistance in the set-up does not enter the transistors' Zt.

1. The front end in the bench set-up of `benches/lib/setup.spice` (the photodiode with 10 pF on a
   quiet cathode, 5 pF load) is swept in Vc from 0 to VDD in 0.1 V steps at Ipd = 0.2 and
   0.8 uA. Zt is the chord dVout/dIpd between the two, as in the zt bench, and the grid points
   that bracket 250, 375 and 500 kOhm are found.
2. Each of the three Vc is searched by false position on the transistors, each point reached by a
   sweep of Vc from zero at both photocurrents, until Zt lies within 0.5 % of its target.
3. The front end is brought to the three Vc and to Vc = VDD, which gives the transistors' Zt at
   the four points of the comparison. At the 500 kOhm Vc and 0.5 uA an AC run of the
   photocurrent gives |Zt(f)|, and the pole is its -3 dB frequency against 100 Hz.
4. The linear resistor is driven in place: iin and vcm are held at VDD - 0.3 V by their own
   sources and vout is forced, so the tap and the replica work as in the loop and the OTA's output
   is overridden. Vout is set 0.05 to 0.6 V under vcm in 0.05 V steps, and at each level Vc is
   swept from 0 to VDD in 0.05 V steps (804 points at 3.3 V). The extraction is flat, so the
   vcr's nodes are read as `xdut.xvcr_t`, `xdut.xvcr_s` and `xdut.xvcr_g1`. The node that the tap
   returns to is the variable `return_node` of `meas/model.tcl` (today the pin `vcm`).
5. The model is simulated in the bench set-up at the same four Vc and photocurrents, with the same
   AC run, and over the whole Vc sweep.

The parameters follow from the forced grid of step 4, except cf and iactive:

| parameter | taken from |
|---|---|
| kappa | the least-squares slope of V(iin) - V(s) on V(iin) - V(t) over the grid, less one |
| E1 | the intercept at V = 0 of the least-squares line of V(s) - V(g1) on V over the grid |
| k, vtp, n, theta, nsub | Levenberg-Marquardt on the relative error of the pair's current at every point of the grid, with delta = E1 - vtp; each is held within bounds (n 1 to 3, theta 0 to 2 /V, nsub 0.5 to 10, vtp 0 to 3 V); the fit ends when a step gains less than 1e-9 of the squared error, or after 100 steps |
| delta | E1 - vtp with the fitted vtp |
| ra, rb | least squares of V(t) - V(vout) = ra [Ipair + (V(ret) - V(t)) / rb] + c over the grid, where ret is the tap's return node; c takes up the replica's bias current through the upper resistor |
| cf | 1 / (2 pi fp Zt(100 Hz)), from the AC run |
| iactive | the supply current less the unit probe's, at the AC point |

Delta and kappa are read from the replica's own nodes, not fitted, so M1's strength follows from
K and the replica's bias as it does in the circuit. A wide or narrow M2 then shows as a misfit
rather than being absorbed by M1's terms (see Planted fault).

The fit is specific to the supply and temperature of the corner it was taken at, because the
pair's gate drive is vcm - Vc and the slope below threshold scales with kT/q.

## Figures of the bench

| figure | unit | meaning |
|---|---|---|
| `zt_err_pct` | % | the worst \|Zt_model / Zt_transistors - 1\| x 100 of the four points, judged by model_agreement (at most 3 %) |
| `vc_250k_v`, `vc_375k_v`, `vc_500k_v` | V | the three Vc |
| `zt_250k_transistors_kohm`, `zt_250k_model_kohm`, `err_250k_pct` (and 375k, 500k, vcdd) | kOhm, % | Zt of both at each point and its error; vcdd is Vc = VDD |
| `k_ua_v2`, `vtp_v`, `n`, `theta_per_v`, `nsub`, `delta_v`, `kappa`, `ra_kohm`, `rb_kohm`, `cf_pf` | | the fitted parameters |
| `e1_v` | V | the replica's bias E1 at V = 0 |
| `pair_rms_pct`, `pair_worst_pct` | % | the rms and worst relative error of the pair's current over the grid |
| `fit_steps` | | the steps that the pair fit took |
| `fp_khz`, `fp_model_khz` | kHz | the pole of the transistors and of the model at 500 kOhm |
| `isup_ua`, `iunit_ua`, `iunit_design_ua`, `rsample_kohm` | | guard readings at the AC point, as in doc/benches.md |

Every DC point of the transistors that a figure uses is guarded as in the front-end benches: the
unit current within 0.5x..2x of its design value, rdy above 0.9 VDD, and, in the closed loop, the
supply current within 0.5x..2x of the design ratio times the unit current and iin within 10 mV of
vcm. The forced runs skip the supply and regulation guards because the OTA's output is
overridden there. A guard that fails prints its line `guard NAME: ... no figure`, and the bench
prints no figure and exits 1, as it does when ngspice stops, a file is missing or garbled, a deck
ran with another vcm source, the fit has too few points or a reversed one, or Zt never crosses a
target. Each run leaves its decks, logs, `model.params` (the fitted parameters) and
`zt_curve.txt` (Zt over the Vc sweep, transistors and model) in its folder.

## Results

The sign-off run of the tree of commit 044c7ed (`make signoff`, SIGNOFF PASS), view: the extracted
front end with vcmb (the drawn top cell, Magic's extraction with its capacitance).

| figure | tt | slow | fast |
|---|---|---|---|
| zt_err_pct | 1.561 | 1.921 | 0.819 |
| err_250k_pct | 0.854 | 0.847 | 0.747 |
| err_375k_pct | 0.503 | 0.191 | 0.730 |
| err_500k_pct | 1.561 | 1.921 | 0.819 |
| err_vcdd_pct | 0.087 | 0.204 | 0.275 |
| vc_250k_v, vc_375k_v, vc_500k_v | 0.985, 1.566, 1.817 | 0.667, 1.208, 1.434 | 1.363, 1.981, 2.253 |
| zt_vcdd_transistors_kohm | 704.9 | 695.5 | 667.5 |
| k_ua_v2 | 7.126 | 8.040 | 6.390 |
| vtp_v | 0.676 | 0.770 | 0.582 |
| n | 1.304 | 1.328 | 1.276 |
| theta_per_v | 0.1201 | 0.1102 | 0.1229 |
| nsub | 2.084 | 2.027 | 2.112 |
| e1_v | 0.854 | 0.886 | 0.871 |
| delta_v | 0.178 | 0.116 | 0.290 |
| kappa | 0.0274 | 0.0274 | 0.0277 |
| pair_rms_pct, pair_worst_pct | 0.75, 3.71 | 0.85, 3.76 | 0.67, 3.03 |
| fit_steps | 6 | 6 | 7 |
| ra_kohm, rb_kohm | 22.03, 18.41 | 30.62, 25.59 | 14.97, 12.50 |
| cf_pf | 4.646 | 4.747 | 4.530 |
| fp_khz (transistors) | 68.66 | 67.04 | 70.46 |
| fp_model_khz | 70.04 | 68.61 | 71.34 |

The transistors' Zt at each of the three Vc lies within 0.5 % of its target. The pair's current
is fitted within 0.85 % rms over the whole grid. Its largest errors, 3 to 4 % low, lie just above
M2's threshold at the smallest voltage across the pair. The model reads low at 500 kOhm at every
corner, by up to 1.9 % (slow), where M2 carries a smaller overdrive than at 250 kOhm and the fit
of the conductance near threshold matters most. M1 alone, at Vc = VDD, is matched within 0.28 %
at every corner by K, E1 and the fitted threshold, with no parameter of its own. The model's pole
lies within 2.3 % of the transistors'. The measured kappa (0.027) lies above the drawn ratio
Ra2/Rb (0.023) because the short Ra2 bar carries its contact resistance, about 40 Ohm, as well,
and the pair's own current also flows through Ra2.

## Distortion

The pair's residual square term is the small difference of M1's and M2's, so the model's THD is a
rough estimate. `make spectra` records the model's THD over 64 periods beside the thd bench on the
transistors at 250, 375 and 500 kOhm at the three corners (`doc/spectra.md`, extracted front end,
the same tree). The model reads 0.32 to 0.50 % where the transistors read 0.072 to 0.235 %, up to
5.9 times as much (fast, 250 kOhm), and it does not follow the transistors' shape over the span.
Take THD from the thd bench.

## Planted fault

`tests/cases/vcr_m2_wide.patch` enters M2 26 um wide for 6.5 um in the schematic and the layout
(the fault `m2_wide_model`). K2 is then four times K1, while the model takes M1 and M2 of one K
and M1's overdrive from the replica. No single K fits both devices: the fit's error on the pair's
current rises to 23 to 28 % rms. In the sign-off run of Results the fault failed model_agreement
at every corner:

| figure | tt | slow | fast |
|---|---|---|---|
| zt_err_pct | 53.41 | 53.41 | 48.48 |
| err_250k_pct | 53.41 | 53.41 | 48.48 |
| err_375k_pct | 21.70 | 26.86 | 12.14 |
| err_500k_pct | 4.20 | 0.62 | 11.91 |
| err_vcdd_pct | 31.63 | 29.70 | 30.37 |
| k_ua_v2 | 23.75 | 24.16 | 23.24 |
| pair_rms_pct | 24.6 | 27.8 | 22.8 |

At Vc = VDD, where M1 alone conducts, the model misses by 30 to 32 %. The other planted faults
(ra2_decade, startup_on_vbn) failed their rows in the same run, and the clean copy passed every
row of the configuration.

## Tuning curves over the PVT grid

`make model-pvt` runs the bench at all 27 points of process, supply and temperature on the
extracted front end and writes `doc/model_pvt.md` with `tools/model_pvt.tcl`: zt_err_pct at each
point, and Zt over the whole Vc sweep of the transistors and of the model fitted at that point.
In the recorded run (commit 1835995, the front end with vcmb) zt_err_pct lies between 0.73 %
(ff, 3.0 V, 70 C) and 2.51 % (ss, 3.6 V, -20 C).

## Limits

- The model wakes at once when pd falls: the reference's start-up is not modelled, so it gives no
  wake-up time.
- The tap's return buffer is ideal, with no offset and no output resistance.
- The replica's bias current through the tap's upper resistor shifts the transistors' vout by
  about 20 mV at tt. The model leaves it out, so its DC output level differs by that much. Its
  chord Zt is not affected.
- One n serves both M2's bulk charge and the replica's body effect, and kappa is one value over
  the whole Vc range, although the tap gives the replica a slightly larger share where Req is
  low. Both set the residual square term (Distortion, above).
- The OTA's gain, bandwidth, output range and the park switches are fixed values, not fitted.
- The photodiode's supply coupling appears only when cpd is on and vdd carries the signal.

## Using the model

Compile it (OpenVAF must be on PATH):

    make model        # writes build/model/dalvane.osdi

Load it in ngspice and place it as the top cell, with the parameters of a corner from a bench
run's `model.params` (or the defaults, which are the tt fit):

    .control
    pre_osdi build/model/dalvane.osdi
    .endc
    .model dalmod dalvane cpd=0 idark=0
    ndut vdd 0 iin vout vcm vc pd amb dalmod

Run the bench alone at the three corners:

    signoff sim signoff/dalvane.toml model --corner tt,slow,fast -j 3
