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
| Pair layout | `atitune/layout/pair.py` | `build/gds/pd12t_pair.gds` |
| 2x2 array | `atitune/layout/array.py` (`atitune layout --cell pd12t_array2x2`, `atitune netlist --cell pd12t_array2x2`) | `build/gds/pd12t_array2x2.gds`, `cells/pd12t_array2x2.spice` (committed) |
| Evaluator | `atitune/evaluate.py`, `atitune/corners.py` (`atitune evaluate`) | A CSV table of figures (section 5) |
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

### 3.1 Pair and array

The pair `pd12t_pair` places bitcell 0 mirrored about its X edge, the
write foot and bitcell 1, so that both bitcells bring X to the foot on
their met1 strap. The foot is an inverter on WWL. MD sits in the n region
above the substrate tap and MXU in the n-well, each in as few fingers as
its row holds, on common gate places (at the seed 2 fingers of 1.5 um for
MD and 4 of 1.75 um for MXU). A poly bar across the gap between the two
devices joins the gates, and a bar under the WWL rail carries the contact
to it. The drains are li1 columns on the X strap, MD's sources run down to
the substrate tap and MXU's up to the n-well tap. The row rails, the taps,
the implants and the n-well run through the foot, and the column lines stay
in their bitcells. The pair's GDS is flat and holds only the labels of the
pair's ports.

Bitcells abut at their outer edges and mirror about either supply rail.
Their taps and the read diffusion stay 135 nm (half the diffusion spacing)
inside the edges, and their tap implants and the VSS and VDD rails reach
the edges, where they merge with the next cell's. The 2x2 array
`pd12t_array2x2` places two pairs side by side and the second row mirrored
about the shared VDD rail. Its column lines run through both rows, and
each row has its own RWL and WWL. The VSS rails of the two rows are
separate labelled pieces, which signoff takes as joined by the level above
(`joined`). The array is a cell of `signoff/pd12t.toml` in DRC and LVS and
the start of the trimmed array of the pattern bench.

The table below gives the drawn sizes at the seed from `signoff run
signoff/pd12t.toml --only drc,lvs` on 0ca807d.

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| pd12t | 4.995 | 6.190 | 30.919 |
| pd12t_pair | 12.370 | 6.190 | 76.570 |
| pd12t_array2x2 | 24.740 | 12.380 | 306.28 |

The pair's area is 38.285 um2 a bit, against 30.919 um2 for the bitcell
alone, because the foot is 2.38 um wide at the seed. The locked area row
(`cell_area`) holds the bitcell. The project's stretch row
`pair_area` holds `pd12t_pair.area_um2` to 40 um2, twice the 20 um2
a bit, because signoff prints no scaled figure.

## 4. Benches

The benches in `benches/` are ngspice decks that `signoff run` simulates at
every corner and on the mismatch samples of the rows. The hold and read
benches simulate the extracted bitcell `pd12t`. The write and leakage
benches simulate the extracted pair `pd12t_pair`, two bitcells of a mux
pair that share X and its write foot (MD and MXU). Both cells are
extracted with resistance and capacitance (`rc`), and every simulation
runs on ngspice's KLU solver, which takes half the time of its default
solver on the extracted pair with the same figures. A post script, `python3 -m
atitune.post BENCH`, reads the files that a run leaves and prints the
derived figures. A missing or garbled file, an unsettled state or a failed
check makes it exit non-zero, which voids the run. The runs of each deck
are a control script of the same name (`benches/snm.ngs` for `snm.sp`),
which the deck sources, so that the evaluator of section 5 runs the same
script. Each reset in a script goes through `benches/reset.ngs`.

Every figure holds for word and column lines driven between 0 V and the
rail, as in the benches. A column line driven above the rail raises the
half-select disturbance.

The benches, their figures and the rows that judge them are listed below.

| Bench | Cell | Figures | Rows |
|---|---|---|---|
| `snm.sp` | pd12t | `hold_snm`, `hold_snm_square`, `read_snm`, `read_snm_square`, the lobes `*_q1` and `*_q0`, `*_monostable` and `snm_method_gap`, all from the post script (`atitune/snm.py`) | `hold_snm`, `hold_snm_skew`, `hold_snm_corners`, `hold_snm_method_gap*` |
| `retention.sp` | pd12t | `vdd_ret`, `ret_snm`, `ret_snm_square`, `vdd_ret_low_gmin`, `gmin_move_mv` from the post script (`atitune/retention.py`) | `retention`, `retention_skew`, `retention_corners`, `retention_gmin_move` |
| `rbl.sp` | pd12t | `t_droop_ns`, `read1_droop_mv`, `read_disturb_mv` | `rbl_droop`, `rbl_droop_samples`, `read1_droop` (stretch), `rbl_droop_corners` and `read1_droop_corners` (stretch) |
| `wm.sp` | pd12t_pair | `write_margin`, `fails_at_vdd`, `t_resolve_ns`, the margin of each polarity and window, the resolve time of each of its rewrite sequences, and from the post script (`atitune/wm.py`) `static_margin`, `ncurve_margin`, the flip levels of each polarity, `ncurve_gap` and `static_headroom` | `write_margin`, `write_margin_corners`, `write_margin_skew` and the cross-check rows |
| `leak.sp` | pd12t_pair | `i_hold_na` from the post script (`atitune/leak.py`) | `hold_leakage`, `hold_leakage_corners` (stretch) |
| `halfsel.sp` | pd12t_pair | `disturb`, `flips`, the worst victim cycle (`worst_*`), `disturb_` of each run and X at each half-select (`x_start_*`), all from the post script (`atitune/halfsel.py`) | `half_select_disturb`, `half_select_flips`, `half_select_skew`, `half_select_disturb_corners`, `half_select_flips_corners` |

