# Design failures

Each failure met while building the front end, with its cause and fix. Those before the layout are on the schematic view; the layout, the extracted front end and the model are named where they apply.

## vcr and the replica bias (first circuit)

- **Input noise 61 pA at tt (limit 30).** Cause: the reference's own 1/f noise (its 2u/4u diode
  and 4u/4u mirror) reaches E1 through the replica sink Mrs, which copies vbn: the three devices
  gave 20, 14.5 and 14.5 uV at the output. Fix: the reference's devices at 16x the area with the
  same W/L (diode 8u/16u, mirror 16u/16u, wide side 4 x 8u/16u), R1 shortened to 44u to keep
  1.9 uA; noise 24.6 pA. The pair itself went from 1u/20u to 2u/40u (same K) for the same reason.
- **THD 1.12 % at the fast corner.** Cause: the THD at 500 kOhm has a sharp optimum in the replica
  bias Ib, and the beta multiplier's current rises 2.08x at fast where the optimum rises about
  1.6x. Fix: Mrs from 2u/20u to 1.75u/20u, which balances tt, slow and fast (0.90 / 0.95 / 0.84 %).
- **The low end of the span at 3.0 V and 70 C (second review, case 1): 270 kOhm at ss.** Attempt:
  a low-end section M2b (3u/40u, triode, gate on vc + 1.6 V from a two-VSG PMOS shifter biased from
  vbn), on only near Vc = 0. It brought Zt(0) to 232 kOhm there and left THD at 500 kOhm unchanged,
  but M2b's square term is not cancelled by M1: the func row at Vc = 0 rose from 0.12 % to 1.02 %
  at tt (0.64 % at 1.5u, 0.80 % at 2u, where the span was 250.6 and 244.3 kOhm), and the shifter's
  node floated in power-down (transients stopped on 'timestep too small' at the park edges). M2b
  was taken out; the row stays pending.
- **The same span row with a larger K.** Widening the pair and replica units (2.2u and 2.3u, K up
  10 and 15 %) met 246 kOhm only with a replica bias at which THD at the locked slow corner read
  1.7 %; with less bias, 252 to 256 kOhm (doc/budget.md). Cause: M2 needs less overdrive for
  500 kOhm at a larger K and saturates earlier in the crest. Not adopted; pending.
- **THD at 3.0 V and 70 C (1.19 % tt, 1.46 % ss).** Cause: the optimum bias there is 1.3 to 2 times
  the one at the locked corners (doc/budget.md). Three attempts with a larger Mrs (2.25u, 2.75u,
  3.5u) each broke the locked slow corner; pending.

## vcr with the tap (second review, S2 and S3)

Design runs on the schematic, 2026-12-25, with the sign-off benches on trial netlists of vcr, ota
and iref. The guards were opened in those scratch runs while the guard that follows the point was
being built; every figure kept below was rerun with the committed benches.

- **THD 0.84 to 1.03 % with a stiff tap and K restored** (f = 0.6, pair 5u/40u, tap 60 kOhm, no
  trim), against 0.05 to 0.37 % for a 300 kOhm tap on the first circuit's pair, whose span missed
  by far (Zt(Vc = 0) 352 to 498 kOhm). Cause: not the tap but M2's overdrive at 500 kOhm, which
  the span fixes at 0.6 to 0.9 V whatever f is. There M2's square term is about 9 % larger than
  M1's (pair-only DC sweeps), a residual of -0.075/V that no replica bias removes. Fix: the
  replica senses 5 % more swing than the pair (Ra2 between s and t), which grows M1's square term
  by 10 %: THD 0.054 % at tt against 0.405 % at 3 % and 0.560 % at 10 % (pair 4u/40u).
- **Zt(Vc = 0) 272 kOhm at ss, 3.0 V, 70 C with the trimmed 4u/40u pair.** Cause: the same span
  limit as the first circuit (the tap changes the product K f, not the ratio). Fix: pair 6u/40u,
  replica bias Mrs 5u/20u (a larger delta lowers Zt(0) most where the reference runs hottest), the
  tap at f = 0.45 and 40 kOhm: 235 kOhm.
- **THD 1.06 to 3.02 % at ff, -20 C** with the pair at 5u to 5.3u and f = 0.5 to 0.6. Cause: M2's
  crest. The reference runs 1.2x hot at ff with rhigh at bcs, so delta is largest where K is
  strong and M2 has least overdrive. Fix: f = 0.45, which keeps the crest across the pair at
  0.26 V; THD 0.54 % there.
- **Input noise 30.8 to 33.6 pA** (f = 0.6, pair 5u/40u). Causes: the OTA's 1/f noise divided by
  f (18 pA), the reference's path onto E1 grown with K f (18.7 pA), and the tap's 1u-wide rhigh,
  whose 1/f noise follows its current (8.3 pA). Fix: OTA input pair 160u/12u (4x the area), the
  reference's devices at 4x their area (64x the 2u/4u unit), the tap's resistors 4u wide: 23.5 to
  27.2 pA over the crossings.
- **The zt bench lost regulation at ss, 3.0 V, -20 C** with a 36 kOhm tap: at Vc = VDD and 0.8 uA
  the tap draws 16 uA from vout, more than the OTA's 24-finger sink gives at slow (13 uA). Fix:
  the sink (M7) at 40 uA at tt and the tap at 40 kOhm.
- **The startup bench's 1 us supply ramp stopped on 'timestep too small'** at tt and slow once
  the reference's devices were 4x larger, on the old park (trouble at xiref.xcst.1, then at vdd
  with an ideal capacitor in place of the MIM). A 5 ns step ceiling or trapezoidal integration
  let it run. With the new park (below) the run completes at all 27 points with the default
  settings, so the cause is taken to be the old park's pumped nodes (S6).
