# ota: two-stage Miller OTA, NMOS input

Schematic `xschem/ota.sch` (symbol `xschem/ota.sym`), ports `vdd vss inp inn out vbn rdy`.
In the front end: inp = vcm, inn = iin (virtual ground), out = vout.

## Circuit and sizes

| device | type | W/L (fingers) | current | why |
|---|---|---|---|---|
| M1, M2 | sg13_hv_nmos | 160u/12u (16) | 4 uA each | input pair; 1920 um2 each for 1/f, because the tap multiplies the OTA's input noise by 1/f = 2.2 at the front end's input; gm/ID ~17; separate instances |
| M3, M4 | sg13_hv_pmos | 40u/10u (4) | 4 uA each | mirror load; long L keeps its 1/f small at the input (0.62 uV/rtHz each, scaled by gm3/gm1); I*L/W = 1 uA as M6 |
| M5 | sg13_hv_nmos | 8u/4u (4) | 8 uA | tail, 4 fingers of the reference's 2u/4u unit on vbn |
| M6 | sg13_hv_pmos | 80u/2u (16) | 40 uA less the tap's current | output; same I*L/W as M3, so VSG6 = VSG3 (small systematic offset); vout reaches VCM |
| M7 | sg13_hv_nmos | 40u/4u (20) | 40 uA | sink, 20 fingers of the 2u/4u unit (22 uA at slow); it also sinks the tap's current, up to 15 uA at the 0.6 V crest |
| M8 | sg13_hv_pmos | 1u/0.5u | 0 | hold: rdy low pulls x1 to vdd (M6 off, stage 1 stays biased); off when rdy is high |
| Rz | rhigh | 1u x 22u | - | nulling resistor, ~30 kOhm at tt (about 5x 1/gm6): a left-half-plane zero near 2 MHz; sized for the fast corner, where rhigh is low and gm6 is low |
| Cc | cap_cmim | 4 x (24u x 24u) | - | Miller cap, 3.5 pF: GBW = gm1/(2 pi Cc) ~3 MHz; slew 8 uA/Cc; four units in parallel because the MIM generator stops at 30 um |

Cc's bottom plate is on out (low impedance); Rz sits between x1 and Cc. Each net carries a wire
load to vss (`lvs_ignore=open`, 2 fF per 10 um of estimated route). There is no separate OTA bias
branch: tail and sink mirror vbn directly, so the OTA draws about 48 uA at tt with no tap current.

While rdy is low and vbn is live, M7 still sinks 40 uA from out: the park switch that holds vout at
vcmt carries it from vcmb (doc/blocks/park.md).

## Layout

Cc was split into four 24u x 24u units for the layout (z on each top plate, out on each bottom
plate). The units total 3.529 pF against 3.492 pF for the 48u square (+1.0 %). At tt the loop
bench moved from 77.74 deg at 557.5 kHz to 77.68 deg at 554.5 kHz. The zt bench did not change,
giving 187.8 kOhm at vc = 0 and 659.9 kOhm at vc = vdd, both before and after. Those runs also
include cfb's split of Cf into units.

`layout/ota.tcl` draws the cell in five bands. From the bottom up they are the sink M7 and the
tail M5 beside the Cc units, the PMOS row (M3, M4, M6, M8 and Rz laid along x), the M1 row and the
M2 row. Every MOS keeps the generator's guard ring, contacted all round and tied to its supply.
Source and drain columns leave the ring on Metal2 at the bottom, to a Metal1 bus for the odd columns
and a Metal2 bus below it for the even ones. Gates leave on Metal2 over the top of the ring to a
Metal1 bus. Four trunks at the left edge carry vss, d2, inp and tail between the bands, and tail,
rdy and vdd run up the right edge. The Cc units stand in one row. A TopMetal1 bar joins their top
plates and drops through a via stack to Rz, and a Metal5 bar joins the bottom plates and drops
onto the out pad.

M1 and M2 are each one 16-finger device, 200 um long, so they are stacked in two rows rather than
placed side by side. Both rows have the same orientation and the same wiring, with a 10u/12u
dummy finger at each end whose gate, source, drain and ring are on vss. LVS drops the four
dummies. M2 is the top row, so inn runs from its gate bus straight to its pad, and no out or
supply wire crosses that part of the cell. The pair is not common-centroid.

