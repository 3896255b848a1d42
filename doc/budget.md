# Error budget

The budgets below set the sizes of the front end. Every simulated figure here is from the schematic
view (junction areas and estimated wire loads), as it was sized before the layout. "Grid run" is
the schematic-view run of `make pvt` on commit bca135d (all 27 points of {tt, ss, ff} x
{3.0, 3.3, 3.6 V} x {-20, 27, 70 C}, ss with rhigh and MIM at wcs, ff at bcs), whose table
`doc/pvt.md` held until the front end was drawn. `doc/pvt.md` now holds the same grid on the
extracted front end (commit 38bf409): Zt(Vc = 0) 147.8 to 232.5 kOhm, Zt(Vc = VDD) 574.8 to
714.6 kOhm, THD at 500 kOhm 0.08 to 0.70 %, noise 23.6 to 27.3 pA, wake-up 10.2 to 15.3 us. "Design run" is a run of the same benches on trial
netlists while sizing, recorded here and in `doc/failures.md`, and not part of CI. The three locked
corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C) and fast (ff, 3.6 V, 70 C).

## Tuning span

The pair conducts Gpair = K(VSG,c - |Vtp| + delta) between iin and the tap t, and the tap gives it
the fraction f = 0.45 of the output swing, so that

    Zt = 1/(f Gpair) + Ra,    Ra = Ra1 + Ra2 = 22 kOhm

K and |Vtp| of one pair device (6u/40u), from `make kwindow` (a line fit of the conductance at
20 mV over VSG = 1.2 to 2.0 V):

| corner | K (uA/V^2) | \|Vtp\| (V) | fall of the conductance at VSG = VCM |
|---|---|---|---|
| tt | 5.43 | 0.612 | 10.6 % |
| slow | 6.33 | 0.726 | 8.9 % |
| fast | 4.75 | 0.495 | 12.1 % |

The low end is set where K and VCM are least, at ss, 3.0 V, 70 C. The grid run gives Zt(Vc = 0)
from 150.1 to 235.4 kOhm (the latter at ss, 3.0 V, 70 C; limit 250) and Zt(Vc = VDD) from 580.1
(ff, 3.0 V, -20 C) to 720.2 kOhm (limit 500). A larger replica bias (delta) lowers Zt(0) most where
the reference runs hottest, and raises Zt(VDD) at cold, where the reference runs least: Mrs at
5u/20u uses this. The first circuit missed the low end at ss, 3.0 V, 70 C by 8 % (270.5 kOhm).

## Linearity

THD at 500 kOhm must stay under 1 % at every point and in every mismatch sample (stretch 0.3 % at
tt). Two effects set it:

