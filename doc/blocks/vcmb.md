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