The SNM bench opens the latch with two instances at each bias. One has QB
forced through its port and Q recorded, the other Q forced and QB
recorded, and the forced level is swept in 5 mV steps from 50 mV below
ground to 50 mV above the rail. The sweep reaches past the rails so that
the crossings at the stored levels lie inside it. X is held at the rail.
In hold the word lines and RWL are at 0 V and RBL and RWLB at the rail.
In read RWL is at the rail and RWLB at 0 V. `atitune/snm.py` takes the
side of the largest square in each lobe two ways. The rotated-axis method
turns the axes by 45 degrees and takes the largest distance between the
curves along the new vertical axis, divided by the square root of 2. The
square search bisects on the side of a square and, for each side, tries
every corner position on a 0.1 mV grid between the crossings that bound
the lobe. Each figure is the smaller lobe of the rotated-axis method,
and the `_square` figure the smaller lobe of the search. Curves that cross once are a
monostable cell, whose SNM is 0 V with `*_monostable = 1`. Curves that
cross five times or more hold a third state between the stored 1 and 0,
with a lobe between each two neighbouring crossings. Noise that closes
any of them loses a state, so the SNM is the smallest lobe by each
method. The lobes face the way of the stored 1's lobe and the stored 0's
in turn, and `*_q1` and `*_q0` are the smallest of each kind. The
recorded node of a cell stays inside the sweep, so its curves cross an
odd number of times, and an even count voids the run.

The retention bench holds the cell rail, the n-well, RBL, RWLB and X at a
lowered rail with the word lines at 0 V, and takes the hold butterfly at
that rail. It tries 0.9 V and 0.7 V, then bisects eight times between
0.1 V and 0.7 V (between 0.7 V and 0.9 V if 0.7 V fails). After each
rail the deck calls `atitune.snm` through ngspice's `shell` and reads the
rotated-axis SNM back, so the bisection and the post script use the same
code. The script runs without site (`python -S`) on the interpreter that
`python3` names, which the deck looks up once, so that neither site's
imports nor a launcher in front of `python3`, such as pyenv's, is paid at
every rail. `vdd_ret` is the lowest rail tried whose SNM is at least
snm_ret with every rail tried above it also passing, and the last
bisection step is 0.6 V / 256 = 2.3 mV. A cell that fails at 0.9 V has
no retention rail, and its run is void without a second pass. Otherwise
the search is repeated with gmin at 1e-16, and `gmin_move_mv` is the
move of the rail between the two (finding R9). The row
`retention_gmin_move` holds it to 10 mV on the 20 samples at sf_m40 and
fs_85.

The bottom of 0.1 V lies below the rail at every corner and at both gmin
values, so each pass normally has a failing rail just below its result.
A pass that holds at every rail tried only bounds the rail from above.
Its `vdd_ret` still decides the rows, whose limit is a maximum, but the
post script then prints no `gmin_move_mv`, and the row fails for want of
a value. At -40 C and rails under about 0.25 V ngspice can return DC
points that are not converged, mostly at gmin 1e-16, and the curves swept
up and down then differ by tens of mV (`runs/retention_gmin/report.md`).
In the gmin 1e-16 pass a curve pair that the SNM script cannot read
therefore counts as a failing rail, and the search goes on. The post
script prints neither `vdd_ret_low_gmin` nor the move for such a pass,
nor the move for a pass whose SNM falls as the rail rises. Rails whose
curves cross five times or more are left out of that comparison,
because near a rail at which a pair of crossings appears the smallest
lobe shrinks to nothing. An unreadable curve pair in the first pass
voids the run.

The RBL bench places 16 extracted cells on one RBL. One row is selected,
and the column's RWLB is low for every row. A kit pfet (1.0/0.15 um) in
the bench precharges RBL and is released 0.5 ns before RWL rises. For the
0 read the selected cell stores 0 and the other 15 store 1, and
`t_droop_ns` runs from RWL at 50 % to RBL 100 mV below its level at that
moment. For the 1 read the data are inverted, and `read1_droop_mv` is the
fall of RBL over the same interval. A negative value means that RBL ends
higher than it started. The rising RWL couples it up through RBL's wire
and through MR1 by more than the selected cell's RS, charging through MR1,
takes from it, while the 15 off rows pull it down by about 1 uV in that
time even at ff_85 (`doc/design_review.rst` section 3). `read_disturb_mv`
is the dip of a stored-1 QB when RWLB falls (finding R11). The two reads
start with RWLB already low, and the edge has a run of its own. Its falling edge
pulls RBL down through the RBL to RWLB coupling of 16 rows, further than
the bench's precharge device restores in 2 ns at ss_m40. In
`runs/rwlb_edge/report.md` the edge takes RBL from 0.900 V to 0.657 V,
and it is back at only 0.696 V when the precharge is released.

