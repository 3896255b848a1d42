# Dalvane

Dalvane is a duty-cycled photodiode transimpedance front end for a wearable heart-rhythm monitor,
on IHP SG13G2 (sg13_hv MOS, rhigh, cap_cmim; 3.0 to 3.6 V, -20 to 70 C). Its feedback element is
the enhancement-mode PMOS voltage-controlled linear resistor: two matched PMOS devices in
parallel, one in triode under the tuning voltage Vc and one behind a bias E1 that a
diode-connected replica makes, so that their square-law terms cancel and
Req = 1/[K(VSG,c - 2|Vtp| + E1)]. The pair sits in a resistive tap that gives it 0.46 of the
output swing, which keeps the triode device far from saturation at the crest. A buffer of the
reference pin (vcmb) drives the tap's return, so the vcm pin carries only gate current and every
figure holds with vcm from a stiff or a soft source. The transimpedance tunes from below
250 kOhm to above 500 kOhm with Vc alone, and the front end wakes from power-down in under 20 us.
An ambient-light servo (alc) sinks up to 20 uA of ambient photocurrent at the input while you
hold the amb pin high, and holds it while the LED is read, so the high gains do not saturate in
daylight.

The whole front end is drawn in Magic by Tcl scripts, DRC and LVS clean, and every row is judged
on its extracted netlist at the three locked corners and at every crossing of process, 3.0 and
3.6 V, and -20 and 70 C, the rows of the reference pin with vcm from 1 mOhm and from 10 kOhm as
well. A Verilog-A model, written as the pair's equations and fitted on the extracted front end at
each corner, carries the records too long for CI. `doc/datasheet.md` is the datasheet.

![layout](doc/img/dalvane_layout.png)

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

![top level](doc/img/dalvane_top_schematic.png)

The figure is drawn from `xschem/dalvane_top.sch`, a drawing of the hand-written top cell that
`make schem-png` checks against it. Top cell `spice/dalvane.spice` (hand-written), ports
`vdd vss iin vout vcm vc pd amb`; leaves in
`xschem/` (one schematic and symbol each): `vcr`, `iref`, `ota`, `vcmb`, `cfb`, `park`, `alc`. The layout
is drawn by `layout/` (one Magic Tcl script a cell, `doc/layout.md`). The design notes of the
blocks are in `doc/blocks/`.

## Pins

| pin | function |
|---|---|
| vdd, vss | supply, 3.0 to 3.6 V |
| iin | photodiode anode; the photocurrent flows in, vout = VCM - Zt Ipd |
| vout | output, to the next stage's sampling capacitor (5 pF in the benches) |
| vcm | common-mode reference, VDD - 0.3 V; a sense input that draws gate current only while active (rows from 1 mOhm to 10 kOhm of source) |
| vc | tuning voltage, 0 V to VDD: Zt rises with Vc |
| pd | power-down, high = parked and off |
| amb | ambient servo, high = acquire the ambient photocurrent (LED off), low = hold it; tie low if unused |

## Results

