.. ======================================================================
.. characterisation.rst  Liberty and Verilog views of the cells
.. ======================================================================

Characterisation
================

1 Design
--------

The Liberty files are written by char/characterise.tcl from ngspice runs on
the netlists that ``signoff extract`` writes to build/extracted, the same
netlists that the sign-off simulates. Each run includes the kit's model
sections for its corner exactly as the sign-off's decks do. ``make liberty``
runs three steps. The screening step simulates every input pin in every side
state at the points named in Section 3, the table step simulates the states
that the screening picked over the rest of the grid, and the Liberty step
writes build/lib. Each step writes a make file with one ngspice run per input
pin, so ``make -j`` spreads the runs over the cores, and each run has its own
folder under build/char. A deck is rewritten only when its text changes, so
``make liberty`` repeats only the runs whose decks changed.

models/make_verilog.tcl reads the typical Liberty and writes each cell's
Verilog model, with one conditional specify path per timing group. Each path's
delays are the group's cell_rise and cell_fall at the table's middle point
(0.3294 ns, 0.0648 pF).

2 Conditions
------------

The corners and simulation settings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Corners
     - typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss, 1.08 V,
       125 C, res and cap wcs)
   * - Input slew, index_1 (ns)
     - 0.0186, 0.0966, 0.3294, 0.6408, 1.263
   * - Output load, index_2 (pF)
     - 0.001, 0.0234, 0.0648, 0.108, 0.18, on every output
   * - Input waveform
     - straight ramp, full swing in slew / 0.6
   * - Delay and slew thresholds
     - 50 %, and 20 % to 80 %
   * - Pin limits
     - max_transition 1.263 ns, max_capacitance 0.18 pF
   * - Start of each transient
     - the operating point, with one input edge 0.05 ns in
   * - Simulator options
     - klu, gear, reltol 1e-3, chgtol 1e-16, trtol 0.15, abstol 1e-9,
       one thread
   * - Window after the edge
     - the ramp plus 0.3 ns plus 24 ns per pF, half as much again at the
       slow corner
   * - Largest step
     - 10 ps, or a 50th of the ramp or a 100th of the window if longer

Every output must lie within 2 % of the supply of its logic value at the end
of each window, or the characteriser stops. The trtol of 0.15 matters at the
smallest load, where ngspice's default takes so few steps on a fast output edge
that the slew comes out long. The comparison that showed it against a run at a
2 ps step was made in step 2 and is not kept in the project.

3 Timing groups
---------------

Each output has one timing group for each input and sense, whose ``when`` and
``sdf_cond`` cover the side states of that sense. The state that is slowest
at the middle point (0.3294 ns, 0.0648 pF) fills the columns from 0.0234 pF
on. The 0.001 pF column is screened in every side state and is filled point
by point from the slowest state, because at that load the output edge follows
the slope of the inner node, which differs from state to state. The all-state
run of step 2 that showed it is not kept in the project, so its counts are not
given here.

Two states whose delays lie within 1 % can swap order with the charge left on
the inner nodes by earlier inputs, so they share a table only where their
slews agree to 5 % or 2 ps. Where they do not at a screened point, the group
is split into one group for each state. A group split at one corner is split
at both, so that both Liberty files hold the same groups.

The groups of this landing are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 22 40

   * - Cell
     - Output
     - Inputs
     - Sense
     - Groups
   * - bo_fa_1
     - S
     - A, B, CI
     - positive, negative
     - 8: the negative groups from A and from B are split by state
   * - bo_fa_1
     - CO
     - A, B, CI
     - positive
     - 3
   * - bo_maj3_1
     - X
     - A, B, C
     - positive
     - 3

4 Energy, capacitance and leakage
---------------------------------

