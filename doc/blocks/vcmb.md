# vcmb: the buffer of vcm for the tap's return

Schematic `xschem/vcmb.sch` (symbol `vcmb.sym`), ports `vdd vss vcm fb out vbn pdb`. In the front
end, vcm is the pin, and fb and out are joined as the net vcmt, which drives the lower end of
vcr's tap (Rb).

The tap returns the signal current of the feedback network, up to 15 uA at the 0.6 V crest of the
THD test (about 22 uA with rhigh at bcs). On the pin, that current would turn the user's source
impedance into a signal on vcm, which moves both the tap's return and, through the OTA, iin and
with it M2's gate drive. vcmb is a unity-gain buffer that carries the current instead, so the pin
sees only the gate current of two input pairs while the front end is active. The OTA's
non-inverting input stays on the pin, so neither the pin's source nor vcmb's output impedance
enters the main loop: vout reaches the OTA's input only through Cf and the pair.

The tap's current always leaves vcmb toward vout, because vout never rises above vcm. The output
stage therefore only has to source: a PMOS common-source stage over a small class-A sink, like the
OTA's second stage, behind an NMOS input pair like the OTA's, which takes the common mode at
VDD - 0.3 V.

## Circuit and sizes

| device | type | W/L (fingers) | current at tt | why |
|---|---|---|---|---|
| M1, M2 | sg13_hv_nmos | 160u/12u (16) | 0.95 uA each | input pair, M1 on vcm, M2 on fb; 1920 um2 each, because the buffer's 1/f noise reaches vout as Ra/Rb = 1.22 times its own; separate instances |
| M3, M4 | sg13_hv_pmos | 40u/20u (4) | 0.95 uA each | mirror load; twice the OTA's L halves the mirror's share of the input noise |
| M5 | sg13_hv_nmos | 2u/4u | 1.9 uA | tail, one reference unit on vbn; a low gm1 keeps the crossover under the output pole |
| M6 | sg13_hv_pmos | 48u/2u (8) | 5.7 uA plus the tap's current | output; sources up to about 22 uA of tap current at the crest, and M7's current and the OTA's sink while the front end is not ready |
| M7 | sg13_hv_nmos | 6u/4u (3) | 5.7 uA | sink, three reference units; at dark, when the tap carries nothing, gm6 at this current sets the output pole against the input pair's gate on fb |
| M8 | sg13_hv_pmos | 1u/0.5u | 0 | hold: pdb low (power-down) pulls x1 to vdd, so M6 is off; the buffer runs as soon as the reference does |
| Rz | rhigh | 1u x 22u | - | nulling resistor, about 30 kOhm at tt, over 1/gm6 at M6's least current |
| Cc | cap_cmim | 4 x (24u x 24u) | - | Miller capacitor, 3.5 pF |

The buffer draws 7.6 uA at tt (M5 and M7) besides the tap's current, which now comes from vdd
instead of from the pin. In power-down vbn is at vss, so the tail and the sink are off, and M8
holds M6 off: there is no path from vdd. vcmt then floats and sits at vcm through the tap and the
pair, which conducts from iin, held at the pin.

While the front end is not ready, the park switch Mso holds vout at vcmt rather than at the pin,
so that vcmb, not the user's source, carries the OTA's sink current (doc/blocks/park.md).

Wire loads (lvs_ignore=open): vdd 10 fF, vcm 6, fb 6, out 10, vbn 8, pdb 4, x1 8, d2 6, tail 8,
z 2.

## Figures

Simulated on the schematic view (leaves with their wire loads) with the sign-off's benches, at
the 12 crossings of {tt, ss, ff} x {3.0, 3.6 V} x {-20, 70 C} and the three locked corners, with
the vcm pin's source at 1 mOhm and at 10 kOhm, commit 1795719.