- **Wake-up 14.5 us at ss, 3.0 V, -20 C** (9.7 us in the first circuit). Cause: the larger
  reference starts more slowly (vbn within 1 % 9.6 us after pd falls at worst, against 2.7 us), and
  vout follows vbn through Ib and delta. Not changed: it leaves 5.5 us to the row.

## iref and park (from the block's first cut)

- **The start-up guard fell through on a failed operating point.** Cause: an ngspice `if` on a
  string or a missing vector is false, so a guard written as "fail if outside" passed. Fix: each
  check sets ok only on a true condition; each case checks its own stop time.
- **The forced operating point did not converge on the cut copy** with a nodeset on vbn alone. Fix:
  nodesets on vbn and the mirror gate pg.
- **A `meas ... cross=last` that legitimately found nothing voided the run.** Fix: vector
  arithmetic (vecmax, vecmin) where no crossing is a valid answer.
- **`>` inside `let` is a redirection in ngspice**: it wrote stray files and gave wrong times. Fix:
  `gt`.
- **The reference's spread (0.54x..2.08x) broke a fixed 1..4 uA guard at fast.** Fix: the guard's
  design value is taken per corner (1.0, 1.9, 4.0 uA). That table refused every figure at the
  crossings it did not cover; it was replaced by a design value computed at the point (below).
- **Start-up kick 14x the final current, rdy firing 20 ns after pd fell**, with a 1u/1u injector.
  Fix: injector 0.5u/20u.
- **3.4 mV of switch charge on 14 pF** with a fast rdy edge. Fix: a weak rdy pull-up (0.3 us ramp);
  0.64 mV.
- **The 1 us supply-ramp case stopped on 'timestep too small' at slow** once the reference's
  devices were enlarged. Fix: a 20 ns time-step ceiling for that transient.

## park's ready detector (second cut)

- **The front end never left park at ss, 3.6 V, -20 C** (first cut, func err_pct 100). Cause: the
  detector's load, a 0.5u/100u PMOS at VSG = VDD, grows with VDD squared and with the mobility at
  cold, and there it outran its sink, half a vbn unit. Fix: the decision is now the ratio of two
  copies of the reference, Mk from vbn against Mq from pg at a third of Mk's current, so VDD does
  not enter it. rdy rises at all 27 points of the process, supply and temperature grid.
- **With the reference held off, the DC point of d does not converge at ss -20 C.** Cause: every
  current into d is a few fA there, far under the simulator's resolution, so Newton fails and the
  transient operating point leaves d at 1.1 to 1.3 V, from which a 20 s transient drifts to 0
  through ngspice's gmin. Fix: none is needed in the circuit. The sequence that the circuit meets
  (d preset to vdd in power-down, pd released with the reference off) holds rdy low for 20 s at
  every point, with d at 2.31 V or more. Mw (10u/0.45u, gate on vdd) gives the hold seven times
  the leakage margin that Mpu alone gives, and the first inverter trips near 1 V (Mi2n 4u wide).
- **The first cut of the new detector stopped on 'timestep too small' at the park edge** (supply
  and func at the fast corner). Cause: the weak rdy pull-up was two 0.5u/40u PMOS in series with
  their gates on rdyb. Once both turn off, the node between them floats, and their gate charge
  pumped it 3.4 V above vdd at each park edge. With ngdebug set, ngspice reported node vdd as nan
  in every retry. Fix: one device.
- **One 0.5u/80u pull-up pushed rdy 0.8 V above vdd at the park edge and 0.5 V under vss at
  release**, through its own gate capacitance, forward-biasing its drain and Mi4n's. Fix: a
  0.5u/20u pull-up into Cr, a 0.39 pF MIM capacitor on rdy, which sets a ramp of 0.25 to 0.7
  us. rdy now stays within 60 mV of the rails, and the release step is 0.43 to 0.73 mV on 14 pF.

## Transient stops (second review, S6)

Each stop was rerun on the circuit as it was, traced, and rerun on the new park. No simulator
option was changed, and func keeps its reltol of 1e-5.

- **func at tt, 3.6 V, -20 C and at tt, 3.3 V, 70 C stopped at the park edge (170 us), and supply
  at ff, 3.0 V, -20 C at its park edge (50 us).** Cause: a circuit event. Two internal nodes of
  the old park floated once pd rose, the node between the two rdy pull-up devices (gates on
  rdyb) and the node between the two load devices (gates on pd), and their gate charge pumped
  them far past the rails, forward-biasing their junctions. Each stop cut the step to about
  1e-19 s. An iteration limit of 100 did not help; a 10 ns step ceiling, backward Euler or the
  trapezoidal rule let a run finish, which would only have hidden the event, so none was kept.
  Traced with ngdebug (supply at fast, on the first cut of the new park, which still had the
  stacked pull-up), ngspice reported node vdd as nan in every retry. Merging each pair into one
  device in a copy of the old circuit cleared func at 70 C and the startup run below. func at
  -20 C still stopped at the park edge, where in a fine-step run the single pull-up pushes rdy
  0.8 V above vdd and the sink's stacked node 0.4 V under vss, and supply at ff 3.0 V then failed
  its first transient operating point. Done: the new park has no stacked devices and a ramp set
  by Cr, so no node of it leaves the rails by more than 60 mV at the park edge. All three runs
  complete (err_pct 0.203 and 0.064; supply completes, and its guard, keyed to -20 C, prints no
  figure at ff 3.0 V).
