# Error budget and K window

The plan's targets (shared architecture.md, "Budgets") beside the simulated figures. Every figure
here is from the schematic view (junction areas, estimated wire loads). "Sign-off run" is the run
named in README.md (2026-12-25, commit 429184c). "Design run" is a run of the same decks on the
same netlists, on 2026-12-25, with one device changed as stated, made while sizing; such runs are
recorded here and are not part of CI.

## K window (R2, R12)

Measured first on one pair device (benches/kwindow.sp, `make kwindow`): sg13_hv_pmos 2u/40u, body
on its source, source at VCM, 20 mV across it, a line fit of I/V over VSG = 1.2..2.0 V.

| corner | K (uA/V^2) | vs tt | \|Vtp\| (V) | fall of I/V at VSG = VCM |
|---|---|---|---|---|
| tt | 1.870 | 1 | 0.615 | 10.5 % |
| slow | 2.187 | 1.17 | 0.727 | 8.8 % |
| fast | 1.632 | 0.87 | 0.499 | 12.0 % |

The kit's spread is narrower than the plan's estimate (1.27x and 0.83x) and the thresholds are
lower (plan: 0.84 / 0.70 / 0.57 V).

With the replica biased as built, E1 carries an overdrive delta of a few hundred mV besides |Vtp|
(Mr's four units share about 350 nA at tt), so Zt(Vc = 0) = 1/[K(VCM - |Vtp| + delta)] sits well
under the plan's estimate. The three bounds on K, scaled from the sign-off run's figures at the
built K (Zt(0) goes as 1/K at fixed delta, Zt(VDD) as 1/sqrt(K), as in the plan):

- span low end, Zt(0) <= 250 kOhm: K >= K_built x Zt(0)/250 k: tt 1.58, slow 1.93 (1.65 in tt
  terms), fast 1.30 (1.49 in tt terms) uA/V^2, so K_tt >= 1.65.
- span high end, Zt(VDD) >= 500 kOhm: K <= K_built x (Zt(VDD)/500 k)^2: tt 2.60, slow 2.87 (2.45
  in tt terms), fast 2.13 (2.44 in tt terms), so K_tt <= 2.44.
- linearity at 500 kOhm: the plan's hand bound (M2's triode edge >= 0.51 V at slow) would cap K_tt
  at 2.05. As built, M2's edge at slow is (VSG,c - |Vtp|)/n = (2.7 - 1.275 - 0.727)/1.55 = 0.45 V,
  inside the 0.6 V crest, and the thd bench still reads 0.95 %: the crest's saturation is partly
  offset by E1's own curvature. This bound was not swept in K at this stage.

Window by the span rows at the locked corners: 1.65 <= K_tt <= 2.44 uA/V^2; built: 1.87. The
project's own row at 3.0 V and 70 C needs Zt(0) <= 250 kOhm at ss, where the sign-off run reads
270.5 kOhm: K_tt >= 2.02 by the same scaling, which the span-high bound allows. THD closes it.
Design runs with the pair and the replica units widened (same L, K up 10 and 15 %) and the
replica bias Mrs moved with them (THD in %, Zt(0) at ss 3.0 V 70 C in kOhm):

| pair W | Mrs W | THD tt | THD slow | THD fast | Zt(0) ss 3.0 V 70 C |
|---|---|---|---|---|---|
| 2u (built) | 1.75u | 0.900 | 0.946 | 0.839 | 270.5 |
| 2.2u | 1.25u | 0.838 | 1.111 | 0.848 | 256.3 |
| 2.2u | 1.5u | 0.932 | 1.302 | 1.122 | 252.3 |
| 2.2u | 1.93u | 1.305 | 1.709 | 1.906 | 246.5 |
| 2.3u | 2.0u | 1.906 | 2.360 | 2.871 | 236.2 |

The larger K needs less of M2's overdrive for 500 kOhm, so M2 saturates earlier in the crest (H3
rises at every corner); a lower Ib gives back the headroom but raises Zt(0) again. No K with one
replica bias meets the span at ss 3.0 V 70 C and THD at the slow corner together: the window is
closed there, as the second review's case 1 says (pending).

## Linearity (THD <= 1 % every corner and sample; 0.3 % stretch)

| share | plan | simulated |
|---|---|---|
| total, tt / slow / fast | <= 1.0 % (0.3 % stretch) | 0.90 / 0.95 / 0.84 % (sign-off run); H2 0.60 / 0.27 / 0.20, H3 0.56 / 0.78 / 0.75 % |
| M2 at the crest | 0.4 % | not separated |
| bulk-charge residue after the replica | 0.25 % | not separated; with Mr's well on vout instead of iin: 8.97 % at tt (recorded run, R1) |
| K1 vs K2 and the replica (mismatch) | 0.2 % | 30 samples at tt: 0.866 to 0.938 %, so about +-0.04 % around 0.90 % |
| E1 tracking | 0.1 % | not separated |
| OTA (loop gain >= 60 dB at 1 kHz) | 0.05 % | loop gain at 1 kHz about 70 dB (doc/blocks/ota.md, scratch run with an ideal bias) |

