Design review: cases of the second review of the plan
=====================================================

Cases found by reading the plan and the specification, and checked here by the shortest
simulation that shows each. Entered where the case held for the plan. Figures are from the
schematic view, 2026-12-25.

Case 1: the pair cannot tune down to 250 kOhm at 3.0 V and 70 C
----------------------------------------------------------------

The locked corners pair 70 C only with 3.6 V. At 3.0 V (VCM = 2.7 V) and 70 C the overdrive of
the triode device at Vc = 0 is smallest, and Zt(Vc = 0) is largest.

Simulated with the zt bench at 3.0 V and 70 C for each process (the project's own row
``zt_span_low_3v0_70c`` in signoff/dalvane.toml): 270.5 kOhm at ss and 250.6 kOhm at tt, against
at most 250; 230.2 kOhm at ff. The case held for ss and tt (not for ff, where the replica's larger
bias lowers Zt(0)). THD at 500 kOhm there (row ``thd_3v0_70c``): 1.46 % at ss and 1.19 % at tt,
against at most 1 %; 0.84 % at ff.

A low-end section, as the case suggests (a triode device M2b on a shifted copy of Vc, on only near
Vc = 0), met the span there (232 kOhm with 3u/40u) without moving THD at 500 kOhm, but its square
term is not cancelled: the function row at Vc = 0 rose to 1.02 % at tt. It was taken out. Both
rows stay on the pending list with their figures (docs/failures.md, docs/budget.md).

Widening the pair and replica (K up 10 and 15 %) with the replica bias moved over 1.25u to 2u
met the span there only where THD at the locked slow corner rose to 1.1 to 2.4 % (docs/budget.md,
K window): no K with one replica bias serves both, as the case says.

State: still open, and listed.

Findings S4, S5 and T3: guards that follow the point, ready checked per window
-------------------------------------------------------------------------------

The guards of the front-end benches no longer take a design current from a table keyed to the
locked corners. Each run measures the reference's unit current with a probe and the resistance of
an rhigh sample, and checks the unit current against a design value computed from that sample
and the temperature, and the supply current against the design ratio times the unit current.
The ready state is checked per window: rdy high at every DC point that a figure uses and through
every active window, low with pd high in parked windows, and rising within 20 us of each wake and
staying high. The startup bench checks its forced operating point against the same design value.
doc/benches.md describes the guards and gives the calibration at the 27 points of the grid.

Shown by the benches at the 12 crossings and the three corners, where every figure is printed
except at ss, 3.6 V, -20 C (the ready guard refuses every front-end figure there, because the
front end never leaves park), and loop at ss, 3.0 V, 70 C (the Vc search cannot reach 250 kOhm,
Zt(0) being 270 kOhm). The recorded run on ``tests/cases/park_held_not_ready.patch`` holds the
detector not ready at tt: zt, thd, wake, loop, noise, psrr and func print no figure
(``make recorded``).

State: fixed in the benches; the S1 failure itself stays open.
