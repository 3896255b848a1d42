# park: pd buffer, ready detector, park switches

Schematic `xschem/park.sch` (symbol `park.sym`). An hv inverter makes pdb from pd. The ready
detector compares two copies of the reference: Mk, a copy of vbn, pulls node d down, and Mq, a
copy of the mirror gate pg at a third of Mk's current, pulls it up. Once the reference runs, Mk
wins by the ratio of the two copies, so vdd does not enter the decision. Two inverters on d make
rdyb and rdy. While rdy is low, two PMOS switches hold iin at vcm and vout at vcmt, the output of
the reference buffer vcmb (Cf discharged, the pair at zero bias), the OTA's second stage is held
off and vcr holds g1 at vss. The one rdy edge releases all of them.

vout's switch returns to vcmt rather than to the pin because the OTA's sink (M7) keeps drawing its
40 uA from vout while the OTA's second stage is held off. On the pin that current would pull vcm
down through the user's source (0.4 V behind 10 kOhm) until rdy rose. vcmb runs from the moment the
reference does, so it sources the current instead, and the pin carries only the photocurrent
through Msi while not ready. In power-down vcmb is off too, and vout, vcmt and the tap sit at vcm
through the pair, which conducts from iin.

While the reference's start-up kick pulls pg low, Mq carries more than Mk and d stays high, so
rdy rises only once the loop carries about its operating current (0.75 to 2.3 times its final
current when rdy rises). While the reference is off,
both copies are off and the leakage of Mw and Mpu holds d high. In power-down Mpu holds d at vdd
outright, and iref pulls vbn to vss and pg to vdd.

rdy rises through a weak pull-up (Mi4p) into a 0.39 pF MIM capacitor (Cr), in 0.25 to 0.7 us, so
that the switches open slowly and most of their channel charge returns to vcm while they still
conduct. rdy falls through a strong NMOS, so that the front end parks at once.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| pd | in | power-down, high = parked and off |
| pdb | out | pd inverted, to iref |
| vbn | in | the reference's NMOS gate (iref) |
| pg | in | the reference's PMOS mirror gate (iref) |
| rdy | out | high once the reference runs; to the switches here and the OTA's hold device |
| rdyb | out | rdy inverted, to vcr's hold devices |
| vcm, vcmt, iin, vout | inout | the park switches' terminals (iin to vcm, vout to vcmt) |

## Circuit and sizes

