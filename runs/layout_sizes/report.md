# Bitcell layout over many sizings

`sweep.py` draws the bitcell at 69 sizings and runs
`signoff run signoff/pd12t.toml --only drc,lvs` on each, in a copy of the
project per worker under /tmp. It was run here on two workers with
`.venv/bin/python runs/layout_sizes/sweep.py` (20 random mixes, seed 1) and
took 3 min 13 s. The figures below are copied from that run.

## 1. Sizings

The sizings are the seed, every group changed alone from the seed (widths
0.42, 0.84, 1.5 and 3.0 um, lengths 0.15, 0.18, 0.3 and 0.5 um), and 20
random mixes in which every group draws a width and a length from the same
lists. Mixes 8 and 13 use pfet_01v8_hvt cut-off switches.

## 2. Results

All 69 sizings were clean in DRC (KLayout and Magic) and LVS. The area from
LVS for each single-group change is given below in um2 (seed 32.403).

| Group | W 0.42 | W 0.84 | W 1.5 | W 3.0 | L 0.15 | L 0.18 | L 0.3 | L 0.5 |
|---|---|---|---|---|---|---|---|---|
| pulldown | 31.605 | 31.605 | 34.895 | 42.373 | 32.403 | 32.403 | 33.962 | 36.562 |
| pullup | 32.403 | 32.403 | 33.898 | 41.376 | 32.403 | 32.403 | 33.962 | 36.562 |
| cutoff | 28.514 | 30.807 | 37.388 | 52.343 | 32.403 | 32.792 | 34.352 | 36.953 |
| access | 32.403 | 32.403 | 34.895 | 42.373 | 32.403 | 32.792 | 34.352 | 36.953 |
| read1 | 32.403 | 32.403 | 34.895 | 42.373 | 32.403 | 32.597 | 33.377 | 34.678 |
| read2 | 32.403 | 32.403 | 34.895 | 42.373 | 32.403 | 32.597 | 33.377 | 34.678 |

The random mixes ranged from 34.777 um2 (mix 19) to 79.438 um2 (mix 6).

## 3. Error found and fixed

Before this run, a trial sizing with a 0.15 um pull-down under a 0.18 um
pull-up failed poly.2 in both KLayout and Magic. The gate columns through the
gap between the n and p rows were drawn as wide as the shorter gate, which
left a 30 nm lip of the longer gate's end cap 125 nm from the cross-coupling
bar. The columns are now as wide as the longer gate. The seed with only the
pull-down length at 0.15 um failed the same way on the earlier generator and
is kept as `tests/cases/sizing_mixed_lengths.toml`, with a unit test on the
column width.

## 4. Not run

The sweep ran DRC and LVS only, not extraction, the faults or any bench.
It is not part of CI. After the sweep, the generator was changed to draw its
wires through laygo2 routing grids. The merged shapes of every layer and the
labels were then compared (XOR in klayout.db) between the two generators at
all 69 sizings, and none differed, so the sweep was not repeated.