- **startup at ss, 3.6 V, -20 C stopped at 1.63 us, on the 1 us supply ramp.** Cause: a circuit
  event. With pd low both stacks were off during the ramp, and the floating nodes were pumped to
  -12 V and -6 V. The old detector also let rdy rise at 1.65 us and fall again at 3 us as vbn
  came down from its start-up kick (the same cause as the front end that never left park), and
  each rdyb edge pumped the pull-up's node again. Done: the new park. The run completes with
  min_pct 100, rdy rises once in each case (0.85 us after pd falls), and no park node leaves the
  rails by more than 43 mV on the ramp.
- On the new park, supply at ff 3.6 V 70 C and at ff 3.0 V -20 C and func at tt 3.6 V -20 C
  each completed with 8 output loads from 5.02 to 5.16 pF. One excursion remains at the park
  edge: iref's node ns (the wide side's sources) dips 0.38 to 0.44 V under vss as pd pulls vbn
  down.

## ota (from the block's first cut)

- **Phase margin 58.7 deg at tt with Rz = 1u x 8u.** Cause: the nulling zero near 9 MHz against an
  output pole near 3 MHz; the fast corner has low rhigh and low gm6. Fix: Rz = 1u x 22u.
- **Open-loop gain misread as 87 dB** from v(out)/(v(inp) - v(inn)) with the AC on inp: the OTA's
  common-mode gain enters that ratio in a closed loop. Fix: A = -v(out)/v(inn) from the probe run.

## Benches

- **The slow corner's DC points failed Newton and fell back to a transient operating point; one
  fell on a false solution** (Zt read 618 kOhm where the sweep gave 500). Cause: the self-biased
  reference and a loop gain near 95 dB, each point started from the previous one. Fix: the Vc search
  reaches every point by a DC sweep of Vc from 0, checks that iin is held at vcm, and nodesets on
  the reference, OTA, ready and hold nodes let every first point converge by Newton.
- **The search's end check failed every run.** Cause: values carried as ngspice strings hold six
  digits, and the check allowed 1 uV. Fix: 0.1 mV on Vc. Then the regulation check (1 mV) failed
  one mismatch sample whose OTA offset is 1.0 mV. Fix: 10 mV, far under a loop out of regulation.
- **The zt sweep ended 40 uV short of VDD** (accumulated steps), so Zt(VDD) was never read. Fix:
  the sweep runs to VDD + 10 mV and the last point must lie within 1 mV of VDD.
