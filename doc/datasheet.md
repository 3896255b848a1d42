# Dalvane datasheet

Dalvane is a duty-cycled transimpedance front end for the photodiode of a wearable heart-rhythm
monitor, on IHP SG13G2 with sg13_hv MOS devices, rhigh resistors and MIM capacitors. It turns the
photocurrent into a voltage below a common-mode reference, vout = VCM - Zt Ipd, with a
transimpedance Zt that you tune from 250 kOhm to 500 kOhm with one voltage, Vc. It runs from 3.0 V
to 3.6 V over -20 C to 70 C, draws 55 uA at 3.3 V and 27 C, and about a nanoampere in power-down,
and it is ready to sample 20 us after you wake it. The common-mode reference pin is a sense input:
it draws gate current only while the front end is active, so you can drive it from a source of
up to 10 kOhm. An ambient-light servo, which you start with the amb pin before the LED phase,
sinks up to 20 uA of ambient photocurrent at the input and holds it while the LED is read, so the
high gains do not saturate in daylight.

The feedback element is a voltage-controlled linear resistor made of two matched enhancement-mode
PMOS devices in parallel. One is in triode under Vc, and the other sits behind a bias E1 that a
diode-connected replica makes, so that their square-law terms cancel and
Req = 1/[K(VSG,c - 2|Vtp| + E1)]. The pair sees 0.46 of the output swing through a resistive tap,
which keeps the triode device far from saturation at the crest, and a unity-gain buffer of VCM
(vcmb) drives the tap's return, so the tap's signal current never reaches the pin. A 3.5 pF MIM capacitor across the
feedback path sets the bandwidth and keeps the loop stable with the photodiode's capacitance, and a
two-stage Miller OTA holds the photodiode's anode at VCM. A self-biased beta-multiplier reference
feeds the OTA and the replica, and a ready detector holds the input and output at VCM until the
reference runs. The servo alc samples vout against a target about 0.1 V under VCM while amb is
high, integrates the error onto the gate of a degenerated NMOS sink on iin, and holds that gate
while amb is low.

## Block diagram

```
              vdd                                   vdd
               |                                     |
      pd --> [ park ] --pdb--> [ iref ] --vbn,pg-+-> [ ota ] <-- vcm (inp, gate only)
               |  rdy, rdyb       beta mult.     |     | inn = iin    out
               |  (ready once the reference      |     |               |
               |   runs; holds iin at vcm,       |   [ vcmb ] <-- vcm  |
               |   vout at vcmt)                 |     | vcmt          |
 photodiode    |                                 |     |               |
 vk --|<|-- iin +---------------+----------------+-----|---------------+---- vout --> 5 pF
               |                |  [ vcr ]  M2 (gate vc), M1 (gate g1)  |
               |                +--[     ]--t--Ra2--s--Ra1 (21.1 kOhm)--+
               |                |  [     ]  |                          |
               |                |  Mr x4    Rb (18 kOhm) to vcmt        |
               |                |  (source at s, wells on iin)         |
               |                +--[ cfb ] 3.5 pF cap_cmim ------------+
               |                                                       |
               +--< sink Msk, Rs <-- h (held) --[ alc ] <-- vout, vcmt, vcm, amb
               vc --> M2's gate
```

The top cell is `spice/dalvane.spice` with the leaves `park`, `iref`, `ota`, `vcmb`, `vcr`, `cfb`
and `alc` (`xschem/`, design notes in `doc/blocks/`). The drawn cell is 1564.5 um x 148.2 um
(`doc/layout.md`).

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground, also the substrate |
| iin | input | photodiode anode; the photocurrent flows into the pin |
| vout | output | VCM - Zt Ipd, to the next stage's sampling capacitor |
| vcm | input | common-mode reference, VDD - 0.3 V; gate current only while active |
| vc | input | tuning voltage, 0 V to VDD; Zt rises with Vc |
| pd | input | power-down, high = parked and off, driven to vss or VDD |
| amb | input | ambient servo, high = acquire the ambient, low = hold it; driven to vss or VDD; tie low if unused |

## Operating conditions

