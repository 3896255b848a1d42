# The Verilog-A model

`model/dalvane.va` is a behavioural model of the whole front end, with the ports of the top cell
(`vdd vss iin vout vcm vc pd`). It models the feedback network as it is built: the PMOS linear
resistor from iin to the tap node t, the tap's two resistors from t to vout and from t to vcm, and
the feedback capacitor from iin to vout, closed by an OTA with high gain that holds iin at vcm.
It is continuous-time only and compiles with OpenVAF. Its parameters are fitted by the command
bench `model` at each corner from simulations of the extracted front end, and the same bench
compares the model's transimpedance with the transistors'.

## Equations

The linear resistor carries

    I(iin, t) = V / Req(Vc) x (1 + a2(Vc) V),    V = V(iin) - V(t)

where Req(Vc) and a2(Vc) are interpolated linearly between the table values `req_00` .. `req_36`
and `sq_00` .. `sq_36` at Vc = 0, 0.1, ... 3.6 V, and held at the end values outside that range.
a2 is the residual square term that the replica's bias leaves of the two devices' square-law
terms; it depends on Vc because the replica's share of the swing is matched to M2's square term
at one overdrive only.

The tap carries I(t, vout) = V(t, vout) / ra and I(t, vcm) = V(t, vcm) / rb. With iin held at
vcm and vcm driven through a source resistance rs, the DC transimpedance is

    Zt = Req + ra + Req (ra + rs) / rb

and the feedback capacitor cf sets the closed loop's pole at 1 / (2 pi Zt cf).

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
| `req_00` .. `req_36` | tt fit | Ohm | Req of the pair on the Vc grid, fitted at each corner (below) |
| `sq_00` .. `sq_36` | tt fit | 1/V | the residual square term a2 on the same grid |
| `vc_step` | 0.1 | V | grid step of the tables |
| `ra`, `rb` | 22.53 k, 18.41 k | Ohm | tap resistors, fitted near 500 kOhm |
| `cf` | 4.15 p | F | from the closed loop's pole at 500 kOhm |
| `a0` | 1e5 | | OTA DC gain, fixed |
| `gbw` | 10 M | Hz | OTA gain-bandwidth, fixed |
| `rout` | 100 | Ohm | OTA output resistance, fixed |
| `vsat`, `vknee` | 0.1, 0.02 | V | output range from each rail and the width of its knee, fixed; the upper knee lies above vcm (VDD - 0.3 V), where the output's crest sits |
| `rpark` | 5 k | Ohm | park switches, fixed |
| `vpd_width` | 0.05 | V | width of the pd threshold, fixed |
| `iactive` | 42.2 u | A | the front end's own supply current at the AC point |
| `ipark` | 0.5 n | A | parked supply current, the fast corner's figure of the schematic sign-off |
| `cpd`, `idark` | 10 p, 1 n | F, A | photodiode; 0 in every bench |
| `tdark`, `tdouble` | 27, 10 | C | dark current doubles every tdouble above tdark |

The defaults are the tt fit of the bench, kept in `model/defaults.params`. The table's part of
the source (`model/req_params.vams` and `model/req_select.vams`) is typed out by
`model/req_table.tcl` from that file (`make model-table`), because OpenVAF has no arrays. The rest
of `dalvane.va` is hand-written.

## How the parameters are taken

The command bench `model` (`meas/model.tcl`, with the fit in `meas/model_fit.tcl`) runs four
ngspice decks in its run folder, all on the netlist and models that signoff gives it at the
corner.

1. The front end in the bench set-up of `benches/lib/setup.spice` (vcm through 1 kOhm, the
   photodiode with 10 pF on a quiet cathode, 5 pF load) is swept in Vc from 0 to VDD in 0.1 V
   steps at Ipd = 0.2 and 0.8 uA. Zt is the chord dVout/dIpd between the two, as in the zt bench,
   and the Vc where Zt rises through 250, 375 and 500 kOhm are interpolated.