The reads need none of the 2 ns that the edge run leaves between the
RWLB edge and the release of the precharge, so their precharge is
released at 0.5 ns and RWL rises at 1 ns, against 2.5 ns and 3 ns in the
edge run. The 0 read stops 1 mV past its target and the 1 read once its
window of `t_droop_ns` has passed, by ngspice's `stop when`, rather than
20 ns after RWL rises. ngspice keeps every time point up to a stop, so
the figures are those of a run to the end, and a read that never reaches
its event runs the full 20 ns and fails as before. `tests/test_rbl.py`
runs the bench at ss_m40 once as it is and once with every read to its
end at the edge run's timing, and requires the same figures within
0.5 % for `t_droop_ns` and 1 mV for the others. In
`runs/bench_cost/figures.md` every figure of the 173 runs of the snm,
retention and rbl benches in `signoff sim` on the sources of 99463eb
agrees with the same runs on the sources of 9623e6d, whose benches are
those of 7128aac, and `t_droop_ns` moves by at most 0.001 %.

The locked `rbl_droop` row is stated at ss_m40 only, where the droop took
1.70 ns in the CI run of e21881e. The slowest read of that run was at
fs_m40, the slow-NMOS corner, with 4.32 ns, which `rbl_droop_corners`
reports. The project's row `rbl_droop_samples` holds the droop on 20
mismatch samples at ss_m40 too. The read stack runs near threshold there,
so its current follows the threshold mismatch almost exponentially.
In the same run the 20 samples at ss_m40 took 0.52 to 11.34 ns, four of
them above 5 ns.

The write margin bench first writes at a WWL level of 0.9 V. A cell that is
not resolved there prints `write_margin = 0` and `fails_at_vdd = 1`.
Otherwise the level is bisected in seven steps between 0 V and 0.9 V.
The timed loop and the choice of the worst case are in
`benches/wm_timed.ngs`, which runs each write through the script that
`wm.sp` names, so that a test can drive it with a stub. A
write counts when Q - QB, in the sense of the new data, stays at or above
0.8 VDD from t_res after WWL falls to half a cycle later
(`benches/resolved.ngs`). A waveform that ends short of that time is a
failed run. ngspice may end a run up to 100 ulp short of its stop time,
and at a cycle of 17.5 ns it ended a write one ulp short, so the end is
judged to 1e-9 of that time. The column line edges may lead the matching
WWL edge by up to 0.5 ns and may not lag it, so each polarity is run with
the widest and the narrowest window.

Until t_res after WWL falls, writes to other rows of the same column pulse
the written cell's column lines every t_cyc, and each of them carries
either data. A rewrite of the written data pulses the written line again
(WLA for write 0), and one of the other data pulses the other line of the
column, with the edges of the write. The rewrites are those whose line
rises before t_res after WWL falls, as listed below.

| t_cyc | Rewrites, wide window | Rewrites, narrow window |
|---|---|---|
| 10 ns | 2 (4.5 ns and 14.5 ns after WWL falls) | 2 |
| 12.5 ns | 2 | 1 |
| 20 ns | 1 | 1 |
| 25 ns | 1 | 0 |

`wm.sp` counts them once and exports the count of each window to the
control scripts (`bench_rewrites_0` and `bench_rewrites_1`). Its column
lines have sources for two rewrites, which covers every t_cyc from 10 ns,
and a run at a cycle with more rewrites stops with an error. A sequence is
named by one letter per rewrite, `s` for the written data and `o` for the
other data, so that at 10 ns the sequences are `ss`, `so`, `os` and `oo`.
A window without a rewrite has the one sequence `none`.

Each polarity and window is run against every sequence, and a level writes
only when every sequence resolves there. At each level, including the full
level and the 0 V bracket, the sequence that failed last is run first and
a failing run ends the level, which saves runs without changing the
outcome of the level. `write_margin_` with the polarity and window
(`write_margin_01`) is the margin of the window against all its sequences,
and `write_margin` is the least of the four. `t_resolve_ns_` with the
polarity, window and sequence (`t_resolve_ns_01_so`) is printed for each
run at the full level, and a run that fails there prints `unresolved at
t_res` in its place. `t_resolve_ns` is the last moment after WWL falls at
which the latch was short of 0.8 VDD, the longest of all runs at the full
level, and 0 where it resolved while WWL was high. It is printed only when
no run failed at the full level. The probe sizing
`tests/cases/wm_weak_mxu.toml` (MXU 0.6/0.15 um) writes at sf_m40 against
two same-data rewrites, and fails at 0.9 V against `os` in every window and
against `oo` in the wide windows (`tests/test_wm_bench.py`). The run of
write 0 against `oo` in the wide window is simulated again by
`tests/cases/wm_weak_mxu_oo.sp`, whose sources are written out by hand.

`static_margin` is VDD less the static flip level. WWL is set to levels on
a 5 mV grid from 0 V to 0.9 V, and each level is solved on its own from the
old data. A point holds the old data when Q - QB in the new sense is at or
below -0.8 VDD, and the new data at or above +0.8 VDD, and is undecided in
between, as on the middle point of the latch. The flip level is the lowest
WWL from which every higher point holds the new data. The bench solves
0 V and then the levels from the top down, and stops at the first level
below the top that is short of the new data. When the top itself is short,
it solves every level. A sweep that does not start on the old data, that is
undecided at its top, or that leaves the old data and holds it again at
the top voids the run.

`ncurve_margin` is VDD less the lowest WWL level at which the N-curve of
the stored 1 has lost its stable crossing, on the same grid within 30 mV of
the static flip level. The stored 1 is kept while an upward crossing of the
injected current (the stable point) follows a downward one (the trip
point). The bench decides each N-curve as it is swept and searches the
levels from the static flip level, then its neighbour, then the ends of
the window, then by halving, until a level that has lost the crossing lies
one step above a level that keeps it. The post script reads the swept
curves again and voids the run when the lowest one has lost the crossing,
when one keeps it above one that has lost it, or when the lowest lost
level has no kept level one step below it.

