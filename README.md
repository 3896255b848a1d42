# Dalvane

Dalvane is a duty-cycled photodiode transimpedance front end for a wearable heart-rhythm monitor,
on IHP SG13G2 (sg13_hv MOS, rhigh, cap_cmim; 3.0 to 3.6 V, -20 to 70 C). Its feedback element is
the enhancement-mode PMOS voltage-controlled linear resistor: two matched PMOS devices in
parallel, one in triode under the tuning voltage Vc and one saturated behind a bias E1 that a
diode-connected replica makes, so that their square-law terms cancel and
Req = 1/[K(VSG,c - 2|Vtp| + E1)]. The transimpedance tunes from below 250 kOhm to above 500 kOhm
with Vc alone, and the front end wakes from power-down in under 20 us.

This is stage 1 of the plan: the whole front end in transistors (schematic view), every bench of
the bench contract but the model's, run at the three locked corners. Nothing is drawn yet.

## Block diagram

```
              vdd                                   vdd
               |                                     |
      pd --> [ park ] --pdb--> [ iref ] --vbn--+--> [ ota ] <-- vcm (inp)
               |  rdy, rdyb       beta mult.   |      | inn = iin    out
               |  (holds iin and vout at vcm   |      |               |
               |   until the reference runs)   |      |               |
 photodiode    |                               |      |               |
 vk --|<|-- iin +-------------+----------------+------+               +---- vout --> 5 pF
               |              |  [ vcr ]   M2 (gate vc, triode)       |
               |              +--[       ] M1 (gate g1 = vout - E1)---+
               |              |  [       ] Mr x4 (replica, sink Mrs from vbn), wells on iin
               |              +--[ cfb ] 3.5 pF cap_cmim -------------+
               vc --> M2's gate
```

Top cell `spice/dalvane.spice` (hand-written), ports `vdd vss iin vout vcm vc pd`; leaves in
`xschem/` (one schematic and symbol each): `vcr`, `iref`, `ota`, `cfb`, `park`. The design notes of
the blocks are in `docs/blocks/`.

## Results

Sign-off run of 2026-12-25 on commit 429184c, view: schematic (with junction areas and the
estimated wire loads), SIGNOFF OPEN; the table is printed by `tclsh tools/results.tcl` from that
run's `build/signoff/dalvane/spec/values.csv`. tt = tt MOS, 3.3 V, 27 C; slow = ss, 3.0 V, -20 C,
rhigh and MIM wcs; fast = ff, 3.6 V, 70 C, bcs. For the two rows `*_3v0_70c` (the project's own,
second review of the plan, case 1) the columns are the tt, ss and ff processes at 3.0 V and 70 C.
Each figure is the worst over the samples or points of its row.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| zt_span_low | <= 250 kOhm | 210.6 | 220.5 | 198.9 | met |
| zt_span_high | >= 500 kOhm | 589.9 | 572.1 | 571.1 | met |
| thd | <= 1.0 % | 0.8999 | 0.946 | 0.8394 | met |
| thd_mismatch (30 samples at tt) | <= 1.0 % | 0.9379 |  |  | met |
| wake_up | <= 20 us | 9.812 | 9.599 | 9.159 | met |
| phase_margin | >= 55 deg | 74.98 | 77.51 | 72.05 | met |
| input_noise | <= 30 pA rms | 24.59 | 24.13 | 26.08 | met |
| supply_active (tt only) | <= 60 uA | 34.13 |  |  | met |
| supply_powerdown (fast only) | <= 100 nA |  |  | 0.2838 | met |
| thd_typical (stretch) | <= 0.3 % | 0.8999 |  |  | unmet (stretch) |
| psrr (stretch) | >= 50 dB | 65.92 | 63.02 | 65.96 | met (stretch) |
| model_agreement | <= 3 % |  |  |  | pending: the model is stage 3 |
| function_typical | <= 1.0 % of full scale | 0.1187 |  |  | met |
| function | <= 1.0 % of full scale | 0.1187 | 0.122 | 0.08132 | met |
| reference_startup | >= 98 % | 100 | 100 | 100 | met |
| zt_span_low_3v0_70c | <= 250 kOhm | 250.6 | 270.5 | 230.2 | unmet, pending |
| thd_3v0_70c | <= 1.0 % | 1.193 | 1.456 | 0.8355 | unmet, pending |

