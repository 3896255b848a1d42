# Benches

Each bench is a plain ngspice deck in `benches/` that `signoff sim` runs at a corner, with the
models, temperature, supply (`{vdd}`) and leaf netlists put in front of it. The front-end benches
place the whole front end as `xdut vdd 0 iin vout vcm vc pd amb dalvane` (the loop, vcmb and alc_loop
benches place the blocks one by one from their schematics, broken at the OTA's, the buffer's or
the servo's input) and share the set-up, the point
readings, the Vc search and the guards in `benches/lib/`. Two benches stand apart: `startup`
ramps the whole front end on its own supply source, and `kwindow` measures a single pair device. A bench prints its figures as `name = value`
lines, and a bench that refuses a figure prints a line `guard NAME: ...` in its log that says why.

## Running a bench

One bench at one corner, while you design:

    make netlists
    signoff sim signoff/dalvane.toml zt --corner tt -j 2 --out build/sim_zt

At the crossings of the range, each process corner at 3.0 and 3.6 V and at -20 and 70 C:

    signoff sim signoff/dalvane.toml zt --corner tt,slow,fast --at temp=-20,70 --at vdd=3.0,3.6 \
        --samples 0 -j 2

`make pvt` runs the benches at all 27 points of the grid and writes `doc/pvt.md`
(see "The PVT grid" below). Each run leaves its deck (`run.sp`), its log (`run.log`) and, for a
bench with a measurement script, `post.log` in its own folder under `OUT/spec/BENCH/`.

## Set-up

Every front-end bench is built from `benches/lib/setup.spice`. None of these sources is part of
the IP.

| source | value | note |
|---|---|---|
| supply | VDD through 1 Ohm (`vsup`, node `vdd`) | the psrr bench puts 1 V AC on it |
| common mode | VDD - 0.3 V from its own source through `rvcm` (node `vcm`) | quiet; `rvcm` is 1 kOhm unless a row or `--at rvcm=...` sets it |
| tuning voltage | `vcs` through 10 kOhm (node `vc`) | the Vc search alters `vcs` |
| power-down | the deck's `vpds` (0 or VDD, 10 ns edges) through 1 kOhm (node `pd`) | |
| ambient servo | the deck's `vambs` (0 V unless the deck drives it) through 1 kOhm (node `amb`) | every deck defines `vambs` |
| photodiode | 10 pF and a dark current (1 nA at 27 C, doubling every 10 C) from `vk` into `iin` | `vk` = VDD from its own quiet source |
| photocurrent | the deck's `ipd` from `vk` into `iin` | |
| load | 5 pF from `vout` to ground | the next stage's sampling capacitor |
| temperature | node `tnode` at the simulator's temperature | read by the control blocks |
| resistor sample | rhigh 1u x 44u (R1's size) with 0.1 V across it (`vrs`) | `benches/lib/rsample.spice` |
| unit probe | one sg13_hv_nmos w=2u l=4u, gate on `vbn`, drain on `vdd` through the 0 V source `vun` | in each deck |

The unit probe is the user contract of iref (doc/blocks/iref.md): it carries the reference's unit
current at the point. Its current is taken out of every supply figure, so `isup_ua`, `iactive_ua`
and `ipd_na` are the front end's own.

## Guards

A figure is printed only when the front end was in the right state when it was measured. The
values that a guard needs are measured in the same run, at the same point, and never taken from a
table of corners.

| guard | what is checked | where |
|---|---|---|
| unit | the unit current lies within 0.5x..2x of its design value at the point | every DC point a figure uses; the mean over a transient's active window |
| supply | the front end's supply current lies within 0.5x..2x of the design ratio times the unit current | as the unit guard |
| ready | rdy lies above 0.9 VDD | every DC point a figure uses; all of an active window |
| park | rdy lies under 0.1 VDD and pd above 0.9 VDD | a parked window |
| wake | rdy rises above 0.9 VDD within 20 us of pd falling and stays there | wake and func, after each wake |
| regulation | iin lies within 10 mV of vcm | every DC point a figure uses |
| sweep | a DC sweep ends on its point | the Vc search and the zt sweep |
| search | the Vc search ends within 0.5 % of its target Zt | thd, wake, loop, noise, psrr |
| stop | a transient runs to its stop time | transients |
| point | a DC point or transient gave no reading at all | as above |

When a guard fails, the bench prints the line `guard NAME: ... no figure` in its log, with the
point or window it refers to, and no figure. The readings that the guards use are printed as
figures of their own beside each result (they are not judged by any row):

| figure | unit | meaning |
|---|---|---|
| `isup_ua` | uA | the front end's supply current at the measuring point, or its mean over the active window |
| `iunit_ua` | uA | the unit probe's current, at the same point or over the same window |
| `iunit_design_ua` | uA | the design value of the unit current at the point |
| `rsample_kohm` | kOhm | the resistor sample (zt only) |

The design ratio of active supply current to unit current is `ratio` in `benches/lib/point.ctl`,
the one place it is set (29.5 for the buffered tap, from the zt bench's point at tt). Change it
there when the front end's currents change.

### Design value of the unit current

The unit current must itself be alive, or a dead reference (supply and unit current both near
zero) would pass the ratio. Its design value at the point follows from the resistor sample R and
the temperature T, both read in the same run (`benches/lib/point.ctl`):

    Iunit,design = 1.906 uA x (65.2 kOhm / R)^1.6 x (T / 300.15 K)^0.7

The exponent of R is the reference's measured dependence on rhigh at tt (doc/blocks/iref.md). The
constant and the exponent of T were fitted once at tt, 3.3 V, over -20, 27 and 70 C, on the
reference of the first circuit (devices at 16x the unit's area). On the reference as it stands
(64x) the probe's current over this design value lies between 0.93 and 1.03 at the 27 points of
the grid, and the supply current over the unit current between 28.7 and 30.0 with vcmb (doc/pvt.md lists
both for every point); both sit well inside the guards' 0.5x..2x windows.

### Vc search

thd, wake, loop, noise and psrr find the Vc for their target Zt (500 or 250 kOhm) by bisection,
22 steps, on DC points inside the one ngspice run (`benches/lib/search.ctl`). Zt is
dVout/dIpd between Ipd = 0.2 and 0.8 uA. Each point is reached by a DC sweep of Vc from 0, so
that it starts from a known state, and both of its DC points are guarded (unit, supply, ready,
regulation, sweep). The search reports the first point that failed, with its readings. A search
that ends more than 0.5 % from its target prints no figure for its bench, and every bench prints
the Zt it reached (`zt_kohm`, with `vc_v`) once the state guards have passed.

## Figures

### zt: transimpedance span

DC sweeps of Vc from 0 to VDD in 0.1 V steps at Ipd = 0.2 and 0.8 uA. Every point of both
sweeps is guarded, and the sweep must end within 1 mV of VDD.

| figure | unit | meaning |
|---|---|---|
| `at_vc0_kohm` | kOhm | Zt at Vc = 0 |
| `at_vcdd_kohm` | kOhm | Zt at Vc = VDD |
| `vc_250k_v`, `vc_500k_v` | V | Vc for 250 and 500 kOhm, interpolated, where the sweep crosses them |

### thd: harmonic distortion

Vc for 500 kOhm, then Ipd = 0.6 + 0.6 sin(2 pi 1 kHz t) uA, so vout swings from VCM to
VCM - 0.6 V. Two periods settle and four are analysed by `meas/thd.tcl`, with steps of at most
2 us. The whole 6 ms run is
guarded: rdy above 0.9 VDD throughout, and the mean unit and supply currents. The deck writes the
waveform only when the guards pass.

| figure | unit | meaning |
|---|---|---|
| `thd_pct` | % | harmonics 2..10 over the fundamental |
| `h2_pct` .. `h10_pct` | % | each harmonic over the fundamental |
| `aperiodic_pct` | % | the part of the window that does not repeat |
| `isup_peak_ua` | uA | the largest supply current over the four analysed periods (full swing at 500 kOhm) |
| `ivcm_peak_na` | nA | the largest current of the vcm pin's source over the four analysed periods |
| `vcmt_offset_mv` | mV | vcmt - vcm at the start of the run (Ipd = 0.6 uA) |

### wake: wake-up time

Vc for 500 kOhm, Ipd = 1 uA throughout. The final value is the DC point at that Vc and Ipd with
pd low, which is guarded. The transient is parked for 20 us and woken at t0 = 20 us (10 ns
edge), then runs to t0 + 60 us. Its operating point, parked, is solved from the nodesets of the
parked front end (`benches/lib/nodeset.spice` with `parked` = 1, set by alterparam and reset,
Vc and Ipd set again). While parked, rdy must stay under 0.1 VDD with pd above 0.9 VDD.
After t0, rdy must pass 0.9 VDD before t0 + 20 us and stay above it to the end.

| figure | unit | meaning |
|---|---|---|
| `t_us` | us | the last time vout lies outside 1 % of its step, from t0 (`meas/settle.tcl`) |
| `t_rdy_us` | us | rdy above 0.9 VDD, from t0 |
| `g1_settle_us` | us | the last sample of the replica node g1 outside its 1 % band, from t0 |
| `e1_settle_us` | us | the same for E1 = s - g1, the replica's bias (s is the tap node that the replica's source sees) |
| `vout_final_v`, `g1_final_v` | V | the final values from the DC point |
| `vcmt_err_mv` | mV | \|vcmt - vcm\| when rdy passes 0.1 VDD, as the front end is released |
| `vcmt_offset_mv` | mV | vcmt - vcm at the final DC point (the buffer's offset and load regulation) |
| `ivcm_wake_peak_ua` | uA | the largest current of the vcm pin's source after the edge |
| `vout_low_v` | V | the lowest vout after the edge |

### loop: phase margin

Vc for 250 kOhm, 10 pF at the input (the photodiode's), in the dark (Ipd = 0) and at
Ipd = 0.5 uA. The loop is broken at the OTA output by a Middlebrook probe: a 0 V source from the
OTA output to `vx`, a current source into `vx`, and 1 mOhm of wire from `vx` to vout. The return
ratio is T = (Tv Ti - 1)/(Tv + Ti + 2), from one AC run with the voltage injected and one with
the current injected (`benches/lib/tian.ctl`). Each DC point is guarded, with rdy read on the
node `rdy`. Because the loop is broken inside the drawn top cell, this deck places the leaves one
by one from their schematic netlists (`build/spice/*.spice`, with their wire loads), as the vcmb
bench does; these two benches do not run on the extraction. The datasheet's loop curve
(`plots/loop.sp`) places the leaves' own extractions.

| figure | unit | meaning |
|---|---|---|
| `pm_deg` | deg | the lower phase margin of the two points |
| `pm_dark_deg`, `pm_lit_deg` | deg | phase margin in the dark and at 0.5 uA |
| `fc_dark_khz`, `fc_khz` | kHz | crossover frequency in the dark and at 0.5 uA |
| `gm_dark_db`, `gm_db` | dB | gain margin, where the phase reaches -180 degrees below 100 MHz |
| `t_dc_db` | dB | loop gain at 100 Hz, 0.5 uA |

### vcmb: the reference buffer's loop

Vc for 500 kOhm, in the dark and at Ipd = 1.2 uA, where vout sits 0.6 V under vcm and the tap
draws its largest current from the buffer. The buffer's loop is broken at its output by the same
probe: the output drives `vx` through a 0 V source, and `vx` reaches the tap's return and the
buffer's own fb input through 1 mOhm. The front end is placed from the leaves' schematics, as in
the loop bench, and each DC point is guarded.

| figure | unit | meaning |
|---|---|---|
| `pm_dark_deg`, `pm_swing_deg` | deg | phase margin in the dark and at full swing |
| `fc_dark_khz`, `fc_swing_khz` | kHz | crossover frequency |
| `gm_dark_db`, `gm_swing_db` | dB | gain margin |
| `t_dc_dark_db`, `t_dc_swing_db` | dB | loop gain at 100 Hz |
| `swing_v` | V | vcm - vout at the full-swing point |

### noise: input-referred noise

Vc for 500 kOhm, Ipd = 0.6 uA. `.noise` of v(vout) referred to the photocurrent source over
0.5 Hz..1 kHz, with the default solver (KLU breaks `.noise`). The DC point is guarded. The deck
writes every device's integrated contribution for `meas/noise_split.tcl`.

| figure | unit | meaning |
|---|---|---|
| `in_pa` | pA rms | integrated input-referred noise |
| `in_0p5hz_fa` | fA/rtHz | spectral density at 0.5 Hz |
| `vout_noise_uv` | uV rms | integrated output noise |
| `split_BLOCK_pa`, `rhigh_pa`, `rss_pa`, `dev_..._pa` | pA rms | contributions by block (see doc/measurements.md) |

### psrr: supply rejection

Vc for 500 kOhm, Ipd = 0.6 uA. 1 V AC on the bench supply alone (vcm and the cathode bias stay
quiet). The DC point is guarded.

| figure | unit | meaning |
|---|---|---|
| `psrr_db` | dB | -20 log10 of vout at 1 kHz |

### supply: supply current

A transient from the active DC point (pd low, Vc = 0, Ipd = 0.6 uA): active for 50 us, then
parked for `tpark` (100 us unless a row sets it). With `ambpark = 1` amb rises to VDD through its
1 kOhm 5 us into the park and stays high; with 0 (the default) it stays low. The longest step is
100 ns, or tpark / 2000 for a park over 200 us. The active window (0..50 us) must hold rdy above
0.9 VDD, and its last 20 us pass the unit and supply guards. The last 20 us of the parked window
must hold rdy under 0.1 VDD with pd above 0.9 VDD, and amb within 0.1 VDD of its set level.
Row supply_powerdown_amb runs it with amb high and a park of 20 ms: the servo's nodes charge
from leakage over milliseconds, so a short park would hide a fault there.

| figure | unit | meaning |
|---|---|---|
| `iactive_ua` | uA | mean supply current over 30..50 us |
| `ipd_na` | nA | mean supply current over the last 20 us of the park |
| `tpark_us`, `amb_park_v` | us, V | the park's length and amb's level in it, as run |

### func: the front end duty-cycled

Vc = 0. Parked for 10 us, woken at 10 us, Ipd steps 0.2, 1.0, 0.6, 1.4 and 0.2 uA (30 us each,
the first 40, 100 ns ramps), parked at 170 us, woken at 190 us with 1.0 uA to 240 us. rdy must be
low with pd high over 0..10 and 180..190 us, must pass 0.9 VDD within 20 us of each wake and stay
above it until the next park, and 150..169 us passes the unit and supply guards. The settled vout
at the end of each step (49, 79, 109, 139, 169 and 239 us) goes to `meas/fit.tcl`.

| figure | unit | meaning |
|---|---|---|
| `err_pct` | % of full scale | worst residual of the straight-line fit; 100 when the fitted Zt lies outside 100 kOhm..1 MOhm |
| `zt_kohm` | kOhm | the fitted Zt |
| `t_rdy1_us`, `t_rdy2_us` | us | rdy above 0.9 VDD after each wake |

### startup: the reference started three ways

The whole front end with Vc at 0 V, no photocurrent, 10 pF on iin and 5 pF on vout, so the
reference is loaded by its own next stage (the OTA's tail and sink, the replica's sink and the
ready detector) and one metered unit (`vum`). The supply comes from its own ramped source through
1 Ohm. Cases: A, a supply ramp from 0 to VDD in
1 us with pd low; B, the same ramp in 1 ms; C, pd released at full supply. Each case ends with
I_end, the metered unit's current. The forced operating point (full supply, pd low, with
nodesets) gives I_forced, which must lie within 0.5x..2x of the unit current's design value at
the point (the same formula as above), or the bench prints no figure and exits 1. Every case must
run to its own stop time.

| figure | unit | meaning |
|---|---|---|
| `min_pct` | % | 100 - worst \|I_end/I_forced - 1\| x 100 |
| `iref_ua` | uA | I_forced |
| `iunit_design_ua` | uA | the design value at the point |
| `iend_ramp1us_ua`, `iend_ramp1ms_ua`, `iend_pd_ua` | uA | I_end of cases A, B and C |
| `vst_end_v` | V | the start-up injector's gate (node st of iref) at the end of each case, the highest; near 0 V when the injector is off |
| `t_up_us` | us | the last time vbn lies outside 1 % of its forced value, from the start of the 1 us ramp |
| `t_pd_us` | us | the same from pd falling |
| `t_rdy_us` | us | rdy above VDD/2, from pd falling |

### kwindow: K and threshold of one pair device

One sg13_hv_pmos of the pair's size (w=6.5u l=40u), body on its source, source at VCM, drain 20 mV
below its source. In triode, I = K (VSG - |Vtp|) V, so a line fit of I/V over VSG = 1.2..2.0 V
gives K and |Vtp|. This is a recorded design run (`make kwindow`), judged by no row.

| figure | unit | meaning |
|---|---|---|
| `k_ua_v2` | uA/V^2 | K, the slope of the fit |
| `vtp_v` | V | \|Vtp\|, from the intercept |
| `kfall_pct` | % | how far I/V at VSG = VCM lies under the line (mobility falling at large overdrive) |

### model: the Verilog-A model against the transistors

A command bench (`meas/model.tcl`, with `cell = "dalvane"`), described in `doc/model.md`. It
fits the model on the extracted front end at the corner, searches the Vc at which the transistors
give 250, 375 and 500 kOhm (within 0.5 %), and prints `zt_err_pct`, the worst difference of the
model's Zt from the transistors' there, beside the fitted parameters and the guard readings.

### alc: the ambient servo's frame

`iamb` (1, 5 or 20 uA; a row's `at` sets it) of ambient photocurrent from `vk` into `iin`, from the
start of the transient; the target Zt is the parameter `ztk` (500 kOhm unless `--at ztk=...`
sets it). The deck searches Vc for the target with the servo idle, guards that DC point with
Ipd = 0.2 uA, and starts the frame from it; the search current steps to zero in the first 10 ns.
The frame is parked for 20 us, amb is high from 40 to 90 us (20 to 70 us after pd falls), a
0.5 uA LED pulse lies on 100..200 us, and the transient ends at 325 us. Every source starts from
its DC value and reaches its first level within 10 ns (ngspice's transient operating point
failed on one extracted crossing when a waveform began elsewhere, doc/failures.md).

The frame must hold rdy under 0.1 VDD with pd above 0.9 VDD while parked (1 to 19 us) and above
0.9 VDD from 40 us. The servo's act must stay low before amb (21..40 us), high while acquiring
(50..90 us) and low once held (after 91 us), and 220..320 us passes the unit and supply guards.

A second transient from the same DC point holds amb high for 200 us (40 to 240 us) with no LED.
It must keep rdy and act high from 50 us, and `meas/settle.tcl -stem acquire` reads its record.

| figure | unit | meaning |
|---|---|---|
| `acquire_us` | us | second run: the last time after amb's rise (40 us) that vout lies more than 6 mV from its value at 240 us |
| `pedestal_mv` | mV | vout - vcm at 99.5 us, held, before the LED pulse |
| `pedestal_acq_mv`, `hold_step_mv` | mV | vout - vcm at 89.5 us (acquiring), and vout at 99.5 us less vout at 89.5 us (the hold's step) |
| `err_pct`, `led_ratio` | %, 1 | (vout at 99.5 us - vout at 199.5 us) / (0.5 uA Zt): its distance from one, and the ratio |
| `droop_na` | nA | \|vout(320 us) - vout(220 us)\| / Zt: the held current's change over the 100 us after the pulse |
| `h_idle_mv` | mV | the sink's gate at 39 us, after wake-up with amb still low |
| `sink_ua` | uA | the held sink's current at 99.5 us: iamb and the dark current less (vcm - vout) / Zt |
| `servo_supply_ua` | uA | mean supply current over 75..89 us less the mean over 220..320 us |

### alc_loop: the ambient servo's phase margin

The front end from the leaves' schematics with their wire loads, as in the loop bench, with alc's
sense input (the gate of its input device, vout in the top cell) on a port of its own. The
servo's loop is broken there by the same probe: vout drives `vx` through a 0 V source, and `vx`
reaches the sense input through 1 mOhm. The break catches both the integrator into the hold node
and the proportional path into iin, which meet again at vout. The servo acquires in DC (amb high)
at four points: the Vc for 500 kOhm and Vc = VDD, each with 1 and 20 uA of ambient. Each DC
point is guarded, and must have act above 0.9 VDD and vout - vcm inside -250..-20 mV.

| figure | unit | meaning |
|---|---|---|
| `pm_deg` | deg | the least phase margin of the four points |
| `pm_mid_weak`, `pm_mid_strong`, `pm_top_weak`, `pm_top_strong` | deg | at 500 kOhm and at Vc = VDD, with 1 and 20 uA |
| `fc_...` | kHz | crossover frequency at each point |

### alcnoise: input noise with the ambient held

Vc for 500 kOhm. For each of 1, 5 and 20 uA of ambient, a frame (parked to 10 us, amb high from
30 to 90 us, stopped at 89.5 us) acquires the ambient, and must end with act and rdy high and
the pedestal inside -250..-20 mV. The sink's gate h at that moment is then held by a source
(`vhold` through `rhold`, 1e15 Ohm during the frame, 1 Ohm after) and set as h's nodeset
(`hset`), amb is low, and `.noise` of v(vout) over the photocurrent runs at that held point,
0.5 Hz..1 kHz. The dark reference is the same front end with the sink off (h at 0 V) and the
photocurrent that puts vout where it was held, so both figures come from the same operating
point of the pair. ngspice has no shot noise of a current source, so the ambient's own
2 q Iamb over the band is added to both by equation (18, 40 and 80 pA rms). The held point must
keep the pedestal inside -250..-20 mV, and the dark sweep must reach the held vout.

| figure | unit | meaning |
|---|---|---|
| `ratio` | 1 | the largest of the three ratios sqrt(held^2 + shot^2) / sqrt(dark^2 + shot^2) |
| `ratio_weak`, `ratio_mid`, `ratio_strong` | 1 | at 1, 5 and 20 uA |
| `in_held_pa_...`, `in_dark_pa_...`, `shot_pa_...` | pA rms | the three terms |
| `inet_ua_...` | uA | the dark photocurrent that matches the held vout |

At 1 uA the deck also keeps the held point's contributions (`noise_contrib.txt`,
`noise.params`), which `meas/noise_split.tcl` splits by block as for the noise bench; on the
extracted front end the devices are renumbered, so the split names blocks only on the
schematic. The sampled noise of the hold (kT/Ch through the sink) is not in `.noise`;
doc/blocks/alc.md gives it as an estimate.

### alcmode: the ambient servo at the edges of its use

Vc for 500 kOhm, three frames from the same DC point, each read by a 0.5 uA LED pulse against
0.5 uA x Zt:

- early: 1 uA of ambient, amb high from t = 0, while still parked, to 90 us; the LED on 120..160 us;
- overload: 40 uA of ambient through a whole frame (amb high 30..90 us, then held), parked at
  110 us, the ambient at 1 uA from 112 us, woken at 130 us, amb high 160..220 us; the LED on
  250..290 us;
- resumed: 5 uA, amb driven from -0.5 V to VDD + 0.5 V (the source's levels, through the bench's
  1 kOhm), high for 8 us from 30 us, low, then high again from 60 to 120 us; the LED on
  150..190 us.

Each frame must hold rdy above 0.9 VDD from 20 us after its last wake, act under 0.1 VDD from
15 us before the held reading, and run to its end.

| figure | unit | meaning |
|---|---|---|
| `led_err_pct_early`, `led_err_pct_overload`, `led_err_pct_resumed` | % | the LED reading's distance from 0.5 uA x Zt |
| `pedestal_mv_...` | mV | vout - vcm once held |

## Integration settings

Every deck runs with `method=gear reltol=1e-4` and the default second-order integrator (kwindow
at reltol 1e-5). The largest time step is 2 us in thd, 50 ns in wake and 200 ns in the alc
frames. Against the smaller steps used before (1 us, 20 ns, 50 ns) they moved THD by under
0.0001 % (ff, 3.0 V, -20 C: 0.33396 % at 1 us, 0.33394 % at 2 us), the wake-up by under
0.01 us (tt, ss at 3.0 V and 70 C, ff with vcm from 10 kOhm) and the frame's figures by under
0.05 mV and 0.03 us (slow, 5 uA), and they cut the run times by 25 to 40 %. Earlier transients stopped on 'timestep too small' at the park and wake edges;
the cause was in the circuit (nodes between stacked devices in park that floated and were pumped
beyond the rails), and it was mended there (doc/failures.md), so no deck carries an integration
workaround.

## Recorded runs on patched copies

`make recorded` applies each deliberate test bug in `tests/cases/*.patch` to a copy of the tree
under `build/patched/` with `tools/patched_run.tcl` and runs benches there. The product files are
never patched.

| patch | benches | expected |
|---|---|---|
| `vcr_mr_well_on_source.patch` | thd at tt, on the schematic | THD rises far over 1 % |
| `vcr_ra2_decade.patch` | thd at tt | THD rises far over 1 % |
| `iref_startup_on_vbn.patch` | startup at tt, slow, fast | min_pct near 0 |
| `thd_target_out_of_range.patch` | thd at tt | no thd_pct (search guard) |
| `park_held_not_ready.patch` | zt, thd, wake, loop, noise, psrr, func at tt, on the schematic | no figure from any of them (ready guard), checked by `--refused` |

A patch that changes the schematic and the layout script alike runs on the extracted front end;
one that changes only a schematic or the top cell's netlist runs with `--schematic`.

## The PVT grid

`make pvt` runs the benches at the three process corners (ss with rhigh and MIM at wcs, ff at
bcs), at 3.0, 3.3 and 3.6 V and at -20, 27 and 70 C, with no mismatch sample, in `build/pvt`, and
writes `doc/pvt.md` with `tools/pvt.tcl`: one table for each figure, with a cell for each point.
A point without a figure reads "no figure" with the guards that refused it, "failed" when the run
stopped on a simulator error, or "not run". To run some of the benches only:

    make pvt PVT_BENCHES="zt startup"