The hold current is the current that VDD, RBL and RWLB deliver into the
pair in hold, halved per cell, for the worst of the four data patterns. The
run is void when the current returned through VSS and the low word lines
differs from it by more than 1 % or 5 fA, whichever is larger. The 5 fA
allow for the extracted pair's supply nets, which are split by resistors
down to 0.1 ohm. Their 10 S times the double-precision resolution of a node
voltage leaves a residue of about a femtoampere at the sources. At tt_m40
the hold current of a pair is about 20 fA, and the residue was 1.7 fA with
ngspice's default solver and 0.6 fA with KLU.

The half-select bench places three rows of the pair on the two columns of
the pair. Each row has its own WWL, X and write foot, and the column lines
WLA, WLB, RBL and RWLB are shared by the rows. RWL is low, so the read
lines stay at their hold levels. Two writes are made one t_cyc apart.
Cycle 1 writes the pair mate of the cell in row 0, column 0, so that X of
row 0 falls to 0 V with it. Cycle 2 writes row 2, column 0, and its column
line opens the cell in row 0, column 0 while MXU is still recharging X of
row 0, 4.5 ns after WWL fell in the wide window. The sequence is run for
write 0 (through WLA) and write 1 (through WLB), each with the widest and
the narrowest column-line window of the write margin bench, and every
line has 50 ps edges. The stimulus of write 0 in the wide window is given
in the table below, with times from t0 = 1 ns. Write 1 uses WLB in place
of WLA and holds the opposite data in every cell. The narrow window
rises with WWL and falls 0.5 ns before it.

| Line | Cycle 1 | Cycle 2 |
|---|---|---|
| WWL0 | 0 to 5 ns | low |
| WWL1 | low | low |
| WWL2 | low | 10 to 15 ns |
| WLA1 | -0.5 to 5 ns | low |
| WLA0 | low | 9.5 to 15 ns |
| WLB0, WLB1 | low | low |

The data and the half-selects of each cell are listed below. "Opened"
is the node on the access device that the column line turns on (Q for
write 0).

| Cell | Data on the opened node | Cycle 1 | Cycle 2 |
|---|---|---|---|
| Row 0, column 0 | 1 | row half-selected | column half-selected, X recharging |
| Row 0, column 1 | 1 (old data) | written | hold |
| Row 1, column 0 | 0 | hold | column half-selected, X at the rail |
| Row 1, column 1 | 1 | column half-selected, X at the rail | hold |
| Row 2, column 0 | 1 (old data) | hold | written |
| Row 2, column 1 | 0 | column half-selected, X at the rail | row half-selected |

The post script finds the written and half-selected cells of each cycle
from the line waveforms. A cycle starts 50 ps before its earliest edge
and lasts t_cyc. A written cell becomes a victim again only t_res after
its WWL falls, which is after the start of cycle 2 for t_cyc up to 25.5 ns
and after the end of the sequence at 10 ns. `disturb` is the
largest excursion of a victim's Q or QB, over its victim cycles, from the
level held at the start of its first one. `flips` counts the victim
cycles at whose end the data, judged at 0.8 VDD, is not the data at their
start, so that a victim left undecided counts. A victim that does not hold
its data at 0.8 VDD from the start of the run to its first half-select, or
a missing, short or garbled file, voids the run. The worst victim cycle is
printed as numbers (`worst_write`, `worst_narrow`, `worst_row`,
`worst_column`, `worst_cycle`, and `worst_column_kind`, 1 for a column
half-select and 0 for a row one) with X of its row at the 50 % edge of the
half-select (`worst_x_start`). The rising WWL of a row half-select kicks X
above the rail before MD pulls it down, so X at those edges reads about
1.1 V.

The bench runs at any write cycle with t_wp held, as the write-timing
study of the search needs. Its transients step at most 10 ps rounded up to
a multiple of 2^-74 s. Sums of such steps are exact and run slightly ahead
of the round edge and stop times. With a step of exactly 1e-11 s, each
step above 29.8 ns falls short by a fixed fraction of an ulp. At a cycle
of 20 ns the last point of a run then lay further below the stop time than
the 100 ulp that ngspice takes as equal, and ngspice failed on the
remaining step with "Timestep too small" (finding F4 of the Design review
of the atitune plan, section 4). At the locked 10 ns the 71 runs of
`signoff sim signoff/pd12t.toml halfsel` on the sources of 66347ba printed
every figure of the same run on 99463eb unchanged. At cycles of 12.5 ns
and 20 ns X of row 0 is back at its rail level when the column line of
cycle 2 opens the victim in row 0, column 0. In `pytest -s
tests/test_bench_timing.py` on the sources of 66347ba, that victim saw X
at 0.9103 to 0.9106 V at 12.5 ns and at 0.9107 V at 20 ns at sf_m40, and
the disturbance stayed 50.99 mV, the column half-selected stored 0 of
cycle 1.