| figure | value | bench |
|---|---|---|
| phase margin, 500 kOhm, dark | 63.1 to 72.3 deg (limit 60 in the project's rows) | vcmb |
| phase margin, 500 kOhm, vout 0.6 V under vcm | 68.0 to 78.1 deg | vcmb |
| crossover, dark / full swing | 313 to 817 kHz / 372 to 896 kHz | vcmb |
| gain margin, dark / full swing | 17.0 to 22.3 dB / 8.4 to 13.5 dB | vcmb |
| input-referred noise share of the front end, 0.5 Hz to 1 kHz | 5.1 to 6.8 pA rms (2.1 to 2.8 uV rms at vcmt) | noise (split) |
| vcmt - vcm at the wake bench's final point (1 uA, 500 kOhm) | -0.040 to -0.030 mV | wake |
| supply current of the front end at tt (the row's point) | 54.5 uA (45.5 uA before vcmb) | supply |

The gain margin at full swing is the thinnest figure: at 0.6 V swing M6 carries about four times
its dark current, which moves the output pole up and lets the nulling zero and the pole at x1
lift the gain near 10 MHz.

## Layout

`layout/vcmb.tcl` draws the cell in Magic (`make build/gds/vcmb.gds`) with the device and bus
helpers of `layout/ota.tcl`. The cell is 254.9 um wide and 89.0 um high (0.0227 mm2), with its
lower left corner at the origin.

![vcmb layout](vcmb_layout.png)

### Floorplan

The cell is drawn in the OTA's bands. From the bottom up they are the tail M5 and the sink M7 at
the left end with the four 24u x 24u Cc units in a row to their right, the PMOS row (M3, M4, M6,
M8, then Rz laid along x), and the input pair in two rows. Every MOS keeps the generator's guard
ring, contacted all round and tied to its supply. Source and drain columns leave the ring on
Metal2 at the bottom, to a Metal1 bus for the odd columns and a Metal2 bus below it for the even
ones, and gates leave on Metal2 over the top of the ring to a Metal1 bus.

A TopMetal1 bar joins the top plates of the Cc units and runs right to a via stack at the far end
of Rz (node z). A Metal5 bar joins the bottom plates and drops through a via stack onto the out
pad, which sits under M6. M7's drain bus runs on Metal1 under the Cc units to that column, and a
Metal1 riser takes out up to M6's drain bus. The kit's DRC deck has no rule on metal under a MIM.

### Matching

M1 and M2 are drawn as a cross-coupled quad. Each 160u/12u device is split into two 80u/12u
halves of eight 10u/12u fingers, and the two rows read

    upper row:  dummy  M1b  M2b  dummy
    lower row:  dummy  M2a  M1a  dummy

so the halves of each device sit on opposite diagonals and M1 and M2 share one centroid in x and
in y. A linear gradient in either direction then cancels. Every half is drawn in the same
orientation. The 10u/12u dummy fingers at the row ends have their gate, source, drain and ring
on vss, and LVS drops them and merges each pair of halves into the schematic's 160u/12u device.
The mirror M3 and M4 (each 40u/20u, four fingers) stand side by side and are not interleaved.

Because the halves of each device sit on both sides, the nets of the pair leave the rows at both
edges. Metal2 trunks run up the left edge (vss, fb, d2, x1 and tail, outside in) and the right
edge (tail, x1, d2 and vcm, inside out, then pdb and vdd), and four Metal1 lanes above the upper
row carry vcm, fb, d2 and x1 from one side to the other. M1a's drains drop straight onto M6's gate
bus, and M2a's drains join the mirror on the left trunk. The tail comes up the left trunk from M5
to the lower row, and the right trunk joins the tail buses of the two rows.

### Ports

Each port is a Metal2 pad on the cell's outline, 2 x 2 um (vdd 4 x 2 um), in um from the cell's
lower left corner:

| port | pad x | pad y | edge |
|---|---|---|---|
| vss | 0 to 4.0 | 0 to 2.0 | bottom |
| vbn | 15.62 to 17.62 | 0 to 2.0 | bottom |
| out | 192.06 to 194.06 | 0 to 2.0 | bottom |
| vcm | 73.61 to 75.61 | 87.0 to 89.0 | top |
| fb | 175.59 to 177.59 | 87.0 to 89.0 | top |
| pdb | 248.4 to 250.4 | 87.0 to 89.0 | top |
| vdd | 250.9 to 254.9 | 87.0 to 89.0 | top |

fb and out are separate ports. The top cell joins them on its net vcmt.

The only shapes on Metal3 and Metal4 are the 2 um landing pads of the two via stacks, at 192.06
to 194.06 x 0.5 to 2.5 (out, over its pad) and at 234.76 to 236.76 x 30.0 to 32.0 (z). You should
keep top-cell routing on those layers clear of them. The Cc units, their bars and the stacks take
Metal5 and TopMetal1 over 87.46 to 237.26 x 0.5 to 32.5.

### Checks

`make leaf-check CELL=vcmb` at commit 845a76c passes DRC (the kit's KLayout deck, no violation)
and LVS (13 devices and 7 ports match the schematic without its wire loads). `tclsh
meas/layout_rules.tcl build/gds/vcmb.gds vcmb` finds no violation. The farthest N+ active lies
5.44 um from a substrate tie, and the least wide-line margins are 0.36 um on Metal1 and 0.19 um on
Metal2. Metal5 sits exactly on the rule at the generator's 0.6 um gap between Cc units, as in the
OTA.

### Design failures

- **LVS: vdd and pdb shorted** on the first build. Cause: the pdb and vdd risers at the right edge
  were spaced for their own widths (0.8 and 2 um), but their pads are 2 and 4 um wide, and the two
  pads overlapped by 0.1 um. Fix: the risers moved out to 7.0 and 9.5 um beyond the pair, which
  leaves 0.5 um between the pads.

## Unmet or thin

- The plan asked for vcmt within 1 mV of the pin before rdy rises. It is 0.72 to 0.97 V under it
  when rdy passes 0.1 VDD. After the reference starts, the OTA's sink draws its 40 uA through Mso
  from vcmt, and vcmb's M6 only turns on once x1 has slewed down from vdd, where M8 held it in
  power-down, at the tail current over Cc (about 0.5 V/us). rdyb's edge then pulls the charge of
  g1 through the tap. vout dips to 0.91 to 1.73 V at release and the wake-up still settles in
  7.4 to 14.6 us (limit 20). Gating the two sinks with rdy, and hanging vout on the pin as before,
  were tried and left the error at 0.2 to 0.5 V (doc/failures.md).
- The offset in mismatch: the thd bench prints `vcmt_offset_mv`, and over the 30 mismatch samples
  at tt and the 30 at ff, 3.0 V, -20 C of the sign-off run it lies between -0.54 and +0.44 mV,
  which moves vout's quiescent level by 1.22 times as much. No row holds it.