2. The front end is brought to each of those three Vc by a sweep of Vc from zero, at both
   photocurrents, which gives the transistors' Zt at exactly those Vc. At the 500 kOhm Vc and
   0.5 uA an AC run of the photocurrent gives |Zt(f)|, and the pole is its -3 dB frequency
   against 100 Hz.
3. The linear resistor is driven in place: iin and vcm are held at VDD - 0.3 V by their own
   sources and vout is forced, so the tap and the replica work as in the loop and the OTA's output
   is overridden. The extraction is flat, so the pair's lower node is read as `xdut.xvcr_t`.
   Vc is swept over the grid with vout 0.1 V and 0.4 V below vcm, and at the 500 kOhm Vc vout is
   swept from 0.6 V to 0.05 V below vcm in 0.05 V steps.
4. The model is simulated in the same set-up at the same three Vc and photocurrents, with the
   same AC run, and over the whole Vc sweep.

The parameters follow from these runs:

| parameter | taken from |
|---|---|
| a2_per_v (printed, not a parameter) | the fine forced sweep at 500 kOhm: I = c + g V + b V^2 by least squares on the pair's current and voltage, a2 = b / g over the whole 0.6 V output range |
| ra | the same sweep: the slope of V(t) - V(vout) against the current into t (the pair's and vcm's) |
| rb | the same sweep: the slope of V(vcm) - V(t) against the current into vcm |
| req_k, sq_k | the two forced Vc sweeps at grid point k (vout 0.1 and 0.4 V under vcm): I/V is a line in V, whose intercept is 1/Req and whose slope is a2/Req, so the model passes through both points of the pair |
| cf | 1 / (2 pi fp Zt(100 Hz)), from the AC run |
| iactive | the supply current less the unit probe's, at the AC point |

Above the run's VDD the table is held at its last value. The table is specific to the supply of
the corner it was fitted at, because the pair's gate drive is vcm - Vc.

## Figures of the bench

| figure | unit | meaning |
|---|---|---|
| `zt_err_pct` | % | the worst \|Zt_model / Zt_transistors - 1\| x 100 of the three Vc, judged by model_agreement (at most 3 %) |
| `vc_250k_v`, `vc_375k_v`, `vc_500k_v` | V | the three Vc |
| `zt_250k_transistors_kohm`, `zt_250k_model_kohm`, `err_250k_pct` (and 375k, 500k) | kOhm, % | Zt of both at each Vc and its error |
| `req_vc0_kohm`, `req_vcdd_kohm` | kOhm | Req at Vc = 0 and at VDD |
| `a2_per_v`, `ra_kohm`, `rb_kohm`, `cf_pf` | | the fitted parameters |
| `fp_khz`, `fp_model_khz` | kHz | the pole of the transistors and of the model at 500 kOhm |
| `isup_ua`, `iunit_ua`, `iunit_design_ua`, `rsample_kohm` | | guard readings at the AC point, as in doc/benches.md |

Every DC point of the transistors that a figure uses is guarded as in the front-end benches: the
unit current within 0.5x..2x of its design value, rdy above 0.9 VDD, and, in the closed loop, the
supply current within 0.5x..2x of the design ratio times the unit current and iin within 10 mV of
vcm. The forced runs skip the supply and regulation guards because the OTA's output is
overridden there. A guard that fails prints its line `guard NAME: ... no figure`, and the bench
prints no figure and exits 1, as it does when ngspice stops, a file is missing or garbled, or Zt
never crosses a target. Each run leaves its decks, logs, `model.params` (the fitted parameters)
and `zt_curve.txt` (Zt over the Vc sweep, transistors and model) in its folder.

## Results

`signoff sim signoff/dalvane.toml model --corner tt,slow,fast -j 2` on the extracted front end
(drawn view, the tree of commit 7eaf575 with the square-term table that the next commit holds):

