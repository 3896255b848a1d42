# cfb: feedback capacitor

Schematic `xschem/cfb.sch`, ports `iin vout vss`. Cf is the fixed feedback capacitor of the
transimpedance loop, in parallel with the vcr pair. It is 3.5 pF at tt, drawn as four cap_cmim
units of 24.05 um x 24.05 um in parallel, because the MIM generator stops at 30 um a side. The
four units total 3.544 pF against 3.536 pF for the single 48.3 um square they replace (+0.2 %).
The top plates (first terminal) are on iin, the quiet node, and the bottom plates are on vout. vss
only carries the schematic's wire-load capacitors.

## Layout

`layout/cfb.tcl` places the units as the generator's two-by-two array. The generator joins the
plates of each column only, so a TopMetal1 bar above the array joins the two top-plate columns and
a Metal5 bar below it joins the bottom plates. Each bar drops through a via stack to a Metal2 pad,
iin on the top edge and vout on the bottom edge. The vss pad is a lone Metal2 pad on the bottom
edge, and LVS accepts it as an unconnected port.

| port | pad (um, in the cell) | edge |
|---|---|---|
| iin | 27.05..29.05 x 53.25..55.25 | top |
| vout | 27.05..29.05 x -2.55..-0.55 | bottom |
| vss | 44.55..46.55 x -2.55..-0.55 | bottom |

The cell is 51.1 um x 57.8 um (0.00295 mm2), with a bounding box of 0, -2.55 to 51.1, 55.25. The via
stacks put 2 um x 2 um pads on Metal3 and Metal4 at 24.55..26.55 x 52.75..54.75 and at
24.55..26.55 x -2.55..-0.55. Keep top-cell routing on those layers clear of them.

`make leaf-check CELL=cfb` at commit 3074213 passes on both checks: DRC finds no violation (KLayout
deck) and LVS matches 4 devices and 3 ports. The project's own wide-line and latch-up measurement
(meas/layout_rules.tcl) finds no violation. The 0.6 um Metal5 gap between the generator's columns
sits exactly on the wide-line rule.

## Design failures met

- The TopVia1 of the iin stack failed TV1.d (TopMetal1 enclosure 0.42 um). The cause was a
  TopMetal1 bar exactly as tall as the 2 um via area. The fix was to make the bar 3 um tall, so
  the via has 0.5 um of TopMetal1 on each side.
- A rebuild drew the cell over the copy that an earlier run had saved in build/layout/cfb. The
  cause was `save cfb` in the script, because `lay::start` loads a saved cell and does not clear its
  paint. The GDS writer then failed with an I/O error. The fix was to drop the `save`, since
  build.tcl writes the GDS from memory.