- **Phase margin printed as 255 deg.** Cause: the sign of the return ratio had been checked on a
  test loop that was in fact positive feedback. Fix: the plain Middlebrook formula, checked again
  on a negative-feedback loop (PM 75 deg at tt, as the OTA's own probe run).
- **The loop deck's first DC point failed at slow, transient fallback included**, with the probe's
  0 V source straight onto vout. Fix: 1 mOhm of wire between the probe and vout.
- **The func transient stopped on 'timestep too small' at the second wake at fast.** Fix at the
  time: that transient ran at reltol 1e-5. With the new park it runs at 1e-4 (below).
- **kwindow read K = -1e6.** Cause: a vector named `g` shadowed the node v(g). Fix: renamed.

## Bench guards and the PVT grid

- **Every guarded run voided at tt** ("RHS invalid"). Cause: a guard vector named `ge`, which
  ngspice reads as the operator "greater or equal"; any ngspice error voids a run under signoff.
  Fix: the guard vectors are named `okunit`, `oksup`, `okrdy` and so on.
- **Guard messages lowercased and squeezed** ("at ipd=0.2 ua"). Cause: ngspice's `set` lowercases
  a string and drops the spaces around `=`. Fix: variables hold numbers only, and the text is
  written in the `echo` line itself.
- **A message printed an empty range** (`$&iulo..$&iuhi`). Cause: the dots were read as part of
  the variable's name. Fix: words between the values.
- **The resistor sample was lost before the zt bench printed it.** Cause: `destroy all` removes the
  vectors of the first operating point. Fix: point.ctl keeps the sample's resistance in a string
  variable, as it does the supply and temperature.
- **supply, func and startup stopped on 'timestep too small' at the park and wake edges** at up
  to 6 of the 12 crossings once the unit probe was added (trouble at node vdd, a few ns after pd
  rises; the pd buffer's crossbar current near 0.5 mA and rdy lifted to 3.93 V at ff, 3.6 V,
  70 C). The stop came and went with the step sequence (moving the pd edge by 50 ns, a 90 ns step
  ceiling or a first-order integrator let it run; more Newton iterations did not). These decks
  first ran with a first-order integrator as a stopgap. Cause: the old park's floating stack nodes
  (below, S6), which the new park removes. With the new park all three decks run at all 27 points
  of the grid with the default integrator and reltol 1e-4, and the stopgap was taken out (also
  func's reltol 1e-5).
- **make pvt wrote no table on its first run.** Cause: tools/pvt.tcl expected the deck's first
  line as `* run at tt, ...` and signoff writes `* run at ff, 3 V, -20 C, res bcs, ...` at slow
  and fast. Fix: the tool reads the process and accepts the corner's model sections after it; a
  test covers each form.
- **The first patched run stopped on a missing include.** Cause: tools/patched_run.tcl copies the
  tracked files only, and the new bench files were not yet added to git. Fix: add new files before
  a patched run; a missing file stops the run, as it should.

## Layout

- **The kit's Magic generator hung at 100 % CPU** on a 32u/32u hv PMOS (iref's mirror): its
  device check loops when both W and L pass about 29 um. Fix: M3 and M4 drawn as two 16u/32u
  units each, which LVS adds back into the schematic's 32u devices.
- **cap_cmim stops at 30 um a side** in the generator, and the two 48 um capacitors (Cf, Cc) could
  not be drawn as one device. Fix: four units each in the schematic and the layout (Cf 3.536 to
  3.544 pF, Cc 3.492 to 3.529 pF; phase margin at tt 77.74 to 77.68 deg, Zt unchanged).
- **The first layout helpers failed in Magic 8.3:** a `selected` command that does not exist, and
  `port` and `instance` inside the helpers' namespace resolving to the namespace's own procs.
  Fix: ports made with Magic's `port` at global level, terminals found by `findlabel INST/PORT`.
- **A rebuilt GDS drew over the previous one, then failed to write**, and make went on with the
  old GDS: a leaf script saved its cell in the build folder, Magic reloaded it with its old
  paint on the next run, and Magic exits 0 after a script error. Fix: no script saves a cell,
  the build stops with exit 1 on any error, and make deletes the GDS and the build folder first.
- **DRC pSD.i and pSD.j at the gate ends** of ota's long devices drawn with one gate contact:
  with the bottom contact off, the generator puts the guard ring 0.25 um from the gate end, under
  the 0.4 um thick-oxide rule. Fix: gate contacts at both ends (the same at vcr's switch Msw).
- **DRC LU.d** (a tie more than 6 um from a contact): rings with contacts on two sides only. Fix:
  contacts all round; gates and drains cross the rings on Metal2.
- **DRC TV1.d** (TopMetal1 round TopVia1, 0.42 um) at each MIM's top-plate stack. Fix: a larger
  TopMetal1 pad round the stack.
- **DRC M1.e, the 0.22 um space beside wide Metal1:** a supply rail laid along a guard ring, and
  bridges from source strips to rings, made the ring or strip a wide line near a gate strip.
  Fix: rails kept 0.58 um off the rings and tied at the corners, bridges shortened 0.3 um.
- **DRC M2.b and M2.d:** a 0.085 um notch beside vcr's gate runners, and too small an unused gate
  strip in iref. Fix: runners moved 0.25 um, a short stub on the strip.
- **LVS: a pad off the cell's outline.** R1's pSD reached 0.18 um below iref's edge. Fix: R1 at
  y = 0.3 um.
- **The project's spacing measurement reported 42 short spaces on vcr that did not exist**: two
  strips of one shape facing each other across a notch that metal fills counted as a gap. Fix:
  a gap that any other strip of the layer covers is skipped; a drawn test case covers it.
- **wake gave no value at ss, 3.6 V, -20 C on the extracted front end**: g1 entered its 1 % band
  from below without crossing the upper edge, the measure of that crossing failed, and a later
  line used it, which voids the run. Fix: g1's settling is the last sample outside its band, with
  no measure.
- **Most operating points of the extracted front end with vcmb failed** in the first runs of the
  zt, thd and wake benches on the layout of commit 845a76c: zt, thd and wake gave no figure at
  slow, zt and wake none at tt, and wake none at ff, 3.0 V, -20 C. Newton failed at the first
  operating point, with vcmb's Rz far past its model's vmax, and ngspice's transient fallback
  left the reference at about half its current (rdy low at slow) or off. Cause: vcmb's inner nodes
  and vcmt had no nodesets. The zt bench on the schematic converged at slow without them. Fix:
  nodesets on xvcmb.x1, d2, tail and z and on vcmt in `benches/lib/nodeset.spice`. The same
  benches then converged at the three corners and the twelve crossings, with either vcm source
  resistance.
- **reference_startup gave no value at 11 of its 15 points in the first sign-off run with vcmb**
  ('Transient op failed, timestep too small' in the forced operating point). Cause: the startup
  bench keeps nodesets of its own, which lacked vcmb's nodes. Fix: the same guesses there, and
  the leaf benches (loop, vcmb, plots/loop.sp) carry them too. The row then read 99.999 to 100 %
  at every point.

## Model

- **The comparison points lay up to 12 % from their targets on a faulty tuning curve**: the bench
  took each Vc by interpolating the transistors' 0.1 V sweep, and a steep curve (M2 ten times
  wider, a design run) put the transistors at 221 kOhm for the 250 kOhm point. Fix: the bench
  searches each Vc by false position on the transistors until their Zt lies within 0.5 % of the
  target, and refuses a figure after 12 steps.
- **Most slips do not fail model_agreement.** The model is fitted on the circuit as it stands,
  so M2 at twice its width left zt_err_pct at 1.14 %. The Ra2 slip (ten times long) failed the
  row by 36 to 41 % while the model had one square term fitted at 500 kOhm; with the square term
  on the Vc grid (below) the same slip reads 0.32 to 1.08 % and is absorbed. Mrs at a tenth of
  its width and two replica units wired as M2 were absorbed or refused by a guard. Only a steep
  tuning curve fails the row, which the Req table's 0.1 V grid cannot follow: M2 entered 26 um
  wide for 6 um (halves 13 um for 3 um) reads 3.1 to 6.6 % at the three corners on the extracted
  front end, and is the planted fault `m2_wide_model`. The slip 3 um typed 30 cannot be drawn,
  because the kit's Magic generator hangs on a 30u/40u device. The model was not made cruder to
  catch a slip.
- **The model's harmonics 4 to 10 sat on a floor of about 0.002 %**: its output knee lay at
  VDD - 0.3 V, which is vcm, where the output's crest sits. Fix: vsat 0.1 V; `make spectra` keeps
  a check at vsat = 0.2 V beside the default.
- **The model's THD was flat over the span (0.22 to 0.49 %)** where the transistors' moves from 0.08
  to 0.58 %: one square term fitted at 500 kOhm. Fix: the square term as a table on the Vc grid,
  which brings the model to the transistors at 500 kOhm at tt and fast; across the span it is off
  by a factor of up to 8 (fast, 375 kOhm; doc/model.md, Distortion). Not mended further.

## The reference pin and vcmb (third review)

Design runs on the schematic view with the sign-off's benches, vcm's source set by `rvcm`, on
commit 302f206 and trial netlists of vcr, park and vcmb, 2026-12-25.

- **THD 1.50 % at ff, 3.0 V, -20 C with a stiff vcm** (1.71 % extracted, limit 1 %), 0.52 % at
  tt, -20 C, and Zt falling with the signal at all 12 crossings. Cause: two. The kappa of 0.05 had
  been set with the bench's 1 kOhm in the tap's return, which trimmed H2 as well. And at ff, cold,
  where K is largest and the reference runs 1.2 times its tt value, the replica's delta left M2
  only 45 % of the pair's conductance at 500 kOhm, so M2 saturated about 0.2 V into the 0.27 V
  crest across the pair. Pair-only DC sweeps there read M2's conductance falling to zero at the
  crest while M1's kept rising, 18 % more conductance in all. Attempts: kappa alone (Ra2 0.53u,
  1.06u, 1.6u) left it at 1.09 to 1.30 %; Mrs at 2.5u/20u read at most 0.48 % but Zt(Vc = 0)
  243.3 kOhm at ss, 3.0 V, 70 C; a 30 kOhm tap lost regulation at ss, -20 C (the OTA's sink).
  Fix: a grid of the pair's unit width (6, 6.25, 6.5u), Mrs (2u to 4u) and Ra2 (0.6u to 1.6u) at
  the worst points picked units of 6.5u/40u, Mrs 4u/40u (Ib 0.4 times its old value) and Ra2 1.2u
  (kappa 0.023): THD 0.08 to 0.27 % over the crossings and the locked corners, Zt(Vc = 0) at most
  227.9 kOhm, Zt(Vc = VDD) at least 628.7 kOhm, with vcm at 1 mOhm and at 10 kOhm alike.
- **vcmb's phase margin 31 to 40 deg in the dark** (first cut: tail 3.8 uA, sink 1.9 uA, Cc
  1.75 pF; 54 to 70 deg at full swing). Cause: with no tap current M6 runs at the sink's 1.9 uA,
  and its output pole against the input pair's gate on fb sat near the crossover. Tried: a larger
  Rz (1u x 44u, 66u) reached 77 to 98 deg but left 2 to 5 dB of gain margin at full swing. Fix:
  tail 1.9 uA, sink 5.7 uA, Cc 3.5 pF: 63 to 72 deg in the dark, 68 to 78 deg at full swing.