The internal energy of an input edge is the energy drawn from VDD over its
window, less leakage over the window and less the energy put into every
rising output's load (its load times the supply times its swing in the
window). Where one edge switches several outputs (bo_fa_1 whenever the other
two inputs differ), the rest is divided equally among their groups, so that a
power tool adding every switching output's internal power counts the event
once. Groups of one input whose states overlap take their energy from the
same state, the one that draws most at the middle point, or from each state
where one of them is split. Input edges that switch no output (bo_maj3_1 with
its other inputs equal) are written as scalar internal_power on the input pin.

Input capacitance is the charge drawn from the input's source over its window
divided by the supply, averaged over the side states at the middle point, for
the rising and the falling edge. leakage_power is the power drawn from every
source at the operating point in each input state: the supply's current
times VDD, plus each input source's current times its voltage, so an input
held high adds the gate current it drives and an input held low adds
nothing. cell_leakage_power is their mean. The kit's Liberty counts leakage
in the same way, and OpenSTA adds the figures of both libraries in one
block, so the two must be alike. Counted from the supply alone, bo_fa_1
with every input high gave 157.8 pW at the typical corner against 311.8 pW
from every source in the arcs check of ``signoff run
signoff/bo_stdcell.toml`` on the redrawn cells of step 4. The energy tables
still take the supply's own leakage off the supply's charge.

5 Figures
---------

The tables below are generated from the Liberty files of lib/ by
doc/make_char_tables.py, which ``make liberty-files`` runs on build/lib. The
sign-off compares the generated file with the one committed, as it compares
the Liberty files, so the tables cannot fall behind lib/. The figures are
those of the Liberty files that ``make liberty`` wrote from the extracted
netlists of the cells of step 5, with leakage from every source.

.. include:: characterisation_tables.rst

The datasheet of each cell (doc/datasheets) sets its worst arc of each output
and edge and its leakage in every state beside its kit-gate equivalent.

6 Checks
--------

checks/leakage_states.py (``make leakage``) runs an operating point of its own
in every input state of every cell at each corner, counting the power of every
source as the characteriser does in decks written apart from its own, and
fails where a Liberty state is missing or differs by more than 2 % or 1 pW.
Run on the extracted sg13g2_a21oi_1, the same deck gives the kit's Liberty
within 15 % with every input high, where the supply alone is 77 % low. In
states 0 0 0 and 1 0 0 it reads 15.1 % and 16.3 % low, a listed miss
(plan:miss:leakage_kit_a21oi_extracted). The sign-off compares
only three states, so the fault swap_leakage_when, which exchanges two states'
``when`` in the characteriser, is caught by this check. The tests marked
``built`` compare one shared event's energy with a separate integration and
each pin limit with its tables' last index. They pass.

A table holds each arc with the same load on every output, so each output
of a cell is driven by a stage of its own, and the cross-load bench of
Sizing of the adder cells, Section 10.3, holds every output's delay within
5 % whether the other outputs carry 0.001 pF or 0.18 pF. Its built tests run
in ``make checks``.

The same tests compare each input capacitance at the typical corner with two
hand estimates, and both estimates miss. W L Cox from the PSP card's toxo,
with the overlaps and the extracted wire capacitance added, gives 1.9 to 2.1
times the Liberty value on all six pins. The estimate scaled from the kit's
sg13g2_inv_1, its Liberty capacitance per um of gate width times the widths
on the pin plus the wire, is 21 % to 30 % high, and on bo_fa_1 B it is
30.1 % high and so past its bound of 30 %. These misses are listed in
signoff/pending as plan:miss:input_capacitance_estimate and are kept in
tests/test_built_figures.py as strict expected failures, seven in all, so a
test fails once its estimate agrees. The sign-off's
arcs check measures the charge over the swing in runs of its own and agrees
with the Liberty value on every pin at both corners, so the simplifications
of the estimates are the likely cause, which has not been shown. The figures
come from ``python3 -m pytest -q -s -m built tests/test_built_figures.py``
on the build of the redrawn cells of step 4.