These are the conditions under which every figure below was simulated. The benches supply them
as described in `doc/benches.md`.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 3.0 | 3.3 | 3.6 | V |
| temperature | -20 | 27 | 70 | C |
| VCM | | VDD - 0.3 | | V |
| source resistance at vcm | 0 | 1 | 10 | kOhm |
| Vc | 0 | | VDD | V |
| photodiode capacitance | | 10 | | pF |
| photocurrent | 0 | | 0.6 V / Zt | A |
| ambient photocurrent, with amb | 0 | | 20 | uA |
| LED photocurrent on a held ambient | 0 | | (0.6 V - pedestal) / Zt | A |
| output swing below VCM | 0 | | 0.6 | V |
| load capacitance at vout | | 5 | | pF |

The photodiode's cathode must sit on a quiet bias of its own (the benches use VDD from a separate
source). This is explained under "Supply and bias coupling" below, with what vcm carries.

## Electrical characteristics

The figures come from three runs, all on the drawn front end simulated from Magic's extraction
with its capacitance (view extracted) unless the row says otherwise.

| run | what it is |
|---|---|
| pvt | `make pvt` on commit 8b1d98a, recorded in `doc/pvt.md`: every bench at the 27 points of process (tt; ss with rhigh and MIM at wcs; ff with them at bcs), supply (3.0, 3.3, 3.6 V) and temperature (-20, 27, 70 C), with no mismatch sample, with vcm from 1 kOhm and, for the benches of the reference pin's rows, from 1 mOhm and 10 kOhm |
| sign-off | the sign-off run in the README's results (the analog configuration SIGNOFF PASS, the models one SIGNOFF OPEN with the servo's unmet rows pending) |
| plots | `make plots` on the same front end, the runs behind the curves below (`build/plots/`) |

Min and max are taken over the 27 points of the pvt run and its three vcm sources, and typ is its
point tt, 3.3 V, 27 C with vcm from 1 kOhm. The two
further points of that run with the passives against the transistors (ss MOS with rhigh and MIM
at bcs at 3.0 V and -20 C, ff MOS with them at wcs at 3.6 V and 70 C) lie inside these bounds
for every row but supply rejection, which reads 59.89 dB at ff with its passives at wcs. The two rows of VDD - Vc are read from the same run's zt logs
(`build/pvt/spec/zt/*/run.log`), which `doc/pvt.md` does not tabulate. The limit column gives the
specification's bar and where it applies.

| parameter | conditions | min | typ | max | unit | limit | run |
|---|---|---|---|---|---|---|---|
| transimpedance, low end | Vc = 0, Zt from Ipd = 0.2 and 0.8 uA | 140.4 | 177.3 | 225.1 | kOhm | <= 250 | pvt |
| transimpedance, high end | Vc = VDD | 623.5 | 704.9 | 765.8 | kOhm | >= 500 | pvt |
| VDD - Vc for 250 kOhm | | 1.975 | 2.315 | 2.695 | V | | pvt (zt bench, `vc_250k_v`) |
| VDD - Vc for 500 kOhm | | 1.343 | 1.483 | 1.626 | V | | pvt (zt bench, `vc_500k_v`) |
| THD | 500 kOhm, 0.6 Vpp at 1 kHz | 0.083 | 0.151 | 0.334 | % | <= 1.0, stretch 0.3 at tt | pvt |
| THD, mismatch | as above, 30 samples at tt | 0.134 | | 0.162 | % | <= 1.0 | sign-off |
| THD, mismatch | as above, 30 samples at ff, 3.0 V, -20 C | 0.296 | | 0.367 | % | <= 1.0 | sign-off |
| THD over the span | 250 to 500 kOhm, 0.6 Vpp at 1 kHz, tt, slow, fast and ff 3.0 V -20 C | 0.050 | | 0.334 | % | | plots |
| wake-up time | pd falling to vout within 1 % of its step, 500 kOhm, 1 uA | 8.52 | 12.21 | 15.28 | us | <= 20 | pvt |
| phase margin | 250 kOhm, 10 pF at iin, dark and 0.5 uA, view: leaf schematics with wire loads | 67.16 | 77.87 | 80.90 | deg | >= 55 | pvt |
| phase margin | as above at 0.5 uA, view: leaves extracted, tt, slow, fast | 74.97 | 77.42 | 79.48 | deg | >= 55 | plots |
| loop crossover | as above, tt, slow, fast | 443 | 636 | 980 | kHz | | plots |
| vcmb phase margin | 500 kOhm, dark and 0.6 V under vcm, view: leaf schematics, vcm from 1 mOhm and 10 kOhm | 62.6 | | 78.0 | deg | | pvt |
| input current noise | 0.5 Hz to 1 kHz, 500 kOhm, Ipd = 0.6 uA | 21.29 | 22.36 | 23.91 | pA rms | <= 30 | pvt |
| supply rejection | 1 kHz, vdd alone | 60.89 | 64.15 | 66.20 | dB | >= 50 (stretch) | pvt |
| supply current, active | Vc = 0, 0.6 uA | 29.16 | 54.48 | 113.6 | uA | <= 60 at tt | pvt |
| supply current, power-down | pd high, amb low, 100 us after pd rises | 0.198 | 0.262 | 1.286 | nA | <= 100 at fast | pvt |
| supply current, power-down, amb high | pd high, amb raised 5 us after pd, 20 ms after pd rises | 0.0013 | 0.023 | 1.025 | nA | <= 100 at fast | pvt |
| vcm pin current, active | peak over the THD run | 0.028 | | 0.039 | nA | | pvt |
| function error | duty-cycled, 0.2 to 1.4 uA, straight-line fit | 0.073 | 0.088 | 0.104 | % of full scale | <= 1.0 | pvt |
| reference start-up | three start-ups against the forced operating point | 99.999 | 100 | 100 | % | >= 98 | pvt |

