Design review
=============

The plan of the front end was reviewed twice before it was built on: once as first written
(findings R1 to R12, with one case found later, C1), and once after the first circuit had been
run across the specification's range (S1 to S6 from simulation, T1 to T5 from reading the revised
plan). This table keeps every finding, its failing case, its severity, what was done and the test
or run that shows it.

Figures are from the extracted view of the drawn front end unless a row says otherwise. "Grid"
is the run of ``make pvt`` that wrote ``doc/pvt.md`` (commit 38bf409, 27 points of
{tt, ss, ff} x {3.0, 3.3, 3.6 V} x {-20, 27, 70 C}, and the passives against the transistors).
"Recorded" is ``make recorded`` on the same design. "Sign-off run" is the run of README.md.
"Recorded" is ``make recorded`` on the same tree, which applies a deliberate test bug from
``tests/cases/`` to a copy of the project. "Crossings" are the 12 points {tt, ss, ff} x
{3.0, 3.6 V} x {-20, 70 C}, which the sign-off checks as rows of their own. Severity: high means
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
     - thd at every corner and crossing (grid: 0.08 to 0.70 %). Recorded run
       ``vcr_mr_well_on_source.patch`` (Mr's wells on their own source side s, on the schematic,
       because the drawn column shares one well): 4.08 % at tt, 3.62 to 4.68 % at its crossings.
       Planted fault ``ra2_decade`` (Ra2, which sets the replica's extra share of the swing, ten
       times long in schematic and layout): 3.13 % at tt, 2.58 to 3.89 % at its crossings
       (recorded), and failing thd at the three corners in the sign-off run. Planted fault
       ``m2_wide_model`` (M2 26 um wide for 6 um): the model misses Zt by 3.1 to 6.6 %, so
       model_agreement fails (doc/model.md).
   * - R2
     - M2 leaves triode inside the 0.6 V crest at the slow corner; no K meets span and THD.
     - high
     - VCM = VDD - 0.3 V. Since the second review: the tap gives the pair 0.45 of the swing, so
       the crest across it is 0.26 V, and K is set by the span alone (pair 6u/40u).
     - zt and thd at every corner and crossing; ``make kwindow`` (K 5.43 / 6.33 / 4.75 uA/V^2 at
       tt / slow / fast).
   * - R3
     - g1 slow and starting on the wrong side: 6 to 30 us after release.
     - medium
     - Mcl holds g1 at vss and Msw opens the replica while not ready, so Mr lifts g1 from below.
     - wake at every corner and crossing prints g1_settle_us beside the wake-up (12.6 / 15.3 /
       10.2 us at tt / slow / fast in the sign-off run).
   * - R4
     - No release signal for the park switches: iin floats, vout runs 0.9 V off.
     - high
     - Ready detector in park; the one rdy edge releases switches, OTA hold and g1.
     - wake and func (two wakes) at every corner and crossing: wake-up at most 15.3 us, function
       error at most 0.12 % over the grid.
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
       carries its own next stage (min_pct 99.99 to 100 over the grid). Planted fault
       ``startup_on_vbn`` (Ms's drain on vbn instead of pg, in schematic and layout): min_pct
       1.2e-6 / 3.4e-7 / 2.4e-5 % at tt / slow / fast (recorded).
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
     - psrr at every corner and crossing (55.5 to 68.6 dB over the grid); README, notes for
       users; doc/datasheet.md, Supply and bias coupling.
   * - R9
     - Wake budget over 20 us with g1 in series.
     - medium
     - Cf = 3.5 pF; OTA GBW near 3 MHz.
     - wake and loop at every corner and crossing (phase margin 74.4 to 80.9 deg over the grid,
       on the leaves' schematics with wire loads, as the specification states it).
   * - R10
     - Noise split wrong: the OTA line and the reference's path onto E1.
     - high
     - OTA input pair 160u/12u; the reference's devices at 64x the unit's area; the tap's
       resistors 4u wide.
     - noise at every corner and crossing with its split by block (23.6 to 27.3 pA over the
       grid; doc/budget.md).
   * - R11
     - Power-down current read the turn-off charge.
     - low
     - Parked for 100 us, mean over the last 20 us.
     - supply at fast: 0.30 nA.
   * - R12
     - K's corner spread too narrow in the plan.
     - medium
     - K and |Vtp| measured on one pair device before sizing.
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
     - wake and func at every corner and crossing; all 27 grid points print (rdy 1.9 to 4.2 us
       after pd falls, schematic run of bca135d).
   * - S2
     - THD over 1 % away from the locked pairings (1.38 % at tt, -20 C; 1.46 % at ss, 3.0 V,
       70 C).
     - high
     - The structural option: the tap (f = 0.45) removes M2's crest saturation, and the replica
       sees 5 % more swing than the pair, which matches M1's square term to M2's at M2's
       overdrive (doc/budget.md, Linearity). The replica bias stays a plain copy of the
       reference.
     - thd_crossings; thd_mismatch_fast_cold (30 samples at ff, 3.0 V, -20 C, the point with
       least margin): at most 0.82 % in the sign-off run (0.65 % on the schematic at e3dc9a1);
       grid: 0.08 to 0.70 %.
   * - S3
     - Span low end 270.5 kOhm at ss, 3.0 V, 70 C.
     - high
     - Pair 6u/40u, Mrs 5u/20u, tap of 40 kOhm.
     - zt_span_low_crossings; grid: 147.8 to 232.5 kOhm.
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
     - supply_powerdown met at fast (0.30 nA).
   * - T4
     - Crossing rows would carry the typical-only supply row to ff, 70 C (71 uA by design).
     - low
     - Supply rows keep their points; the crossings are recorded without a limit.
     - doc/pvt.md (active 23.8 to 96.5 uA over the grid; 45.5 uA at tt against 60).
   * - T5
     - A second self-biased loop escapes the start-up check and the ready gate.
     - medium
     - Not applicable: no second loop was built. The ready decision compares two copies of the
       one reference.
     - reference_startup_crossings.