- **The pin carried the OTA's sink while not ready.** With vout's park switch on the pin, the
  OTA's M7 drew its 40 uA from vcm until rdy rose, 0.4 V behind a 10 kOhm source, and the wake-up
  took 13.4 to 14.6 us there against 10.0 to 11.7 us with a stiff pin. Fix: the switch returns
  vout to vcmt, so vcmb carries it.
- **vcmt is 0.72 to 0.97 V under the pin when rdy starts to rise** (the plan's target is 1 mV).
  Cause: vcmb's M6 turns on only once x1 has slewed down from vdd, where M8 held it in power-down,
  at about 0.5 V/us, while the OTA's sink already draws through the vout switch; then rdyb's edge
  draws g1's charge through the tap. Attempts: the OTA's sink behind an NMOS switch on rdy left
  0.27 to 0.40 V; both sinks switched on rdy, 0.14 to 0.25 V; vout's switch back on the pin,
  0.20 to 0.52 V with 31 to 58 uA from the pin at release; both together, 0.39 to 0.51 V. None
  was kept: each adds devices and none reaches the target, and the wake-up settles in 7.4 to
  14.6 us as it is. Not mended.
- **`make schem-png` wrote no picture.** Cause: ImageMagick's SVG reader found no font for the
  SVG's Sans-Serif. Fix: the Makefile names DejaVu-Sans for `convert`.

## The ambient servo (fourth review)

Design runs on the schematic view with the sign-off's benches and scratch decks of alc alone, on
commit 651dcd9 and trial netlists of alc, 2026-12-25 and 26; the last four items on the
extracted front end of the working tree.

- **Phase margin against acquisition.** A plain integrator into Ch (the plan's loop) gave either
  the margin or the acquisition at slow, not both. Tried and not kept: scheduling the
  transconductor's gain with the error (the comparator's extra stages gave ngspice DC points that
  did not converge), a MOS capacitor on the hold node whose value falls with the gate (the slow
  end of the acquisition grew), steering half the output away once near the target (53 to 56 us
  at 5 and 20 uA), a replica of the proportional path through a resistor Rz (19 to 35 deg), a
  larger integrator gain (the hold step grows with the proportional path's standing current).
  Fix: a proportional path, 3.5 times the integrator's output, straight into iin beside the
  integrator into h, which makes the loop's zero without a resistor on Ch (doc/blocks/alc.md):
  61.1 to 63.6 deg on the schematic, and the acquisition at most 47.0 us on the schematic,
  49.7 us extracted, at ss, 3.0 V, -20 C, 5 uA.
- **The noise ratio at 1 uA.** Cause: the sink's 1/f noise, which reaches iin as Gs vn. Wider
  sinks read 1.21 to 1.23 in the trial runs, and a 120u/30u sink 1.199 at ff, 70 C, 1 uA, too
  close to the limit to keep. Fix: 160u/40u with 16 fingers (6400 um2) on Rs = 45 kOhm: 1.10 to 1.15 on the
  schematic. The segmented sink of the plan was not built (doc/blocks/alc.md).
- **The hold node floated before the first acquisition of a frame.** With Ch isolated by the
  hold switch, h kept whatever the last frame or the wake-up left, and the sink drew current with
  amb never raised. Fix: the `used` latch, set by act and cleared while parked, keeps a clear
  device on h until the first acquisition of each frame (h_idle_mv, under 0.1 uV).
- **False DC solutions in the loop bench.** Nodesets on the probe's nodes vx and vs, which a
  source ties to vout, held the first Newton steps away from the regulated point, and the
  operating point settled with the servo's pair at one rail. Fix: no nodesets on those nodes; the
  guards read act and the pedestal at each point.
- **The latches had two DC solutions.** The settled latch q and the `used` latch could solve
  either way at an operating point. Fix: nodesets for the servo's idle state (amb low, act low,
  h at its clear value) in `benches/lib/nodeset.spice`, and the decks read act in every guard.
- **alc's rdy port.** The first cut had an rdy port with no device on it; LVS accepted the lone
  pad, but it crowded the vss column. Fix: the port was taken out of the schematic, the symbol,
  the top cell and the layout, and the vss column moved 4 um right; DRC and LVS pass.
- **Extracted: the held operating point of the noise bench at 20 uA fell back to a transient
  operating point** with vout on vcm (the guard refused it; 2 of 3 corners and 9 of 12
  crossings had no figure). Cause: the shared nodeset held h at 0 V while the bench held it at
  about 2 V, so the first Newton steps ran with the sink off and 20 uA of ambient saturating the
  front end. Fix: h's nodeset is the parameter `hset` (0 V unless a bench sets it), and the noise
  bench sets it to the held value: all 15 points read 1.10 to 1.15.
- **Extracted: the frame's transient operating point failed at tt, 3.0 V, -20 C, 20 uA** (gmin
  and source stepping, then the transient operating point, 'timestep too small'), while the
  DC operating point at the same values converged. Cause: the sources' waveforms began away from
  their DC values (the ambient at 20 uA, pd at VDD); with each waveform starting from its DC value
  and reaching its level in 10 ns, the same point converges. Fix: the alc, alcnoise and alcmode
  decks start every waveform from its DC value.
