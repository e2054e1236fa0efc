..
   ======================================================================
   hand_equations.rst   hand models of the bitcell and their check
   ======================================================================

=====================
Hand equations
=====================

1. Device fits
==============

Every model in ``atitune/hand.py`` takes its currents and capacitances
from ``sizing/device_fits.csv``, written by ``atitune fit``. The generator
sweeps nfet_01v8, pfet_01v8 and pfet_01v8_hvt at each of the 11 corners
with the combined SKY130 library and gmin = 1e-15, at every width bin of
the kit from 0.42 um to 7 um and at L = 0.15, 0.18, 0.25 and 0.5 um (hvt
up to 0.25 um). Each size is fitted with the drain current

.. math::

   I_D = k\,V_{eff}^{\alpha}\tanh\frac{V_{DS}}{V_{dsat}},\quad
   V_{eff} = \alpha n v_t \ln\left(1 + e^{(V_{GS} - V_{th})/(\alpha n v_t)}\right),\quad
   V_{dsat} = k_v V_{eff}^{\alpha/2} + 2 v_t

where the threshold rises by eta per volt of V_DS below 0.9 V and by gb
per volt of source-to-bulk bias. Below threshold the current falls one
decade per n v_t ln 10. The fit minimises the error of ln I_D over six
sweeps (I_D-V_GS at V_DS = 0.9 V and 0.05 V and with 0.45 V of body bias,
I_D-V_DS at V_GS = 0.9, 0.6 and 0.4 V) above a floor of 1 pA. The points
with the gate off or fully on carry ten times the weight, because the
devices of the cell sit there. The gate capacitance on and off, the drain
capacitance and the gate-to-drain capacitance come from a 1 MHz AC run.
The off current (V_GS = 0, V_DS = 0.9 V) and the drain junction's share of
it are stored as measured, because below 1 pA the junctions set the off
current and the fit does not describe them.

The generator fails when a fit is past either bound of the table below.
Between fitted sizes, ln(I/W) and C/W are interpolated in ln W and ln L,
and a size or bias outside the swept range is refused.

.. list-table::
   :header-rows: 1

   * - Bound
     - Value
   * - rms error of ln I_D, every point above 1 pA
     - 0.40
   * - largest error of ln I_D with the gate off or fully on
     - 0.40

2. Models
=========

The six models are listed below. Each works on one sizing at one corner.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Model
     - Statement
     - Equation
   * - Write pull-down
     - MD alone takes X from the rail to 10 % of it, then MAL and MD in
       series take Q from the rail to the trip of the right inverter,
       against the left pull-up leaking through MPL2 with WWL at its level.
     - t = C_X ∫ dV/I_MD + C_Q ∫ dV/(I_MAL+MD − I_MPL2+MUL)
   * - Write regeneration
     - Q, QB and X are stepped in time with the device currents, from the
       WWL rise through t_res after its fall, with WLA pulsed again every
       t_cyc. The write counts when QB − Q holds 0.8 VDD from t_res after
       the fall for half a cycle. The write margin is bisected on it in 7
       steps.
     - C dV/dt = ΣI at Q, QB and X
   * - X recharge
     - MXU lifts X from its level at the WWL fall to 50 mV below the rail.
     - t = C_X ∫ dV/I_MXU
   * - Half-select dip
     - The larger of two causes. Charge sharing of a stored 1 with X
       through MAL over t_wp, against MUL and MPL2 and with MXU
       recharging X. The WLA fall coupled through the gate-to-drain
       overlap of MAL into Q, and of MPL1 into the pull-up source node,
       whose kick reaches Q in the ratio s of the conductance of MUL to
       that of MUL and the two cut-off switches.
     - ΔV = VDD (C_gd,MAL + s C_gd,MPL1)/(C_Q + C_gd,MAL + s C_gd,MPL1)
   * - Read
     - MR1 and MR2 in series, the node between them solved for equal
       currents, discharge a bitline of capacitance C_RBL by 100 mV.
     - t = (C_RBL + C_d,MR1) ∫ dV/I_stack
   * - Hold leakage
     - Per cell, the off pull-up under the rail, the off pull-down, the off
       access device between X at the rail and the stored 0, half of MD,
       and six n-type junctions under the rail with no channel current
       (both sides of MAL, MR1 and MR2).
     - I = I_off,MUR + I_off,MNL + I_off,MAR + I_off,MD/2 + 6 I_j