Note that the supply current follows the reference, which scales with temperature and process,
so it exceeds 60 uA at tt and 70 C, at ff at every point, and at ss with its passives at bcs. The limit of
60 uA applies at tt, 3.3 V, 27 C only. The phase margin bench breaks the loop at the OTA output,
which lies inside the drawn top cell, so the pvt and sign-off runs build the front end there
from the leaves' schematics, and the plots run builds it from the leaves' own extractions, which
leaves out the top cell's wiring. The input noise rises with the photocurrent, because flicker
noise modulates the pair's conductance, and at 500 kOhm it exceeds the specification's 30 pA at
the full-scale 1.2 uA.

## Typical curves

Every curve is simulated on the extracted view by `make plots`, which runs the decks in `plots/`
(and, for the wake transient, `benches/wake.sp` unchanged) through `signoff sim` and draws the
pictures with `tools/plots.tcl`. The corners are the sign-off's: tt at 3.3 V and 27 C, slow (ss,
rhigh and MIM at wcs) at 3.0 V and -20 C, and fast (ff, rhigh and MIM at bcs) at 3.6 V and 70 C.

### Transimpedance against Vc

![Zt against Vc](img/zt_vc.png)

Zt from the photocurrents 0.2 and 0.8 uA, with Vc swept from 0 to VDD in 50 mV steps
(`plots/ztvc.sp`, run plot_ztvc). Zt rises monotonically with Vc to a shallow peak above
500 kOhm, at most 7.4 % over its final value (slow corner), and flattens once M2 stops
conducting. The dashed lines mark 250 and 500 kOhm.

### THD against transimpedance

![THD against Zt](img/thd_zt.png)

THD of a 0.6 Vpp output at 1 kHz, with Vc found by bisection for each Zt from 250 to 550 kOhm in
50 kOhm steps (`plots/thdzt.sp`, run plot_thd), at the three corners and at ff, 3.0 V, -20 C, the
crossing with the least THD margin. The tap's resistor ratio trims the square-law cancellation for
the overdrive of 500 kOhm, and the cancellation is exact at one overdrive only, which moves with
process and temperature. THD therefore has a dip near 300 kOhm and a peak near 400 to 450 kOhm at
the three corners, mostly as the second harmonic. Over 250 to 500 kOhm it stays under 0.34 % in
these runs, the most at ff, 3.0 V, -20 C at 500 kOhm. Above 500 kOhm M2 nears the end of its
triode range at ff: 0.34 % at the fast corner and 1.05 % at ff, 3.0 V, -20 C, at 550 kOhm. The
specification judges THD at 500 kOhm only.