In the sign-off run of the sources of 69d29f4 (71 runs of the bench on the
pair schematic) no victim flipped. Without mismatch the largest
disturbance was 73.1 mV at sf_85, and at every corner it was a column
half-selected stored 0 with X at the rail, which MAL lifts against MNL.
The 20 samples at tt_25 reached 149.1 mV (sample 11, row 2, column 1,
cycle 1, write 0, wide window), and those at sf_m40 and fs_85 135.7 mV and
115.1 mV (sample 11 at both), so `half_select_disturb` and
`half_select_skew` are missed and listed in `signoff/pending`. X of the
recharging row was 0.887 V at the cycle 2 edge at sf_m40 and 0.851 V at
its lowest (sf_m40 sample 8). In `pytest -s` of
`tests/test_halfsel_checks.py` on the sources of f5dbacc, the stored 1
opened onto it at sf_m40 moved by 30.06 mV against 31.29 mV for one
opened onto an X at the rail.

The figures of the seed sizing at each corner and sample are in
`runs/write_path/report.md`, generated from a sign-off run by
`runs/write_path/report.py`.

### 4.1 Cross-checks and corners

A `[[spec]]` row with `samples` is judged by signoff at the typical corner
only, or at the corners that it names. The locked limits therefore hold
hold SNM, write margin, retention and the half-select figures at each of
the 11 corners without mismatch (`_corners`), the write margin on 20
samples each at ss_m40 and sf_m40 (`write_margin_skew`) and the read droop
on 20 samples at ss_m40 (`rbl_droop_samples`). The project's rows in
`signoff/pd12t.toml` hold the cross-checks and the stretch figures in the
same way. The N-curve cross-check is
`write_margin_ncurve_gap*`, at most 10 mV between the static and N-curve
flip levels of the worse polarity. `write_margin_static_headroom*` requires
that the timed margin never exceeds the static one. The two SNM methods
must agree within 5 mV in hold and in read, which `hold_snm_method_gap*`
holds on `snm.snm_method_gap` at every corner, on the 20 samples at tt_25
and on the 20 samples each at fs_85 and sf_m40. These are rows rather than
a `[[goal]]`, because a goal bounds one figure of the whole run and not
each corner and sample.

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

`tests/test_rbl.py` compares `t_droop_ns` of the RBL bench on the
extracted cell at ss_m40 with C_RBL x 0.1 V / I_read within 30 %
(`atitune/rbl.py`). C_RBL sums the wire capacitance on RBL in the netlist
from `signoff extract`, the drain capacitance of 16 MR1 devices with that
netlist's junction areas and the precharge drain, both from an AC run.
I_read is the operating-point current of the MR1-MR2 stack with RBL
50 mV below the rail.

The same test file compares the two other RBL figures with charge
estimates at one corner each, on the extracted cell. The device
capacitances and currents of both come from operating points and AC runs
of the extracted devices alone. `read1_droop_mv` is compared at ff_85
within 30 %. Its estimate adds, over the bench's own `t_droop_ns`, the
RWL edge through RBL's wire and through MR1, the charge that the selected
RS takes through MR1, and the leakage of the 15 off rows. The figure is
the difference of a lift and a smaller RS pull, so a sign slip or a
factor of 2 in either term fails. `read_disturb_mv` is
compared at sf_m40 within 20 %. Its estimate sums the charge that the
falling RWLB pushes onto QB through its wire and through MR2, over the
capacitance on QB taken along the dip, with the restore by MUR
neglected. At sf_m40 MUR is in weak inversion and the estimate is sound.
Where MUR is stronger the estimate runs high, because it leaves out the
restore. The figures of both comparisons are in `doc/design_review.rst`
section 3.

`tests/test_halfsel_checks.py` compares the half-select bench with a
second simulation and with charge estimates on the pair schematic. The
column half-select of a stored 0 with X at the rail is compared with a DC
operating point of the pair (`benches/hand/plateau.sp`) at tt_25 and
sf_m40. At sf_m40 MXU cannot hold X against MAL, so X falls close to
0 V, and the bench's excursion there is a peak before that fall rather
than the DC level. A stored 1 opened onto a recharging X is compared with
charge-sharing estimates at sf_m40, at the bench's own timing and with
t_cyc shortened to 5.8 ns and 6 ns, so that X is low at the edge.
`tests/test_halfsel_bench.py` checks the stimulus of the sequence and
compares the dip of a stored 1 after the falling column line with
`hand.half_select_dip` at tt_25 and sf_m40 within 30 %. The comparisons
that miss are listed in the tests with their figures, and all figures are
in `doc/design_review.rst` section 5.

`tests/test_retention.py` runs the retention bench
at fs_85 and then the SNM bench at the rail found and 10 mV below it. The
hold SNM must be at least snm_ret at the first and below it at the
second. Both tests run in `make test`, after the build.
`runs/retention_gmin/report.md` gives the retention rail at both gmin
values at tt_25, ss_m40, sf_m40 and fs_85, the hold SNM at fixed rails
for gmin from 1e-14 to 1e-17 at ss_m40, sf_m40 and fs_85, and the gap
between the hold curves swept up and down at gmin 1e-16.

`tests/test_snm_noise.py` checks the hold SNM by a second simulation.
`benches/hand/noise_snm.sp` closes the latch of a copy of the schematic
pd12t whose inverter gates are fed through DC noise sources, in the sense
that upsets the stored data, under a hold bias written from the operation
table. The noise is stepped by 0.5 mV from 0 V, for the stored 1 and the
stored 0 apart, until the latch loses its data. Each state must keep its
data at its own butterfly lobe of `benches/snm.sp` less 5 mV and lose it
at the lobe plus 5 mV, at tt_25 and fs_85, and again at tt_25 on a copy
with MNL three times wider, whose two lobes differ.

### 4.3 Cost of the benches