- **Acquisition at ss, 3.0 V, -20 C, 5 uA: 49.7 us extracted** (limit 50). Cause: at 5 uA the
  main loop saturates, and the boost's current falls as the sink nears the ambient. A larger
  integrator gain would shorten it and cut the phase margin, which is 61.1 deg at slow. Not
  changed; it is the thinnest margin of the servo.
- **Acquisition read against a 200 us record: 53.2 us at slow, 5 uA, and 50.6 us at slow, 1 uA**
  (limit 50; sign-off run of commit 697d6d5). Read against vout as amb fell, 50 us after its
  rise, the figure could not show a tail that outlasts the phase. Cause: after the preset (about
  9 us at slow) and the integrator's slew, vout closes on its target with one time constant,
  tau = Ch (1 + Zt gm_p) / (Gs gm_i Zt), about 8.5 us at slow (Ch 15 pF, gm_i 0.6 uS, gm_p 2.1 uS,
  Gs 12 uS, Zt 500 kOhm; a probe of h and the sink's source shows the same). The proportional
  path, which makes the loop's zero, halves the integrator's speed, and both of the servo's
  gains follow 1/rhigh, so slow is where they are least. Raising gm_i by 1.3 or cutting the
  proportional share to 2.5 would each bring the tail near 6.5 us, but both move the loop's
  zero against its crossover, where the margin at slow is 61.1 deg (limit 60). Not changed: the
  row is pending with its figure (signoff/pending); the plan's segmented sink, which narrows the
  spread of Gs, is the remedy that remains.
- **The held pedestal over mismatch: -230.7 mV in 1 of 10 samples at tt, 20 uA** (limit -200;
  the other nine -45.1 to -151.1 mV; sign-off run of commit 697d6d5). The pedestal while
  acquiring spread only -68.7 to -137.9 mV, the hold's step -92.7 to +32.6 mV. Cause: the
  integrator's output mirror (Mo7, Mo8, 2u/4u) offsets the error at which the integrator rests,
  and the proportional path then carries that error's current into iin until amb falls; its own
  mirror (Mi10, Mi11, 8 um long) adds an offset current that leaves at the same moment. In the
  failing sample's netlist, four times the area for Mo7 and Mo8 alone moved the pedestal to
  -147.5 mV, for Mi10 and Mi11 alone to -208.9 mV, for the tails Mt1 and Mt2 to -237.7 mV, and
  for all three pairs to -129.8 mV (the nominal is -124.7 mV). Three attempts, none kept:
  1. Mo7 and Mo8 4u/8u, Mi10 4u/16u, Mi11 14u/16u. The nominal hold step at ff, 1 uA rose from
     +30.8 to +93.3 mV (pedestal -29.2 mV, and -9.6 mV with the LED reading 1.09 % off at ff,
     3.0 V, 70 C), and three mismatch samples stopped on 'timestep too small' as amb rose. The
     proportional path's balance at zero error rests on its two mirrors' output conductances
     (Mi12 is trimmed a tenth over 3.5 times Mg3 for it), so a new length or even a new width of
     Mi10 and Mi11 moves its standing current into iin: the same netlist at ff, 1 uA read hold
     steps of +53.4 mV with Mi10 and Mi11 twice as wide at 8 um, and +70.3 mV at 16 um, against
     +24.7 mV with Mo7 and Mo8 alone at four times the area.
  2. Mo7 and Mo8 4u/8u alone: the layout's track packing found a cycle; not simulated beyond the
     probe above.
  3. Mo7 and Mo8 8u/4u (four times the area at the same length), Mi10 and Mi11 as they were:
     sample 5 still read -212.0 mV at tt (-285.0 mV at ff in the same sample), and the frame at
     ff, 3.0 V, -20 C, 20 uA and one sample at slow stopped on 'timestep too small' 0.3 to
     0.7 us after amb rose.
  The circuit is back at commit 697d6d5 (the GDS is the same), and the row is pending with its
  figure. The spread comes from the current that the proportional path carries into iin at the
  moment amb falls, so the remedy left is structural: turn the proportional path off a few
  microseconds before the hold switch opens, so that the integrator takes its share into the
  sink, or trim the path's standing current. Along the way the channel's risers showed one more
  trap: a riser up from the NMOS row and one down from the PMOS row of the same net landed
  0.435 um apart on their track, and their via pads left a 0.035 um Metal1 notch (DRC M1.b);
  `rows::finish` now bridges the pads of one net that land closer than 0.6 um on a track.
- **The servo's supply while acquiring: 4.68 to 4.74 uA at tt** (budget 3 uA; sign-off run).
  Cause: the proportional path's output mirrors carry 3.5 times the transconductor's 0.47 uA
  branch currents as standing current. Three attempts on the leaves' schematics (commit 3c9b10d
  with alc's sizes changed, the alc bench at the three corners with 0, 1, 5 and 20 uA and the
  alc_loop bench at the corners and crossings), against the same runs of the unchanged circuit
  (supply 4.53 to 4.74 uA at tt, margin 61.1 to 63.6 deg, acquisition at slow 46.9 / 49.0 /
  36.3 us at 1 / 5 / 20 uA on the schematic, where the extraction adds about 4 us), none kept:
  1. Tails Mt1 and Mt2 at half current (1u/16u): 2.65 to 2.82 uA at tt, but the margin fell to
     57.6 to 60.2 deg (the loads' poles at half current) and the acquisition at slow, 5 uA rose
     to 55.3 us.
  2. Every device of the transconductor and its mirrors at half width with the half current,
     so that the poles stay where they were: 2.66 to 2.84 uA, margin 61.6 to 64.5 deg, but the
     acquisition at slow rose to 50.9 / 58.1 us at 1 / 5 uA, since the integrator's slew
     halves.
  3. As 2 with the integrator's output mirror at 1.5 times: acquisition at slow 31.4 / 36.8 /
     24.1 us, the dark frame within 0.99 %, 2.87 to 3.06 uA, but a margin of 50.8 to 52.5 deg.
  The supply, the acquisition at slow and the margin cannot all be met by the transconductor's
  current and mirror ratios alone; the budget stays unmet and pending.
- **With no ambient, a frame with amb raised reads 1.28 to 1.37 % low** (recorded runs with
  `--at iamb=0` at tt, slow and fast, commit ad72a0d). The servo can only sink, and its target
  needs 0.2 uA through Zt, so in the dark it cannot settle: the integrator brings the sink down
  only slowly through its threshold (37 to 46 nA left after 50 us), and the proportional path
  still draws 100 to 150 nA as amb falls, so vout steps up by 48 to 108 mV and rests 13 to 20 mV
  above vcm, where the pair runs backwards for the first part of the LED's step. At 0.1 uA the
  reading errs 0.87 to 0.96 % and the pedestal is -14 to -19 mV; at 0.3 uA 0.44 to 0.59 % and
  -52 to -57 mV. Not changed: the plan's preset to just under the sink's threshold (the sink
  under 1 nA after it) would cure the dark case and slow the acquisition at 1 and 5 uA, which
  already misses at slow. Three attempts on the leaves' schematics (runs as for the supply
  above; the unchanged circuit there reads 1.07 / 1.18 / 1.05 % in the dark at tt / slow /
  fast, and 27.5 / 46.9 / 4.6 us of acquisition at 1 uA), none kept:
  1. The preset's replica at a quarter of its current (Mr1 1u/32u): the sink keeps 16 to
     30 nA, the dark frame reads 0.99 / 1.05 / 0.99 %, and the acquisition at 1 uA rises to
     44.9 / 61.0 / 31.8 us.
  2. The replica's upper diode four times as wide (Mr3 40u/1u): 1.04 / 1.13 / 1.03 %, and 35.3 /
     52.2 / 19.3 us at 1 uA; the acquisition run at slow, 5 uA stopped on 'timestep too small'
     7 us after amb rose, which was not traced further since the change was not kept.
  3. The integrator's output at 1.5 times over the transconductor's (the supply's third
     attempt): within 0.99 %, but a margin of 50.8 deg.
  The datasheet tells you to leave amb low under about 0.3 uA, and the row alc_dark is pending
  with its figure.

