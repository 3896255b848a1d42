# vcr: the PMOS linear resistor with its tap

Schematic `xschem/vcr.sch` (symbol `vcr.sym`), ports `iin vout vc vbn rdyb vss vcmt`.

## Circuit

M1 and M2 sit in parallel between iin (the virtual ground, their sources) and the tap t of a
divider from vout to vcmt, the buffered copy of vcm that vcmb drives. M2 is in triode under Vc.
M1's gate g1 sits a replica voltage E1 below the node s, so that its square term cancels M2's,
and the pair conducts Gpair = K(VSG,c - 2|Vtp| + E1) with VSG,c = VCM - Vc. The divider gives the
pair the fraction f = Rb / (Ra1 + Ra2 + Rb) = 0.456 of the output swing, so the transimpedance is

    Zt = 1 / (f Gpair) + Ra1 + Ra2

and the pair sees at most 0.27 V at the 0.6 V crest of the THD test.

The replica Mr (four units of M1's size, diode-connected, wells on iin) carries Ib from Mrs and
sets E1 = |Vt0| + (n - 1)V + delta. Ib is small (about 0.4 uA at tt), so delta is small and M2
carries most of the pair's conductance at 500 kOhm. That keeps M2's overdrive there large enough
that it stays in triode over the whole crest, even at ff and -20 C, where K is largest and the
reference runs hottest. The span's low end, which delta used to help, is held by K instead
(6.5u/40u units, 8 % more than 6u).

The replica's source is taken at s, a fraction kappa = Ra2 / Rb = 0.023 further down the divider
than the pair's drains. A replica that sees (1 + kappa) times the pair's voltage adds
n kappa V^2 to M1's current, which matches M1's square term to M2's at M2's overdrive at
500 kOhm. The trim is a ratio of two rhigh resistors (doc/budget.md, Linearity). It was set with
the tap returning to a stiff source. Behind the bench's 1 kOhm, the first design's tap returned
its signal current into the pin, which trimmed H2 as well, so that design needed a kappa of 0.05.

While rdy is low, Mcl holds g1 at vss and Msw opens the replica's source, so that Mr lifts g1 from
below when the front end is released.

| device | size | why |
|---|---|---|
| M2 | sg13_hv_pmos 6.5u/40u, gate vc, well on iin | triode device; K sets Zt(Vc = 0) under 250 kOhm at ss, 3.0 V, 70 C; 260 um2 for its 1/f noise |
| M1 | 6.5u/40u, gate g1, well on iin | same W/L as M2 |
| Mr1..Mr4 | 4 x 6.5u/40u, diode, wells on iin | replica units, separate instances (own mismatch draw) |
| Msw | 2u/1u, gate rdyb, well on iin | replica source switch |
| Mrs | sg13_hv_nmos 4u/40u, gate vbn | Ib, about 0.4 uA at tt, a copy of the reference; 160 um2 for matching and 1/f noise |
| Mcl | 1u/1u, gate rdyb | g1 hold while not ready |
| Ra1 | rhigh 4u x 62.06u (21.1 kOhm) | vout to s |
| Ra2 | rhigh 4u x 1.2u (0.41 kOhm) | s to t, the replica's 2.3 % |
| Rb | rhigh 4u x 52.94u (18.0 kOhm) | t to vcmt |

The divider's resistors are 4u wide because rhigh carries 1/f noise in proportion to its current,
and the divider carries up to 15 uA. At 40 kOhm in all, the OTA sinks at most 15 uA for the divider
at the 0.6 V crest, and vcmb sources the same current (doc/blocks/vcmb.md).

Wire loads (lvs_ignore=open): iin 8 fF, vout 8, t 6, s 4, g1 4, rs 2, vc 4, vbn 2, rdyb 4, vcmt 4.

![vcr schematic](../img/vcr_schematic.png)

The figure is the schematic view, `xschem/vcr.sch` at commit f0ca1c3, drawn by `make schem-png`
(xschem's SVG export through `tools/schem_png.tcl`, which leaves out the rhigh symbol's value
formula). The wire loads in its bottom row are left out of the LVS netlist.

## Layout

`layout/vcr.tcl` draws the cell in Magic (`make build/gds/vcr.gds`). The outline is
72.44 x 112.20 um, from (-8.00, -19.00) to (64.44, 93.20) in the cell's own coordinates.

![vcr layout](vcr_layout.png)

### Floorplan

The 40u-long PMOS units form one column, 42.94 um wide, with the sources on the right
and the drains on the left, all in the generator's orientation. Each unit keeps its own guard
ring on iin. The units are stacked at the well pitch, so the wells abut and form one n-well on
iin. Metal1 buses run beside the column. On the left, from the outside in, they are g1, vc
and t, so the quiet vc line keeps t, which swings with the output, away from g1. On the right
are iin, which covers the right side of every guard ring, and rs. Drains and sources reach the
buses through metal2 stubs across the guard rings. Each M1 and M2 half has a metal2 gate runner
in the gap above it.

The divider's three rhigh bars stand to the right of the column, 4 um wide, straight and 2.4 um
apart, with their s and t ends at the bottom. Ra1 is the outermost bar, so vout is the node
furthest from g1. Msw sits below the foot of Rb, just right of the rs bus, between rs and the
s node. Mrs (4u/40u) lies under the column, its drain at the foot of the g1 bus, and Mcl sits
below its left end. Both guard rings are on vss, and the vss bus runs down the right end of Mrs
to the pad. Node t crosses under the column to the t bus, and rdyb runs along the foot of the cell
from Mcl to Msw.

### Matching

M1, M2 and each of the four replica units are drawn as two parallel 3.25u/40u halves, which LVS
merges back into the schematic's 6.5u/40u devices. From the bottom, the column reads

    dummy  Mr1a Mr1b  M1a  M2a  Mr2a Mr2b Mr3a Mr3b  M2b  M1b  Mr4a Mr4b  dummy

This order is mirror-symmetric, so M1, M2 and the replica share one centroid at the middle of
the column, and a linear gradient in either direction cancels. M1's halves sit next to M2's
(the square terms that cancel). M1's halves lie nearly as far from the centre as the replica's
(20.9 um against 21.7 um root mean square), so a curved gradient moves M1 and Mr about alike.
The two 6.5u/40u dummies at the ends have their gate, drain and source tied to their guard rings,
and LVS drops them.

Every active unit is the same half because two halves in parallel carry more current than one
unit of their total width: 1.1 to 1.5 % for two 3.25u/40u halves against one 6.5u/40u unit (the
kit's tt model at VDS = 0.2 V and VSG = 0.8 to 1.6 V, a scratch deck). On the 6u design the first
layout split only M1 and M2, which made M1 that much stronger than the replica; with the replica
split too, THD at ff, 3.0 V, -20 C on the extracted front end went from 0.72 to 0.70 % (tt
unchanged at 0.17 %). The schematic keeps single 6.5u devices and does not show the halves; the
extracted netlist, on which the sign-off rows are judged, does.

### Ports

Every port is a labelled 2 x 2 um metal2 pad on the top or bottom edge. Nothing in the cell is
drawn on metal3 or above.

| port | edge | pad (um) |
|---|---|---|
| vc | top | (-4.50, 91.20) to (-2.50, 93.20) |
| iin | top | (42.09, 91.20) to (44.09, 93.20) |
| vcmt | top | (48.44, 91.20) to (50.44, 93.20) |
| vout | top | (61.24, 91.20) to (63.24, 93.20) |
| vbn | bottom | (-8.00, -19.00) to (-6.00, -17.00) |
| vss | bottom | (37.38, -19.00) to (39.38, -17.00) |
| rdyb | bottom | (47.00, -19.00) to (49.00, -17.00) |

vcmt is the tap's return, which the top cell takes to vcmb's output.

### Checks

`make leaf-check CELL=vcr` at commit 845a76c passes DRC against the kit's KLayout deck with no
violation and LVS with 12 devices and 7 ports matched. The project's own rule measurement
(`tclsh meas/layout_rules.tcl build/gds/vcr.gds vcr`) finds no short wide-line spacing (least
margin 0.06 um on Metal1) and the farthest N+ active 2.22 um from a substrate tie.

## Design failures

The design failures of this block, with their causes, are in doc/failures.md.
