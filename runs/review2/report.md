# Second review cases, trial runs at sf_m40

These runs check the three cases of the second review of the plan on a trial
pair. Each deck is one block at one corner (sf, -40 C, VDD = 0.9 V,
gmin = 1e-15, 50 ps edges, t_wp = 5 ns, t_cyc = 10 ns, t_res = 20 ns) and
was run here with ngspice-45 in batch mode from this folder
(`ngspice -b caseN_*.sp`). The figures below are copied from those runs.

## 1. Trial pair

The seed sizing of sizing/pd12t.toml does not resolve an isolated write at
sf_m40. The trial pair in `pd12t_pair_trial.sp` does, so it serves to show
each case by itself. The foot devices MD and MXU are trial sizes only.

| Group | Seed (W/L um) | Trial (W/L um) |
|---|---|---|
| MNL, MNR | 1.0/0.18 | 0.42/0.15 |
| MUL, MUR | 1.0/0.18 | 1.0/0.18 |
| MPL1, MPL2, MPR1, MPR2 | 1.0/0.15 | 2.0/0.15 |
| MAL, MAR | 0.84/0.15 | 0.84/0.15 |
| MR1, MR2 | 0.42/0.15 | 0.42/0.15 |
| MD | 2.0/0.15 | 2.0/0.15 |
| MXU | 1.0/0.15 | 4.0/0.15 |

The isolated write of `case0_isolated_write.sp` gives the following
figures. The write is done when |Q - QB| in the new sense is at least
0.72 V at t_res.

| Sizing | Write | Difference at t_res (V) | Difference at 200 ns (V) | X 5 ns after WWL falls (V) |
|---|---|---|---|---|
| seed | 0 | -0.028 | -0.131 | 0.568 |
| seed | 1 | 0.029 | 0.133 | 0.568 |
| trial | 0 | 0.815 | 0.900 | 0.820 |
| trial | 1 | 0.855 | 0.900 | 0.820 |

The seed cell is left near its metastable point when WWL falls and has not
resolved 194 ns later. Note that X also misses the rail by 80 mV at the next
write edge with the trial MXU of 4 um, so the X recharge row is not met by
the trial pair either.

## 2. Case 1, same-column writes during recovery

`case1_column_rewrite.sp` writes the cell and then drives its column line
again one and two cycles later, as writes to another row of the same column
would. The resolve time is taken from WWL falling to the last moment the
latch is short of 0.72 V in the new sense.

| Write | Later writes on | Difference at t_res (V) | Resolve time (ns) |
|---|---|---|---|
| 0 | none | 0.815 | 14.7 |
| 0 | WLA, one cycle | 0.335 | 47.6 |
| 0 | WLA, two cycles | 0.242 | 55.5 |
| 0 | WLB, two cycles | 0.827 | 15.0 |
| 1 | none | 0.855 | 12.8 |
| 1 | WLB, one cycle | 0.449 | 31.7 |
| 1 | WLB, two cycles | 0.308 | 39.5 |
| 1 | WLA, two cycles | 0.857 | 14.4 |

The case holds. A cell that passes the isolated write misses t_res by up to
35.5 ns once the same column line is driven again, because MXU holds X near
the rail while MAL (or MAR) reopens onto the node that is still low. The
cells still end in the new state by 200 ns at this sizing. Writes on the
other column line of the cell help it.

## 3. Case 2, write recovery under mismatch

`case2_recovery_mismatch.sp` loads the sf_mm section and repeats the
isolated write on 20 mismatch samples (seeds 1 to 20), with sample 0 run at
mismatch_factor = 0. Sample 0 reproduces the plain sf figures above
(14.69 ns and 12.79 ns), and the samples differ from each other.

| WWL level (V) | Write | Nominal resolve (ns) | Slowest sample | Samples over t_res |
|---|---|---|---|---|
| 0.90 | 0 | 14.7 | seed 8, 22.0 ns | 1 of 20 |
| 0.90 | 1 | 12.8 | seed 13, 23.6 ns | 2 of 20 (seeds 13, 18) |
| 0.75 | 0 | 14.2 | seed 8, 21.6 ns | 1 of 20 |
| 0.75 | 1 | 12.4 | seed 13, 22.4 ns | 2 of 20 (seeds 13, 18) |

The case holds. The nominal cell resolves 5 to 7 ns inside t_res, and three
of the twenty samples fail the write at the full 0.9 V level, which gives a
write margin of 0 V. The resolve time barely depends on the WWL level
(it is even slightly shorter at 0.75 V), so a margin taken on the nominal
cell gives no warning.

## 4. Case 3, column line edges against WWL

`case3_edge_order.sp` moves the column line's rising edge ahead of WWL
(lead) and its falling edge behind WWL (lag). The pair also has a row
half-selected mate, and a pair in an unselected row has a stored 0 facing
the opened access device.

| Write | Lead (ns) | Lag (ns) | Difference at t_res (V) | Resolve time (ns) | Row mate dip (mV) | Other row dip (mV) |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0.815 | 14.7 | 7.5 | 90.8 |
| 0 | 0 | 1 | 0.121 | over 92 | 7.4 | 90.8 |
| 0 | 0 | 2 | -0.363 | old data returns | 7.4 | 90.8 |
| 0 | 1 | 0 | 0.819 | 14.4 | 7.5 | 90.8 |
| 0 | 2 | 0 | 0.820 | 14.3 | 7.5 | 90.8 |
| 1 | 0 | 0 | 0.855 | 12.8 | 7.5 | 89.8 |
| 1 | 0 | 1 | 0.200 | 77.9 | 7.4 | 89.8 |
| 1 | 0 | 2 | -0.273 | old data returns | 7.4 | 89.8 |
| 1 | 1 | 0 | 0.858 | 12.6 | 7.5 | 89.8 |
| 1 | 2 | 0 | 0.859 | 12.5 | 7.5 | 89.8 |

The case holds for the falling edge. A lag of 1 ns already fails the write
and a lag of 2 ns restores the old data, because X is lifted by MXU while the
access device is still open. A lead of up to 2 ns does no harm to the
written cell or to the two half-selected cells here. The other half of the
case, a lead that shortens the X recharge of a row written one cycle before,
was not run in this deck.

## 5. What was not run

No deck ran another corner, the extracted cell, or the seed sizing beyond
case 0. The trial sizes are not a design. They only show that each case
can occur at a size that passes the isolated write.