The node capacitances are sums of the fitted device capacitances at the
state the node is in. QB while it rises carries its own drains, 1.5 times
the on gate of a pull-up and the off gates of the pull-down and MR2. X
carries four access sources and the two foot drains.

3. Comparison with simulation
=============================

Each model is compared with an ngspice deck in ``benches/hand/`` by
``tests/test_hand.py`` at tt_25 and sf_m40, and must agree within 30 %.
The hold leakage is compared with ``benches/leak.sp`` and is checked at
ff_85 as well, the corner of its row. When the simulated write does not
resolve, the two must agree on that, and the rise of QB while WWL is high
is compared instead. The figures below were printed by
``pytest -s tests/test_hand.py`` on 2026-12-25, with the models of commit
350f4d8 and the seed sizing of section 4.

.. list-table::
   :header-rows: 1

   * - Model
     - Corner
     - Hand
     - Simulated
     - Error
   * - Pull-down time
     - tt_25
     - 0.255 ns
     - 0.255 ns
     - 0 %
   * - Pull-down time
     - sf_m40
     - 0.162 ns
     - 0.138 ns
     - +17 %
   * - Regeneration time
     - tt_25
     - 2.14 ns
     - 2.04 ns
     - +5 %
   * - QB rise, unresolved
     - sf_m40
     - 72.2 mV
     - 57.9 mV
     - +25 %
   * - X recharge
     - tt_25
     - 0.106 ns
     - 0.149 ns
     - −29 %
   * - X recharge
     - sf_m40
     - 3.71 ns
     - 3.93 ns
     - −6 %
   * - Half-select dip
     - tt_25
     - 22.3 mV
     - 29.4 mV
     - −24 %
   * - Half-select dip
     - sf_m40
     - 22.6 mV
     - 21.3 mV
     - +6 %
   * - RBL droop, 20 fF
     - tt_25
     - 0.404 ns
     - 0.446 ns
     - −9 %
   * - RBL droop, 20 fF
     - sf_m40
     - 0.191 ns
     - 0.214 ns
     - −11 %
   * - Hold leakage
     - tt_25
     - 1.352 pA
     - 1.352 pA
     - 0 %
   * - Hold leakage
     - sf_m40
     - 0.109 pA
     - 0.108 pA
     - 0 %
   * - Hold leakage
     - ff_85
     - 0.532 nA
     - 0.532 nA
     - 0 %

Every comparison agrees within 30 %. The X recharge at tt_25 and the
half-select dip at tt_25 are the closest to the bound. The hold leakage
agrees to the digit, because the model sums the measured off currents of
single devices at the fitted sizes of the seed, and the cell adds no other
path. At sf_m40 the 0.11 pA per cell is set by the junctions, about 11 fA
each. Two earlier forms of the models missed, and were changed. With the
fitted current at V_GS = 0 and no junctions, the hold current came out at
2.5 pA against 1.4 pA at tt_25 and 0.005 pA against 0.11 pA at sf_m40.
With the whole MPL1 kick on Q, the dip at sf_m40 came out at 31.5 mV
against 21.3 mV, because there MUL is too slow to pass the kick before the
cut-off switches restore the node.

The write margin bisected on the regeneration model is compared with the
wm bench figures of sign-off at all 11 corners in
``runs/hand_write_margin/report.md``.

4. Seed and bounds
==================

``atitune seed`` writes ``sizing/bounds.toml`` and the seed in
``sizing/pd12t.toml``. The bounds keep the bitcell within 60 um2 on the
layout generator's placement and within the fitted sizes. The 60 um2 cap
is the project's own choice for the bounds, not a row of the
specification, whose only area row is the 20 um2 stretch row. The
pull-up length is bounded below by the hold current, because at
L = 0.15 um even the least leaking width draws 1.36 nA at ff_85 (0.18 nA
at 0.18 um), as printed by the bounds step of ``atitune seed`` on the
seed sizing (2026-12-25). It is bounded above by the
write, because at 0.5 um no width writes at tt_25 with WWL at 0.75 V
behind the widest cut-off switch.

