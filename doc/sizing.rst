.. ======================================================================
.. sizing.rst  Device widths of bo_fa_1 and bo_maj3_1
.. ======================================================================

Sizing of bo_fa_1 and bo_maj3_1
===============================

1 Design
--------

bo_fa_1 is the 28-transistor mirror adder. Its carry stage drives the inner
node cn (the complement of CO), and its sum stage drives sn (the complement of
S) from A, B, CI and cn. An output inverter follows each stage. bo_maj3_1 is
the same carry stage with C in place of CI, followed by one inverter. The
schematics are cdl/bo_fa_1.cdl and cdl/bo_maj3_1.cdl. Every device is an
sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger.

Every device in a series stack has the width of its stack, and each inverter
device is sized on its own. The layout template allows NMOS widths from 0.30 um
to 0.64 um and PMOS widths from 0.30 um to 1.00 um, in steps of 0.02 um.

2 Device widths
---------------

The widths of bo_fa_1 are listed below. The delay column is the worst 50 %
delay among the arcs that time the stack, at the chosen width, at the typical
corner.

============  ================  =========  ==========
Stack         Devices           Width/um   Delay/ps
============  ================  =========  ==========
carry_n_ab    MN1 MN2           0.64       247.3
carry_n_ci    MN3 MN4 MN5       0.64       238.3
carry_p_ab    MP1 MP2           1.00       253.5
carry_p_ci    MP3 MP4 MP5       1.00       248.1
sum_n_any     MN6 MN7 MN8 MN9   0.54       340.0
sum_n_all     MN10 MN11 MN12    0.64       257.0
sum_p_any     MP6 MP7 MP8 MP9   0.84       321.9
sum_p_all     MP10 MP11 MP12    1.00       295.8
co_inv_n      MN13              0.46       253.5
co_inv_p      MP13              0.66       253.5
s_inv_n       MN14              0.38       340.0
s_inv_p       MP14              0.66       340.0
============  ================  =========  ==========

The widths of bo_maj3_1 are listed below in the same form.

============  ================  =========  ==========
Stack         Devices           Width/um   Delay/ps
============  ================  =========  ==========
carry_n_ab    MN1 MN2           0.64       205.9
carry_n_ci    MN3 MN4 MN5       0.64       197.3
carry_p_ab    MP1 MP2           1.00       214.1
carry_p_ci    MP3 MP4 MP5       1.00       209.3
x_inv_n       MN6               0.54       214.1
x_inv_p       MP6               0.84       214.1
============  ================  =========  ==========

The slowest arc of bo_fa_1 is B falling with A = 1 and CI = 0, which raises S
through cn and the sum stage in 340.0 ps. The slowest arc of bo_maj3_1 is B
falling with A = 0 and C = 1, which lowers X in 214.1 ps.

3 Sizing method
---------------

The schematics are simulated in ngspice with the models of cornerMOSlv.lib.
The conditions are listed below.

============================  ================================================
Quantity                      Value
============================  ================================================
Typical corner                mos_tt, 1.20 V, 25 C
Slow corner                   mos_ss, 1.08 V, 125 C
Load on every output          0.0234 pF
Input transition              0.0966 ns from 20 % to 80 %, linear ramp
Delay                         50 % of the input to 50 % of the output
Time step                     10 ps maximum, 1.2 ns simulated
Candidate NMOS widths (um)    0.30, 0.38, 0.46, 0.54, 0.64
Candidate PMOS widths (um)    0.30, 0.48, 0.66, 0.84, 1.00
============================  ================================================

Each stack is swept on its own while every other device keeps its width from
the CDL. A stack is timed by the arcs in which it alone pulls its node.
sum_n_any and sum_p_any are also timed by the arcs that reach S through cn. An output inverter is
timed by the two slowest rise arcs and the two slowest fall arcs of its output,
as measured on the CDL widths.