`runs/bench_cost/report.md` records the core seconds of each bench per run,
nominal at tt_25 and ss_m40 and on a sample, and those of the spec stage of
sign-off, for 99463eb (before the bench repairs of issue 21) and 8ab6740,
run side by side on one machine by `runs/bench_cost/run.py`. The bitcell
benches run on the rc-extracted cell and the pair benches on the pair
schematic. The changes below made the benches faster without changing a
figure. In the spec stages of the two commits, run side by side with three
cores each, 5014 of the 5015 figures that both print are equal, and
`t_droop_ns` at ss_m40 sample 16 moved by 0.001 %.

| Bench | Change |
|---|---|
| rbl | The reads stop at their events (`stop when`) and start 2 ns earlier |
| retention | The SNM script runs without site on the interpreter found once, and a cell that fails at the full rail skips the second pass |
| wm | The N-curve levels are searched and the static sweep is taken from the top down, and each write's plot is freed |

The spec stage took the core seconds listed below, against the target of
half of those before the repairs.

| Bench | Runs | Before (core-s) | After (core-s) | After / before |
|---|---|---|---|---|
| snm | 71 | 205 | 213 | 1.04 |
| retention | 71 | 801 | 660 | 0.82 |
| rbl | 31 | 931 | 232 | 0.25 |
| wm | 71 | 953 | 712 | 0.75 |
| leak | 11 | 5 | 5 | 0.98 |
| halfsel | 71 | 275 | 273 | 0.99 |
| Total, with signoff's own work | | 3176 | 2102 | 0.66 |

The target is missed. The write bench runs four rewrite sequences where it
ran one, and in `signoff sim signoff/pd12t.toml wm` (71 runs, two cores)
it took 1283 core-s on 927d778 with the sequences and 697 core-s on
e4e6a9a after its speed changes. A passing write runs 84 transients of
31 ns at a 20 ps step. The changes tried and dropped, each because a
figure moved past 0.5 % or 1 mV, are listed below.

| Bench | Change tried | Figures that moved |
|---|---|---|
| wm | 100 ps step in place of 20 ps | Short-form decisions by up to 7.8 mV (ss_m40) and 0.6 mV (tt_25) |
| halfsel | 20 ps step in place of 10 ps | `x_start_*` by up to 3.47 mV, and `worst_narrow` in 32 of the 71 runs |
| snm, retention, rbl | signoff's "c" parasitics in place of "rc" (`runs/parasitics/report.md`) | 471 figures, among them `t_droop_ns` by up to 3.18 % and `hold_snm` by 3.67 mV |

The snm and retention sweeps cost what they do because signoff runs ngspice
in its HSPICE compatibility mode, which solves a full operating point at
every DC point, and a bench script cannot change it. The worst victim of
the half-select bench is within 6.4 uV of a second victim cycle in every
one of its 71 sign-off runs, so any other time grid changes some of the
`worst_*` indices.

Drawing the pair moved the wm, halfsel and leak benches onto its rc
extraction, whose runs take about 2.5 times as long as the schematic's on
ngspice's KLU solver and about 5 times on its default solver
(`runs/pair_extraction/report.md` section 4). Every simulation runs on KLU
since cabfe08. On the extracted pair at tt_25 the write bench took 56
core-s on KLU against 106 on the default solver with the same figures, and
the bitcell benches are faster on it too. The core seconds of the spec
stage, summed from the run folders of two CI runs of clean clones on one
machine (two cores, `taskset -c 0,1`), are given below for b3a5c51, before
the pair was drawn, and 7b0a17a, after it.

| Bench | Runs | Before (core-s) | After (core-s) | After / before |
|---|---|---|---|---|
| snm | 71 | 196 | 134 | 0.68 |
| retention | 71 | 624 | 563 | 0.90 |
| rbl | 31 | 248 | 166 | 0.67 |
| wm | 71 | 744 | 1821 | 2.45 |
| leak | 11 | 5 | 9 | 1.71 |
| halfsel | 71 | 292 | 784 | 2.69 |
| Total | | 2109 | 3477 | 1.65 |

The CI stages took the times below on the same two runs. The faults stage
grew because the md_min_w_4l fault runs the 20 write samples at tt_25 on
the extracted pair, where the faulty foot still writes at 0.9 V (0.056 V
in sample 14), so every sample runs its whole bisection.

| Stage | Before (s) | After (s) |
|---|---|---|
| setup | 28 | 29 |
| build | 1 | 6 |
| unit | 337 | 349 |
| signoff, spec | 1070 | 1759 |
| signoff, faults | 400 | 861 |
| Total | 1836 | 3003 |

### 4.4 The pair on its extraction

`runs/pair_extraction/report.md`, generated by `runs/pair_extraction/run.py`,
sets the wm, halfsel and leak figures of the extracted pair beside those of
its schematic at every corner, and the worst sample of each sampled row,
for the design files of 0ca807d on ngspice's default solver. Where both
netlists write, the extracted write margin is 35 to 56 mV lower. At tt_m40
the extracted cell does not write at 0.9 V, where the schematic wrote with
0.169 V. The extraction puts 1.00 fF of wiring on Q0 and 1.37 fF on QB0,
which the pull-up, weak at -40 C, charges too slowly, so the first rewrite
opens MAL onto an X at the rail before the cell has resolved and pulls it
back. Leaving out only the wiring capacitors of Q and QB restores the write
(`runs/pair_extraction/probe.md`). The half-select disturbance moves by at
most 3.1 mV at the corners, and the hold current at ff_85 is 0.528 nA
against 0.532 nA. The 20 samples of the sampled rows give the figures
below (spec stage of cabfe08).