Sign-off run of 2026-12-26 by `.ci/run` on a clean clone of commit 85b218f with an empty HOME,
view: extracted (the drawn front end, Magic's extraction with its capacitance). The analog
configuration ended SIGNOFF PASS and the models configuration SIGNOFF OPEN: every row of the
specification and every earlier row of the project's is met, and five of the ambient servo's own
rows are unmet and stand in `signoff/pending`, so the front end with alc is not signed off. The
lock check reads "not applicable" in a clone, because no `../shared/lock` stands beside it; in
the working tree it passed against the locked limits. The table is printed by
`tclsh tools/results.tcl` from that run's `build/signoff/dalvane/spec/values.csv`. The
exceptions to the view are the rows of the loop, vcmb and alc_loop benches (phase_margin,
vcmb_phase_margin and alc_phase_margin), which break a loop inside the top cell and so build the
front end from the leaves' schematics with their wire loads; the specification states the phase
margin on the schematic. model_agreement compares the Verilog-A model, fitted in the same run,
with the extracted front end. tt = tt MOS, 3.3 V, 27 C; slow = ss, 3.0 V, -20 C, rhigh and MIM
wcs; fast = ff, 3.6 V, 70 C, bcs. For the rows `*_crossings` the columns are the tt, ss and ff
processes, each the worst over 3.0 and 3.6 V and -20 and 70 C. For the rows `*_vcm_source*`,
`vcm_pin_current*` and `vcmb_*` each cell is also the worst over vcm from 1 mOhm and from
10 kOhm, and for the rows `alc_*` the worst over the ambients of the row (1, 5 and 20 uA at the
corners, 1 and 20 uA at the crossings, 20 uA over mismatch, none for alc_dark).
supply_powerdown_amb is the parked supply current at fast after 20 ms with amb high, beside
supply_powerdown's 100 us with amb low. A window row
(`min .. max`) shows the value nearest either bound. Each figure is the worst over the samples
or points of its row.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| zt_span_low | <= 250 kOhm | 177.3 | 191.8 | 163.6 | met |
| zt_span_high | >= 500 kOhm | 704.9 | 695.4 | 667.5 | met |
| thd | <= 1.0 % | 0.1508 | 0.2108 | 0.0878 | met |
| thd_mismatch | <= 1.0 % | 0.1619 |  |  | met |
| wake_up | <= 20 us | 12.21 | 10.9 | 12.95 | met |
| phase_margin | >= 55 deg | 77.87 | 80.01 | 75.88 | met |
| input_noise | <= 30 pA rms | 22.36 | 21.5 | 23.83 | met |
| supply_active | <= 60 uA | 54.48 |  |  | met |
| supply_powerdown | <= 100 nA |  |  | 1.286 | met |
| thd_typical | <= 0.3 % | 0.1508 |  |  | met (stretch) |
| psrr | >= 50 dB | 64.15 | 62.63 | 65.08 | met (stretch) |
| model_agreement | <= 3 % | 1.561 | 1.921 | 0.8259 | met |
| function_typical | <= 1.0 % of full scale | 0.08776 |  |  | met |
| function | <= 1.0 % of full scale | 0.08776 | 0.08748 | 0.08397 | met |
| reference_startup | >= 98 % | 100 | 100 | 100 | met |
| supply_powerdown_amb | <= 100 nA |  |  | 1.025 | met |
| zt_span_low_crossings | <= 250 kOhm | 206.9 | 225.1 | 188.7 | met |
| zt_span_high_crossings | >= 500 kOhm | 663.9 | 695.4 | 623.5 | met |
| thd_crossings | <= 1.0 % | 0.1868 | 0.2332 | 0.3339 | met |
| wake_up_crossings | <= 20 us | 14.66 | 15.19 | 14.02 | met |
| phase_margin_crossings | >= 55 deg | 77.58 | 79.57 | 75.59 | met |
| input_noise_crossings | <= 30 pA rms | 23.67 | 23.74 | 23.91 | met |
| function_crossings | <= 1.0 % of full scale | 0.09631 | 0.09007 | 0.1035 | met |
| reference_startup_crossings | >= 98 % | 100 | 100 | 100 | met |
| zt_span_low_vcm_source | <= 250 kOhm | 177.3 | 191.8 | 163.6 | met |
| zt_span_high_vcm_source | >= 500 kOhm | 704.9 | 695.4 | 667.5 | met |
| thd_vcm_source | <= 1.0 % | 0.1509 | 0.2108 | 0.08781 | met |
| wake_up_vcm_source | <= 20 us | 12.34 | 11.02 | 13.05 | met |
| phase_margin_vcm_source | >= 55 deg | 73.08 | 77.24 | 67.3 | met |
| vcm_pin_current | <= 500 nA | 0.03683 | 0.03456 | 0.0382 | met |
| vcmb_phase_margin_dark | >= 60 deg | 67.72 | 71.48 | 62.71 | met |
| vcmb_phase_margin_swing | >= 60 deg | 73.14 | 76.95 | 67.75 | met |
| zt_span_low_vcm_source_crossings | <= 250 kOhm | 206.9 | 225.1 | 188.7 | met |
| zt_span_high_vcm_source_crossings | >= 500 kOhm | 663.9 | 695.4 | 623.5 | met |
| thd_vcm_source_crossings | <= 1.0 % | 0.1868 | 0.2332 | 0.3339 | met |
| wake_up_vcm_source_crossings | <= 20 us | 14.74 | 15.28 | 14.1 | met |
| phase_margin_vcm_source_crossings | >= 55 deg | 72.28 | 76.08 | 67.16 | met |
| vcm_pin_current_crossings | <= 500 nA | 0.03865 | 0.03683 | 0.0382 | met |
| vcmb_phase_margin_dark_crossings | >= 60 deg | 67.02 | 70.14 | 62.61 | met |
| vcmb_phase_margin_swing_crossings | >= 60 deg | 71.97 | 74.91 | 67.65 | met |
| alc_acquisition | <= 50 us | 35.19 | 53.21 | 23 | unmet |
| alc_pedestal | -200 .. -30 mV | -81.59 | -80.04 | -157.2 | met |
| alc_led | <= 1.0 % | 0.2544 | 0.2938 | 0.3076 | met |
| alc_droop | <= 1.0 nA | 0.23 | 0.336 | 0.152 | met |
| alc_idle_gate | -50 .. 50 mV | 0.000176 | 0.0004339 | 6.607e-05 | met |
| alc_acquisition_crossings | <= 50 us | 34.83 | 50.57 | 20.82 | unmet |
| alc_pedestal_crossings | -200 .. -30 mV | -75.2 | -80.04 | -67.55 | met |
| alc_led_crossings | <= 1.0 % | 0.4456 | 0.4194 | 0.5438 | met |
| alc_droop_crossings | <= 1.0 nA | 0.242 | 0.404 | 0.152 | met |
| alc_idle_gate_crossings | -50 .. 50 mV | 2.508e-05 | 2.079e-05 | 6.607e-05 | met |
| alc_pedestal_mismatch | -200 .. -30 mV | -238.7 |  |  | unmet |
| alc_dark | <= 1.0 % | 1.282 | 1.372 | 1.291 | unmet |
| alc_supply | <= 3 uA | 4.738 |  |  | unmet |
| alc_phase_margin | >= 60 deg | 61.97 | 61.14 | 63.6 | met |
| alc_phase_margin_crossings | >= 60 deg | 61.68 | 61.14 | 62.31 | met |
| alc_noise_ratio | <= 1.2 x | 1.126 | 1.103 | 1.145 | met |
| alc_early | <= 1.0 % of the LED's step | 0.0804 | 0.1514 | 0.0464 | met |
| alc_after_overload | <= 1.0 % of the LED's step | 0.0776 | 0.1318 | 0.0464 | met |
| alc_resumed | <= 1.0 % of the LED's step | 0.032 | 0.0934 | 0.006 | met |
| thd_mismatch_fast_cold | <= 1.0 % |  |  | 0.3671 | met |

THD is at most 0.334 % over the corners, the crossings and the three vcm sources, 0.162 % over
the 30 mismatch samples at tt and 0.367 % over the 30 at ff, 3.0 V, -20 C; the stretch THD of
0.3 % is met at tt (0.151 %). The vcm pin's source draws at most 0.039 nA while the front end is
active. The analog configuration, `signoff/dalvane_drawn.toml`, passed in the same run: the
kit's DRC deck finds no violation, LVS matches 165 devices and 8 ports, the function row passes
on the extraction, and the planted layout fault is caught. The project's own measurement
(`make rules`) puts the farthest N+ active 8.4 um from a substrate tie and finds no short space
beside a wide line.

The ambient servo meets its phase margin (61.1 to 63.6 deg), its held pedestal at the corners
and crossings (-157.2 to -67.5 mV), the LED reading (within 0.54 %), the droop (at most
0.40 nA), the noise ratio (1.067 to 1.145 against 1.2) and the mode changes (within 0.152 %).
Unmet and pending, each with three recorded attempts in `doc/failures.md`: the acquisition at
ss, 3.0 V, -20 C (53.2 us at 5 uA and 50.6 us at 1 uA, limit 50), the held pedestal in one of
10 mismatch samples (-238.7 mV, limit -200), the servo's supply while acquiring (4.74 uA at tt,
budget 3), and the frame with no ambient (1.28 to 1.37 %, limit 1).