| port | pad (um, in the cell) | edge |
|---|---|---|
| vss | 0..4 x 0..2 | bottom |
| vbn | 27.38..29.38 x 0..2 | bottom |
| out | 121..123 x 0..2 | bottom |
| inp | 3.4..5.4 x 81.6..83.6 | top |
| inn | 121.73..123.73 x 81.6..83.6 | top |
| rdy | 240.06..242.06 x 81.6..83.6 | top |
| vdd | 242.96..246.96 x 81.6..83.6 | top |

The cell is 246.96 um x 83.6 um (0.0206 mm2), with a bounding box from 0, 0 to 246.96, 83.6. The
via stacks put 2 um x 2 um pads on Metal3 and Metal4 at 121..123 x 0.5..2.5 (out, over its pad) and
at 175.3..177.3 x 30..32 (z). Keep top-cell routing on those layers clear of them. The Cc units
and their bars take Metal5 and TopMetal1 over 121..227.6 x 0.5..32.5.

`make leaf-check CELL=ota` at commit af8944c passes on both checks: DRC finds no violation (KLayout
deck) and LVS matches 13 devices and 7 ports. `tclsh meas/layout_rules.tcl build/gds/ota.gds ota`
finds no violation. The worst N+ active lies 5.44 um from a substrate tie, and the wide-line
margins are 0.36 um on Metal1 and 0.19 um on Metal2. Metal5 again sits exactly on the rule at the
generator's 0.6 um gap between Cc units.

## Figures (schematic with wire loads, scratch decks, ngspice)

These are the block's own runs on its first cut (input pair 80u/6u, M6 48u/2u, M7 24 uA), with an
ideal 2 uA bias unit, and were not rerun after the input pair and the output stage were enlarged
for the tapped vcr. In the front end as it stands the loop bench gives a phase margin of 77.7 /
80.5 / 74.7 deg at tt / slow / fast and 74.5 to 81.0 deg over the grid, and the noise bench puts
15.0 pA of the input noise at tt on the OTA (doc/budget.md, doc/pvt.md).

Bench: inp at VCM through 1 kOhm; vbn from an ideal 2 uA into a 2u/4u diode (bench only); rdy =
vdd; 250 kOhm (ideal, noiseless) || 3.5 pF from out to inn; 10 pF inn to vss; 5 pF at out; 0.5 uA
into inn (vout = VCM - 0.125 V). Loop gain by a Tian probe (series voltage and shunt current
injection, two AC runs) at the OTA output; the formula was checked on a loop of known gain.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| supply current (OTA, DC op) | 32.5 uA | 32.3 uA | 32.7 uA | <= 37 uA |
| phase margin, 250 kOhm | 76.4 deg | 92.2 deg | 63.8 deg | >= 60 tt, >= 57 worst |
| crossover, 250 kOhm | 785 kHz | 903 kHz | 761 kHz | ~0.65 MHz |
| gain margin (at phase -180) | 30.8 dB (16.4 MHz) | 25.4 dB (14.0 MHz) | 36.4 dB (18.5 MHz) | |
| phase margin / crossover, 500 kOhm | 81.1 deg / 777 kHz | - | 68.7 deg / 755 kHz | |
| loop gain at 1 Hz, 250 kOhm | 95.8 dB | 97.0 dB | 93.5 dB | >= 80 dB |
| loop gain at 1 kHz | 69.8 dB | 69.5 dB | 70.3 dB | >= 60 dB |
| GBW (\|A\| x f at 100 kHz) | 3.12 MHz | 3.01 MHz | 3.27 MHz | >= 2.5 MHz at slow |
| A at vout = VCM, no load current (1 GOhm feedback) | 88.9 dB | 91.3 dB | - | >= 80 dB |
| DC dvout/dvin over the 0.7 V swing (DC sweep, 250 kOhm load current) | 80..83 dB | 80..82 dB | 79..83 dB | >= 80 dB |
| input offset, systematic (v(inn) - v(inp)) | 44 uV | 49 uV | 39 uV | < 2 mV |
| offset at vout = VCM - 0.6 V | 80 uV | 87 uV | 76 uV | |
| en at 1 Hz (.noise, input-referred at inp) | 1.65 uV/rtHz | 1.57 | 1.70 | <= 2.7 |
| en at 1 kHz / 100 kHz | 53 / 24 nV/rtHz | 50 / 22 | 55 / 26 | |
| en integrated 0.5 Hz..1 kHz | 4.38 uV rms | 4.17 | 4.52 | (en/500k = 8.8 pA at tt) |
| M6 at vout = VCM: VSD / VSD,sat | 0.30 / 0.21 V | 0.30 / 0.19 V | 0.30 / 0.23 V | VSD,sat <= 0.2 V at slow |
| M7 at vout = VCM - 0.7 V: VDS / VDS,sat | 2.3 / 0.26 V | 2.0 / 0.25 V | 2.6 / 0.28 V | saturated |
| slew, falling / rising (0.15 V step at inp, ~0.5 V at out) | 1.7 / 2.2 V/us | 2.1 / 3.4 | 1.6 / 1.6 | 0.6 V in ~1 us |
| rdy low: supply / M6 current | 8.1 uA / 0.6 pA | 8.1 uA / 0 | 8.2 uA / 33 pA | M6 off |
| vbn = vss: supply (DC op) | 0.4 pA | 0.04 pA | 15 pA | leakage only |
| release: x1 within 10 mV after rdy rises | 0.91 us | 1.00 us | - | inside the 2 us share |