The THD rows hold with little margin (0.84 to 0.95 %); the stretch THD of 0.3 % is far off. What
is unmet or not built stands in `signoff/pending` with its reason; the error budget, the K window
and the analysis of the unmet rows are in `docs/budget.md`, the design failures in
`docs/failures.md`, the review table (findings R1 to R12) in `docs/review.md`, and the second
review's cases in `doc/design_review.rst`.

The whole `signoff run`, the two planted faults included, took 60 s of wall time on 8 cores
(5 min 37 s of CPU) in that run; earlier runs of the same configuration took 1 to 2.5 minutes
while other work shared the machine. CI aims at 30 minutes.

## Tools

- `signoff` is the project's sign-off, a tool this project needs (`signoff help`). It judges every
  row of the locked limits at every corner; only a last line `SIGNOFF PASS` is signed off. Today
  the last line is `SIGNOFF OPEN`: everything that fails is on the pending list.
- xschem (netlists the leaves), ngspice (every bench), tclsh with tcltest (the measurement
  scripts and their tests), GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`.

Dalvane has no synthesised logic: power-down and ready are hv inverters inside `park`. The
specification's logic checks (a self-checking bench around a model, a reset test in Icarus, the
stock OpenROAD flow with slack at slow and fast) have nothing to judge here.

## Two commands

On a fresh machine of this kind, from a clone:

    make sim BENCH=func CORNER=tt     # the main job: the whole front end, duty-cycled, at typical
    .ci/run                            # the tests: installs what they use, then `make test`

`make test` is the test command: the tcltest suite (`make check`) and the whole sign-off
(`make signoff`, that is `signoff run signoff/dalvane.toml`). Other targets: `make netlists`,
`make sim BENCH=NAME CORNER=tt|slow|fast`, `make kwindow` (K and |Vtp| of one pair device at the
three corners), `make recorded` (the recorded runs of the review table on patched copies),
`make pvt` (the benches at the 27 points of process, supply and temperature, recorded in
`doc/pvt.md`). The benches, their guards and figures are described in `doc/benches.md`, the
measurement scripts and tools in `doc/measurements.md`.

## Tree

- `xschem/` leaf schematics and symbols; `spice/dalvane.spice` the top cell; `spice/bench.spice`
  the bench's photodiode model.
- `benches/` one plain ngspice deck per bench of the contract (`zt thd wake loop noise psrr supply
  func startup`, and `kwindow`); `benches/lib/` the bench set-up, the point readings and guards,
  the Vc search and the nodesets that the decks include.
- `meas/` the Tcl measurement scripts run as a bench's `post` (THD, settling, line fit, noise
  split); `tests/meas/*.test` their tcltest suites on synthetic inputs written by
  `tests/cases/synth.tcl`; `tests/cases/*.patch` the deliberate test bugs of the recorded runs.
- `signoff/` the configuration (with two planted circuit faults), the copy of the locked limits,
  the pending list.
- `tools/` the corner header for scratch decks, the patched-run, PVT-table and results-table
  scripts; `tests/tools/*.test` the tcltest suites of the patched-run check and the PVT table.

## Notes for users

- The photodiode's cathode must sit on a quiet bias (the benches use vk = VDD from its own
  source): with the cathode on a noisy VDD, 1 V at 1 kHz couples through its 10 pF as 63 nA, 31 mV
  at 500 kOhm (review finding R8). The psrr row drives vdd alone.
- The reference's current, and with it the supply current and the replica bias, moves with the
  corner: 0.54x at slow and 2.08x at fast of its 1.9 uA at tt (34 uA, 18 uA and 71 uA of supply).
- Differences from the plan (shared architecture): the replica Mr is 4 units of M1's size at about
  350 nA (not 8 units at tens of nA), set by the THD optimum (docs/budget.md); `cfb` has a vss
  port for its wire loads; the OTA mirrors vbn directly, with no separate bias branch.
