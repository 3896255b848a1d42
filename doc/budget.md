# Error budget

The budgets below set the sizes of the front end. Three kinds of run give the figures, and each
figure names its kind:

- "Grid" is `make pvt` on the drawn front end (extracted), recorded in `doc/pvt.md`: all 27
  points of {tt, ss, ff} x {3.0, 3.3, 3.6 V} x {-20, 27, 70 C}, ss with rhigh and MIM at wcs, ff
  at bcs, and the passives against the transistors. On the front end with alc (commit 8b1d98a):
  Zt(Vc = 0) 140.4 to 225.1 kOhm, Zt(Vc = VDD) 623.5 to 765.8 kOhm, THD at 500 kOhm 0.083 to
  0.334 %, noise 21.3 to 23.9 pA, wake-up 8.5 to 15.3 us, with vcm from 1 mOhm, 1 kOhm and
  10 kOhm alike; before alc the wake-up read 8.9 to 15.7 us and every other range was the
  same.
- "Sign-off" is `make signoff` on the same tree (commit 044c7ed, extracted, SIGNOFF PASS on both
  configurations); the README's results come from the clean-clone run of `.ci/run`.
- "Schematic" is the same benches on the leaves' schematics with their wire loads (commit
  1795719, the same circuit), used where the extraction cannot give the figure: the noise split
  by block, because the extraction renumbers the devices, and the loop benches, which break the
  loop inside the top cell. "Design run" is a run on trial netlists while sizing, recorded in
  `doc/failures.md`, and not part of CI.

The three locked corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C) and fast (ff, 3.6 V,
70 C).

The sections from the tuning span to the supply were written on the front end before alc was
placed, and their tables keep the figures of those runs (commits 044c7ed and 1795719). The
ambient servo's section, the power-down line and the split with the ambient held come from the
runs with alc that they name; with amb low, alc moves none of the earlier rows across a limit
(README).

## Tuning span

The pair conducts Gpair = K(VSG,c - |Vtp| + delta) between iin and the tap t, and the tap gives it
the fraction f = 0.456 of the output swing, so that

    Zt = 1/(f Gpair) + Ra,    Ra = Ra1 + Ra2 = 21.5 kOhm

K and |Vtp| of one pair device (6.5u/40u), from `make kwindow` (a line fit of the conductance at
20 mV over VSG = 1.2 to 2.0 V):

| corner | K (uA/V^2) | \|Vtp\| (V) | fall of the conductance at VSG = VCM |
|---|---|---|---|
| tt | 5.87 | 0.612 | 10.6 % |
| slow | 6.85 | 0.726 | 8.9 % |
| fast | 5.14 | 0.495 | 12.1 % |

The low end is set where K and VCM are least, at ss, 3.0 V, 70 C: Zt(Vc = 0) reaches 225.1 kOhm
there (grid, limit 250). The high end is set where K is largest and delta smallest, at ff,
3.0 V, -20 C: 623.5 kOhm (limit 500). The span sets the ratio of Vov(Vc = 0) at the weakest point
to Vov at 500 kOhm at the strongest, so K and delta move the two ends together. The first design
used a large delta (Mrs 5u/20u, Ib about 1 uA) to pull the low end down at ss, 70 C, where the
reference runs hottest. The present one takes the low end from K instead (units 6.5u, 8 % more
than 6u) and keeps delta small (Mrs 4u/40u, Ib about 0.4 uA), which the linearity needs.

## Linearity

THD at 500 kOhm must stay under 1 % at every point and in every mismatch sample (stretch 0.3 % at
tt). Three effects set it:

- M2's crest. M2 leaves triode at V = (VSG,c - |Vtp|)/n. At 500 kOhm the pair's overdrive
  Vov2 + delta is fixed by K, so every volt of delta is taken from M2. Where K is largest and the
  reference runs hot (ff, -20 C), the first design's delta left M2 only 45 % of the conductance,
  and M2 saturated about 0.2 V into the 0.27 V crest across the pair (pair-only DC sweeps, design
  run). With Ib at 0.4 times that value, M2 keeps the larger share and stays in triode over the
  crest at every point of the grid.
- The square terms. The cancellation assumes that M1's and M2's square terms are equal. In this
  kit M2's is larger at the overdrive of 500 kOhm. The replica's source is therefore taken at s,
  a fraction kappa = Ra2/Rb = 0.023 further down the tap than the pair's drains. A replica that
  sees (1 + kappa) V sets VSG,1 = |Vt0| + delta + n(1 + kappa)V, so M1 carries
  K[delta V + n(1/2 + kappa)V^2]: its square term grows by 2 kappa. The trim is a ratio of two
  rhigh resistors.
- The reference pin. With the tap returning to the pin, a source resistance at vcm turned the
  tap's signal current into a signal on vcm and trimmed H2 (the bench's 1 kOhm gave the first
  design its margin at ff, cold). vcmb now drives the tap's return, so THD is the pair's own and
  the same with vcm from 1 mOhm, 1 kOhm or 10 kOhm (grid: equal to four digits).

