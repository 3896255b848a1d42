# Layout

The front end is drawn in Magic by Tcl scripts, one short script for each leaf cell and one for
the top cell `dalvane`, which places the leaves and wires them. Nothing is drawn by hand and no
GDS is kept in the repository: `make layout` writes `build/gds/dalvane.gds` from the scripts.

![dalvane layout](img/dalvane_layout.png)

## Floorplan

The six leaves stand in one row with their lower edges aligned, 8 um apart. The top cell is
1118.2 x 146.2 um, from (-0.5, -18.0) to (1117.7, 128.2), with the row's lower left corner at the
origin.

| instance | cell | size (um) | notes |
|---|---|---|---|
| xiref | iref | 319.6 x 49.8 | NMOS row with M1 among the four M2 units, PMOS mirror row, start-up at the right end |
| xpark | park | 131.9 x 32.7 | switches Msi and Mso next to their iin and vout pads |
| xvcmb | vcmb | 254.9 x 89.0 | input pair as a cross-coupled quad in two rows, PMOS row, Cc units below |
| xvcr | vcr | 72.4 x 112.2 | the matched column of the pair and replica, the tap's three rhigh bars |
| xcf | cfb | 51.1 x 57.8 | four 24.05 um MIM units |
| xota | ota | 247.0 x 83.6 | input pair in two matched rows, second stage and Cc below |

vcr, cfb and ota sit side by side so that iin and vout, which join all four of park, vcr, cfb
and ota, stay short. vcmb sits between park and vcr, so that vcmt, the tap's return, joins three
neighbours, and vcmb's vcm pad lies on the way from park to ota's inp. The block notes in
`doc/blocks/` describe each leaf's own floorplan and matching.

Every leaf brings its ports out as 2 x 2 um (supplies 4 um) Metal2 pads on its top or bottom
edge and keeps Metal3 and Metal4 free, but for the via stacks that bring the MIM plates down to
Metal2. The top cell routes in two channels, one above the row and one below it. Each net gets a
Metal3 track in the channel of each edge that its pads are on, and a Metal2 stub from every pad
to its track. A net with pads on both edges also gets a Metal4 riser in a gap between two
leaves. Tracks are packed from the left, with 1 um between them. The supply tracks (vdd above,
vss below) are 3 um wide. The pins of `dalvane` are labelled on Metal3 at the left end of their
tracks. The top channel holds 6 tracks and the bottom channel 7.

## Nets

| net | leaf ports | pin | Metal4 riser (x, um) |
|---|---|---|---|
| vdd | xiref vdd, xpark vdd, xvcmb vdd, xota vdd | yes | |
| vss | xiref vss, xpark vss, xvcmb vss, xota vss, xvcr vss, xcf vss | yes | |
| pd | xiref pd, xpark pd | yes | |
| pdb | xiref pdb, xpark pdb, xvcmb pdb | no | 464.0, between park and vcmb |
| vbn | xiref vbn, xpark vbn, xvcmb vbn, xota vbn, xvcr vbn | no | |
| pg | xiref pg, xpark pg | no | |
| rdy | xpark rdy, xota rdy | no | 804.6, between vcr and cfb |
| rdyb | xpark rdyb, xvcr rdyb | no | |
| vcm | xpark vcm, xota inp, xvcmb vcm | yes | 724.4, between vcmb and vcr |
| vcmt | xpark vcmt, xvcmb fb, xvcmb out, xvcr vcmt | no | 726.9, between vcmb and vcr |
| iin | xpark iin, xota inn, xvcr iin, xcf iin | yes | |
| vout | xpark vout, xota out, xvcr vout, xcf vout | yes | 807.1, between vcr and cfb |
| vc | xvcr vc | yes | |

vcmb's fb and out are separate ports of the leaf. The top cell joins them on vcmt, fb by a stub
to the top track and out by a stub to the bottom track, so vcmb runs as a unity-gain buffer of
vcm. `make layout` prints the place of each riser.

## Building and checking

