# vcr: the PMOS linear resistor with its tap

Schematic `xschem/vcr.sch` (symbol `vcr.sym`), ports `iin vout vc vbn rdyb vss vcm`.

## Circuit

M1 and M2 sit in parallel between iin (the virtual ground, their sources) and the tap t of a
divider from vout to vcm. M2 is in triode under Vc. M1's gate g1 sits a replica voltage E1 below
the node s, so that its square term cancels M2's, and the pair conducts
Gpair = K(VSG,c - 2|Vtp| + E1) with VSG,c = VCM - Vc. The divider gives the pair the fraction
f = Rb / (Ra1 + Ra2 + Rb) = 0.45 of the output swing, so the transimpedance is

    Zt = 1 / (f Gpair) + Ra1 + Ra2

and the pair sees at most 0.27 V at the 0.6 V crest of the THD test, well inside M2's triode range.

The replica Mr (four units of M1's size, diode-connected, wells on iin) carries Ib from Mrs and
sets E1 = |Vt0| + (n - 1)V + delta. Its source is taken at s, 5 % further down the divider than the
pair's drains (Ra2 over Rb). This is the trim that makes the cancellation hold in this kit: at the
overdrive that M2 has at 500 kOhm (0.6 to 0.9 V), its square term is about 9 % larger than M1's,
and a replica that sees (1 + kappa) times the pair's voltage adds n kappa V^2 to M1's current
(kappa = 0.05). The trim is a ratio of two rhigh resistors, so it holds over process and
temperature to the extent that M2's excess does (doc/budget.md, Linearity).

While rdy is low, Mcl holds g1 at vss and Msw opens the replica's source, so that Mr lifts g1 from
below when the front end is released.

| device | size | why |
|---|---|---|
| M2 | sg13_hv_pmos 6u/40u, gate vc, well on iin | triode device; K sets Zt(Vc = 0) under 250 kOhm at ss, 3.0 V, 70 C; 240 um2 for its 1/f noise |
| M1 | 6u/40u, gate g1, well on iin | same W/L as M2 |
| Mr1..Mr4 | 4 x 6u/40u, diode, wells on iin | replica units, separate instances (own mismatch draw) |
| Msw | 2u/1u, gate rdyb, well on iin | replica source switch |
| Mrs | sg13_hv_nmos 5u/20u, gate vbn | Ib, about 1 uA at tt, a copy of the reference |
| Mcl | 1u/1u, gate rdyb | g1 hold while not ready |
| Ra1 | rhigh 4u x 62.06u (21.1 kOhm) | vout to s |
| Ra2 | rhigh 4u x 2.647u (0.9 kOhm) | s to t, the replica's 5 % |
| Rb | rhigh 4u x 52.94u (18.0 kOhm) | t to vcm |

The divider's resistors are 4u wide because rhigh carries 1/f noise in proportion to its current,
and the divider carries up to 15 uA. At 40 kOhm in all, the OTA sinks at most 15 uA for the divider
at the 0.6 V crest, and the vcm pin carries the same current (see the README's notes for users).

Wire loads (lvs_ignore=open): iin 8 fF, vout 8, t 6, s 4, g1 4, rs 2, vc 4, vbn 2, rdyb 4, vcm 4.

## Design failures

The design failures of this block, with their causes, are in doc/failures.md.
