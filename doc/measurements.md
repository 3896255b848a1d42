# Measurement scripts and tools

The measurement scripts in `meas/` turn what a bench wrote into figures. Each runs as the bench's
`post` in signoff/dalvane.toml, after every run of the deck, in the project's root:

    tclsh meas/thd.tcl ?RUN_FOLDER?

The run folder defaults to `$SIGNOFF_DIR`, which signoff sets to the run's own folder. A script
prints its figures as `name = value` lines on stdout and exits 0, or prints one line
`SCRIPT: no figure: REASON` on stderr and exits 1, and then prints no figure at all. A missing or
empty file, a line that does not parse, a NaN or an infinity, or a missing parameter is such a
reason. A bench that refuses a figure by a guard writes no input file, so its script then reports
the missing file. The scripts are plain Tcl 8.6, and their tcltest suites in `tests/meas/` run
with `make check` on synthetic inputs whose answers are known.

## File formats

`meas/wave.tcl` reads three formats, which the decks write with ngspice's `wrdata` and `echo`.

| format | layout | written by |
|---|---|---|
| waveform | whitespace columns, each vector after its own time column (`t a t b`), one optional first line of names | `wrdata FILE v(a) v(b)` |
| table | the same layout with a fixed number of columns, an optional header line of names | `echo` lines (fit.txt: `ipd vout`) |
| parameters | lines `key = value`, blank lines allowed, a key at most once | `echo "key = value" >> FILE` |

Time in a waveform may repeat (ngspice prints nine digits) but never fall back. Numbers are
decimal as ngspice prints them (`1.2345678900e-06`, `-3`, `.5`).

## thd.tcl: harmonic distortion

| input | content |
|---|---|
| `thd.txt` | waveform `t vout` |
| `thd.params` | `f0` (Hz), `periods` (whole periods analysed), `t_end` (s, the end of the window) |

The window is the last `periods` whole periods before `t_end`, and each period must hold at least
64 simulator samples. The window is resampled on a uniform grid by linear interpolation, because
the simulator's time step is not uniform, and each harmonic k = 1..10 is one DFT bin at k f0 over
the whole window, so a DC offset falls out exactly. A `t_end` past the record's end by less than
1e-4 of a period is taken as the record's end.

| figure | unit | meaning |
|---|---|---|
| `thd_pct` | % | 100 sqrt(A2^2 + ... + A10^2) / A1 |
| `h2_pct` .. `h10_pct` | % | A2 / A1 .. A10 / A1 |
| `aperiodic_pct` | % | the rms of the part of the window that does not repeat with the period 1/f0, over A1 |

No figure when A1 is zero or when the aperiodic part exceeds 0.1 % of A1, because such a record
is not a steady tone at f0.

## settle.tcl: wake-up and acquisition time

    tclsh meas/settle.tcl ?-stem NAME? ?RUN_FOLDER?

The wake bench writes `wake.txt` and `wake.params`; with `-stem acquire` the script reads
`acquire.txt` and `acquire.params` instead, which the alc bench writes for the servo's
acquisition, and names its figures `acquire_us` and `acquire_final_err_pct` in place of `t_us` and
`final_err_pct`.

| input | content |
|---|---|
| `wake.txt` | waveform `t vout` |
| `wake.params` | `t0` (s, the enable edge), `v_final` (V, from the DC point at the same conditions, or the value the record settles to), `v_start` (V, the output at t0), `tol_pct` (band, % of the step), `tail_us` (us), `tail_pct` (% of the step); optional `t_end` (s), which ends the record there |

With `t_end`, samples after it are dropped before anything else is measured. A `t_end` at or before t0, or
after the record's last sample, is a reason for no figure.

The step is v_start - v_final. The band's exit is placed by linear interpolation between the last
sample outside it and the next one inside. If vout lies inside the band at t0 itself and no later
sample leaves it, `t_us` is 0.

| figure | unit | meaning |
|---|---|---|
| `t_us` | us | the last time from t0 on that \|vout - v_final\| exceeds `tol_pct` of the step, less t0 |
| `final_err_pct` | % | \|vout at the record's end - v_final\| over the step |

No figure when the step is under 1 mV, when t0 lies outside the record, when the record ends
outside the band or less than `tail_us` after the band's exit, or when any sample of the record's
last `tail_us` lies more than `tail_pct` of the step from v_final (an output still creeping, or
settled somewhere else).

## fit.tcl: straight-line transimpedance

| input | content |
|---|---|
| `fit.txt` | table `ipd vout` (A, V): the settled output for each photocurrent step |

| figure | unit | meaning |
|---|---|---|
| `err_pct` | % of full scale | the worst \|residual\| of the least-squares line vout = a - Zt ipd, over \|Zt\| (max ipd - min ipd); 100 when Zt lies outside 100 kOhm..1 MOhm |
| `zt_kohm` | kOhm | the fitted Zt |
| `points` | | the number of points fitted |

