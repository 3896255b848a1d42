# Review table

One row for each finding R1 to R12 of the design review of the plan (shared design-review.md):
the fix as built, the test or recorded run that shows it, and its state. "Sign-off run" is the
run named in README.md (2026-12-25, schematic view). "Recorded run" means a `make recorded` or
`make kwindow` run on that day and tree, made on a patched copy where a patch is named
(tests/cases/*.patch, each a deliberate test bug; the product files are never patched). The two
circuit patches are also planted faults ([[fault]] in signoff/dalvane.toml), which every sign-off
run applies to a copy and checks that their row turns from met to failing at every corner.

| finding | fix as built | test or run | state |
|---|---|---|---|
| R1 square terms do not cancel (bulk charge) | M1, M2 each with body on iin (their sources); the four replica units Mr1..Mr4 with body on iin, so E1 = \|Vt0\| + (n-1)V + delta (xschem/vcr.sch) | thd at every corner in the sign-off run: 0.90 % tt, 0.95 % slow, 0.84 % fast. Recorded run and planted fault `mr_well_on_vout` with Mr's well on vout (tests/cases/vcr_mr_well_on_vout.patch): 8.97 / 9.99 / 7.46 % at tt / slow / fast (H2 8.86 % at tt) | fixed; THD margin thin |
| R2 M2 leaves triode, no K meets span and THD at VCM = 2.5 V | VCM = VDD - 0.3 V in every bench; pair W/L = 2u/40u, K_tt = 1.87 uA/V^2 inside the window measured in docs/budget.md | zt and thd at every corner (sign-off run: span 199..221 kOhm and 571..590 kOhm, THD above); K-window run `make kwindow` | fixed at the locked corners; the window is bounded by the span rows, THD was not swept in K |
| R3 g1 slow, starts on the wrong side | Mcl holds g1 at vss and Msw opens Mr's source while not ready; Mr 4 units at about 350 nA (not 8 at tens of nA: docs/budget.md) | wake at every corner prints g1_settle_us 9.3 / 9.9 / 8.3 us and e1_settle_us 7.4 / 8.4 / 6.2 us (tt / slow / fast; E1 = vout - g1, within 1 % of its own step): both ride on vout's settling (g1 = vout - E1, and E1 moves with V through the body effect), and both settle before vout does (wake_up 9.8 / 9.6 / 9.2 us). tau_E1 itself was not measured apart | fixed (wake met) |
| R4 park switches had no release signal | park's ready detector on vbn makes rdy/rdyb; the one rdy edge opens both park switches, releases the OTA's second stage (M8) and g1 (Mcl, Msw) | wake and func (two wakes) at every corner: wake 9.2..9.8 us, function 0.08..0.12 % of full scale | fixed |
| R5 wake-up took its final value from its own run | wake's final value is the DC point at the same Vc and Ipd; run to t0 + 60 us; meas/settle.tcl refuses a tail that strays beyond 0.5 % in the last 5 us | tcltest settle-2.1 (a creeping tail at 0.8 %: refused), settle-2.2, settle-2.3 (settled 3 % away: refused) in tests/meas/settle.test | fixed |
| R6 reference guard passed a dead or stuck reference | every DC point that a figure uses checks the reference's unit current, from a probe in the same run, within 0.5x..2x of a design value computed at the point from a resistor sample and the temperature, and the front end's supply current within 0.5x..2x of the design ratio (17.9) times that unit current (benches/lib/point.ctl, search.ctl, opguard.ctl; doc/benches.md); startup checks I_forced against the same design value, prints istartup_na; nodesets so that no DC point falls back to a transient operating point | startup at every corner: min_pct 100; recorded run and planted fault `startup_cut`, the start-up injector's drain on vdd instead of pg (tests/cases/iref_startup_cut.patch): min_pct 1.0e-6 / 4.6e-7 / 2.3e-5 % at tt / slow / fast (the reference stays dead; the injector draws 4.5 to 6.3 uA) | fixed |
| R7 searches could measure at the wrong Zt | search.ctl resets every carried value before each measure (destroy all), reaches each point by a DC sweep from Vc = 0, checks regulation (iin within 10 mV of vcm), prints no figure more than 0.5 % from target; every bench prints zt_kohm | recorded run with a 1 MOhm target (tests/cases/thd_target_out_of_range.patch, thd at tt): the bench prints no thd_pct (thd.tcl: no figure) | fixed |
| R8 photodiode cathode unnamed, supply bench hid its coupling | the bench photodiode sits between iin and vk (VDD from its own quiet source, benches/lib/setup.spice); psrr drives vdd alone | psrr at every corner: 65.9 / 63.0 / 66.0 dB; the cathode's coupling is written in README.md ("Notes for users") | fixed; the datasheet's note waits for the datasheet (pending: datasheet) |
| R9 wake budget lost its margin | Cf = 3.5 pF cap_cmim (48.3 um square); OTA GBW about 3 MHz (docs/blocks/ota.md) | loop at every corner: PM 75.0 / 77.5 / 72.1 deg, crossover 0.80 / 0.56 / 1.21 MHz; wake 9.8 / 9.6 / 9.2 us | fixed |
| R10 noise split wrong; vbn noise reaches E1 | the reference's devices are 16x the unit's area (its 1/f reached E1 through Mrs: 61 pA before, docs/failures.md); OTA input pair 80u/6u | noise at every corner: 24.6 / 24.1 / 26.1 pA; its post meas/noise_split.tcl prints the split by block and the rhigh share (tt: vcr 16.6, iref 14.5, OTA 11.3, rhigh 3.3 pA) | fixed |
| R11 power-down current read the turn-off charge | supply bench: parked for 100 us, mean over the last 20 us | supply at fast: 0.28 nA | fixed |
| R12 corner spread of K too narrow | K and \|Vtp\| measured on one pair device at each corner before the rest (benches/kwindow.sp) | `make kwindow`: K 1.87 / 2.19 / 1.63 uA/V^2 (1.17x and 0.87x of tt), \|Vtp\| 0.61 / 0.73 / 0.50 V, mobility fall at VSG = VCM 10.5 / 8.8 / 12.0 % | shown |
