# atitune

atitune sizes the pseudo-differential 12T (PD12T) SRAM bitcell on SKY130
1.8 V devices against a locked specification, and draws the sized cell as a
DRC- and LVS-clean layout. The array idles on a lowered retention rail and
wakes to 0.9 V for short bursts.

## 1. Commands

On a fresh machine, the first command sets up the Python environment, renders
the netlist, draws the GDS and runs sign-off. The second runs the unit tests,
the build and sign-off with the time of each stage.

```sh
make setup all
make test
```

## 2. Tools

The project needs `signoff`, the installed sign-off command, together with
ngspice, Magic, Netgen and KLayout and the SKY130 PDK under `$PDK_ROOT`.
`.ci/run` installs any of the four tools that is missing. Only a run of
`signoff run signoff/pd12t.toml` whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, with its reason.

## 3. Flow

The sizing file `sizing/pd12t.toml` holds W, L and model of each device group.
It is read by the netlist template and by the layout generator.

| Step | Source | Output |
|---|---|---|
| Device fits | `atitune/fits.py` (`atitune fit`) | `sizing/device_fits.csv` (committed) |
| Seed and bounds | `atitune/hand.py`, `atitune/seed.py` (`atitune seed`) | `sizing/pd12t.toml`, `sizing/bounds.toml` (committed) |
| Netlist | `templates/pd12t.spice.j2`, `atitune/netlist.py` | `cells/pd12t.spice` (committed), `build/cells/pd12t_params.spice` |
| Pair netlist | `templates/pd12t_pair.spice.j2`, `atitune/netlist.py` | `cells/pd12t_pair.spice` (committed), `build/cells/pd12t_pair_params.spice` |
| Layout | `atitune/layout/tech.py`, `atitune/layout/pd12t.py` | `build/gds/pd12t.gds` |
| Sign-off | `signoff/pd12t.toml` | `build/signoff/pd12t/report.json` |

After a change of sizing or template, `make cells` renders the committed
netlist again. Sign-off compares it with the one just built.

`atitune fit` sweeps the kit transistors at every corner and writes the
fitted table, and fails when a fit is past its residual bound. `atitune
seed` reads that table, writes the search bounds and the seed sizing, and
prints the rows that the hand models predict the seed meets or misses.
After a new seed, `make cells` and `make build` redraw the cell.

The layout generator describes every device, contact, pad and via as a laygo2
`UserDefinedTemplate` and places them on a 5 nm placement grid of a laygo2
`Design`. The local li1 wiring, the met1 row rails and the met2 column lines
are drawn by laygo2 routing grids with one wire width per layer. The GDS is written with `klayout.db`, because the GDS export of
laygo2 0.6.9 (`laygo2.interface.gdspy.export`) fails this cell in two ways.
It writes the integer nanometre coordinates unscaled into a gdspy library
whose unit is 1 um, and it skips every `Text` object. Run on the seed cell by
`PYTHONPATH=. .venv/bin/python runs/laygo2_export/check.py`, it wrote a cell
4985 um wide instead of 4.985 um, with none of the 11 port labels.

## 4. Benches

The benches in `benches/` are ngspice decks that `signoff run` simulates on
the pair `pd12t_pair`, two bitcells of a mux pair that share X and its write
foot (MD and MXU). The pair is not drawn yet, so its rows are judged on the
schematic (items `ROW/schematic`) and their main items are listed in
`signoff/pending`. A post script, `python3 -m atitune.post BENCH`, reads the
files that a run leaves and prints the derived figures. A missing or garbled
file, an unsettled state or a failed check makes it exit non-zero, which
voids the run.

| Bench | Figures | Rows |
|---|---|---|
| `wm.sp` | `write_margin`, `fails_at_vdd`, `t_resolve_ns`, `static_margin`, `ncurve_margin`, and from the post script `ncurve_gap` and `static_headroom` | `write_margin`, `write_margin_corners`, `write_margin_skew` and the cross-check rows |
| `leak.sp` | `i_hold_na` from the post script (`atitune/leak.py`) | `hold_leakage`, `hold_leakage_corners` (stretch) |

The write margin bench first writes at a WWL level of 0.9 V. A cell that is
not resolved there prints `write_margin = 0` and `fails_at_vdd = 1`.
Otherwise the level is bisected in seven steps between 0 V and 0.9 V. A
write counts when Q - QB, in the sense of the new data, stays at or above
0.8 VDD from t_res after WWL falls to half a cycle later
(`benches/resolved.ngs`). The written column line is pulsed again every
t_cyc until then, as writes to other rows of the same column would do. Its
edges may lead the matching WWL edge by up to 0.5 ns and may not lag it, so
each polarity is run with the widest and the narrowest window. The margin is
the worst of the four runs. `t_resolve_ns` is the last moment after WWL falls
at which the latch was short of 0.8 VDD, and 0 where it resolved while WWL
was high.

`static_margin` is VDD less the WWL level at which a DC sweep from the old
data flips the cell. `ncurve_margin` is VDD less the lowest WWL level at
which the N-curve of the stored 1 has lost its stable crossing. Both are
taken on a 5 mV grid.

The hold current is the current that VDD, RBL and RWLB deliver into the
pair in hold, halved per cell, for the worst of the four data patterns. The
run is void when the current returned through VSS and the low word lines
differs from it by more than 1 %.

The figures of the seed sizing at each corner and sample are in
`runs/write_path/report.md`, generated from a sign-off run by
`runs/write_path/report.py`.

### 4.1 Cross-checks and corners

A `[[spec]]` row with `samples` is judged by signoff at the typical corner
only, or at the corners that it names. The project's rows in
`signoff/pd12t.toml` therefore hold each write figure three ways: a plain
run at each of the 11 corners (`_corners`), 20 mismatch samples at tt_25,
and 20 samples each at ss_m40 and sf_m40 (`_skew`). The N-curve cross-check
is `write_margin_ncurve_gap*`, at most 10 mV between the static and N-curve
flip levels of the worse polarity. `write_margin_static_headroom*` requires
that the timed margin never exceeds the static one. These are rows rather
than a `[[goal]]`, because a goal bounds one figure of the whole run and
not each corner and sample. Only the main items of the cross-check rows are
pending, so a schematic item that fails also fails CI.

### 4.2 Hand checks

`atitune/hand.py` holds the hand models of the write pull-down, the write
regeneration, the X recharge, the half-select dip, the read and the hold
current, with device fits from `sizing/device_fits.csv`.
`tests/test_hand.py` compares each with a deck in `benches/hand/` (the hold
current with `benches/leak.sp`) at tt_25 and sf_m40 within 30 %. A
comparison that misses is listed in the test with its figures. The models, the fits and the comparison table
are described in `doc/hand_equations.rst`. `tests/test_leak.py` also
compares the hold current at ff_85 with the sum of the off currents of
single devices.

## 5. Faults

Six faults in `tests/faults/` are planted by sign-off in a copy of the
project. Each must make one check fail.

| Fault | Planted in | Caught by |
|---|---|---|
| q_qb_short | met1 bar between the Q and QB landings | LVS |
| rbl_contact_open | no contacts on the drain of MR1 | LVS |
| mr2_width_cut | MR2 drawn 5 % narrower | LVS |
| poly_spacing_cut | MR2 and MR1 gates 5 nm inside the poly spacing | DRC |
| rwl_rwlb_swap | RWL and RWLB exchanged on the `.subckt` line | LVS port order |
| md_min_w_4l | MD at 0.42 um wide and 0.6 um long in the sizing | `spec:write_margin` at tt_25 |