| command | what it does |
|---|---|
| `make layout` | draws every leaf and the top cell, writes `build/gds/dalvane.gds` |
| `make build/gds/CELL.gds` | one leaf alone |
| `make leaf-check CELL=vcr` | DRC and LVS of one leaf while you work on it (about 10 s) |
| `make rules` | the project's own measurement of the latch-up distance and the wide-line spacings |
| `make layout-png` | the picture above, from the GDS, by KLayout |

Magic writes its rhigh cells without the EXTBlock (111/0) and nSD (7/0) layers that the kit's
rule deck needs to recognise the device, so `layout/rhigh_marks.tcl` copies each rhigh cell's
SalBlock shapes to EXTBlock and its pSD shapes to nSD, as the kit's own rhigh cell draws them.

The sign-off judges the drawn front end in two configurations. `signoff/dalvane_drawn.toml`
(kind analog) runs the kit's KLayout DRC deck, LVS (Magic's extraction against
`build/lvs/dalvane.spice`, the top cell over the leaves' netlists without their wire loads), the
extraction, and the function_typical row on the extracted netlist, with the planted layout fault.
`signoff/dalvane.toml` lists `dalvane` with its layout, so every row there is simulated on the
extracted front end, but the loop bench, which breaks the loop at the OTA output inside the top
cell and so builds the front end from the leaves' schematics with their wire loads (the
specification states the phase margin on the schematic).

## Results

The leaf checks ran at commit 845a76c (vcmb, vcr, park) and 12e2981 (iref, cfb, ota), and the
sign-off run at 12e2981. The layout scripts are the same at both commits.

| cell | DRC (kit's KLayout deck) | LVS | run |
|---|---|---|---|
| iref | no violation | 15 devices, 6 ports | `make leaf-check CELL=iref` |
| park | no violation | 15 devices, 12 ports | `make leaf-check CELL=park` |
| vcmb | no violation | 13 devices, 7 ports | `make leaf-check CELL=vcmb` |
| vcr | no violation | 12 devices, 7 ports | `make leaf-check CELL=vcr` |
| cfb | no violation | 4 devices, 3 ports | `make leaf-check CELL=cfb` |
| ota | no violation | 13 devices, 7 ports | `make leaf-check CELL=ota` |
| dalvane | no violation | 72 devices, 7 ports | `signoff run signoff/dalvane_drawn.toml` |

That sign-off run ended SIGNOFF PASS. Its extraction holds 4797 fF of wiring capacitance, the
function_typical row read 0.0878 % of full scale at tt on the extracted front end (limit 1.0 %),
and LVS caught the planted layout fault. `make rules` on the same GDS puts the farthest N+ active
8.44 um from a substrate tie and finds no short space beside a wide line. Its least margins are
0.06 um on Metal1, 0.19 um on Metal2, 0.76 um on Metal3 and 1.26 um on Metal4. On Metal5 the
margin is 0 um, where the generator's MIM units stand exactly at the rule.

## Rules measured by the project

`meas/layout_rules.tcl` reads the GDS, flattens it and measures two of the kit's rules that the
specification names:

- LU.b: every point of N+ active outside the n-well (active not under pSD) lies within 20 um of
  a substrate tie (active under pSD, outside the n-well). The script samples each active strip
  on a 0.5 um grid, edges included, and prints `lu_b_max_um`, the largest distance found, so a
  figure can read up to 0.35 um short of the exact one.
- The space beside a wide line, over a parallel run above 1 um: 0.22 um beside Metal1 wider than
  0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um, 0.6 um where width and run pass
  10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um. A layer's shapes are
  merged and cut into maximal horizontal strips; the width of a strip is its smaller side, and
  two strips that face each other across a gap that other metal fills count as one shape there.
  It prints the number of short spaces and the least margin for each layer.

The script exits 1 on a violation and 2 when it cannot read its input. Its tests
(`tests/meas/layout_rules.test`) draw small layouts in Magic from `tests/cases/layout/*.tcl`,
each of which passes or breaks one rule by a known amount.

## Planted layout fault

`tests/cases/layout_vcr_iin_pad_open.patch` draws vcr's iin pad without the via array that
joins it to the iin bus, a slip that leaves the pair's sources and the column's well cut from
the input. The analog configuration's fault entry checks that LVS then fails.