| figure | tt | slow | fast |
|---|---|---|---|
| zt_err_pct | 1.116 | 0.663 | 1.558 |
| err_250k_pct | 0.180 | 0.087 | 0.274 |
| err_375k_pct | 0.605 | 0.321 | 0.806 |
| err_500k_pct | 1.116 | 0.663 | 1.558 |
| vc_500k_v | 1.880 | 1.468 | 2.366 |
| req_vc0_kohm | 71.82 | 75.39 | 67.52 |
| a2_per_v (fine fit at 500 kOhm) | 0.0420 | 0.0473 | 0.0838 |
| ra_kohm | 22.53 | 31.32 | 15.31 |
| rb_kohm | 18.41 | 25.59 | 12.50 |
| cf_pf | 4.227 | 4.486 | 3.885 |
| fp_khz (transistors) | 75.43 | 71.21 | 81.92 |
| fp_model_khz | 83.44 | 76.21 | 96.09 |

The transistors' Zt at each of the three Vc lies within 0.5 % of its target: the bench searches
each Vc by false position on the transistors until it does, and refuses a figure otherwise. The
model reads low at 500 kOhm at every corner. The largest part of that error is the linear
interpolation of Req between grid points where Req curves as M2 turns off. The model's pole lies
7 to 17 % above the transistors' because cf is taken as if the OTA were ideal, so use the model
for Zt and its tuning, not for the loop's dynamics.

## Distortion

`make spectra` records the model's THD over 64 periods beside the transistors' thd bench at 250,
375 and 500 kOhm at the three corners (`doc/spectra.md`). The model follows the transistors at
500 kOhm at tt and fast (0.16 and 0.17 % against 0.17 and 0.16 %) but not across the span: at tt,
250 kOhm it reads 0.30 % where the transistors give 0.09 %, and at fast, 375 kOhm 0.07 % where
they give 0.58 %. Its square term comes from two points of the pair's curve at each Vc (0.05 and
0.18 V across the pair), while the distortion at 0.6 Vpp comes from the whole curve up to about
0.27 V, with the replica's response and the OTA in the loop. A first version with one square term
fitted at 500 kOhm read 0.22 to 0.49 % at every point. The model's THD is a rough estimate, off by
a factor of up to 8 (fast, 375 kOhm): take a figure from the transistors' thd bench.

## Planted fault

`tests/cases/vcr_m2_wide.patch` enters M2 26 um wide for 6 um in the schematic and the layout
(the fault `m2_wide_model`). M2's conductance then falls steeply with Vc near its turn-off, and
the model, whose Req is interpolated linearly on the 0.1 V grid, misses the transistors' Zt by
3.1 to 6.6 % at the three corners (design run on the extracted front end), so model_agreement
fails. Slips that leave the tuning curve smooth, such as Ra2 ten times long, are absorbed by the
fit, because the model is fitted on the circuit as it stands.

## Tuning curves over the PVT grid

`make model-pvt` runs the bench at all 27 points of process, supply and temperature on the
extracted front end and writes `doc/model_pvt.md` with `tools/model_pvt.tcl`: zt_err_pct at each
point, and Zt over the whole Vc sweep of the transistors and of the model fitted at that point.
In the recorded run (commit 38bf409) zt_err_pct lies between 0.66 % (ss, 3.3 V, -20 C) and
1.68 % (ff, 3.6 V, -20 C).

## Limits

- The model wakes at once when pd falls: the reference's start-up is not modelled, so it gives no
  wake-up time.
- The replica's bias current through the tap's upper resistor shifts the transistors' vout by
  about 20 mV at tt. The model leaves it out, so its DC output level differs by that much. Its
  chord Zt is not affected.
- The OTA's gain, bandwidth, output range and the park switches are fixed values, not fitted.
- The distortion is a rough estimate, off by a factor of up to 8 (Distortion, above).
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
    ndut vdd 0 iin vout vcm vc pd dalmod

Run the bench alone at the three corners:

    signoff sim signoff/dalvane.toml model --corner tt,slow,fast -j 2
