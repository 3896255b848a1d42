# iref: beta-multiplier current reference

Schematic `xschem/iref.sch` (symbol `iref.sym`), ports `vdd vss pd pdb vbn pg`. pd high = power-down,
pdb its complement (made in park). pg, the gate of the PMOS mirror, goes out to park's ready
detector, which compares a copy of it with a copy of vbn (doc/blocks/park.md). All figures below
are from the schematic with its wire loads.

## Circuit and sizes

| device | size | why |
|---|---|---|
| M1 | hv NMOS 16u/32u, diode on vbn | the W/L of the 2u/4u unit that users copy, at 64x its area: its 1/f noise reaches E1 through the replica sink |
| M2a..d | 4 x hv NMOS 16u/32u, separate instances | the wide side, ratio 4; sources on R1 |
| R1 | rhigh 1u x 44u (about 61 kOhm) | sets 1.9 uA a 2u/4u unit at tt |
| M3, M4 | hv PMOS 32u/32u | mirror, M3 the diode on pg; VSG about 1.0 V; 1024 um2 each for 1/f noise |
| Mpn | hv NMOS 1u/0.45u, gate pd | pulls vbn to vss in power-down |
| Mpp | hv PMOS 1u/0.45u, gate pdb | pulls pg to vdd in power-down |
| Ms | hv NMOS 0.5u/20u, gate st | start-up injector: about 3 uA out of pg while st is high |
| Me | hv NMOS 1u/0.45u, gate pdb | opens the injector in power-down (no fight with Mpp) |
| Mpre | hv PMOS 1u/0.45u, gate pdb | presets st to vdd in power-down |
| Md | hv NMOS 2u/4u (a vbn unit) | drains st to vss once vbn rises: injector off, no static current |
| Cst | cap_cmim 6u x 6u, st to vdd | st follows a supply ramp (1 us to 1 ms) so the injector fires at power-up |

Wire loads (lvs_ignore=open): vdd 8 fF, pd 2, pdb 4, vbn 8, pg 6, ns 4, st 2, sx 1.

Contract for users: an sg13_hv_nmos of w=2u l=4u ng=1, source vss, gate vbn, carries 1.83 uA at tt
with its drain at vdd (0.99 at slow, 3.82 at fast).

## Measured

The first five rows are from the startup bench in the grid run of `make pvt` (doc/pvt.md, commit
bca135d, devices as above). The rows marked 'first cut' were measured on the first cut (2u/4u
diode and wide side, 4u/4u mirror, R1 47.6u) and were not rerun after the devices were enlarged.

| figure | tt | slow | fast | deck |
|---|---|---|---|---|
| unit current, forced op (iref_ua) | 1.833 uA | 0.988 uA | 3.816 uA | benches/startup.sp |
| min_pct (three starts vs forced op) | 99.999 | 100 | 99.993 | benches/startup.sp |
| start-up device current at end (istartup_na) | 4.4e-7 nA | 9.4e-10 nA | 3.5e-5 nA | benches/startup.sp |
| vbn within 1% after pd falls (t_pd_us) | 6.05 us | 9.15 us | 6.54 us | benches/startup.sp |
| vbn within 1% from the start of a 1 us ramp (t_up_us) | 10.67 us | 4.91 us | 12.14 us | benches/startup.sp |
| peak unit current after pd falls / final (first cut) | 2.3x | 3.2x | 1.5x | scratch trc.sp, 12 loads |
| iref + park supply, active, no loads (first cut) | 4.07 uA | 2.34 uA | 7.99 uA | scratch act.sp, mean 25..30 us |
| iref + park supply, power-down (first cut) | 1.9 pA | 0.03 pA | 0.11 nA | scratch act.sp, mean 5..10 us |
| unit current vs supply at tt (first cut) | -1.7% at 3.0 V, +4.0% at 3.6 V | | | scratch opc.sp |

Over the 27 points of the grid min_pct lies between 99.99 and 100 %, and t_pd_us between 2.0 and
9.6 us. The devices at 64x the unit's area start about three times more slowly than at 16x
(t_pd_us 2.1 / 2.7 / 0.7 us then).

Corner spread of the current, from scratch op points (tt models unless named): -20 C 0.76x, 70 C
1.31x, rhigh wcs 0.70x, bcs 1.59x, ss or ff MOS within 2%. Together: slow 0.54x and fast 2.07x of tt.
The current goes about as R^-1.6 (the unit sits in moderate inversion), and the rhigh TC adds to the
mobility's.