No figure with fewer than three points, or when every point has the same ipd.

## noise_split.tcl: noise contributions by block

| input | content |
|---|---|
| `noise_contrib.txt` | ngspice `print all` of the integrated noise plot: `onoise_total` (V rms) and `onoise_total_DEV` for each device; `DEV_PART` lines (a device's own parts) are not counted |
| `noise.params` | `zt_ohm`, the Zt the bench reached, which refers the output to the input |

| figure | unit | meaning |
|---|---|---|
| `split_BLOCK_pa` | pA rms | root sum of squares of the devices of each block (`xdut.xBLOCK...`), input-referred; `split_bench_pa` for the bench's own devices. On an extraction the devices are renumbered and carry no block name, so BLOCK is then a device's number |
| `rhigh_pa` | pA rms | the same over the rhigh resistors alone (the kit's r3_cmc instance `nr1`) |
| `rss_pa` | pA rms | all devices together, which must match `onoise_total` within 1 % |
| `dev_BLOCK_NAME_pa` | pA rms | the five largest devices, input-referred |

No figure when `zt_ohm` is not positive, there is no `onoise_total` or no device line, or the
devices do not add up to `onoise_total`.

## Tools

| command | does |
|---|---|
| `tclsh tools/corner.tcl tt\|slow\|fast > hdr.sp` | prints the model header of one corner (the `.lib` sections, `.temp` and `.param vdd` lines that `signoff sim` puts in front of a bench) for a scratch deck, which then includes `hdr.sp`; `tools/spiceinit` holds the matching ngspice init |
| `tclsh tools/patched_run.tcl PATCH BENCH[,BENCH...] CORNER ?--schematic? ?--refused?` | a recorded run on a patched copy (see below) |
| `tclsh tools/pvt.tcl RUNS OUTPUT BENCH...` | the PVT grid table (see below) |
| `tclsh tools/leaf_config.tcl CELL` | prints a configuration of kind analog for one drawn leaf (`build/gds/CELL.gds` against `build/lvs/CELL.spice`), which `make leaf-check CELL=NAME` runs with `--only drc,lvs` |
| `tclsh tools/spectra_config.tcl OUTDIR` | writes `OUTDIR/thd_250k.sp` and `OUTDIR/thd_375k.sp`, copies of `benches/thd.sp` with the target and the photocurrent (0.6 uA x 500 kOhm / Zt) changed, and `OUTDIR/spectra.toml`, a configuration that includes `signoff/dalvane.toml` and adds them as the benches `thd_250k` and `thd_375k`, for `make spectra` |
| `tclsh tools/spectrum.tcl MODEL_RUN ZT OUTDIR ?NAME=VALUE ...?` | the model's long spectrum at ZT (250, 375 or 500 kOhm): a transient of the model alone in the bench set-up, with the parameters and the Vc from the model bench's run folder MODEL_RUN (any NAME=VALUE replaces a parameter), 2 periods to settle and 64 analysed by `meas/thd.tcl`. It writes `figures.txt` (`vc_v` and the figures of thd.tcl) in OUTDIR, or `failed.txt` with the reason and exits 1 |
| `tclsh tools/spectra_table.tcl BUILD OUTPUT ?--started EPOCH --jobs N?` | writes `doc/spectra.md` from the runs of `make spectra` under BUILD: the model's THD beside the thd bench's at each corner and Zt, the harmonics 2 to 10 of both, and the list of runs that gave no figure, after which it exits 1. It writes nothing and exits 1 when a figure is garbled or missing from `figures.txt`, or a thd run's deck is not at its corner |
| `tclsh tools/skew_config.tcl` | prints a configuration that includes `signoff/dalvane.toml` and adds the corners `ss_passives_bcs` and `ff_passives_wcs`, for `make pvt` |
| `tclsh layout/rhigh_marks.tcl IN.gds OUT.gds` | copies each rhigh cell's SalBlock shapes to EXTBlock (111/0) and its pSD shapes to nSD (7/0); the layout build runs it on every GDS it writes |
| `tclsh meas/layout_rules.tcl LAYOUT.gds ?TOP?` | the latch-up distance and the wide-line spacings of a drawn layout (doc/layout.md); exits 1 on a violation, 2 when it cannot read the GDS |
| `tclsh tools/layout_png.tcl IN.gds OUT.png ?WIDTH?` | a picture of the cell that IN.gds is named after, WIDTH pixels wide (800 by default): Magic plots it with `plot pnm` and ImageMagick's `convert` turns it into a palette PNG. Magic loads a copy of the kit's technology whose plot section gives each layer a colour of its own, because in batch Magic has no colour map and the kit's plot section draws every layer white. `MAGIC` and `CONVERT` in the environment replace the commands; `make layout-png` draws `doc/img/dalvane_layout.png` and the pictures of vcr, vcmb and alc in `doc/blocks/` |
| `tclsh tests/all.tcl ?tcltest options?` | runs every `tests/*/*.test` in its own tclsh (for example `-match thd-1.*` or `-verbose bpe`); exits 1 when a test fails, a file stops with an error, or a file runs no test. `tests/cases/synth.tcl` writes the synthetic inputs of the measurement tests afresh under `$TMPDIR` (or /tmp) and removes them at the end |
| `tclsh meas/model.tcl` | the command bench `model`, run by signoff at each corner (doc/model.md); `meas/model_fit.tcl` holds its fit and comparison |
| `tclsh tools/model_pvt.tcl RUNS OUTPUT` | the model's tuning curves and agreement over the grid, `doc/model_pvt.md` (`make model-pvt`) |
| `tclsh tools/plot_config.tcl` | prints a configuration that includes `signoff/dalvane.toml` and adds the plot decks of `plots/` as benches (`make plot-runs`) |
| `tclsh tools/plots.tcl RUNS IMAGES ?--data-only? ?--only PICTURE,...?` | draws the datasheet's curves with gnuplot from the plot runs under RUNS into IMAGES; with `--data-only` it writes the data files and no picture (`make plots`), and with `--only` it reads the runs of the named pictures alone (`thd_amplitude` for `make thd-amp`, `alc_acquisition` for `make acquire-plot`). It prints where each THD curve against amplitude reaches 1 % and each ambient's acquisition time |
| `tclsh tools/results.tcl ?VALUES_CSV?` | prints the README's results table from a sign-off run's `build/signoff/dalvane/spec/values.csv` and the rows of the two configuration files: each row, its limit, the worst figure at tt, slow and fast (every sample of a mismatch row, every `at` point of a row with one), and met or unmet by that figure |
| `make schem-png` | the schematic figures `doc/img/vcr_schematic.png` and `doc/img/dalvane_top_schematic.png`: `tools/schem_png.tcl SCHEMATIC PNG WIDTH` has xschem write an SVG in the light colour scheme and ImageMagick's `convert` turn it into a palette PNG; before the top figure, `tools/top_check.tcl` compares the netlist of `xschem/dalvane_top.sch` with `spice/dalvane.spice` (ports in order, every instance on the same nets) and stops on any difference |

### patched_run.tcl

The script copies the tracked files of the work tree into `build/patched/NAME/`, applies the
patch there (a deliberate test bug from `tests/cases/`), builds the netlists and the layout and
runs the benches at the corner with `signoff sim ... --samples 0 --out build/sim`, then prints
what they printed. The benches run on the extracted front end, or with `--schematic` on the
schematic, for a patch that changes the schematic alone.
It exits 1 when the patch does not apply, the build fails, or `signoff sim` did not run. A bench
that prints no figure, or a row that fails, is the expected outcome of these runs and is
reported as printed.

With `--refused`, every run of each bench must also refuse: signoff's line for it and its
`run.log` may hold no figure but the guard readings (`isup_ua`, `iunit_ua`, `iunit_design_ua`,
`rsample_kohm`), its log must name a guard (`guard NAME:`), and a run that stopped on a simulator
error counts as not refused. The script lists every run that did not refuse and exits 1.

### pvt.tcl

The script reads the run folders that `signoff sim` left under RUNS (`RUNS/BENCH/POINT/`), takes
each run's point from the first line of its `run.sp` (`* run at PROCESS, VDD V, TEMP C, ...`),
and reads the figures from `run.log` and `post.log`. It writes OUTPUT, one table a figure (and,
for zt, the two guard ratios), with a row for each process and supply and a column for each
temperature. A run's vcm source is the first `.param rvcm` of its deck (1 kOhm when there is
none): the tables hold the runs at 1 kOhm, and each figure of a bench that also ran from 1 mOhm
or 10 kOhm gets a table for each of those sources after them. A bench that ran only at those
two sources (vcmb) has no table at 1 kOhm. A run whose deck sets a variant's parameter (the
first `.param ambpark` other than 0) belongs to that variant, not to its bench's own tables: the
supply bench's runs with amb high through a 20 ms park get one table of ipd_na, last. A cell reads a value, "no figure" followed by the guards named in the log (and
`post` when the measurement script refused), "failed" when the run stopped on a simulator error,
or "not run". The header names the command and the commit, with any local changes. It writes
nothing and exits 1 when a figure is not a number or is printed twice with two values, when a
run's deck does not name its point, when a point has two runs at one source, when a source
resistance is not a positive number, when a variant's parameter is not a number, or when a bench
is unknown.
`make pvt` runs it as `tclsh tools/pvt.tcl build/pvt/spec doc/pvt.md BENCH...`.