The replica's bias Ib (Mrs, a copy of the reference) sets delta and with it the balance of the
square terms; the THD at 500 kOhm has a sharp optimum in Ib, and the optimum moves with the
corner. The beta multiplier's current moves 0.54x (slow) and 2.08x (fast), which follows the
optimum at the locked corners; Mrs = 1.75u/20u balances them. Design runs (Mrs width, THD in %):

| Mrs W | tt | slow | fast | tt 3.0 V 70 C | ss 3.0 V 70 C |
|---|---|---|---|---|---|
| 1.6u | 0.953 | 0.941 | 0.846 | | |
| 1.75u (built) | 0.900 | 0.946 | 0.839 | 1.193 | 1.456 |
| 2u | 0.863 | 0.999 | 0.967 | | |
| 2.25u | 0.899 | 1.098 | | 0.942 | 1.351 |
| 2.75u | 1.158 | 1.381 | | 0.820 | 1.187 |
| 3.5u | 1.829 | 1.924 | | 1.128 | 0.930 |

At ss and 3.0 V the optimum lies near 1.75u at -20 C and near 3.5u at 70 C: the bias would have to
rise about 3.4 times from -20 C to 70 C where the reference gives 1.72 times. No single Mrs meets
the project's row thd_3v0_70c together with the locked slow corner; those three attempts (2.25u,
2.75u, 3.5u) are recorded above, and the row stays pending. A bias with a stronger temperature
coefficient for Mrs is the next attempt.

## Noise (<= 30 pA rms, 0.5 Hz..1 kHz, 500 kOhm)

| share | plan (pA rms) | simulated, tt (pA rms) |
|---|---|---|
| floor, 4kT/R of 500 kOhm | 5.8 | (inside the pair's share) |
| pair, thermal and 1/f | 6 + 10 | M1 10.7, M2 9.7 (vcr block in all 16.6, with the replica sink Mrs 7.5) |
| OTA en/R | 15 | 11.3 |
| E1 path with the reference's vbn noise | 12 | reference block 14.5 (its diode M1 9.6), of which rhigh 3.3 |
| switches | 3 | park 0.0006 |
| total | 23 | 24.6 (slow 24.1, fast 26.1) |

From the noise bench's split (meas/noise_split.tcl), sign-off run. The first cut of the reference
(2u/4u diode, 4u/4u mirror) put 61 pA at the input through the E1 path (doc/failures.md).

## Wake-up (<= 20 us, 500 kOhm, 1 uA, to 1 %)

| share | plan | simulated (tt / slow / fast) |
|---|---|---|
| reference start (vbn within 1 %) | 3 us | 2.08 / 2.68 / 0.71 us (startup bench, t_pd_us) |
| ready detector and OTA slew | 2 us | rdy at 0.97 / 1.04 / 0.90 us after pd falls (t_rdy_us) |
| g1 and the loop, 4.6 R Cf_eff | 1.5 + 9.4 us | the rest |
| total | <= 16 us with 4 us margin | 9.8 / 9.6 / 9.2 us (wake bench) |

## Stability (PM >= 55 deg at 250 kOhm, 10 pF)

PM 75.0 / 77.5 / 72.1 deg, crossover 0.80 / 0.56 / 1.21 MHz, gain margin 31.3 / 31.8 / 30.6 dB
(loop bench; plan: >= 60 deg at tt, >= 57 worst, crossover near 0.65 MHz).

## Supply

| share | plan (uA) | simulated |
|---|---|---|
| reference and ready detector | 4 + 0.5 | about 4 (doc/blocks/iref.md, park.md) |
| OTA | 4 + 8 + 25 | about 30 (tail 8, sink 24 at a 1.9 uA unit) |
| replica | (in 0.5) | 0.35 |
| total active at tt | 42 (limit 60) | 34.1 (supply bench) |
| power-down at fast | 20 nA target (limit 100) | 0.28 nA (supply bench) |

## Tuning span

Zt(Vc = 0): 210.6 / 220.5 / 198.9 kOhm (limit <= 250); Zt(Vc = VDD): 589.9 / 572.1 / 571.1 kOhm
(limit >= 500); Vc for 500 kOhm: 1.65 / 1.27 / 2.10 V; for 250 kOhm: 0.54 / 0.33 / 0.86 V (zt
bench, sign-off run).