### THD against output amplitude

![THD against output amplitude](img/thd_amplitude.png)

THD at 500 kOhm and 1 kHz against the output amplitude that the photocurrent sets, its
peak-to-peak value times 500 kOhm, from 0.3 to 1.2 Vpp (`plots/thdamp.sp`, run plot_thdamp of
`make thd-amp`). THD stays between 0.09 and 0.23 % up to 0.75 Vpp and rises steeply above
0.9 Vpp, as M2 leaves triode at the crest and the OTA's output nears its lowest level. It crosses
1 % at 1.04 Vpp (tt), 1.00 Vpp (slow) and 0.96 Vpp (fast). At slow the output clips above about
1.05 Vpp (9.9 % at 1.2 Vpp). Size the LED's photocurrent, with the servo's pedestal, so that
vout stays within about 0.9 V of VCM.

### Input noise density

![input noise density](img/noise_density.png)

Input-referred current noise density at 500 kOhm and 0.6 uA, from 0.5 Hz to 100 kHz
(`plots/noise.sp`, run plot_noise). Flicker noise dominates the heart-rate band, with 11.0 to
12.7 pA/rtHz at 0.5 Hz. Above about 1 kHz the density is flat near 0.35 pA/rtHz, and it rises
again towards 100 kHz.

### Wake transient

![wake transient](img/wake.png)

vout less its final value after pd falls at t = 0, at 500 kOhm and 1 uA (`benches/wake.sp`, run
plot_wake). While parked, vout sits at VCM, 0.5 V above its final value. The reference starts,
and the ready detector opens the park switches 2.9 to 3.6 us after pd falls. At that moment the
OTA's sink has pulled vcmt, and with it vout through the park switch, under VCM, because vcmb's
output stage is still slewing from its power-down hold. vout then falls 1.1 to 1.4 V below its
final value and settles within 1 % of its step after 10.9 us (slow), 12.2 us (tt) and 12.9 us
(fast). The dashed line marks 20 us.

### Loop gain and phase

![loop gain and phase](img/loop_gain.png)

Return ratio of the loop at 250 kOhm with 10 pF at iin, broken at the OTA output by a Middlebrook
probe (`plots/loop.sp`, run plot_loop). The loop is built from the leaves' own extractions
(`signoff extract` on each leaf), because it is broken inside the top cell. The phase margin is
75.0 degrees (fast), 77.4 degrees (tt) and 79.5 degrees (slow), at crossovers of 980, 636 and
443 kHz, at 0.5 uA.

### Layout

![dalvane layout](img/dalvane_layout.png)

