# Layout

The front end is drawn in Magic by Tcl scripts, one short script for each leaf cell and one for
the top cell `dalvane`, which places the leaves and wires them. Nothing is drawn by hand and no
GDS is kept in the repository: `make layout` writes `build/gds/dalvane.gds` from the scripts.

![dalvane layout](img/dalvane_layout.png)

## Floorplan

The seven leaves stand in one row with their lower edges aligned, 8 um apart. The top cell is
1580.6 x 148.2 um, from (-0.5, -20.0) to (1580.1, 128.2), with the row's lower left corner at the
origin.

| instance | cell | size (um) | notes |
|---|---|---|---|
| xiref | iref | 319.6 x 49.8 | NMOS row with M1 among the four M2 units, PMOS mirror row, start-up at the right end |
| xpark | park | 131.9 x 32.7 | switches Msi and Mso next to their iin and vout pads |
| xvcmb | vcmb | 254.9 x 89.0 | input pair as a cross-coupled quad in two rows, PMOS row, Cc units below |
| xvcr | vcr | 72.4 x 112.2 | the matched column of the pair and replica, the tap's three rhigh bars |
| xcf | cfb | 51.1 x 57.8 | four 24.05 um MIM units |
| xota | ota | 247.0 x 83.6 | input pair in two matched rows, second stage and Cc below |
| xalc | alc | 455.4 x 105.4 | logic and transconductor in one NMOS and one PMOS row, the sink Msk above them under the four Ch units, Rs along the top, Rd and Rped as bars at the right ([alc](#alc)) |

vcr, cfb and ota sit side by side so that iin and vout, which join all four of park, vcr, cfb
and ota, stay short. vcmb sits between park and vcr, so that vcmt, the tap's return, joins three
neighbours, and vcmb's vcm pad lies on the way from park to ota's inp. The block notes in
`doc/blocks/` describe each leaf's own floorplan and matching.

alc, the ambient-light servo, stands at the right end of the row. Its iin port is the drain of
the sink Msk, on the front end's most sensitive node, and its pad is 5.6 um from alc's left
edge, so the top track of iin runs on only from ota's inn pad (at x = 992.5) to alc's (at
x = 1130.8), 138.3 um; in any place inside the row alc would lengthen iin, and vout with it, by
its whole width and the gap, 463.4 um.

Every leaf brings its ports out as 2 x 2 um (supplies 4 um) Metal2 pads on its top or bottom
edge and keeps Metal3 and Metal4 free, but for the via stacks that bring the MIM plates down to
Metal2. The top cell routes in two channels, one above the row and one below it. Each net gets a
Metal3 track in the channel of each edge that its pads are on, and a Metal2 stub from every pad
to its track. A net with pads on both edges also gets a Metal4 riser in a gap between two
leaves. Tracks are packed from the left, with 1 um between them. The supply tracks (vdd above,
vss below) are 3 um wide. The pins of `dalvane` are labelled on Metal3 at the left end of their
tracks. The top channel holds 6 tracks and the bottom channel 8.

## Nets

| net | leaf ports | pin | Metal4 riser (x, um) |
|---|---|---|---|
| vdd | xiref vdd, xpark vdd, xvcmb vdd, xota vdd, xalc vdd | yes | |
| vss | xiref vss, xpark vss, xvcmb vss, xota vss, xvcr vss, xcf vss, xalc vss | yes | |
| pd | xiref pd, xpark pd | yes | |
| pdb | xiref pdb, xpark pdb, xvcmb pdb | no | 464.0, between park and vcmb |
| vbn | xiref vbn, xpark vbn, xvcmb vbn, xota vbn, xvcr vbn, xalc vbn | no | |
| pg | xiref pg, xpark pg, xalc pg | no | |
| rdy | xpark rdy, xota rdy | no | 804.6, between vcr and cfb |
| rdyb | xpark rdyb, xvcr rdyb, xalc rdyb | no | |
| vcm | xpark vcm, xota inp, xvcmb vcm, xalc vcm | yes | 1118.7, between ota and alc |
| vcmt | xpark vcmt, xvcmb fb, xvcmb out, xvcr vcmt, xalc vcmt | no | 1121.2, between ota and alc |
| iin | xpark iin, xota inn, xvcr iin, xcf iin, xalc iin | yes | |
| vout | xpark vout, xota out, xvcr vout, xcf vout, xalc vout | yes | 866.2, between cfb and ota |
| vc | xvcr vc | yes | |
| amb | xalc amb | yes | |

vcmb's fb and out are separate ports of the leaf. The top cell joins them on vcmt, fb by a stub
to the top track and out by a stub to the bottom track, so vcmb runs as a unity-gain buffer of
vcm. `make layout` prints the place of each riser. With alc at the right end the risers of vcm
and vcmt moved from the gap between vcmb and vcr to the one between ota and alc, and vout's from
the gap between vcr and cfb to the one between cfb and ota, the nearest to the middle of each
net's pads; so the top tracks of vcm and vcmt now run on over ota to that riser, in the channel
that also carries iin's.

## Building and checking

| command | what it does |
|---|---|
| `make layout` | draws every leaf and the top cell, writes `build/gds/dalvane.gds` |
| `make build/gds/CELL.gds` | one leaf alone |
| `make leaf-check CELL=vcr` | DRC and LVS of one leaf while you work on it (about 10 s) |
| `make rules` | the project's own measurement of the latch-up distance and the wide-line spacings |
| `make layout-png` | the picture above and those of vcr, vcmb and alc, plotted by Magic from the GDS |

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

## alc

![alc layout](blocks/alc_layout.png)

`layout/alc.tcl` draws the ambient-light servo, 455.4 x 105.4 um, from (-0.5, 0) to
(454.9, 105.4); all 93 devices of `xschem/alc.sch` at their schematic sizes.

- Rows (the `rows::` helpers, as park and iref): 49 NMOS on the vss rail (y 0 to 2.0, the row
  from x = 10.5 to 424.5), 17 Metal2 tracks from y = 15.7 at 1 um, and 38 PMOS hanging from the
  vdd rail (y 56.0 to 58.0, the row from x = 11.5 to 320.1). Mi12 is four 19.25u units; every
  other device is one unit. The hold node's devices (Mr7, Mcl, Mh1, Mh2) and the iin devices
  (Mx2, Mi12, and Mi11 eighth in the NMOS row) stand at the left end, the logic in the middle, the transconductor (Mg1,
  Mg2, Mt1, Mt2, Mp1) at the right end under its resistors. Mr7's drain (vdd) rises from the
  NMOS row to the vdd rail left of the PMOS row.
- Tracks: `alc::pack` packs the nets from the left, and from the bottom under one constraint:
  where a riser comes up from the NMOS row and a riser of another net comes down from above at
  the same x, the rising net's track lies below the other's. The port nets' tracks run on to their
  columns at the right end, where `rows::ports_down` turns them down to the bottom edge, lowest
  track first.
- Wells of their own: Mx2's guard ring and n-well are on iin and Mx1's on vcmt; `rows::mos` and
  `rows::pmos` take a body net (their source here) and strap the ring to that terminal's riser
  instead of the vdd rail (`layout/lib.tcl`; a call without it draws as before, and park's and
  iref's GDS are unchanged, XOR 0).
- The sink Msk above the vdd rail: two rows of eight 10u/40u fingers (y 62.1 to 74.1 and 78.3
  to 90.3, x 14.0 to 338.9), which LVS merges into its 160u/40u, ng = 16; drains (odd columns)
  on a Metal1 bus under each row, sources (even) on a Metal2 bus under that, gates on a Metal1
  bus above. Via stacks tie both guard rings to a Metal5 vss bar.
- Left edge, left of the PMOS row, so that iin and h pass by no n-well: the vdd strap (Metal2,
  x 0 to 4) from the vdd rail to its pad; the iin trunk (Metal2, x = 5.6) from the channel past
  both drain buses to its pad; the h trunk (x = 7.6) from the channel to both gate buses and to
  the via stack of the Ch top plates; the sk trunk (x = 11.3) from both source buses to Rs.
- The hold node h: its channel track runs only from the trunk to Mh1, x = 7.6 to 22.5; the
  nearest n-well is Mh2's, 3.5 um from the trunk (Mh2's source is h itself); above the rail h
  is the sink's gate buses and the Ch top plates, with the vss bottom plates between those and
  everything below.
- Ch1 to Ch4: a 4 x 1 array of 32 um units over the left of the sink (x 18.0 to 152.6); top
  plates on a TopMetal1 bar to the stack on the h trunk, bottom plates on the Metal5 vss bar,
  which runs to the vss column at the right edge.
- Rs: one straight 12u x 397u bar along the top (x 15.8 to 414.0), sk at its left end, vss at
  its right end down a Metal1 column at the right edge to the vss rail.
- Rd as 18 bars of 1u x 50u and Rped as 6 bars of 1u x 51.5u (x 344.8 to 390.7, from y = 33.0),
  joined by Metal1 alternately at the top and the bottom, so that both ends of each stand at the
  bottom over the channel; LVS merges the series bars into 900u and 309u.
- Ct: a 10 um unit right of the bars, its top plate down a stack to the td track, its bottom
  plate on the Metal5 vss bar.
- Metal3 and Metal4 carry only the via stacks; Metal5 the vss bar and the bottom plates,
  TopMetal1 the top plates.

| port | edge | pad (x1, y1, x2, y2 in um) |
|---|---|---|
| vdd | top | 0.0, 103.42, 4.0, 105.42 |
| iin | top | 4.6, 103.42, 6.6, 105.42 |
| vss | bottom | 0.0, 0.0, 4.0, 2.0 |
| vcmt | bottom | 410.82, 0.0, 412.82, 2.0 |
| rdyb | bottom | 413.82, 0.0, 415.82, 2.0 |
| vcm | bottom | 416.82, 0.0, 418.82, 2.0 |
| vbn | bottom | 419.82, 0.0, 421.82, 2.0 |
| vout | bottom | 422.82, 0.0, 424.82, 2.0 |
| pg | bottom | 425.82, 0.0, 427.82, 2.0 |
| amb | bottom | 428.82, 0.0, 430.82, 2.0 |

Checks at the working tree of 2026-12-26:

| command | result |
|---|---|
| `make build/gds/alc.gds` | writes the GDS |
| `make leaf-check CELL=alc` | DRC no violation; LVS 93 devices and 10 ports match |
| `make layout build/lvs/dalvane.spice`, then `signoff run signoff/dalvane_drawn.toml --only drc,lvs` | DRC no violation; LVS 165 devices and 8 ports match |
| `make rules` | no violation; lu_b_max_um = 8.44 (in iref, as before); least wide-line margins 0.06, 0.19 and 0.76 um on Metal1 to Metal3, none printed on Metal4 (1.26 um before alc), 0 um on Metal5 |
| `make check` | 180 tests, 0 failed |
| `patch -p1 --dry-run < tests/cases/layout_vcr_iin_pad_open.patch` | applies; on a patched copy `make layout` and LVS fail: port iin lacks 4 sg13_hv_pmos body, 2 sg13_hv_pmos source/drain |

The extraction, the function_typical row and the models configuration ran on the front end
with alc in the sign-off run of the README (below).

Design failures met while drawing:

- The 32 um Ch units came out 30 um. Magic's cap_cmim generator clamps w and l to its own
  wmax = lmax = 30 um, with only a line on stderr, and LVS compares the merged area and
  perimeter, which no number of smaller units matches (four 32 um squares are the least
  perimeter for their area). The kit's own PCell allows 1 mm and 8 pF, and the deck's MIM.g
  5625 um2; `alc.tcl` passes `wmax 32 lmax 32` to the generator.
- `rows::finish` stopped on 18 pairs of colliding risers (such as "pga at 141.52 and pre at
  141.52"): with 83 devices, risers from the NMOS row and from the PMOS row met at one x with the
  rising net's track above the falling one's. Moving each PMOS device on until its risers
  cleared the NMOS ones made the PMOS row end at x = 361.6 instead of 316.7 and ran it into
  the resistors; the packer's vertical constraint above orders the tracks instead, in 15 tracks
  (17 with the ports' tracks run on to the right end), with no cycle.
- DRC V1.b (Min. Via1 space 0.22 um), 8 errors at y = 31.377 on the resistor chains' end
  contacts: `rows::drop` adds a 0.4 um Via1 at its point, beside the generator's own Via1 on the
  rhigh contact. The chains' risers start from the contact without a via.
- LVS: "the ports vout and vcm are shorted", and vout with vcmt, amb, rdyb, vbn and pg:
  `rows::ports_down` expects its nets from the lowest track up, and with packed tracks the port
  columns crossed lower port tracks. The ports are now sorted by track.
- LVS then: vout with vcmt, vcm with rdyb and vbn, amb with pg shorted: the packer had put a net
  behind a port net on one track, not knowing that a port's track runs on to its column at the
  right end. A port net's span now reaches the right end.
- The first cut had an rdy port with no device on it, a lone pad that LVS accepted. The port
  was taken out of the schematic, the symbol, the top cell and the layout; the vss column at the
  right edge now stands 4 um beyond the last port column, clear of the sink rings' via pads, and
  the cell is 1.0 um wider than the first cut. DRC and LVS of the leaf and of the front end pass.

## Results

The leaf checks ran at commit 845a76c (vcmb, vcr, park) and 12e2981 (iref, cfb, ota), and alc's
at the working tree of 2026-12-26 whose layout scripts are those of commit 3c9b10d. The front
end's checks come from the README's sign-off run (`.ci/run` on a clean clone, commit 3c9b10d),
where `signoff/dalvane_drawn.toml` ended SIGNOFF PASS.

| cell | DRC (kit's KLayout deck) | LVS | run |
|---|---|---|---|
| iref | no violation | 15 devices, 6 ports | `make leaf-check CELL=iref` |
| park | no violation | 15 devices, 12 ports | `make leaf-check CELL=park` |
| vcmb | no violation | 13 devices, 7 ports | `make leaf-check CELL=vcmb` |
| vcr | no violation | 12 devices, 7 ports | `make leaf-check CELL=vcr` |
| cfb | no violation | 4 devices, 3 ports | `make leaf-check CELL=cfb` |
| ota | no violation | 13 devices, 7 ports | `make leaf-check CELL=ota` |
| alc | no violation | 93 devices, 10 ports | `make leaf-check CELL=alc` |
| dalvane | no violation | 165 devices, 8 ports | `signoff run signoff/dalvane_drawn.toml` |

The front end's extraction holds 8352 fF of wiring capacitance (4797 fF before alc), the
function_typical row read 0.0878 % of full scale at tt on the extracted front end (limit 1.0 %),
and LVS caught the planted layout fault. `make rules` on the same GDS puts the farthest N+ active
8.44 um from a substrate tie and finds no short space beside a wide line. Its least margins are
0.06 um on Metal1, 0.19 um on Metal2 and 0.76 um on Metal3, and on Metal4 it printed no margin
(no wide line there faces another within its rule). On Metal5 the margin is 0 um, where the
generator's MIM units stand exactly at the rule.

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
the input. The analog configuration's fault entry checks that LVS then fails. With alc in the
row the patch still applies, and LVS of the patched front end fails with "port iin lacks 4
sg13_hv_pmos body, 2 sg13_hv_pmos source/drain" (at the working tree of 2026-12-26).
