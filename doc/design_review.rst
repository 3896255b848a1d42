Design review
=============

The plan of the front end was reviewed four times: once as first written (findings R1 to R12,
with one case found later, C1), once after the first circuit had been run across the
specification's range (S1 to S6 from simulation, T1 to T5 from reading the revised plan), once
on the drawn front end, with the bench's source at the vcm pin changed (U1 and U2 from
simulation, V1 to V5 from reading the third revision of the plan), and once on the plan for
ambient-light cancellation (W1 to W5, by reading and hand analysis). This table keeps every
finding, its failing case, its severity, what was done and the test or run that shows it.

Figures are from the extracted view of the drawn front end with vcmb unless a row says otherwise.
Rows R1 to V5 keep the figures of the sign-off run and grid of commit 2ed471b, before alc was
placed; in the sign-off run with alc (README) every row that they name is still met. Rows W1 to
W5 give the figures of that run.
"Grid" is the run of ``make pvt`` that wrote ``doc/pvt.md`` (27 points of
{tt, ss, ff} x {3.0, 3.3, 3.6 V} x {-20, 27, 70 C}, and the passives against the transistors,
with vcm from 1 kOhm and, for the benches of the rows below, from 1 mOhm and 10 kOhm).
"Sign-off run" is the run of README.md. "Recorded" is ``make recorded`` on the same tree, which
applies a deliberate test bug from ``tests/cases/`` to a copy of the project. "Crossings" are the
12 points {tt, ss, ff} x {3.0, 3.6 V} x {-20, 70 C}, which the sign-off checks as rows of their
own. "Schematic" names a run on the leaves' schematics with their wire loads. Severity: high means
a binding row fails or a check passes a broken circuit; medium means a figure is wrong or
missing at some point; low means a margin or a figure of record.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Square terms do not cancel through bulk charge: THD 3 to 8 % at 500 kOhm.
     - high
     - Replica Mr's wells on iin, so E1 carries the (n - 1)V term; M1 and M2 on their sources.
     - thd at every corner and crossing (grid: 0.083 to 0.334 %). Recorded run
       ``vcr_mr_well_on_source.patch`` (Mr's wells on their own source side s, on the schematic,
       because the drawn column shares one well): 4.50 % at tt, 3.95 to 5.26 % at its crossings.
       Planted fault ``ra2_decade`` (Ra2, which sets the replica's extra share of the swing, ten
       times long in schematic and layout): 2.08 % at tt, 1.74 to 2.57 % at its crossings
       (recorded), and failing thd at the three corners in the sign-off run. Planted fault
       ``m2_wide_model`` (M2 26 um wide for 6.5 um): the model, which takes M1 and M2 of one K,
       misses Zt by 48.5 to 53.4 % at the three corners, so model_agreement fails (sign-off run,
       doc/model.md).
   * - R2
     - M2 leaves triode inside the 0.6 V crest at the slow corner; no K meets span and THD.
     - high
     - VCM = VDD - 0.3 V. Since the second review: the tap gives the pair 0.46 of the swing, so
       the crest across it is 0.27 V. Since the third: a small replica bias leaves M2 in triode
       over the crest, and K holds the span (pair 6.5u/40u).
     - zt and thd at every corner and crossing; ``make kwindow`` (K 5.87 / 6.85 / 5.14 uA/V^2 at
       tt / slow / fast).
   * - R3
     - g1 slow and starting on the wrong side: 6 to 30 us after release.
     - medium
     - Mcl holds g1 at vss and Msw opens the replica while not ready, so Mr lifts g1 from below.
     - wake at every corner and crossing prints g1_settle_us beside the wake-up (grid: g1
       within 1 % 8.1 to 13.6 us after pd falls, vout within 1 % 8.9 to 15.7 us).
   * - R4
     - No release signal for the park switches: iin floats, vout runs 0.9 V off.
     - high
     - Ready detector in park; the one rdy edge releases switches, OTA hold and g1.
     - wake and func (two wakes) at every corner and crossing: wake-up at most 15.7 us, function
       error at most 0.104 % over the grid.
   * - R5
     - Wake-up took its final value from its own run.
     - medium
     - Final value from the DC point; run to t0 + 60 us; a tail straying over 0.5 % gives no
       figure.
     - tcltest cases settle-2.1 to 2.3 (tests/meas/settle.test): a creeping tail and a tail
       settled elsewhere are refused.
   * - R6
     - The guard and the start-up figure passed a dead or stuck reference.
     - high
     - Every DC point checks the reference's unit current against a design value computed at the
       point, and the supply against the design ratio times that current; startup checks its
       forced point the same way.
     - startup at every corner and crossing, now on the whole front end so that the reference
       carries its own next stage (min_pct 99.999 to 100 over the grid). Planted fault
       ``startup_on_vbn`` (Ms's drain on vbn instead of pg, in schematic and layout): min_pct
       1.2e-6 / 4.4e-7 / 2.4e-5 % at tt / slow / fast (recorded), failing the row in the sign-off
       run.
   * - R7
     - A search could measure at the wrong Zt.
     - medium
     - Carried values reset before each measure; no figure more than 0.5 % from target; every
       bench prints the Zt it reached.
     - Recorded run with a 1 MOhm target (``thd_target_out_of_range.patch``): no thd_pct at tt
       or its crossings. The model bench searches its three comparison points the same way and
       refuses a figure more than 0.5 % from its target.
   * - R8
     - Photodiode cathode unnamed; 1 V on the supply injects 63 nA through 10 pF.
     - medium
     - The bench photodiode's cathode on a quiet bias; psrr drives vdd alone.
     - psrr at every corner and crossing (60.9 to 69.4 dB over the grid); README, notes for
       users; doc/datasheet.md, Supply and bias coupling.
   * - R9
     - Wake budget over 20 us with g1 in series.
     - medium
     - Cf = 3.5 pF; OTA GBW near 3 MHz.
     - wake and loop at every corner and crossing (phase margin 75.6 to 80.8 deg over the grid,
       dark and at 0.5 uA, on the leaves' schematics with wire loads, as the specification
       states it).
   * - R10
     - Noise split wrong: the OTA line and the reference's path onto E1.
     - high
     - OTA input pair 160u/12u; the reference's devices at 64x the unit's area; the tap's
       resistors 4u wide.
     - noise at every corner and crossing (21.3 to 23.9 pA over the grid), with its split by
       block on the schematic (doc/budget.md).
   * - R11
     - Power-down current read the turn-off charge.
     - low
     - Parked for 100 us, mean over the last 20 us.
     - supply at fast: 0.47 nA (sign-off run).
   * - R12
     - K's corner spread too narrow in the plan.
     - medium
     - K and ``|Vtp|`` measured on one pair device before sizing.
     - ``make kwindow``.
   * - C1
     - Zt(Vc = 0) 270.5 kOhm at ss, 3.0 V, 70 C, a pairing that the locked corners leave out.
     - high
     - Taken into S3.
     - zt_span_low_crossings.
   * - S1
     - ss, 3.6 V, -20 C never leaves park: the detector's pull-up outruns its sink.
     - high
     - Ratio detector: a copy of pg at a third of a copy of vbn, so VDD does not enter the
       decision (doc/blocks/park.md).
     - wake and func at every corner and crossing; all 27 grid points print (rdy 2.1 to 4.6 us
       after pd falls).
   * - S2
     - THD over 1 % away from the locked pairings (1.38 % at tt, -20 C; 1.46 % at ss, 3.0 V,
       70 C).
     - high
     - The structural option: the tap (f = 0.46) lowers the crest across the pair, and the
       replica sees a little more swing than the pair (kappa), which matches M1's square term to
       M2's at M2's overdrive (doc/budget.md, Linearity). The replica bias stays a plain copy of
       the reference, smaller since the third review (U1).
     - thd_crossings; thd_mismatch_fast_cold (30 samples at ff, 3.0 V, -20 C, the point with
       least margin): 0.276 to 0.359 % in the sign-off run; grid: 0.083 to 0.334 %.
   * - S3
     - Span low end 270.5 kOhm at ss, 3.0 V, 70 C.
     - high
     - Pair 6u/40u, Mrs 5u/20u, tap of 40 kOhm; since the third review pair 6.5u/40u and Mrs
       4u/40u (U1).
     - zt_span_low_crossings; grid: 140.4 to 225.1 kOhm.
   * - S4
     - Benches gave no figure at a third of the crossings: guards keyed to the locked corners.
     - medium
     - Guards follow the point (unit probe and resistor sample in the same run; doc/benches.md).
     - Every bench prints at all 27 grid points (doc/pvt.md).
   * - S5
     - A parked front end read as Zt = -1.0 kOhm.
     - medium
     - Ready checked per window: high at every DC point and active window, low in parked
       windows, rising within 20 us of each wake.
     - Recorded run ``park_held_not_ready.patch`` (on the schematic, since it changes the
       top cell's netlist only): zt, thd, wake, loop, noise, psrr and func print no figure at tt
       and its crossings, each naming the ready guard.
   * - S6
     - Transients stopped on 'timestep too small' at the park edge and on the supply ramp.
     - medium
     - Traced to park: nodes between stacked devices floated and were pumped beyond the rails
       (-12 V on the ramp). Each stack became one device, and Cr holds rdy inside the rails.
       No deck carries an integration workaround.
     - supply, func and startup complete at all 27 grid points with the default integrator
       (doc/failures.md).
   * - T1
     - A difference of two currents for the replica bias multiplies the E1 path's noise at cold.
     - medium
     - Not built: the tap made a bias with a designed coefficient unnecessary.
     - input_noise_crossings.
   * - T2
     - No sketched generator gives the needed coefficient with a bounded spread at cold.
     - medium
     - Not built, as T1; the structural option was costed by hand and by design runs before it
       was built (doc/budget.md, doc/failures.md).
     - thd_crossings.
   * - T3
     - A blanket "rdy high" check kills the power-down row.
     - medium
     - Ready checked per window (S5); the supply bench expects rdy low in its parked window.
     - supply_powerdown met at fast (0.47 nA).
   * - T4
     - Crossing rows would carry the typical-only supply row to ff, 70 C (71 uA by design).
     - low
     - Supply rows keep their points; the crossings are recorded without a limit.
     - doc/pvt.md (active 29.2 to 113.6 uA over the grid; 54.5 uA at tt against 60).
   * - T5
     - A second self-biased loop escapes the start-up check and the ready gate.
     - medium
     - Not applicable: no second loop was built. The ready decision compares two copies of the
       one reference.
     - reference_startup_crossings.
   * - U1
     - THD rested on the bench's 1 kOhm at vcm: 1.71 % at ff, 3.0 V, -20 C with vcm from
       1 mOhm (limit 1 %), 1.56 to 2.09 % from 4.7 kOhm.
     - high
     - vcmb buffers the pin and drives the tap's return, so the pin carries only gate current
       while active. With the return stiff, THD is the pair's own, and M2 saturated in the crest
       at ff, -20 C: the replica bias is now 0.4 times as large (Mrs 4u/40u), the span's low end
       is held by K (units 6.5u/40u), and kappa is 0.023 (doc/failures.md).
     - thd_vcm_source and thd_vcm_source_crossings (vcm from 1 mOhm and 10 kOhm): at most
       0.334 % in the sign-off run, the same as from 1 kOhm; vcm_pin_current and its crossings:
       at most 0.023 nA while active. Grid tables at all three sources in doc/pvt.md.
   * - U2
     - A 10 kOhm source at vcm broke THD (2.1 to 4.2 %), the span (Zt(Vc = 0) 275.3 kOhm at ss,
       3.0 V, 70 C) and wake (no figure at three points).
     - high
     - As U1. While not ready, the park switch holds vout at vcmt rather than at the pin, so that
       vcmb, not the user's source, carries the OTA's 40 uA sink.
     - zt_span_low_vcm_source, zt_span_high_vcm_source, wake_up_vcm_source and their crossings:
       Zt(Vc = 0) at most 225.1 kOhm, Zt(Vc = VDD) at least 623.5 kOhm, wake-up at most 15.7 us
       (sign-off run). The wake bench prints the pin's current after the edge (7.4 to 24.4 uA
       over the grid, the photocurrent's release included).
   * - V1
     - A vcm node behind a resistor inside the main loop (the OTA's input on it) would return a
       fraction of vout with the wrong sign: about 53 to 57 deg at 250 kOhm.
     - medium
     - The OTA's input stays on the pin; vcmb drives the tap's return alone, with no series
       resistor. The loop bench includes vcmb and runs in the dark and at 0.5 uA.
     - phase_margin_vcm_source and its crossings: 67.3 to 81.1 deg, the least with vcm from
       10 kOhm at ff (schematic of the leaves, sign-off run). vcmb's own loop:
       vcmb_phase_margin_dark and _swing and their crossings, 63.1 to 78.2 deg (limit 60).
   * - V2
     - The equation alone has a pole where M2 stops conducting; a model built on it would latch.
     - medium
     - The model's pair is M2 with a square law continuous through threshold and M1 as
       K[delta V + (n/2)(1 + 2 kappa)V^2], fitted at each corner over the whole Vc range; no
       table (doc/model.md).
     - model_agreement at 250, 375 and 500 kOhm and at Vc = VDD (the bench prints err_vcdd_pct):
       at most 1.92 % in the sign-off run; planted fault ``m2_wide_model``.
   * - V3
     - A ratio trim is not the bench's trim: kappa alone left ff, 3.0 V, -20 C at 1.09 to 1.84 %
       with a stiff vcm (schematic probe); a halved replica bias gave 0.48 % but Zt(Vc = 0)
       243.3 kOhm at ss, 3.0 V, 70 C.
     - high
     - As U1: the replica bias, K and kappa re-set together on a stiff return, checked at the
       worst points of THD and of both ends of the span before the grid (doc/failures.md).
     - thd_crossings, zt_span_low_crossings, zt_span_high_crossings; thd_mismatch at tt
       (0.134 to 0.167 %) and thd_mismatch_fast_cold (0.276 to 0.359 %), sign-off run.
   * - V4
     - The tap's current moves onto vdd: about 54 uA at tt, 58 uA at full swing (row 60 uA).
     - medium
     - Budgeted: vcmb draws 7.6 uA besides the tap's current; the OTA's sink is fixed, so the
       supply hardly moves with the swing.
     - supply_active: 54.5 uA at tt (sign-off run); the thd bench prints isup_peak_ua, 55.2 uA at
       tt at 500 kOhm and 0.6 Vpp.
   * - V5
     - vcmb's noise reaches vout as 1.22 times its own; 4 uV rms would bring the row to about
       29 pA.
     - medium
     - vcmb's input pair 160u/12u with a 40u/20u mirror; the smaller replica bias also lowered
       the reference's share onto E1 (13 to 16 pA before, 8 to 10 pA now).
     - input_noise and input_noise_crossings: at most 23.9 pA (sign-off run); the split by
       block on the schematic gives vcmb 5.1 to 6.8 pA, 2.1 to 2.8 uV rms at vcmt
       (doc/budget.md).
   * - W1
     - No fixed servo gain holds both the phase margin at Vc = VDD (35 deg by hand, where M1
       alone conducts and the incremental Zt is about 1.16 MOhm) and the acquisition at ss,
       3.0 V, -20 C (76 us by hand at 1 uA).
     - high
     - The loop's zero comes from a proportional path, 3.5 times the integrator's output,
       straight into iin; gma is sized at slow (Rd 1.2 MOhm) and the margin checked at fast. The
       segmented sink that would narrow the spread of Gs was not built (doc/blocks/alc.md).
     - alc_phase_margin and its crossings (alc_loop bench, 500 kOhm and Vc = VDD, 1 and 20 uA,
       leaf schematics): 61.1 to 63.6 deg (sign-off run). alc_acquisition and its crossings:
       3.6 to 53.2 us, unmet at ss, 3.0 V, -20 C with 1 uA (50.6 us) and 5 uA (53.2 us); pending
       with the tail's analysis (doc/failures.md). Planted fault ``alc_rd_third`` (Rd a third as
       long, schematic and layout) fails alc_phase_margin. Recorded run at 250 kOhm: 20.4 to
       72.5 us.
   * - W2
     - At 3.0 V and slow the sink stops at 15 to 18 uA, since 20 uA on a 60 kOhm Rs at wcs needs
       3.1 to 3.3 V of gate.
     - high
     - Rs is 45 kOhm typical (12u x 397u rhigh), sized at ss, 3.0 V, -20 C, where 20 uA drops
       about 1.25 V on it and the gate stays under about 2.7 V.
     - The alc frame at 20 uA at slow and at every crossing: the sink's current 19.8 uA (sink_ua)
       and the pedestal -109.1 mV at slow; the LED reading within 0.54 % over the crossings
       (sign-off run).
   * - W3
     - The held sink's noise: a 1.1 ratio leaves 13.1 pA at 1 uA against 15.8 pA of the sink's
       thermal noise and about 30 pA of its 1/f noise.
     - medium
     - One large sink, 160u/40u in 16 fingers (6400 um2 of gate), over Rs of 45 kOhm; the two
       segments of the plan were not built.
     - alc_noise_ratio (alcnoise bench, .noise with 2 q Iamb by equation): 1.103 / 1.126 / 1.145 at
       slow / tt / fast at 1 uA, under 1.13 at 5 and 20 uA, so the limit of 1.2 is met and the
       target of 1.1 is missed at 1 uA (sign-off run). A recorded run at the 12 crossings
       (``signoff sim`` of alcnoise and alcmode at the crossings, commit 557b71a) read 1.103 to
       1.149.
   * - W4
     - The saturated error is 0.5 to 1.7 V, a boost keyed to vout would fire at 1 uA, and the
       wake dip (vcmt 0.84 to 0.89 V low) reads as a large error.
     - high
     - A boost device from iin, with its gate a Vgs under vcmt, passes the excess photocurrent
       into the hold node only once iin rises above vcm (the main loop out of regulation), and
       ends by itself. The servo starts only once a comparator finds vcmt within about 25 mV of
       vcm, and a latch then holds it on until amb falls.
     - alcmode bench at the three corners: amb raised while parked reads within 0.152 %, amb
       dropped 8 us into its phase and raised again, driven 0.5 V past both rails, within
       0.094 %; the same at the 12 crossings within 0.152 % (recorded run of W3); acquisition at 5 and 20 uA (boosted) 19.1 to 53.2 us at the corners (sign-off
       run).
   * - W5
     - A preset at a few nA cannot lift Ch across the sink's 0.8 V dead zone in time (115 us
       alone at 1 uA).
     - high
     - When act rises, a one-shot of about 4 us (tt) lets a follower lift h to the gate of a
       replica of the sink at about 0.5 uA. The `used` latch keeps h cleared until the first
       acquisition of each frame.
     - Acquisition at 1 uA: 3.6 to 50.6 us over the corners and crossings (sign-off run).
       alc_idle_gate: the sink's gate before the first acquisition at most 0.5 uV. The frame
       with no ambient (row alc_dark, unmet, pending): the preset leaves the sink above the dark
       current, 37 to 46 nA after the acquisition, vout 13 to 20 mV above vcm, and the LED
       reading 1.28 to 1.37 % low; the plan's preset to under 1 nA was not kept because it
       would slow the acquisition at 1 uA, which already misses at slow. The datasheet tells you
       to leave amb low under about 0.3 uA.
   * - W6
     - Parked with amb high, leakage sets alc's latch against its clear: 26.6 uA at fast.
     - high
     - amb reaches the servo only while ready; rdyb holds vbne and st low.
     - supply_powerdown_amb, 20 ms parked: 1.03 nA at fast (sign-off run).
   * - C2
     - Noise row omitted its photocurrent; flicker noise grows with it: 32.0 pA at 1.2 uA (tt,
       extracted, commit b32e092).
     - medium
     - Row states Ipd = 0.6 uA, with a sentence why.
     - input_noise at 0.6 uA.