The drawn front end, 1564.5 um x 148.2 um, from `make layout-png` (Magic's own plot). From the left: iref, park,
vcmb, vcr, cfb, ota and alc, with routing channels above and below the row (`doc/layout.md`).

## Ambient-light cancellation

A wrist sensor's photodiode carries 0.1 to 20 uA of ambient photocurrent besides the LED's
pulses. At 500 kOhm a few microamps of it would take the whole output swing, so the servo alc
sinks it at iin. You start it with amb while the LED is off, and it then holds the sink's
current while you read the LED. vout rests about 0.1 V under VCM while the servo holds (the
pedestal), and the LED's photocurrent reads as Zt Iled below that.

### The frame

| phase | you do | duration | vout |
|---|---|---|---|
| wake | pd low | at most 20 us | VCM - Zt (Iamb + Idark) |
| acquire | amb high, LED off | the acquisition time below | settles to VCM + pedestal |
| hold | amb low | 10 us before the LED, then as long as the LED phases last | VCM + pedestal |
| read | LED on | as the front end without the servo | VCM + pedestal - Zt Iled |
| park | pd high | | VCM; the sink is cleared |

You may raise amb before pd falls: the servo waits until vcmb's output lies within about 25 mV
of vcm, so the wake transient is never read as an error. With amb low all frame the sink stays
off and the front end is exactly the one without the servo. amb is a logic input like pd, from
vss to VDD.

### Range and figures

The figures come from the sign-off run (extracted, 500 kOhm, vcm from 1 kOhm) unless a row names
another run. The frame of the alc bench parks for 20 us, raises amb from 20 to 70 us after pd
falls, reads a 0.5 uA LED pulse from 80 to 180 us after it, and checks the hold to 305 us; the
acquisition time comes from a second run with amb high for 200 us (`doc/benches.md`).

| parameter | conditions | tt | slow | fast | unit | limit |
|---|---|---|---|---|---|---|
| acquisition time | 1 uA | 28.6 | 50.6 | 9.3 | us | <= 50 (unmet at slow) |
| acquisition time | 5 uA | 35.2 | 53.2 | 23.0 | us | <= 50 (unmet at slow) |
| acquisition time | 20 uA | 27.6 | 40.3 | 19.1 | us | <= 50 |
| acquisition time | 1 / 5 / 20 uA, 250 kOhm, recorded run (extracted, commit ad72a0d) | 20.4 / 46.0 / 39.2 | 61.1 / 72.5 / 59.8 | 23.1 / 28.8 / 24.9 | us | |
| pedestal, held | 1 / 5 / 20 uA | -81.6 / -98.6 / -124.7 | -80.0 / -97.9 / -109.1 | -89.5 / -118.5 / -157.2 | mV | -200 to -30 |
| pedestal, held, 10 mismatch samples | 20 uA, tt | -31.6 to -238.7 | | | mV | -200 to -30 (unmet in one sample) |
| LED reading error | 0.5 uA on 1 / 5 / 20 uA | 0.13 / 0.04 / 0.25 | 0.01 / 0.19 / 0.29 | 0.31 / 0.06 / 0.24 | % | <= 1 |
| droop of the held current | 100 us after the LED, 1 / 5 / 20 uA | 0.23 / 0.21 / 0.18 | 0.34 / 0.31 / 0.28 | 0.15 / 0.10 / 0.03 | nA | <= 1 |
| servo supply while acquiring | over the held front end | 4.7 | 2.5 | 9.7 to 9.9 | uA | budget 3 at tt (unmet) |
| servo's phase margin | 500 kOhm and Vc = VDD, 1 and 20 uA, leaf schematics | 61.97 | 61.14 | 63.6 | deg | >= 60 |
| input noise ratio | held over dark, with 2 q Iamb, 1 / 5 / 20 uA | 1.126 / 1.094 / 1.087 | 1.103 / 1.067 / 1.081 | 1.145 / 1.131 / 1.101 | | <= 1.2, target 1.1 |

Over the 12 crossings of {tt, ss, ff} x {3.0, 3.6 V} x {-20, 70 C} at 1 and 20 uA the
acquisition lies between 3.6 and 50.6 us (the most at ss, 3.0 V, -20 C, the slow corner
itself), the pedestal between -157.2 and -67.5 mV, the LED reading within 0.54 % and the droop
at most 0.40 nA; the servo's margin is at least 61.1 deg. The figures hold with vcm from 1 mOhm
and from 10 kOhm: recorded runs (extracted, commit ad72a0d) at the three corners with 1 and
20 uA moved no figure by more than 0.04 mV or 0.12 us.

The acquisition is slowest at ss and -20 C, where both of the servo's gains are least, and at
250 kOhm, where the loop gain is half. After the preset and the slew, vout closes on its target
with a time constant of about 8.5 us at slow, so an amb phase of 50 us leaves up to 9 mV at 5 uA
there. Since the residual simply adds to the pedestal, your reading holds as long as the
pedestal stays in its window, which it did in every frame of the sign-off run at the corners
and crossings with amb high for 50 us.

![servo acquisition](img/alc_acquisition.png)

vout less VCM after amb rises, at tt and 500 kOhm with 1, 5 and 20 uA of ambient (run
plot_acquire of `make acquire-plot`). At 5 and 20 uA the front end is saturated before amb rises.
The preset lifts the sink's gate in the first microseconds, and at 1 uA carries vout briefly
above VCM. At 5 and 20 uA the boost takes the excess photocurrent into the hold node until the
front end regulates again, and the integrator then settles vout 28.7, 35.2 and 27.6 us after amb
rises. The dashed line marks 50 us.

The servo's noise while holding is the sink's thermal and flicker noise, added to the ambient's
own shot noise (18, 40 and 80 pA rms over 0.5 Hz to 1 kHz at 1, 5 and 20 uA), which ngspice's
.noise does not give: the alcnoise bench adds it by equation. The noise ratio is that sum over
the front end's dark noise with the same shot noise. The sampled kT/C noise of the hold node is
not in .noise either. It is an estimate of 17 uV rms on about 15 pF, that is 0.2 to 0.3 nA rms
of held current, fixed for the frame, so it cancels between the dark and lit readings of one
frame.

### Beyond the range

- 40 uA of ambient: the sink runs out of gate and the front end stays saturated. After pd, the
  next frame at 1 uA reads within 0.14 % (alcmode bench, the three corners).
- amb raised while parked, dropped 8 us into its phase and raised again, or driven 0.5 V past
  either rail through 1 kOhm: the frame reads within 0.16 % (alcmode bench, the three corners,
  and a recorded run at the 12 crossings, extracted, commit 557b71a).
- amb held high through a park: the servo ignores amb until the front end is ready. After
  20 ms parked at fast the supply current reads 1.03 and 0.98 nA with amb high against 1.02 and
  0.97 nA with amb low, with vcm from 1 mOhm and from 10 kOhm (recorded run, extracted, commit
  8c6d7fc).
- Under about 0.3 uA of ambient, leave amb low. The servo can only sink current, and its target
  needs 0.2 uA through Zt at 500 kOhm, so it cannot settle. In recorded runs (extracted, commit
  ad72a0d) at tt and fast, 0.3 uA read within 0.59 % with a pedestal of -52 to -57 mV, and
  0.1 uA within 0.96 % with a pedestal of -14 to -19 mV, outside the window. With no ambient at all the held sink keeps
  37 to 46 nA, vout rests 13 to 20 mV above VCM, and the LED reads 1.28 to 1.37 % low
  (row alc_dark, unmet). Read the ambient first with amb low (vout - VCM is -Zt Iamb), and raise
  amb only when it is above about 0.3 uA, where it takes 0.15 V of the swing at 500 kOhm.

## Setting Vc

Zt is set by M2's source-gate voltage, and M2's source sits near VCM = VDD - 0.3 V. Zt therefore
follows VDD - Vc, not Vc itself. In the pvt run the VDD - Vc that gives 500 kOhm changes by under
1.3 mV from 3.0 V to 3.6 V at any process and temperature, and by 32 mV over temperature at tt. You should therefore make Vc as VDD less a set voltage, for example from a DAC referred to
VDD, so that supply changes do not move Zt.

Process sets most of the rest: the set voltage for 500 kOhm lies from 1.34 V (ff) to 1.63 V (ss),
and for 250 kOhm from 1.97 V to 2.70 V. From -20 C to 70 C the set voltage moves by 7 mV (ff) to
57 mV (ss) for 500 kOhm (32 mV at tt), and by 0.26 to 0.36 V for 250 kOhm. Vc is the only
adjustment, with no trim, so you must calibrate it on each part, for example against a known
photocurrent, and repeat the calibration as the temperature changes, above all at the low end of
the span. Zt rises monotonically with Vc up to its peak (see the curve above), so a bisection on
Vc finds any Zt in the span, as the benches' own search does. Vc = 0 gives the lowest Zt
(140.4 to 225.1 kOhm).

## Power-down and wake-up

Drive pd high to park the front end. The ready signal falls at once, two switches hold iin at
VCM and vout at vcmt with the feedback capacitor discharged, the OTA's second stage is held off,
the replica's gate is pulled to vss, and the reference and vcmb stop. The supply current falls to
0.20 to 1.29 nA over the grid 100 us after pd rises with amb low, and to at most 1.03 nA after
20 ms with amb high (pvt run). The ambient servo ignores amb until the front end is ready, so
you may hold amb high through the park. While parked, the photocurrent flows into vcm.

Drive pd low to wake it. The reference starts, and once it carries about its operating current
the ready detector releases everything at one edge, 2.1 to 4.7 us after pd falls in the pvt run.
vout is valid 20 us after pd falls, and the pvt run puts the settling to 1 % at 8.5 to 15.3 us
over the grid and the three vcm sources. Sample vout after that time in every cycle. Between pd
falling and the settling, vcm's source carries the photocurrent and the release transient (at
most 27.8 uA over the grid).