| Row | Worst on the extracted pair | Samples past the limit |
|---|---|---|
| `write_margin` | 0.197 V (tt_25 samples 2 and 11) | 0 of 20 |
| `write_margin_skew` | 0 V, no write at 0.9 V | 40 of 40 |
| `half_select_disturb` | 0.094 V (tt_25 sample 9) | 1 of 20 |
| `half_select_skew` | 0.098 V (sf_m40 sample 9) | 1 of 40 |
| `half_select_flips` | 0 | 0 of 20 |
| `write_margin_ncurve_gap_skew` | 0.010 V (sf_m40 sample 17), at its limit | 0 of 40 |

With mismatch at fs_85, which no locked row samples, some cells do not
write at 0.9 V in the narrow window, so the write also fails at a warm
corner.

The report's leak runs at the five -40 C corners gave no figure, because
the post then required the delivered and returned currents to agree within
1 %. With the 5 fA floor of section 4 (since 5960ea3), `signoff sim
signoff/pd12t.toml leak --samples 0` gives a figure at every corner, from
8.5e-6 nA to 2.2e-5 nA per cell at -40 C. Most of that current is the
current of gmin itself, which the report measured at 20.5 fA a pair at
tt_m40 with gmin at 1e-15 and 4.6 fA at 1e-16.

The capacitance of X at the seed is 7.40 fF on signoff's extraction at the
hold bias (1.77 fF of n diffusion, 2.70 fF of p diffusion and 2.93 fF of
wiring, of which 2.14 fF couples to other nets) and 5.48 fF by hand from
the generator's rectangles with the layer capacitances of the Magic
technology file, which leaves out sidewall coupling between wires
(`atitune/xcap.py`, fixture `tests/fixtures/pair_x_capacitance.toml` of
d26e2b7). An AC run of the extracted pair at tt_25 gives 11.92 fF, which
also holds the overlap capacitance of every device on X and MXU's channel
charge. `tests/test_xcap.py` holds the hand estimate within 30 % of the
extracted figure.

## 5. Evaluator

`atitune evaluate` runs the benches for many sizings, corners and mismatch
samples, for the search. Its input is a TOML file of `[[candidate]]` tables,
each with a `name` and the eight device groups of a sizing file. Every
figure is appended to one CSV table, and a progress line goes to standard
error.

```sh
atitune evaluate --candidates runs/evaluator_speed/candidates.toml \
    --out build/runs/table.csv --corner tt_25,sf_m40 --samples sf_m40:1-20 --jobs 6
```

The benches are `wm`, `leak`, `snm`, `retention`, `halfsel` and `rbl`, or
with `--short` the short forms `wm_short` and `retention_short` in place of
`wm` and `retention`. The columns of the table are listed below.

| Column | Content |
|---|---|
| `key` | Digest of the candidate's sizes and models, the bench, corner and seed, and the bench's deck, control scripts, netlist templates and post code |
| `candidate`, `bench`, `corner`, `seed` | The unit of work; seed 0 is the nominal run |
| `status` | `ok`, or `failed` for a unit without figures |
| `figure`, `value` | One figure a row, as the bench and its post script print it |
| `message` | The ngspice error or post error of a failed unit |

### 5.1 Workers

`--jobs` workers run the units, each in its own folder under `--folder`
(`build/runs/evaluate/worker_N`). A worker keeps one ngspice process in
pipe mode for each bench and library section, with `set num_threads=1`.
Its deck is the bench's deck without the control block, after the lines of
one section of the combined library (`tt`, or `tt_mm` for a sample) and
the candidate's netlists `pd12t.spice` and `pd12t_pair.spice`. The section
is written out because ngspice reads every section of the file for a
`.lib` line. An idle worker takes the next unit of a process that it holds
with the same candidate, then of a process that it holds, or else of the
process and candidate with the most units left.

A new candidate's netlists are written, with sizes as numbers as in
`cells/`, and the process reads the deck again (`remcirc`, `source`),
which takes 0.54 s on average (`runs/evaluator_speed/report.md`). Sizes
set by `alterparam` on the netlists whose sizes are parameters would be
cheaper to apply, but ngspice then draws other mismatch values for the
same seed and picks another model bin at a bin edge: the seed's hold
current at ff_85 reads 0.387 nA against 0.532 nA, because its pull-up
length of 0.18 um lies on a bin edge (`runs/evaluator_check/report.md`). A unit then sets `sample_seed` (or
unsets it for a nominal run) and the deck's temperature parameter, and
sources `benches/reset.ngs` and the bench's control script. The
temperature is a parameter of `.temp`, because a reset restores the deck's
options and the benches reset many times. `reset.ngs` calls `setseed`
before every reset, because a reset draws the mismatch again. The post
code of the bench runs in the worker on the files of its folder, which is
emptied before each unit.

A unit fails when ngspice prints an error, exits, or leaves out a figure
that the bench must print, or when its post code fails. It gets one row
with status `failed` and the message, and the worker starts a new process
for the rest of its work. Units of equal sizes run once and each candidate
gets the rows. A killed run resumes on the same table: a unit counts as
done once its row in `TABLE.times.csv` follows its figures, and only the
other units run.

### 5.2 Short forms

The short forms decide the write and retention rows at their limits, where
the full benches spend most of their time on a figure that the search needs
only at the limit. The sign of each decision is the row's decision.