A candidate is usable when bo_fa_1 with that candidate leaks less than the
kit-gate adder in at least 6 of the 8 input states at both corners. Among the
usable candidates, the CDL width is kept while its delay is within 5 % of the
fastest candidate. Otherwise the smallest width within 5 % of the fastest is
taken. The CDL was updated with the picks and the sweep repeated until the
sweep picked every CDL width. The widths of Section 2 are therefore a fixed
point of this rule. Keeping the current width inside the 5 % band is needed because
the S inverter's NMOS and PMOS otherwise trade the worst arc between runs and
never settle.

4 Standby leakage
-----------------

Leakage is the supply current times the supply voltage at a DC operating point,
with the inputs held by a separate source. The reference is the kit-gate adder
with the least leakage: two sg13g2_xor2_1 for S and a NAND-NAND carry of three
sg13g2_nand2_1 (CO = nand(nand(A, B), nand(CI, A ^ B))), simulated from the
kit's SPICE netlist at schematic level. The leakage of bo_fa_1 at its final
widths is compared with the reference below, in pW.

=========  ============  ===========  ============  ===========
A B CI     bo_fa_1 typ   kit typ      bo_fa_1 slow  kit slow
=========  ============  ===========  ============  ===========
0 0 0      336.5         625.3         913.9        2374.0
0 0 1      353.1         577.6        1362.9        2463.0
0 1 0      307.9         575.8        1484.1        2729.8
0 1 1      253.7         502.7        1519.1        3108.2
1 0 0      286.3         549.1        1631.1        2859.0
1 0 1      279.5         476.0        1391.1        3237.5
1 1 0      240.4         507.8        1662.4        3011.4
1 1 1      187.9         460.1        1825.0        3100.5
=========  ============  ===========  ============  ===========

bo_fa_1 leaks less than the reference in 8 of 8 states at the typical corner
and in 8 of 8 states at the slow corner. Every candidate of the sweep also
kept 8 of 8 at both corners, so the standby target did not limit any width
inside the template's limits. The closest state is 0 0 1 at the typical corner,
where bo_fa_1 leaks 61 % of the reference.

The leakage of bo_maj3_1 has no target and is given below for reference, in pW.

=========  ============  ============
A B C      typ           slow
=========  ============  ============
0 0 0      163.6          452.2
0 0 1      166.7          589.2
0 1 0      148.3          581.1
0 1 1      137.9         1069.0
1 0 0      146.3          571.1
1 0 1      164.6          939.8
1 1 0      122.4         1201.1
1 1 1       61.6          566.4
=========  ============  ============

5 Logic check
-------------

Each CDL is simulated at a DC operating point in all 8 input states at both
corners. An output passes when it is above 90 % of the supply for a 1 and below
10 % for a 0. Both cells pass in all 8 states at both corners.

6 Reproduction
--------------

Every figure in this note was made by the command below, run from the top of
the repository with PDK_ROOT set and ngspice on the path. It takes about 140 s
on one core.

.. code-block:: sh

   python3 benches/sizing/size.py

The decks, logs and a copy of the kit's .spiceinit are written to
build/sizing/run, and ngspice is run there with PDK=ihp-sg13g2 and one thread.
The command exits with 1 when a logic check fails or bo_fa_1 leaks less than
the reference in fewer than 6 states at either corner, and with 2 when a CDL
line, a width, a deck or a measurement is wrong. ``--final-only`` skips the
sweep, and ``--cell`` limits the run to one cell. The driver's own tests run
with ``python3 -m pytest benches/sizing/test_size.py``.

7 Limitations
-------------

The figures are from the schematic, without wiring parasitics, and the
standby comparison of the release is made on extracted netlists. The sweep
drives every input with an ideal source, so the input capacitance that a wide
stack adds costs nothing here, which favours the widest candidates. The carry
stacks and the two-high sum stacks end at or near the template's limits for
this reason. The output inverters come out smaller than the stacks because a
larger inverter loads cn or sn more than it speeds the output at 0.0234 pF.