Hold pd high while the supply ramps, and release it once VDD is up. The startup bench also
checks start-up with pd low on 1 us and 1 ms supply ramps, and the reference reached its
operating point in all three cases at every point of the grid (start-up row above).

## Supply and bias coupling

- The photodiode's cathode must sit on a quiet bias. Its 10 pF couples the cathode's voltage
  straight into iin: 1 V at 1 kHz on the cathode gives 63 nA of current, which is 31 mV at the
  output at 500 kOhm. The supply rejection figures above drive vdd alone, with the cathode on its
  own quiet source.
- vcm is a sense input while the front end is active: the tap returns its signal current, up
  to 15 uA at a 0.6 V output swing, through vcmb, and the pin carries only the gate current of
  two input pairs (at most 0.023 nA in the THD runs). Every figure above holds with vcm from
  1 mOhm, 1 kOhm or 10 kOhm. While parked and until the front end is ready, the photocurrent flows
  into vcm, and the wake-up's release transient draws up to 27.8 uA from it for a few
  microseconds.

## Behavioural model

`model/dalvane.va` is a Verilog-A model of the whole front end with the ports of the top cell, for
system simulations in which the transistors would be too slow. It carries the linear resistor as
its two devices (M2 with a square law continuous through threshold, M1 behind the replica's
bias), the tap returned to an ideal buffer of vcm, the feedback capacitance, an OTA with high gain
and a limited output range, and power-down. `make model` compiles it with
OpenVAF, and you load it in ngspice with `pre_osdi` and place it in place of `xdut`:

    .control
    pre_osdi build/model/dalvane.osdi
    .endc
    .model dalmod dalvane cpd=0 idark=0
    ndut vdd 0 iin vout vcm vc pd amb dalmod