| figure | simulated |
|---|---|
| THD, grid, every point and source | 0.083 % to 0.334 % (ff, 3.0 V, -20 C) |
| THD at tt / slow / fast, sign-off | 0.151 / 0.211 / 0.088 % |
| THD, 30 mismatch samples at tt, sign-off | 0.134 to 0.167 % |
| THD, 30 mismatch samples at ff, 3.0 V, -20 C, sign-off | 0.276 to 0.359 % |
| THD with the replica's wells on s (recorded, schematic), tt and its crossings | 3.95 to 5.26 % |
| THD with Ra2 ten times long (recorded, extracted), tt and its crossings | 1.74 to 2.57 % |

## Noise (at most 30 pA rms, 0.5 Hz to 1 kHz, 500 kOhm)

The noise is 1/f noise almost throughout: the thermal floor of 500 kOhm is 5.8 pA rms. The tap
costs noise in two ways. The OTA's input noise reaches the input multiplied by 1/f, and the tap's
rhigh carries 1/f noise in proportion to its current. vcmb's noise reaches vout as
Ra/Rb = 1.22 times its own. The split below is from the noise bench's post
(meas/noise_split.tcl), input-referred, on the schematic view (commit 1795719).

| block | tt | slow | fast | what sets it |
|---|---|---|---|---|
| OTA | 14.8 | 14.3 | 15.7 | input pair 160u/12u, mirror 40u/10u; multiplied by 1/f = 2.2 |
| vcr | 13.0 | 12.5 | 13.7 | M1 and M2, the tap's resistors at 4u wide |
| iref | 8.5 | 8.0 | 9.9 | the reference's noise on vbn, which reaches E1 through Mrs; devices at 64x the unit's area |
| vcmb | 6.0 | 6.0 | 5.9 | input pair 160u/12u, mirror 40u/20u: 2.1 to 2.8 uV rms at vcmt over the crossings |
| park, bench | 0.5 | 0.5 | 0.5 | |
| total | 22.3 | 21.4 | 23.8 | |

The smaller replica bias lowered the reference's share from 12.7 to 15.5 pA in the first design
to 8.0 to 10.0 pA, which pays for vcmb. On the schematic view the total lies between 21.2 and
23.9 pA over the crossings and both sources; on the extraction (grid) between 21.3 and 23.9 pA.
On the extraction the post prints one line a device rather than a block, because the flat
netlist carries no block names.

## Wake-up (at most 20 us, 500 kOhm, 1 uA, to 1 %)

| share | tt | slow | fast | source |
|---|---|---|---|---|
| rdy after pd falls | 3.17 | 3.54 | 2.85 us | wake bench, sign-off |
| vbn within 1 % of final after pd falls | 8.06 | 10.76 | 5.06 us | startup bench, sign-off |
| g1 within 1 % after pd falls | 11.03 | 11.88 | 9.79 us | wake bench, sign-off |
| total, vout within 1 % | 12.59 | 11.26 | 13.20 us | wake bench, sign-off |

The loop settles with about 4.6 Zt Cf, and vout follows the reference's last percent through Ib
and delta. At release vout dips to 0.73 to 1.64 V (sign-off, tt / slow / fast) because vcmb is
still slewing: vcmt lies 0.84 to 0.89 V under the pin when rdy starts to rise (doc/blocks/vcmb.md).
Over the grid the wake-up lies between 8.9 and 15.7 us for every source.

## Stability

The main loop (at least 55 deg at 250 kOhm with 10 pF), dark and at 0.5 uA, the lower of the two:
78.0 / 80.2 / 76.0 deg at tt / slow / fast (sign-off, leaves' schematics), crossover 654 / 456 /
1005 kHz, gain margin 18.5 to 18.8 dB. Over the grid 75.6 to 80.8 deg with vcm from 1 kOhm, 76.4
to 81.1 deg from 1 mOhm, and 67.3 to 77.9 deg from 10 kOhm: the pin's source and the OTA's input
capacitance make a pole on vcm that the loop sees through the OTA's tail. The tap adds no pole of
its own: Cf spans the whole network, and the tap's Thevenin resistance (10 kOhm) is small against
the pair.

vcmb's own loop (at least 60 deg in the project's rows), with its load, at 500 kOhm: 63.1 to
72.3 deg in the dark and 68.0 to 78.2 deg at full swing over the grid with vcm from 1 mOhm and
10 kOhm.

## Supply

| figure | simulated | limit |
|---|---|---|
| active at tt (Vc = 0, 0.6 uA), sign-off | 54.5 uA | 60 uA |
| active at tt, 500 kOhm, highest over the 0.6 Vpp THD run, sign-off | 55.2 uA | |
| power-down at fast, sign-off | 1.29 nA | 100 nA |
| power-down at fast, amb high through a 20 ms park, sign-off | 1.03 nA | 100 nA |