Input noise at 1 Hz (tt, from the devices' 1/f densities over gm1): M1, M2 0.98 uV/rtHz each; M3,
M4 0.62 uV/rtHz each; sum 1.64 uV/rtHz, as .noise gives.

Decks: `loop` (op, two AC runs, Tian), `noise` (.noise v(out) from the inp source, default solver),
`dc` (Ipd swept 0..2.8 uA, rdy low, vbn off), `slew` (transient, inp step), `rel` (transient,
rdy release with bench switches), all on the netlist of `xschem/ota.sch`, each corner from
`tools/corner.tcl` (tt: 3.3 V 27 C; slow: ss 3.0 V -20 C res/cap wcs; fast: ff 3.6 V 70 C res/cap bcs).

## Unmet or marginal

- DC gain with the load current: the DC transfer vout/vin over the swing reads 79 dB at the fast
  corner in the first 25 mV below VCM (80 dB at tt and slow); the small-signal loop gain at 1 Hz is
  93.5..97 dB. Its effect on Zt is about 20 Ohm in 250 kOhm.
- Phase margin spreads 64..92 deg over the corners because Rz (rhigh) spans about 2:1 between slow
  and fast; at slow the Rz zero sits near the crossover (no harm found: gain margin 25 dB).
- The 4 uA "bias branch" of the plan is not used.
- Mismatch offset was not simulated.

## Design failures met

- Layout, first run: pSD.i and pSD.j (pSD enclosure of a PFET gate and pSD space to an NFET gate,
  0.4 um under ThickGateOx) failed at the bottom end of every gate. The cause was `botc 0`. Without
  a bottom gate contact the generator puts the guard ring 0.25 um from the gate end. The fix was
  to draw gate contacts at both ends and leave the bottom ones unwired.
- Layout, first run: LU.d and LU.d1 (tie active more than 6 um beyond a contact) failed on the long
  rings. The cause was `gtc 0 gbc 0`, which contacts the ring on its left and right sides only, up
  to 100 um away on M1 and M2. The fix was to contact the ring all round and take the gates out on
  Metal2 through a via on each finger's top contact, over the ring, instead of on Metal1.
- Layout: M1.b failed at the z end of Rz. The cause was a 0.045 um notch between the resistor's end
  contact and a narrower Metal1 stub. The fix was a stub as tall as the contact.
- Layout: M8's drain via and its ring-tie strip, both 0.5 um wide Metal2, stood 0.23 um apart,
  under the 0.24 um wide-line space. A KLayout space check was used, before the project's rules
  script was run. The cause was ring ties 0.73 um from the end column, where the last column is a
  drain (one finger). The fix was to move the ties out to 0.83 um. The same check found 0.21 um
  Metal1 notches beside the dummies' gate ties, and those were filled.

- First cut, Rz = 1u x 8u (~11 kOhm, about 2x 1/gm6): PM 58.7 deg at tt, 59 deg at fast with
  1u x 16u. Cause: the Miller zero sat at ~9 MHz and the output pole (gm6 over ~8 pF of load and
  feedback) near 3 MHz; fast has low rhigh and low gm6. Fix: Rz = 1u x 22u; PM 64 deg at fast.
- Open-loop gain read 87 dB from v(out)/(v(inp) - v(inn)) with the AC on inp. Cause: the
  common-mode gain of the OTA (~3.7) enters that ratio in a closed loop. Fix: take A from the Tian
  run with inp quiet (A = -v(out)/v(inn)); it then equals the loop gain at 1 Hz, as it must.