- **`make pvt` on the front end with alc: one wake run stopped on 'Transient op failed,
  timestep too small'** (tt, 3.6 V, 27 C, vcm from 1 mOhm; commit aedf507). It fails the same
  way with the old 20 ns step, so the step is not the cause. The wake deck starts its transient
  parked (pd high at t = 0), and ngspice solves that operating point from the shared nodesets,
  which describe the active front end; at this one point the Newton steps do not reach it, and
  without the nodesets the search's own operating point fails too. A start from the active
  point with pd rising in 10 ns converges, but 20 us of park after activity is not the long
  park: it read the wake-up 0.2 to 0.9 us shorter at the corners and crossings, which would
  flatter a locked row. Left as it was at the time; fixed later by a parked set of nodesets
  for the wake deck's transient (below, under "Power-down with amb held high").

## Power-down with amb held high

Runs of the supply bench with amb high through a park of 20 ms (row supply_powerdown_amb), and
of the servo's benches, on the extracted front end and on the leaves' schematics, commits
e2e2725 (the fault) and 557b71a (the repair), 2026-12-26.

- **Parked with amb high, the front end drew 26.6 uA at fast** (ff, 3.6 V, 70 C, after 20 ms;
  1.29 nA with amb low after 100 us). Cause: while parked, vbn is at 0 V, so vbne, which
  follows it while amb is high, held the settle comparator's tail Mc5 and the pull-down Ms2 of
  its output st off; Ms4 sits on ambb, low while amb is high, and the pull-ups Mc7 to Mc9 sit on
  ambi, high. st was left to leakage, and the leakage of Ms1 charged it to about 3.2 V in
  milliseconds at 70 C. Ml5 then pulled qb low while Ml3 (rdyb high) held q low, so both PMOS
  of the weak latch conducted. The supply bench parked 100 us with amb low, and the alcmode
  frame that raises amb while parked parks for 10 us only, so no bench saw it. Fix: ambi is
  NOR(ambb, rdyb), so the comparator's pull-ups hold co, cd and ct high while parked or waking,
  and Mv7 and Ms5 hold vbne and st low on rdyb; every node of the servo is driven while parked
  and the latch is never driven both ways. After 20 ms parked with amb high: 1.025 nA at fast,
  against 1.016 nA with amb low, and 1.025 nA with amb from 1 mOhm and from 1 MOhm; with vcm
  from 1 mOhm and 10 kOhm, 1.030 and 0.983 nA against 1.021 and 0.974 nA with amb low.