The OTA's output stage takes most of it: M7 sinks 40 uA at tt (22 uA at slow), because it also
carries the tap's current, up to 15 uA at the 0.6 V crest. vcmb draws 7.6 uA at tt besides the
tap's current, which now comes from vdd through vcmb rather than from the pin. Since the OTA's
sink is fixed, the supply current hardly moves with the swing (54.5 against 55.2 uA). At the
crossings the active current ranges from 29.2 uA (ss, 3.0 V, -20 C) to 113.6 uA (ff, 3.6 V,
70 C) by design; the specification sets the supply row at tt only (doc/pvt.md records every
point). In power-down the servo adds only its devices' leakage, with amb low or high: 1.29 nA
at fast 100 us after pd rises with amb low, and 1.03 nA after 20 ms with amb high, against
0.47 nA (100 us, amb low) before alc was placed.

## Ambient servo

Figures from the sign-off run unless a line says otherwise, at 500 kOhm (doc/blocks/alc.md).

**Acquisition** (at most 50 us, target 30 us). The slowest case is ss, 3.0 V, -20 C at 5 uA,
where a probe of the acquisition run (commit ad72a0d; alc's later amb gate leaves the frame at
53.2 us) splits the 53.2 us as:

| share | slow, 5 uA |
|---|---|
| settle comparator fires after amb rises | 0.8 us |
| preset: the follower lifts h to the replica's gate, the sink to about 1.6 uA | 9 us |
| proportional path and sink bring iin back to vcm; the integrator slews (0.35 uA into 15 pF) | 10 us |
| tail: vout closes on the target with tau = Ch (1 + Zt gm_p) / (Gs gm_i Zt), about 8.5 us | 33 us |

The tail sets the figure. Ch is 15 pF (6 pF of MIM and 9 pF of the sink's gate), gm_i is about
0.6 uS and gm_p 2.1 uS at slow, where rhigh reads 1.39 times typical, and Gs about 12 uS at
5 uA. At tt the same frame takes 35.2 us, at fast 23.0 us; at 1 uA 28.6 / 50.6 / 9.3 us and at
20 uA 27.6 / 40.3 / 19.1 us (tt / slow / fast).

**Pedestal** (-200 to -30 mV held). Mp1's 0.24 uA through Rped (420 kOhm) puts the target about
0.1 V under vcmt. The integrator rests where its output mirror balances, and the hold's step
(the switch's charge and the proportional path's current leaving iin as amb falls) adds -25.5 to
+30.7 mV at the corners. Held, -80.0 to -157.2 mV at the corners and crossings. Over 10
mismatch samples at tt, 20 uA, the pedestal spreads from -31.6 to -238.7 mV, mostly through the
hold's step (-102.9 to +32.7 mV), which is unmet in one sample (doc/failures.md).

**Droop** (at most 1 nA in 100 us). 0.03 to 0.40 nA over the corners and crossings, the most at
slow. The bench reads it from vout over Zt from 20 to 120 us after the LED pulse, so the figure
also holds whatever settling the pulse leaves; the plan's estimate for the hold node's leakage
alone was about 7 pA into 20 pF at ff, 70 C.

**Noise** (held over dark, with 2 q Iamb, at most 1.2, target 1.1).

| ambient | shot noise | tt | slow | fast |
|---|---|---|---|---|
| 1 uA | 17.9 pA | 1.126 | 1.103 | 1.145 |
| 5 uA | 40.0 pA | 1.094 | 1.067 | 1.131 |
| 20 uA | 80.0 pA | 1.087 | 1.081 | 1.101 |

At 1 uA the sink adds 11.4 to 14.4 pA rms to the front end's own 16.6 to 18.7 pA (held 20.1 to
23.6 pA against dark 16.6 to 18.7 pA, before the shot noise). The split by block of the held
point at 1 uA (alcnoise bench on the leaves' schematics, commit 61a537e):

| block | tt | slow | fast |
|---|---|---|---|
| alc (the sink) | 12.9 | 11.3 | 14.3 |
| OTA | 13.2 | 12.5 | 14.2 |
| vcr | 9.0 | 8.2 | 9.7 |
| vcmb | 6.0 | 6.1 | 6.0 |
| iref | 3.2 | 2.7 | 4.0 |
| total | 21.7 | 19.9 | 23.5 |

**Supply** (budget 3 uA while acquiring, nothing while amb is low).

| branch | tt |
|---|---|
| settle comparator, pedestal, preset replica (one reference unit each) | 0.72 uA |
| transconductor's tails | 0.94 uA |
| integrator's output copies | 0.94 uA |
| proportional path's output copies (3.5 times) | about 2.3 uA |
| boost bias, logic | about 0.1 uA |
| measured (servo_supply_ua) | 4.68 to 4.74 uA |

The proportional path carries the transconductor's branch currents times 3.5 as standing current,
so the servo draws 4.7 uA at tt (2.5 uA at slow, 9.7 to 9.9 uA at fast), over its budget of
3 uA. With amb low it draws nothing: supply_active is 54.5 uA at tt as without the servo.