The seed takes the read stack that meets the droop row at ss_m40 on 16
cells and their wire (0.1 fF/um), then the pull-up and cut-off widths that
write at the most corners within the hold current, smallest area first,
then the access device and MD together with the narrowest MXU whose
recharge, with a 30 % allowance for the model, fits in t_cyc − t_wp at
every corner. A write counts for the seed when it resolves with WWL at
0.72 V, which keeps 30 mV of the margin for the model. The pull-down is kept from the sizing it starts from,
because no model here covers hold SNM or retention.

The sizes that the seed tried form a small sub-space of the design, and
the statements below hold only inside it. The models are evaluated on
the fitted grid alone, so every length is one of 0.15, 0.18, 0.25 and
0.5 um. The sub-space is given in the table below.

.. list-table::
   :header-rows: 1

   * - Group
     - Tried by ``atitune seed``
   * - Pull-up length
     - 0.15 um for the hold current only. 0.18, 0.25 and 0.5 um for the
       write at tt_25 and sf_m40 behind a 3.0 um cut-off switch, with
       every pull-up width. 0.18 um in the seed step
   * - Pull-up and cut-off widths
     - Every fitted width from 0.84 um up to the area bound (5.0 um for
       the pull-up, 3.0 um for the cut-off switch), cut-off length
       0.15 um
   * - Pull-down
     - Held at 1.0/0.18 um
   * - Access and MD
     - Access 0.42 to 2.0 um and MD 1.0 to 5.0 um, each at 0.15 um, with
       the pull-up and cut-off sizes already chosen
   * - MXU
     - The narrowest fitted width that recharges X

Inside this sub-space the models predict that no size writes at ss_m40
and sf_m40 with WWL at 0.75 V. The run in ``runs/write_subspace`` widens
the pull-up and cut-off widths to 7 um at pull-up lengths of 0.18 and
0.25 um, with the other groups of the seed, and none of those 128 sizes
writes at either corner. At sf_m40 and L = 0.18 um QB has risen only by
23 to 104 mV when WWL falls, because the pull-up's current grows no
faster than the capacitance it carries, and the next write of the column
then pulls Q back up through MAL. The statement does not reach beyond
the sub-space. The review of the write benches reported a probe outside
it, with a pull-up length between 0.15 and 0.18 um, cut-off switches wider
than 3 um and a smaller pull-down, that wrote the pair at sf_m40 with
0.225 V of margin without mismatch and with 7 of 20 samples failing. The
probe of ``runs/write_probe`` (pull-up 0.84/0.16 um, cut-off 7.0/0.15 um,
pull-down 0.42/0.15 um, the other groups of the seed) gives the same
picture on the project's wm bench with its same-column rewrites. It
writes at sf_m40 with 0.225 V of margin without mismatch, and 6 of the
20 samples miss the 0.150 V row, 5 of them failing at 0.9 V. The same
sizing draws 2.03 nA of hold current at ff_85, twice the limit, because
the pull-up that regenerates fast is the device that leaks. The bounds
are left to the search.

The seed
(pull-up 0.84/0.18 um, cut-off 0.84/0.15 um, access 0.42/0.15 um, MD
3.0/0.15 um, MXU 7.0/0.15 um, read stack 0.42/0.15 um, pull-down kept at
1.0/0.18 um) is predicted to write at 8 of the 11 corners and to meet the
other rows. The seed depends on the sizing it starts from, because the
layout area and the devices not yet chosen enter each step. It was found
by three chained runs of ``atitune seed``, the first started from the
sizing of commit 10bae08 and each later one from the sizing that the one
before wrote. Started from the seed itself, ``atitune seed`` writes the
same sizing and bounds again, and the figures below were printed by that
run.

.. list-table::
   :header-rows: 1

   * - Row
     - Predicted
     - Corner
     - Limit
   * - write_margin
     - 0 V
     - ss_m40
     - at least 0.150 V, missed
   * - hold_leakage
     - 0.532 nA
     - ff_85
     - at most 1 nA
   * - rbl_droop
     - 1.16 ns
     - ss_m40
     - at most 5 ns
   * - X recharge
     - 3.51 ns
     - sf_m40
     - at most 5 ns
   * - half_select_disturb
     - 0.024 V
     - fs_85
     - at most 0.090 V

Hold SNM, retention, the half-select flips and the pattern have no hand
model and are left to their benches. The half-select prediction above is
the dip of a stored 1. The half-select bench finds the column
half-selected stored 0 with X at the rail larger at every corner, because
MAL lifts it against MNL, and that case has no hand model
(``doc/design_review.rst`` section 5).