| device | size | why |
|---|---|---|
| Mi1p, Mi1n | hv PMOS 2u/0.45u, NMOS 1u/0.45u | pd inverter, makes pdb (drives 5 gates, about 15 fF) |
| Mk | hv NMOS 3u/16u, gate vbn | sink: 3/8 of the reference diode M1 at its L, 0.71 uA at tt (0.38 at ss -20 C, 1.47 at ff 70 C) |
| Mq | hv PMOS 2u/16u, gate pg | pull-up: 1/8 of the reference mirror M3 at its L, a third of Mk; once ready it is all the detector draws (0.26 uA at tt) |
| Mpu | hv PMOS 1u/0.45u, gate pdb | holds d at vdd in power-down |
| Mw | hv PMOS 10u/0.45u ng=2, gate on vdd | its leakage holds d high while the reference is off: 19 to 94 times that of Mk at 27 and 70 C (Mpu's alone is 2.5 to 14 times), 1.2 to 47 times at -20 C, where both are under 0.2 pA; under 0.01 % of Mk's current once the reference runs |
| Mi2p, Mi2n | hv PMOS 1u/0.45u, NMOS 4u/0.45u | first inverter on d; the wide NMOS puts its threshold at 0.9 to 1.1 V, far under d while the reference is off |
| Mi3p, Mi3n | hv PMOS 2u/0.45u, NMOS 1u/0.45u | rdyb driver (vcr's hold gates) |
| Mi4p | hv PMOS 0.5u/20u, gate rdyb | weak rdy pull-up; one device, so that no node between two devices floats while parked |
| Cr | cap_cmim 16u x 16u (0.39 pF), rdy to vss | sets the rdy ramp with Mi4p; over ten times the gate capacitance that couples rdyb into rdy, so rdyb's edges move rdy under 60 mV past either rail |
| Mi4n | hv NMOS 2u/0.45u, gate rdyb | fast rdy pull-down: parks at once |
| Msi, Mso | hv PMOS 12u/0.45u ng=2, gate rdy, well on vdd | hold iin at vcm and vout at vcmt while rdy is low; short L for small channel charge |

Wire loads (lvs_ignore=open): vdd 8 fF, pd 2, pdb 6, vbn 4, d 2, pg 4, x1 2, rdyb 10, rdy 10,
vcm 6, iin 4, vout 4, vcmt 4.

The ratio of Mk to Mq is set by their widths at one length, each matched in length to the
device it copies. With d at vdd/2 and the reference forced to its operating point, Mk carries
2.73 to 2.80 times Mq's current over {tt, ss, ff} x {3.0, 3.6 V} x {-20, 27, 70 C}, so a
mismatch of the two copies far larger than their area allows still leaves the decision on the
right side.

## Measured

All figures are from the schematic with its wire loads, on 2026-12-25. The processes at the
crossings take the res and cap corners of their locked corner (ss with wcs, ff with bcs), as
`signoff sim --corner slow,fast --at ...` does.

On the front end as it stands (tapped vcr, reference devices at 64x the unit's area), from the grid
run of `make pvt` (doc/pvt.md, commit bca135d):

| figure | tt | slow | fast | over the 27 points | deck |
|---|---|---|---|---|---|
| rdy above 0.9 VDD after pd falls (t_rdy_us) | 2.92 us | 3.25 us | 2.63 us | 1.94 to 4.22 us | benches/wake.sp |
| wake-up (t_us) | 11.96 us | 14.46 us | 9.65 us | 9.33 to 14.46 us | benches/wake.sp |
| function, two wakes (err_pct) | 0.094 % | 0.117 % | 0.065 % | 0.050 to 0.117 % | benches/func.sp |
| power-down supply (ipd_na) | 0.083 nA | 0.065 nA | 0.472 nA | 0.064 to 0.472 nA | benches/supply.sp |

The larger reference starts more slowly, so rdy now rises 2 to 4 us after pd falls.

The table below was measured on the park branch, before it was merged with the tapped vcr and
the larger reference (the first circuit's vcr and OTA, the reference's devices at 16x the unit's
area), and was not rerun; it shows the detector's behaviour over the grid, not today's timing.
At all 27 points of {tt, ss, ff} x {3.0, 3.3, 3.6 V} x {-20, 27, 70 C} (`--corner tt,slow,fast
--at temp=-20,27,70 --at vdd=3.0,3.3,3.6`). The startup column is the committed bench, whose
forced point is checked against a design current keyed to the temperature, so that it prints no
figure at ss 70 C and ff -20 C. The wake, func and supply columns are copies of the committed
decks under build/ whose guard takes the design current from the point itself (18 times the
reference diode's current in the first DC point) and which also print rdy. The detector columns
are from a deck with iref and park alone, loaded as in the startup bench, pd released at full
supply, 14 pF on iin and on vout.

| point | rdy, startup (us) | rdy, wake (us) | unit current at rdy / final | release step (mV) | wake t_us | func err_pct | ipd_na | detector draw (uA) |
|---|---|---|---|---|---|---|---|---|
| tt 3.0 V -20 C | 1.04 | 1.08 | 1.48 | 0.56 | 8.89 | 0.132 | 0.036 | 0.20 |
| tt 3.0 V 27 C | 1.19 | 1.24 | 1.16 | 0.50 | 10.00 | 0.075 | 0.045 | 0.26 |
| tt 3.0 V 70 C | 1.34 | 1.39 | 0.93 | 0.46 | 10.61 | 0.022 | 0.074 | 0.34 |
| tt 3.3 V -20 C | 0.88 | 0.91 | 1.73 | 0.61 | 8.76 | 0.178 | 0.036 | 0.20 |
| tt 3.3 V 27 C | 1.03 | 1.07 | 1.33 | 0.55 | 9.85 | 0.119 | 0.047 | 0.26 |
| tt 3.3 V 70 C | 1.16 | 1.20 | 1.05 | 0.51 | 10.44 | 0.064 | 0.081 | 0.34 |
| tt 3.6 V -20 C | 0.77 | 0.80 | 2.00 | 0.67 | 8.66 | 0.203 | 0.037 | 0.20 |
| tt 3.6 V 27 C | 0.90 | 0.94 | 1.52 | 0.60 | 9.73 | 0.152 | 0.050 | 0.26 |
| tt 3.6 V 70 C | 1.03 | 1.07 | 1.19 | 0.55 | 10.31 | 0.098 | 0.092 | 0.34 |
| ss 3.0 V -20 C | 1.15 | 1.18 | 1.70 | 0.51 | 9.69 | 0.122 | 0.036 | 0.14 |
| ss 3.0 V 27 C | 1.32 | 1.36 | 1.34 | 0.46 | 10.84 | 0.071 | 0.043 | 0.18 |
| ss 3.0 V 70 C | no figure | 1.54 | 1.08 | 0.43 | 11.36 | 0.021 | 0.058 | 0.24 |
| ss 3.3 V -20 C | 0.97 | 1.01 | 1.98 | 0.56 | 9.55 | 0.179 | 0.036 | 0.14 |
| ss 3.3 V 27 C | 1.13 | 1.18 | 1.53 | 0.51 | 10.68 | 0.119 | 0.043 | 0.18 |
| ss 3.3 V 70 C | no figure | 1.33 | 1.22 | 0.47 | 11.18 | 0.067 | 0.058 | 0.24 |
| ss 3.6 V -20 C | 0.85 | 0.88 | 2.28 | 0.62 | 9.45 | 0.209 | 0.036 | 0.14 |
| ss 3.6 V 27 C | 1.00 | 1.02 | 1.74 | 0.56 | 10.56 | 0.159 | 0.043 | 0.18 |
| ss 3.6 V 70 C | no figure | 1.18 | 1.37 | 0.51 | 11.04 | 0.104 | 0.059 | 0.24 |
| ff 3.0 V -20 C | no figure | 0.96 | 1.21 | 0.61 | 8.01 | 0.131 | 0.049 | 0.30 |
| ff 3.0 V 27 C | 1.07 | 1.11 | 0.94 | 0.55 | 8.93 | 0.067 | 0.074 | 0.40 |
| ff 3.0 V 70 C | 1.21 | 1.26 | 0.75 | 0.50 | 9.53 | 0.017 | 0.172 | 0.52 |
| ff 3.3 V -20 C | no figure | 0.81 | 1.42 | 0.67 | 7.88 | 0.172 | 0.061 | 0.30 |
| ff 3.3 V 27 C | 0.93 | 0.96 | 1.09 | 0.60 | 8.79 | 0.108 | 0.098 | 0.40 |
| ff 3.3 V 70 C | 1.05 | 1.09 | 0.86 | 0.55 | 9.37 | 0.052 | 0.218 | 0.52 |
| ff 3.6 V -20 C | no figure | 0.71 | 1.65 | 0.73 | 7.79 | 0.197 | 0.081 | 0.30 |
| ff 3.6 V 27 C | 0.80 | 0.85 | 1.25 | 0.65 | 8.67 | 0.139 | 0.135 | 0.40 |
| ff 3.6 V 70 C | 0.92 | 0.96 | 0.97 | 0.59 | 9.23 | 0.081 | 0.284 | 0.52 |

At every point rdy rose once after pd fell and stayed high in wake, was high when func sampled
vout at 49, 169 and 239 us and at the end of supply's active window, and was low (under 4 nV)
at 189 us in func and over supply's parked window. The release step is the same on iin and on
vout.

Other figures, from decks with iref and park alone unless named:

| figure | value | points |
|---|---|---|
| rdy rise, 0.3 to 2.3 V | 0.25 to 0.69 us | 27 |
| rdy past either rail at rdyb's edges | under 60 mV | tt 3.3 V 27 C; ss 3.0, 3.6 V -20 C; ff 3.0, 3.6 V 70 C |
| first inverter threshold | 0.92 to 1.09 V | 7 |
| Mw's current once ready | 1.1 fA (ss 3.0 V -20 C) to 48 pA (ff 3.6 V 70 C) | 4 |
| rdy with the start-up cut (Ms's drain on vdd, the reference stays dead), 190 us after pd falls | under 4 nV, d no lower than vdd - 1 mV | 27 |
| rdy with iref held in power-down and park's pd released, over 20 s | under 0.25 uV, d at 2.31 V or more | 27 |
| startup bench on the copy with the start-up cut (tools/patched_run.tcl) | no t_rdy_us: rdy never reaches vdd/2 | tt, slow, fast |

## Unmet or thin

- rdy rises before vbn is within 1 % of its final value (on the park branch: 0.7 to 1.5 us after
  pd falls, with the reference's current at 0.75 to 2.3 times its final value). On the merged
  front end rdy rises at 1.9 to 4.2 us and the wake-up settles in 14.5 us at worst.
- The decision is a ratio and carries no level beyond the leakage of Mw. On a 1 ms supply ramp
  with pd low, rdy rises 220 to 350 us into the ramp, at 0.8 to 1.1 V of supply, while the
  reference's loop runs starved at 2e-6 (at -20 C) to 0.47 (at 70 C) of its final current. In a
  run of the whole front end on that ramp (tt 3.3 V 27 C, ss 3.0 and 3.6 V -20 C, ff 3.6 V 70 C,
  Vc = 0, 1 uA) vout ended within 1 mV of its value at 1 uA in func, and iin within 60 uV of
  vcm. No bench checks this case.
- With the reference held off at ss -20 C, the currents into d are a few fA. The DC operating
  point then fails Newton and falls back to a transient operating point with d at 1.1 to 1.3 V,
  from which a 20 s transient drifts to d = 0 (rdy high) through ngspice's 1 pS gmin; with gmin
  at 1e-15 S it holds at 1.4 to 1.6 V. The sequence that the circuit meets, d preset to vdd in
  power-down and pd released with the reference off, holds rdy low at every point (table above).
- The detector draws 0.26 uA at tt and 0.52 uA at ff 70 C (park branch).

## Layout

`layout/park.tcl` draws the cell in Magic from the kit's device generators (`make
build/gds/park.gds`). The cell is 131.9 um wide and 32.7 um high (4 313 um2), with its lower left
corner at the origin. Cr, the 16u x 16u MIM, takes the left end, with its bottom plate strapped
down to the vss rail and its top plate brought down a via stack beside it to the rdy track. To its
right two rows of devices face each other across a channel of ten Metal2 tracks, which carry pd,
pdb, vbn, pg, rdyb, rdy, vcm, vcmt, d and x1 from the bottom up.

The NMOS row stands on a 2 um vss rail along the bottom edge and holds Mi1n, Mk, Mi2n, Mi3n and
Mi4n. The PMOS row hangs from a 2 um vdd rail and holds Mi1p, Mq, Mpu, Mw, Mi2p, Mi3p, Mi4p and the
park switches. Mw is drawn as two 5u/0.45u units and each switch as two 6u/0.45u units, one unit a
finger of the schematic's device; LVS adds their widths. The PMOS row is shifted 0.9 um against
the NMOS row so that no Metal1 riser of one net runs beside one of another.

Every MOS has its own guard ring, tied at its corners to its rail, so the wells of Msi and Mso are
on vdd. The two units of Msi face each other with their iin contacts across one gap, and so do
those of Mso with vout. iin and vout stay on Metal2 from that gap straight up to their pads, which
sit above the vdd rail on the top edge. Each is about 10 um of wire, crosses the vdd rail once at
0.6 um width, and runs beside no other net. The contacts at the outer sides of the switches go
down to the channel, Msi's to the vcm track and Mso's to the vcmt track. The only shapes on Metal3
and Metal4 are the 1.8 um landing pads of Cr's two via stacks, at x 8.7 to 10.5, y 0.1 to 1.9
(bottom plate to vss) and x 19.8 to 21.6, y 4.1 to 5.9 (top plate to rdy), so you should route
the top cell around those two squares.

Each port is a Metal2 pad on the cell's outline (coordinates in um from the cell's lower left
corner):

| port | pad x | pad y | edge |
|---|---|---|---|
| vdd | 23.5 to 27.5 | 30.7 to 32.7 | top |
| vss | 0.5 to 4.5 | 0 to 2 | bottom |
| pd | 65.9 to 67.9 | 0 to 2 | bottom |
| pdb | 68.9 to 70.9 | 0 to 2 | bottom |
| vbn | 71.9 to 73.9 | 0 to 2 | bottom |
| pg | 74.9 to 76.9 | 0 to 2 | bottom |
| rdyb | 77.9 to 79.9 | 0 to 2 | bottom |
| rdy | 93.95 to 95.95 | 0 to 2 | bottom |
| vcm | 126.885 to 128.885 | 0 to 2 | bottom |
| vcmt | 129.885 to 131.885 | 0 to 2 | bottom |
| iin | 110.41 to 112.41 | 30.7 to 32.7 | top |
| vout | 121.99 to 123.99 | 30.7 to 32.7 | top |

`make leaf-check CELL=park` at commit 845a76c passes drc (the kit's KLayout deck, no violation)
and lvs (15 devices and 12 ports match the schematic without its wire loads). `tclsh
meas/layout_rules.tcl build/gds/park.gds park` finds no violation: the farthest N+ active lies
1.94 um from a substrate tie, and the least wide-line margins are 1.88 um on Metal1 and 0.36 um on
Metal2. On an earlier layout (commit 6954988, before vcmt), lvs failed with Mk's gate moved from
vbn to pg in a scratch copy of the script, as it should. The taps from the sources to the rails are
0.3 um Metal1 risers a few um long, narrower than the rails. They carry under 1 uA at rest and the
inverters' switching currents.