The review table of every finding is `doc/design_review.rst`, the error budget `doc/budget.md`,
the design failures `doc/failures.md`, and the benches at all 27 points of process, supply and
temperature, with the passives against the transistors and, for the benches of the reference
pin's rows, with vcm from 1 mOhm and 10 kOhm, `doc/pvt.md` (extracted, commit 8b1d98a, the same
circuit).

In that run all of `.ci/run` took 20 min 14 s of wall time (139 min of CPU) on 8 cores, the
models configuration's spec check 1001 s (60 THD and 10 pedestal mismatch samples and the rows
at both vcm sources included) and its four planted faults 122 s (ra2_decade failing thd by 1.87
to 2.36 %, startup_on_vbn failing reference_startup, m2_wide_model failing model_agreement by
48.5 to 53.4 %, alc_rd_third failing alc_phase_margin at 30.6 to 37.1 deg). CI aims at 30
minutes. alc roughly doubled the cost of every extracted run (LVS counts 165 devices against 72
before), and the thd, wake and alc decks now take larger time steps (doc/benches.md).

## The model

`model/dalvane.va` is a Verilog-A model of the whole front end with the top cell's ports: the
pair as its two devices (M2 with a square law that is continuous through threshold, M1 as
K[delta V + (n/2)(1 + 2 kappa)V^2]), the tap resistors returned to an ideal buffer of vcm, the
feedback capacitance from the loop's pole, an OTA with high gain and a limited output range,
power-down (vout held at vcm, parked supply current), and the photodiode's 10 pF and dark
current, which you set to 0 when the bench has its own photodiode. `make model` compiles it
with OpenVAF into `build/model/dalvane.osdi`. In ngspice you load it with `pre_osdi` in a
`.control` block and place it as `ndut vdd 0 iin vout vcm vc pd amb dalmod` with
`.model dalmod dalvane` and its parameters. The ambient servo is modelled as an integrator into
an ideal sink that acquires while amb is high, and with amb held low from power-up the sink stays
off. The command bench `model` fits the parameters at each corner from the extracted front end
and compares the model's Zt with the transistors' at the Vc for 250, 375 and 500 kOhm and at
Vc = VDD (model_agreement, at most 3 %). The equations, parameters and their fit are in
`doc/model.md`.