- **First cut, not kept: amb itself gated by ready.** amb through an inverter, a NOR with rdyb
  and a second inverter gave ambi and ambb, which cured the park too. But it put two more gate
  delays, and ambi ahead of ambb, into the path by which amb's fall reaches the hold switch, and
  the frame with no ambient read worse: 1.065 to 1.099 % at tt and 1.176 to 1.197 % at slow on
  the leaves' schematics, 1.279 to 1.352 % at tt extracted (row alc_dark, already unmet). The
  kept circuit leaves ambb's path as it was: 1.065 % at tt and 1.174 % at slow on the
  schematics, 1.282 / 1.372 / 1.291 % at tt / slow / fast extracted.
- **The new devices first needed an 18th track** in alc's channel (room for 17): placed in the
  first cut's order, their risers forced the series node and ambn onto a track of their own.
  Fix: each new device stands beside its partner in its row (Ms5 by Ms4, Ma3n by Ma2n, Mv7 by
  Mv2, Ma3p by Ma2p), found by trying the placements in trial builds of alc; 17 tracks.
- **The pedestal's mismatch samples are new draws.** Magic's extraction lists the devices in
  another order once four are added, so each seed's draws fall on other devices: the ten samples
  at tt, 20 uA read -31.6 to -238.7 mV (one under -200, the hold step -102.9 to +32.7 mV)
  against -45.1 to -230.7 mV before (one under -200). The nominal pedestal there is -124.7 mV
  before and after. The unchanged circuit with only the order of its device lines reversed in
  the extracted netlist read -13.8 to -262.1 mV over the same ten seeds (two outside the
  window), so the worst of ten moves by tens of millivolts with the order alone. The four new
  devices are logic, and none carries a current of the servo's analog path while it holds.
- **The wake deck's transient stopped on its operating point** at tt, 3.0 V, 70 C with vcm from
  1 mOhm once the layout had changed, a point of the row wake_up_vcm_source_crossings, with
  'Transient op failed, timestep too small'. Cause: the transient starts parked, but Newton
  started from the nodesets of the active front end, and at that one point its path failed;
  the same deck converged with Vc 0.02 mV above or 0.08 mV below the one that the search found.
  Fix: benches/lib/nodeset.spice holds the parked front end's nodesets as well, chosen by the
  parameter parked, and the wake deck sets it before its transient. The point of `make pvt` that
  failed the same way before (tt, 3.6 V, 27 C, vcm from 1 mOhm) converges too.
- **`make pvt` wrote no table** once the supply bench had its runs with amb high: tools/pvt.tcl
  read them as a second run of the same point ("a second run of the point ff 3 -20"). Fix: a
  run whose deck sets ambpark belongs to a variant of its bench, which gets a table of its own
  (tests/tools/pvt.test).
- **The planted fault alc_rd_third no longer applied**, so CI's faults check failed on the
  clean clone of 15e3e46: its hunk of xschem/alc.sch had lost its context once alc_sch.tcl typed
  out four more devices. Typed out again from the patched alc_sch.tcl, the layout's hunk (six
  bars of 50 um for eighteen) then needed 18 tracks, since the chain's far end moved among the
  new risers. Fix: the patch draws the eighteen bars 16.67 um long, so both ends stay where they
  were (17 tracks, LVS against the patched schematic clean), and alc_phase_margin fails at 30.6
  to 37.1 deg on a patched copy, as before.

## Build

- **`make sim`, the README's main command, would have failed on a fresh clone** once the
  configuration listed the drawn top cell: it built the netlists only, not the GDS, the top
  cell's LVS netlist or the model that signoff then reads. Fix: `sim` and `kwindow` build them
  first; checked with `make sim BENCH=func CORNER=tt` on a fresh clone.