The ambient servo is modelled as an integrator into an ideal sink, and with amb held low from
power-up the sink stays off. The defaults are the tt fit. For another corner, take the parameters
from the `model.params` of that corner's run of the bench `model`. The model places its own 10 pF
photodiode with its cathode on vdd, so set `cpd` and `idark` to 0 when your testbench has its own
photodiode. In the runs that `doc/model.md` records, the model's Zt lies within 1.92 % of the
extracted front end's at 250, 375 and 500 kOhm and at Vc = VDD at the three corners, and within
2.51 % over the PVT grid, against the model_agreement limit of 3 %.

Use the model for Zt and its tuning. It wakes at once when pd falls, so it gives no wake-up time,
its closed-loop pole lies within 2.3 % of the transistors', its DC output level differs by
about 20 mV, and its THD is a rough estimate, up to 5.9 times the transistors'
(`doc/spectra.md`). The equations, parameters, fit and limits are in `doc/model.md`.

## Making the curves

    make plots

`make plot-tools` installs gnuplot (Debian's `gnuplot-nox`) and ImageMagick when they are missing.
`make plot-runs` extracts the leaves for the loop, writes the configuration `build/plots.toml` with
`tools/plot_config.tcl` (the sign-off's configuration plus the plot decks as benches), and runs the
decks into `build/plots/curves`, `build/plots/thd`, `build/plots/thd_cold`, `build/plots/thdamp`
and `build/plots/acquire`. `tools/plots.tcl`
then reads each run's own data files and printed figures, writes the pictures to `doc/img/`, and
stops with an error when a run, a file or a figure is missing. `make layout-png` draws the layout
picture. Set `PLOT_JOBS` to change the number of simulations at a time (2 by default). With four,
beside `make pvt` on the other four cores, the whole of `make plots` took 14 minutes (67
simulations and six leaf extractions). `make thd-amp` and `make acquire-plot` run and draw one
curve each. `make check` includes the tests of `tools/plots.tcl` (`tests/tools/plots.test`).