- M2's crest. M2 leaves triode at V = (VSG,c - |Vtp|)/n. Because Zt scales as 1/(K f) at both ends
  of the span, M2's overdrive at 500 kOhm is about half its overdrive at Vc = 0, 0.6 to 0.9 V over
  the range, whatever f is. With f = 1 the 0.6 V crest crossed the triode edge at cold, strong
  points (H3 0.75 % at the first circuit's fast corner). At f = 0.45 the pair sees at most 0.26 V.
- The square terms. The cancellation assumes that M1's and M2's square terms are equal. In this kit
  they are not at M2's overdrive: pair-only DC sweeps (design runs) gave M2's V^2 coefficient 9 %
  larger than M1's at the overdrive of 500 kOhm and 7 % smaller at twice that overdrive. The
  residual, -0.075/V of the linear term, gives H2 near 0.7 % at a 0.35 V crest, and no replica bias
  removes it, because M1's square term falls only slowly as Ib rises.

The replica's source is therefore taken at s, a fraction kappa = Ra2/Rb = 0.05 further down the
tap than the pair's drains. A replica that sees (1 + kappa) V sets VSG,1 = |Vt0| + delta +
n(1 + kappa)V, so M1 carries K[delta V + n(1/2 + kappa)V^2]: its square term grows by 2 kappa,
which matches M2's excess at the overdrive of 500 kOhm. The trim is a ratio of two rhigh
resistors. What it does not follow is the change of M2's excess with overdrive over process and
temperature. Design runs at tt, pair 4u/40u, f = 0.6: THD 0.405 % at kappa = 0.03, 0.054 % at 0.06,
0.560 % at 0.10.

| figure | simulated |
|---|---|
| THD, grid run, every point | 0.080 % (tt, 3.0 V, -20 C) to 0.540 % (ff, 3.0 V, -20 C) |
| THD at tt / slow / fast, grid run | 0.198 / 0.091 / 0.179 % (H2 0.194 / 0.087 / 0.113, H3 0.039 / 0.028 / 0.136) |
| THD, 30 mismatch samples at tt (sign-off run of README.md) | 0.161 to 0.215 % |
| THD, 30 mismatch samples at ff, 3.0 V, -20 C (sign-off run of README.md) | 0.394 to 0.654 % |
| THD with the replica's wells on s (planted fault), tt crossings | 3.6 to 4.7 % (`make recorded`) |

At ff and -20 C the reference runs 1.2 times its tt value (rhigh at bcs), so delta is largest where
M2 has least overdrive: that point keeps the least margin, and has its own mismatch row.

## Noise (at most 30 pA rms, 0.5 Hz to 1 kHz, 500 kOhm)

The noise is 1/f noise almost throughout: the thermal floor of 500 kOhm is 5.8 pA rms. The tap
costs noise in two ways. The OTA's input noise reaches the input multiplied by 1/f, and the tap's
rhigh carries 1/f noise in proportion to its current. The split below is from the noise bench's
post (meas/noise_split.tcl), input-referred, grid run.

| block | tt | slow | fast | what sets it |
|---|---|---|---|---|
| OTA | 15.0 | 14.4 | 16.1 | input pair 160u/12u, mirror 40u/10u; multiplied by 1/f = 2.2 |
| vcr | 14.4 | 13.8 | 15.3 | M1 and M2 (8.7 and 7.8 pA at tt), the tap's resistors at 4u wide |
| iref | 13.5 | 12.7 | 15.5 | the reference's noise on vbn, which reaches E1 through Mrs; devices at 64x the unit's area |
| park, bench | 0.5 | 0.5 | 0.5 | |
| total | 24.8 | 23.6 | 27.0 | |

Of the totals, the rhigh resistors (the reference's R1, the OTA's Rz and the tap) give 6.6 / 6.0 /
8.0 pA. Over the grid the total lies between 23.5 and 27.2 pA (ff, 3.0 V, 70 C).

## Wake-up (at most 20 us, 500 kOhm, 1 uA, to 1 %)

| share | tt | slow | fast | source |
|---|---|---|---|---|
| rdy after pd falls | 2.92 | 3.25 | 2.63 us | wake bench (t_rdy_us) |
| vbn within 1 % of final after pd falls | 6.05 | 9.15 | 6.54 us | startup bench (t_pd_us) |
| total, vout within 1 % | 11.96 | 14.46 | 9.65 us | wake bench |

The loop settles with about 4.6 Zt Cf (3.5 pF, 3.85 pF at wcs), and vout follows the reference's
last percent through Ib and delta, so the larger reference (noise) costs about 3 us of wake-up
against the first circuit. Over the grid the wake-up lies between 9.3 and 14.5 us.

## Stability (at least 55 deg at 250 kOhm with 10 pF)

Phase margin 77.7 / 80.5 / 74.7 deg, crossover 557 / 402 / 806 kHz, gain margin 19.2 dB at tt
(loop bench, grid run); over the grid 74.5 to 81.0 deg. The tap adds no pole of its own: Cf spans
the whole network, and the tap's Thevenin resistance (10 kOhm) is small against the pair.

## Supply

| figure | simulated | limit |
|---|---|---|
| active at tt | 45.5 uA | 60 uA |
| power-down at fast | 0.47 nA | 100 nA |

The OTA's output stage takes most of it: M7 sinks 40 uA at tt (22 uA at slow), because it also
carries the tap's current, up to 15 uA at the 0.6 V crest. At the crossings the active current
ranges from 23.8 uA (ss, 3.0 V, -20 C) to 96.6 uA (ff, 3.6 V, 70 C) by design; the specification
sets the supply row at tt only (doc/pvt.md records every point).