## Unmet or thin

- The current spreads 0.54x (slow) to 2.08x (fast): the benches' guards compute its design value
  at each point from an rhigh sample and the temperature (doc/benches.md), which follows the
  probe's current within 0.93x..1.03x at the 27 points of the grid (doc/pvt.md). The replica bias and the
  OTA's currents follow this spread.
- A Vgs/R self-biased source spread 0.74x..1.47x in a scratch run (vt.sp); it is not a beta
  multiplier, so it is not used.
- At 64x the unit's area the reference takes 6.1 us at tt (9.2 at slow) to come within 1 % after
  pd falls, against 3 us in the plan's wake budget; rdy rises before vbn has settled (2.9 us at
  tt). The wake-up row holds (14.5 us at worst over the grid).

## Recorded run with the start-up cut

`tests/cases/iref_startup_cut.patch` (a deliberate test bug, also the planted fault `startup_cut`)
puts the start-up injector Ms's drain on vdd instead of pg. With it the startup bench prints
min_pct = 1.1e-6 / 3.9e-7 / 2.4e-5 % at tt / slow / fast (`make recorded`, on the devices above):
the reference stays dead after pd is released, the injector draws 4.5 to 6.3 uA from vdd, and rdy
never reaches vdd/2 (the bench prints no t_rdy_us).

## Layout

`layout/iref.tcl` draws the cell in Magic from the kit's device generators (`make
build/gds/iref.gds`). The cell is 319.6 um wide and 49.8 um high (15 923 um2), with its lower left
corner at the origin. Two rows of devices face each other across a channel of seven Metal2 tracks,
which carry vbn, pg, pd, pdb, sx, st and ns from the bottom up.

The NMOS row stands on a 2 um vss rail along the bottom edge. From the left it holds a dummy, M2a,
M2b, M1, M2c, M2d and a second dummy, all 16u/32u and drawn the same way round, so that M1 sits at
the centre of the four units it is matched to. Mpn, Me, Md and Ms follow at the right end of the
row. The PMOS row hangs from a 2 um vdd rail along the top edge and holds a dummy, M3a, M4a, M4b,
M3b and a second dummy, then Mpp and Mpre. M3 and M4 are each drawn as two 16u/32u units in
parallel, because the kit's generator hangs in its tap-spacing check on a device over 29 um both
wide and long. LVS adds the widths of the two units. M3 and M4 thus share one centroid. Cst stands beside
Mpre. R1 is drawn straight at the right end of the cell, with its lower contact on the vss rail and
its upper one taken to the ns track.

Every MOS has its own guard ring, a substrate ring on vss for an NMOS and an n-well ring on vdd for
a PMOS, tied to its rail at the two corners. A dummy has its drain, source, gate and ring on one
supply, and LVS drops it. Drains leave their rings on Metal2 to the left, sources to the right and
gates up or down, and Metal1 risers in the 2.4 um gaps between the rings take them to the tracks or
rails. The only shapes on Metal3 and Metal4 are the 1.8 um landing pads of Cst's two via stacks, at
x 241.7 to 243.5, y 47.9 to 49.7 (bottom plate to vdd) and x 247.8 to 249.6, y 38.7 to 40.5 (top
plate to st), so you should route the top cell around those two squares.

Each port is a Metal2 pad on the cell's outline (coordinates in um from the cell's lower left
corner):

| port | pad x | pad y | edge |
|---|---|---|---|
| vdd | 0.5 to 4.5 | 47.82 to 49.82 | top |
| vss | 0.5 to 4.5 | 0 to 2 | bottom |
| vbn | 303.22 to 305.22 | 0 to 2 | bottom |
| pg | 306.22 to 308.22 | 0 to 2 | bottom |
| pd | 309.22 to 311.22 | 0 to 2 | bottom |
| pdb | 312.22 to 314.22 | 0 to 2 | bottom |

`make leaf-check CELL=iref` on commit 6954988 passes drc (the kit's KLayout deck, no violation)
and lvs (15 devices and 6 ports match the schematic without its wire loads). The taps from the
sources of M1, M3, M4 and the small devices to the rails are 0.3 um Metal1 risers a few um long,
narrower than the rails. They carry the reference's few uA.