## Tools

- `signoff` is the project's sign-off, a tool this project needs (`signoff help`). It judges every
  row of the locked limits, and the project's own rows, at every corner; only a last line
  `SIGNOFF PASS` is signed off. Today the analog configuration ends `SIGNOFF PASS` and the
  models configuration `SIGNOFF OPEN`: five of the ambient servo's own rows are unmet and
  pending (`signoff/pending`), so the front end with alc is not signed off.
- xschem (netlists the leaves), ngspice (every bench), Magic (draws the layout and its pictures, and
  extracts it for LVS under signoff), Netgen (LVS), KLayout (the kit's DRC deck), OpenVAF (compiles the
  model), gnuplot (`make plots`) and ImageMagick (the pictures in `doc/`), tclsh
  with tcltest (the measurement scripts and their tests), GNU make, and the IHP SG13G2 kit under
  `$PDK_ROOT`.

Dalvane has no synthesised logic: power-down and ready are hv inverters inside `park`. The
specification's logic checks (a self-checking bench around a model, a reset test in Icarus, the
stock OpenROAD flow with slack at slow and fast) have nothing to judge here.

## Two commands

On a fresh machine of this kind, from a clone:

    make sim BENCH=func CORNER=tt     # the main job: the whole front end, duty-cycled, at typical
    .ci/run                            # the tests: installs what they use, then `make test`

`make test` is the test command: the tcltest suite (`make check`), the project's own layout rule
measurement (`make rules`) and the whole sign-off (`make signoff`, that is `signoff run` on
`signoff/dalvane_drawn.toml` and `signoff/dalvane.toml`). Other targets: `make netlists`,
`make layout` (the GDS in `build/gds/`), `make leaf-check CELL=NAME` (DRC and LVS of one leaf),
`make sim BENCH=NAME CORNER=tt|slow|fast`, `make kwindow` (K and |Vtp| of one pair device at the
three corners), `make recorded` (the recorded runs of the review table on patched copies),
`make pvt` (the benches at the 27 points of process, supply and temperature and at the passives
against the transistors, on the extracted front end, recorded in `doc/pvt.md`), `make model`
(compiles the Verilog-A model), `make model-pvt` (the model's tuning curves over the grid,
`doc/model_pvt.md`), `make spectra` (the model's long THD spectra, 64 periods at 250, 375 and
500 kOhm at the three corners, beside the thd bench, recorded in `doc/spectra.md`), `make plots`
(the datasheet's curves in `doc/img/`, after `make plot-tools` installs gnuplot and ImageMagick
where they are missing), `make thd-amp` and `make acquire-plot` (two of those curves alone: THD
against output amplitude, and the servo's acquisition), `make layout-png` (the layout pictures,
plotted by Magic), `make schem-png` (the schematic figures in `doc/img/`). The benches, their
guards and figures are described in `doc/benches.md`, the
measurement scripts and tools in `doc/measurements.md`.

## Tree

- `xschem/` leaf schematics and symbols (`symbols.tcl` types out the symbols of vcr, cfb, iref,
  park, vcmb and alc, `park_sch.tcl` and `alc_sch.tcl` type out the schematics
  of park and alc; all committed beside their output), and
  `dalvane_top.sch`, a drawing of the top cell for the figures; `spice/dalvane.spice` the top
  cell; `spice/bench.spice` the bench's photodiode model.
- `benches/` one plain ngspice deck per bench (`zt thd wake loop noise psrr supply func startup
  vcmb`, the ambient servo's `alc alc_loop alcnoise alcmode`, and `kwindow`); `benches/lib/` the bench set-up (vcm's source is the parameter `rvcm`),
  the point readings and guards, the Vc search, the Tian probe and the nodesets that the decks
  include.