| Bench | Runs | Figures |
|---|---|---|
| `wm_short` (`benches/wm_short.ngs` on `wm.sp`) | The timed writes of `wm_timed.ngs`, every polarity, window and rewrite sequence, at VDD and at the highest level of the bisection grid (VDD/128) at or below VDD less the `write_margin` limit, 106 x 0.9/128 = 0.7453 V | `write_decision_` with the level (`vdd` or `limit`), polarity, window and sequence (`write_decision_limit01_so`), the least Q - QB in the new data's sense from t_res to t_res + t_cyc/2 less 0.8 VDD; `write_decision`, the least of all runs; `write_decision_vdd`, the least at VDD; `t_resolve_ns_*`; `newdiff_at_t_res_*`; `write_level_limit` |
| `retention_short` (`benches/retention_short.ngs` on `retention.sp`) | Hold butterflies at rails of 0.5 to 0.9 V in 0.1 V steps | `hold_snm_500mv` to `hold_snm_900mv`; `retention_decision`, the least of them less snm_ret |

The full retention bench bisects its rail on a grid of 0.6 V/256 from
0.1 V, whose rails nearest the limit are 0.4984 and 0.5008 V. A cell whose
hold SNM reaches snm_ret between them prints 0.5008 V and fails the row,
while the short form holds at 0.5 V. `tests/test_short_forms.py` lists that
case as a known miss: sample 72 at fs_85 of the seed with pull-downs of
0.42/0.15 um and pull-ups of 0.42/0.18 um holds just above snm_ret at
0.5 V, and the full bench prints 0.5008 V.

### 5.3 Corner reduction

`atitune/corners.py` chooses the corners at which the search screens a
candidate. The rows that hold at every corner without mismatch
(`hold_snm_corners`, `write_margin_corners`, `retention_corners`,
`half_select_disturb_corners` and `half_select_flips_corners`) each keep
every corner at which a full evaluation so far failed, or came within 20 %
of the limit of failing, and the worst corner of each full evaluation (the
lowest value of a min row, the highest of a max row). A failed unit keeps
its corner. Before the first full evaluation, and for benches without such
a row, the screen uses the start corners of the table below. The search
refreshes the set after every generation and checks its finalists at every
corner.

| Bench | Start corners |
|---|---|
| wm | ss_m40, sf_m40, fs_m40 |
| snm, retention | fs_85 |
| halfsel | sf_m40 |
| rbl | ss_m40 |
| leak | ff_85 |

### 5.4 Checks and speed

`runs/evaluator_check/report.md` compares every figure of the evaluator
with `signoff sim --schematic` for the seed and the write probe, at tt_25,
sf_m40 and ff_85, nominal and on sample 1, for every bench. In its run on
f173964, with the benches that run every rewrite sequence, all 547 nominal
figures and all 547 figures of sample 1 agree within 0.5 % or 1 mV, and no
unit failed. signoff's values are the fixture
`tests/fixtures/evaluator_check/signoff_values.csv`, and
`tests/test_evaluator_check.py` runs the snm bench live at sf_m40 against
it. `tests/test_evaluate.py` runs a candidate after another candidate and
sample in the same processes and alone in new ones, and requires equal
figures.

`runs/evaluator_speed/report.md` measures, on the same six cores, eight
candidates with every bench at all 11 corners and on 20 samples at sf_m40.
It is summarised in the table below.

| Stage | Core-s per candidate | Against (a) |
|---|---|---|
| (a) `signoff sim`, one candidate at a time | 2144 | 1 |
| (b) evaluator, full benches | 1710 | 1.25 |
| (c) evaluator, short forms at the start corners and 20 samples at sf_m40 | 680 | 3.15 |

Stage (c) misses the target of 10 times. Its 20 samples cost 637 of its
680 core-s per candidate, and the rbl and halfsel benches, which have no
short form, take 379 and 132 core-s of them. The screen at the start
corners costs 36 core-s per candidate, and the full benches at all 11
corners 651. The short forms gave the full benches' decision at every
point that both ran (184 write and 160 retention points). A parse, the
start of a process or the reading of a deck for a new candidate, takes
0.54 s on average, against a mean of 8.9 s of simulation a unit in (b).
At these costs the plan's budget of 2 hours on 8 cores (57 600 core-s)
screens about 1580 candidates, or about 84 if each also ran at all 11
corners, so the search samples only the few that meet every row at all
corners.

## 6. Faults

Eight faults in `tests/faults/` are planted by sign-off in a copy of the
project. Each must make one check or test fail.

| Fault | Planted in | Caught by |
|---|---|---|
| q_qb_short | met1 bar between the Q and QB landings | LVS |
| rbl_contact_open | no contacts on the drain of MR1 | LVS |
| mr2_width_cut | MR2 drawn 5 % narrower | LVS |
| poly_spacing_cut | MR2 and MR1 gates 5 nm inside the poly spacing | DRC |
| rwl_rwlb_swap | RWL and RWLB exchanged on the `.subckt` line | LVS port order |
| md_min_w_4l | MD at 0.42 um wide and 0.6 um long in the sizing | `spec:write_margin` at tt_25 |
| snm_larger_lobe | `Margin.snm` of `atitune/snm.py` takes the larger lobe | `tests/test_snm.py` (the fault's command) |
| best_corner_as_worst | `worst_corners` of `atitune/corners.py` keeps the best corner of a row | `tests/test_reduction.py` (the fault's command) |
