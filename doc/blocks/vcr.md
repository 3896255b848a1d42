# vcr: the enhancement-mode PMOS linear resistor

Schematic `xschem/vcr.sch` (symbol `vcr.sym`), ports `iin vout vc vbn rdyb vss`. Between iin (the
virtual ground, the pair's sources) and vout it conducts Req = 1/[K(VSG,c - 2|Vtp| + E1)], with
VSG,c = VCM - Vc. Figures are from the schematic with wire loads, sign-off run of README.md.

| device | size | why |
|---|---|---|
| M2 | sg13_hv_pmos 2u/40u, gate vc, body iin | the triode device; K about 1.87 uA/V^2 at tt (benches/kwindow.sp); 80 um2 for its 1/f noise |
| M1 | 2u/40u, gate g1, body iin | saturated behind E1 = vout - g1; same W/L as M2 so the square terms cancel |
| Mr1..Mr4 | 4 x 2u/40u, diode, body iin | the replica: each unit is M1's size, separate instances (own mismatch draw); body on iin gives E1 the (n-1)V term (R1) |
| Msw | 2u/1u, gate rdyb, body iin | Mr's source switch, open while not ready; about 3 mV at 350 nA |
| Mrs | sg13_hv_nmos 1.75u/20u, gate vbn | the replica's bias Ib, about 350 nA at tt; a copy of the reference, so Ib follows the corner as the THD optimum does at the locked corners (doc/budget.md) |
| Mcl | 1u/1u, gate rdyb | holds g1 at vss while not ready, so Mr lifts g1 from below at release (R3) |

Wire loads (lvs_ignore=open): iin 8 fF, vout 8, g1 4, rs 2, vc 4, vbn 2, rdyb 4.

Figures (sign-off run, tt / slow / fast): Zt(Vc = 0) 210.6 / 220.5 / 198.9 kOhm; Zt(Vc = VDD)
589.9 / 572.1 / 571.1 kOhm; Vc for 500 kOhm 1.65 / 1.27 / 2.10 V; THD at 500 kOhm 0.90 / 0.95 /
0.84 %; input noise of the vcr block 16.6 pA at tt (M1 10.7, M2 9.7, Mrs 7.5).

Unmet: Zt(Vc = 0) at 3.0 V and 70 C reaches 270.5 kOhm at ss (the project's own row; pending), and
THD there 1.46 % (ss) and 1.19 % (tt). A low-end section that fixed the span but broke the func row
is described in doc/failures.md.

Zt is not monotonic in Vc above the 500 kOhm point: it peaks near 605 kOhm (Vc about 2.1 V at tt)
and falls to 590 kOhm at Vc = VDD, where M2 is off and M1 alone conducts with its square term. The
Vc search starts at VDD/2 and only ever crosses 500 kOhm on the rising side.

# cfb: the feedback capacitor

Schematic `xschem/cfb.sch`, ports `iin vout vss` (vss only for its wire loads). One cap_cmim of
48.3 um x 48.3 um: 3.51 pF at typ, 3.81 wcs, 3.12 bcs (ngspice AC, design run); the top plate
(PLUS) on iin.
