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
| Netlist | `templates/pd12t.spice.j2`, `atitune/netlist.py` | `cells/pd12t.spice` (committed), `build/cells/pd12t_params.spice` |
| Layout | `atitune/layout/tech.py`, `atitune/layout/pd12t.py` | `build/gds/pd12t.gds` |
| Sign-off | `signoff/pd12t.toml` | `build/signoff/pd12t/report.json` |

After a change of sizing or template, `make cells` renders the committed
netlist again. Sign-off compares it with the one just built.

The layout generator describes every device, contact, pad and via as a laygo2
`UserDefinedTemplate` and places them on a 5 nm placement grid of a laygo2
`Design`. The local li1 wiring, the met1 row rails and the met2 column lines
are drawn by laygo2 routing grids with one wire width per layer. The GDS is written with `klayout.db`, because the GDS export of
laygo2 0.6.9 (`laygo2.interface.gdspy.export`) fails this cell in two ways.
It writes the integer nanometre coordinates unscaled into a gdspy library
whose unit is 1 um, and it skips every `Text` object. Run on the seed cell by
`PYTHONPATH=. .venv/bin/python runs/laygo2_export/check.py`, it wrote a cell
4985 um wide instead of 4.985 um, with none of the 11 port labels.

## 4. Faults

Five faults in `tests/faults/` are planted by sign-off in a copy of the
project. Each must make one check fail.

| Fault | Planted in | Caught by |
|---|---|---|
| q_qb_short | met1 bar between the Q and QB landings | LVS |
| rbl_contact_open | no contacts on the drain of MR1 | LVS |
| mr2_width_cut | MR2 drawn 5 % narrower | LVS |
| poly_spacing_cut | MR2 and MR1 gates 5 nm inside the poly spacing | DRC |
| rwl_rwlb_swap | RWL and RWLB exchanged on the `.subckt` line | LVS port order |