- `meas/` the Tcl measurement scripts run as a bench's `post` (THD, settling, line fit, noise
  split); `tests/meas/*.test` their tcltest suites on synthetic inputs written by
  `tests/cases/synth.tcl`; `tests/cases/*.patch` the deliberate test bugs of the recorded runs
  and the planted faults (each circuit fault slipped into the schematic and the layout alike).
- `layout/` the Magic Tcl scripts: one a leaf, `dalvane.tcl` for the top cell, `lib.tcl` the shared
  helpers, `rhigh_marks.tcl` the rhigh marker layers; `meas/layout_rules.tcl` measures LU.b and the
  wide-line spacings, with drawn test cases in `tests/cases/layout/`.
- `signoff/` the two configurations (the models one with its rows at the crossings and four
  planted faults, the analog one with DRC, LVS, extraction and the planted layout fault),
  the copy of the locked limits, the pending list.
- `model/` the Verilog-A model and its defaults (the tt fit, written by the model bench);
  `plots/` the decks behind the datasheet's curves.
- `tools/` the corner header for scratch decks, the patched-run, PVT-table and results-table
  scripts; `tests/tools/*.test` the tcltest suites of the patched-run check and the PVT table.
- `doc/` the datasheet, the design review table, the error budget, the design failures, the block
  notes, the layout, the model, the benches and measurement scripts, and the PVT grids.

## Notes for users

- vcm is a sense input. While the front end is active the pin carries only the gate current of
  the OTA's and vcmb's input pairs (at most 0.023 nA in the THD runs), so its source may be up to
  10 kOhm; the rows with vcm from 1 mOhm and from 10 kOhm hold the span, THD, wake-up and both
  loops. While parked and until the front end is ready, the photocurrent flows into vcm; the OTA's
  sink current while not ready comes from vcmb, not from the pin.
- The photodiode's cathode must sit on a quiet bias (the benches use vk = VDD from its own
  source): with the cathode on a noisy VDD, 1 V at 1 kHz couples through its 10 pF as 63 nA, 31 mV
  at 500 kOhm. The psrr row drives vdd alone.
- The reference's current, and with it the supply current and the replica bias, moves with the
  corner: 0.54x at slow and 2.08x at fast of its 1.83 uA a unit at tt, and 29.2 to 113.6 uA of
  supply over the grid (54.5 uA at tt).
- Differences from the plan (shared architecture): the pair sits in a resistive tap (f = 0.46), and
  the replica's source is taken 2.3 % further down the tap than the pair's drains, to match the two
  square terms at M2's overdrive (doc/budget.md); vcr has a vcmt port for the tap's return; the
  replica bias is a plain copy of the reference (no second self-biased loop); `cfb` has a vss port
  for its wire loads; the OTA mirrors vbn directly, with no separate bias branch; vcmb has a fb
  port, tied to its output in the top cell; park's vout switch returns to vcmt, not to the pin;
  vcmt is 0.7 to 1.0 V under the pin when rdy starts to rise, not within 1 mV of it
  (doc/blocks/vcmb.md).
- The ambient servo (doc/blocks/alc.md): raise amb with the LED off, after or before pd falls
  (the servo ignores amb until the front end is ready, so amb may stay high through the park,
  and then waits until the front end has settled), for the acquisition time of your ambient
  (doc/datasheet.md gives it by ambient, corner and Zt: at 500 kOhm up to 40.3 us at 20 uA, but
  50.6 and 53.2 us at ss, 3.0 V, -20 C with 1 and 5 uA, over the 50 us of the plan); drop it
  before the LED phase. vout then sits about 0.1 V under vcm (the pedestal), and the LED's
  photocurrent reads as Zt Iled below that. Under about 0.3 uA of ambient leave amb low: the
  servo can only sink, and in the dark a frame with amb raised reads about 1.3 % low. With amb
  low all frame the sink stays off and the front end is the one without alc. Its differences
  from the plan: one sink over one Rs, not two segments; the loop's zero from a proportional
  path into iin, not a resistor in series with Ch; Ch is 6 pF of MIM beside the sink's 9 pF of
  gate, not 10 pF of MIM; the preset lifts the sink to about 0.5 uA, not under 1 nA; the servo
  draws about 4.7 uA while acquiring at tt, not 3 uA; the settle condition is vcmt within about
  25 mV of vcm; the held pedestal spreads over mismatch to -238.7 mV in one of 10 samples.
