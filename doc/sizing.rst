.. ======================================================================
.. sizing.rst  Device widths of the adder cells
.. ======================================================================

Sizing of the adder cells
=========================

1 Design
--------

bo_fa_1 is the 28-transistor mirror adder. Its carry stage drives the inner
node cn (the complement of CO), and its sum stage drives sn (the complement of
S) from A, B, CI and cn. An output inverter follows each stage. bo_maj3_1 is
the same carry stage with C in place of CI, followed by one inverter. The
schematics are cdl/bo_fa_1.cdl and cdl/bo_maj3_1.cdl. Every device is an
sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger.

The layout shares a diffusion contact between neighbouring devices. Where two
neighbours differ in width, the end cap of the narrower gate passes 0.04 um
from the wider Activ, and Gat.d needs 0.07 um. Every device of one diffusion
segment therefore has one width, and the output inverter is part of the
segment of its stage.

2 Device widths
---------------

The widths of bo_fa_1 are listed below. The delay column is the worst 50 %
delay among the arcs that time the segment, at the listed width, at the
typical corner. The figures of Sections 2 to 5 come from the sizing run of
Section 8.

==========  ==============================  =========  ==========
Segment     Devices                         Width/um   Delay/ps
==========  ==============================  =========  ==========
carry_n     MN1 to MN5, MN13                0.54       245.1
carry_p     MP1 to MP5, MP13                0.86       245.1
sum_n       MN6 to MN12, MN14               0.46       352.5
sum_p       MP6 to MP12, MP14               0.58       352.5
==========  ==============================  =========  ==========

The widths of bo_maj3_1 are listed below in the same form.

==========  ==============================  =========  ==========
Segment     Devices                         Width/um   Delay/ps
==========  ==============================  =========  ==========
carry_n     MN1 to MN5, MN6                 0.46       232.8
carry_p     MP1 to MP5, MP6                 0.72       232.8
==========  ==============================  =========  ==========

Both segments of one output are timed by every arc that ends at that output,
so they share a worst arc. The slowest arc of bo_fa_1 is B falling with A = 1
and CI = 0, which raises S in 352.5 ps. The slowest arc of bo_maj3_1 is B
falling with A = 0 and C = 1, which lowers X in 232.8 ps.

3 Sizing method
---------------

The schematics are simulated in ngspice with the models of cornerMOSlv.lib.
The conditions and limits are listed below.

============================  ================================================
Quantity                      Value
============================  ================================================
Typical corner                mos_tt, 1.20 V, 25 C
Slow corner                   mos_ss, 1.08 V, 125 C
Load on every output          0.0234 pF
Input transition              0.0966 ns from 20 % to 80 %, linear ramp
Delay                         50 % of the input to 50 % of the output
Time step                     10 ps maximum, 1.2 ns simulated
NMOS width limits (um)        0.44 to 0.60, grid 0.02
PMOS width limits (um)        0.44 to 0.86, grid 0.02
Candidate NMOS widths (um)    0.44, 0.46, 0.50, 0.54, 0.60
Candidate PMOS widths (um)    0.44, 0.58, 0.66, 0.72, 0.86
============================  ================================================

The limits follow the row plan of the layout procedures (Cell layouts,
Section 2). NMOS Activ starts at 0.84 um and NW.d keeps its top at or below
1.44 um, so the procedures refuse an NMOS wider than 0.60 um. A gate contact
in the channel must keep 0.14 um from the Activ of its column (0.07 um for
Gat.d and 0.07 um of poly pad), and the lower channel track, which carries CI
in bo_fa_1 and B and C in bo_maj3_1, starts at 1.59 um, so it clears a
0.60 um NMOS. PMOS Activ ends at 3.06 um, and pSD.i alone would let the
procedures place a PMOS of up to 1.00 um. The upper channel track limits it
further. cn's gate contact on the CO inverter of bo_fa_1 lies at 1.90 to
2.06 um, so the carry segment's PMOS Activ must start at 2.20 um or higher,
which caps the PMOS at 0.86 um. A Via1 landing on a contact stripe needs
0.29 um of Metal1, and a stripe is 0.14 um shorter than its device, which
sets the lower limit of 0.44 um for both. The procedures do not check this
lower limit.

The upper-track contacts of the other segments sit higher and hold their PMOS
narrower with the present wiring. The cn and sn contacts of bo_fa_1's sum
stage lie at 2.15 to 2.31 um and fit a PMOS of up to 0.60 um, and cn's contact
in bo_maj3_1 lies at 1.95 to 2.11 um and fits up to 0.80 um. Trial runs of
``make layout`` with the widths of the cell files edited, which are not kept in
the project, stop at the gate contact check with the PMOS of bo_fa_1's carry segment at 0.88 um, of
its sum segment at 0.62 um and of bo_maj3_1 at 0.82 um, and complete at
0.60 um and 0.80 um. A bo_fa_1 with every NMOS at 0.60 um completes too. The
sign-off's drc was not run on these layouts. The sweep keeps 0.86 um as the
PMOS limit of every segment, so a pick above the narrower bounds needs the
contacts moved down first.

Each segment is swept on its own while every other segment keeps its width
from the CDL. A segment is timed by the union of the arcs of its stacks and of
its output inverter, and its inverter brings every arc that ends at its
output. The worst arc of each candidate is listed below for bo_fa_1, in ps.

=========  =========  =========  =========  =========  =========
Width/um   carry_n    sum_n      Width/um   carry_p    sum_p
=========  =========  =========  =========  =========  =========
0.44       256.5      354.1      0.44       310.1      379.6
0.46       253.7      352.4      0.58       277.2      352.4
0.50       248.9      349.6      0.66       265.2      344.5
0.54       245.1      347.3      0.72       258.0      340.9
0.60       240.9      344.5      0.86       245.1      337.3
=========  =========  =========  =========  =========  =========

The same sweep of bo_maj3_1 is listed below, in ps.

=========  =========  =========  =========
Width/um   carry_n    Width/um   carry_p
=========  =========  =========  =========
0.44       235.1      0.44       273.8
0.46       232.8      0.58       243.0
0.50       229.1      0.66       236.6
0.54       226.4      0.72       232.8
0.60       223.8      0.86       226.2
=========  =========  =========  =========

A candidate is usable when bo_fa_1 with that candidate leaks less than the
kit-gate adder in at least 6 of the 8 input states at both corners. Among the
usable candidates, the CDL width is kept while its delay is within 5 % of the
fastest candidate. Otherwise the smallest width within 5 % of the fastest is
taken. Keeping the current width stops the widths from walking down the band
from run to run, because each narrower segment slows the others and moves
their band. The CDL widths were reached by repeating the sweep from the upper
limits of the earlier rows (NMOS 0.64 um) and writing its picks back. The run
of Section 8, with the NMOS limit at 0.60 um, keeps every CDL width in both
cells. Narrower candidates also lie within the band in three of the six
segments (carry_n of bo_fa_1 down to 0.50 um, sum_n down to 0.44 um, and
carry_p of bo_maj3_1 down to 0.66 um), so the widths depend on the path
taken to them.

4 Standby leakage
-----------------

Leakage is the supply current times the supply voltage at a DC operating point,
with the inputs held by a separate source. The reference is the kit-gate adder
with the least leakage: two sg13g2_xor2_1 for S and a NAND-NAND carry of three
sg13g2_nand2_1 (CO = nand(nand(A, B), nand(CI, A ^ B))), simulated from the
kit's SPICE netlist at schematic level. The leakage of bo_fa_1 at its CDL
widths is compared with the reference below, in pW.

=========  ============  ===========  ============  ===========
A B CI     bo_fa_1 typ   kit typ      bo_fa_1 slow  kit slow
=========  ============  ===========  ============  ===========
0 0 0      282.5         625.3         888.6        2374.0
0 0 1      287.3         577.6        1115.3        2463.0
0 1 0      256.6         575.8        1181.6        2729.8
0 1 1      220.0         502.7        1308.3        3108.2
1 0 0      244.4         549.1        1263.0        2859.0
1 0 1      242.6         476.0        1198.3        3237.5
1 1 0      208.6         507.8        1428.8        3011.4
1 1 1      162.0         460.1        1380.7        3100.5
=========  ============  ===========  ============  ===========

bo_fa_1 leaks less than the reference in 8 of 8 states at the typical corner
and in 8 of 8 states at the slow corner. Every candidate of the sweep also
kept 8 of 8 at both corners, so the standby target did not limit any width
inside the limits. The closest state is 1 0 1 at the typical corner, where
bo_fa_1 leaks 51 % of the reference. At the slow corner the closest state is
1 1 0, at 47 %.

The leakage of bo_maj3_1 has no target and is given below for reference, in pW.

=========  ============  ============
A B C      typ           slow
=========  ============  ============
0 0 0      123.1          368.6
0 0 1      124.3          454.9
0 1 0      111.3          448.1
0 1 1      106.4          773.9
1 0 0      110.1          442.1
1 0 1      125.4          681.7
1 1 0       96.2          869.4
1 1 1       49.4          414.5
=========  ============  ============

5 Logic check
-------------

Each CDL is simulated at a DC operating point in all 8 input states at both
corners. An output passes when it is above 90 % of the supply for a 1 and below
10 % for a 0. Both cells pass in all 8 states at both corners.

6 Cross-check against the kit
-----------------------------

The driver's own leakage and delay measurements are compared with the kit's
Liberty file for the typical corner (sg13g2_stdcell_typ_1p20V_25C.lib). The
leakage of the kit-gate adder in state A = B = CI = 0 is compared with the sum
of the leakage_power values of its five cells, each taken at the state its
pins are in. The delay of sg13g2_inv_1 from the kit's SPICE netlist, measured
with the ramp, thresholds and load of Section 3, is compared with cell_rise
and cell_fall at 0.0966 ns and 0.0234 pF, which are index points of both
tables. The results are listed below.

====================  ==========  ==========  ==========  ==========
Quantity              Measured    Liberty     Error       Tolerance
====================  ==========  ==========  ==========  ==========
Adder leakage, 0 0 0  625.3 pW    652.0 pW    -4.1 %      15 %
inv_1 output rise     115.9 ps    127.4 ps    -9.0 %      10 %
inv_1 output fall     103.5 ps    117.9 ps    -12.2 %     10 %
====================  ==========  ==========  ==========  ==========

The leakage and the rise delay agree within their tolerances. The fall delay
does not. It stays in tests/test_sizing_reference.py as a listed miss, with
the row plan:miss:sizing_inv_1_fall in signoff/pending, and the test fails
again once it agrees while the row stands. Both measured delays are short of
the Liberty values, which points at the linear input ramp or at the kit's
schematic netlist against its characterised layout, but neither cause has
been shown. The Liberty rise and fall values lie within 10 % of each other,
so the tolerance alone cannot tell a swapped edge. A separate test requires
the measured rise to be slower than the measured fall, as in the Liberty
file, and it holds.

7 Carry figures
---------------

A ripple chain's delay is mostly CI to CO, so the sizing run times that arc
on the extracted netlists of ``make extract`` and on the NAND-NAND kit-gate
adder built from sg13g2_xor2_1 and sg13g2_nand2_1 as extracted by
``signoff extract``. CI is driven with a 0.0966 ns slew and A and B are
unequal, so the carry propagates. CO drives either the table point
(0.0234 pF) or the next adder's CI and 2 fF of wire, with the next adder
propagating too. The figures are printed, not targeted (design review DR-14
and DR-15). The slower of the two propagating states is listed below, in ps,
from ``python3 benches/sizing/size.py --carry-only`` on the redrawn cells of
step 4.

======  ======  =====  =========  ===============
Corner  Load    Edge   bo_fa_1    kit-gate adder
======  ======  =====  =========  ===============
typ     table   rise   220.4      160.6
typ     table   fall   238.1      186.8
typ     chain   rise   157.8      117.2
typ     chain   fall   176.1      124.7
slow    table   rise   334.9      235.9
slow    table   fall   364.7      286.0
slow    chain   rise   235.7      167.1
slow    chain   fall   262.3      181.5
======  ======  =====  =========  ===============

At the table point the Liberty of the same landing gives 220.7 and 238.4 ps
at typ and 335.2 and 365.1 ps at slow for CI to CO, within 0.2 % of these
runs. bo_fa_1's carry is 35 % to 45 % slower than the kit-gate adder's in the
chain, as the review expected of a one-finger cell whose cn also drives the
sum stage.

8 Reproduction
--------------

Sections 2 to 5 come from one run of the command below on the committed CDL
files, both cells with the sweep, run from the top of the repository with
PDK_ROOT set and ngspice on the path, after the NMOS limit was lowered to
0.60 um. It took 166 s on one core of a machine shared with other jobs, the
carry figures of Section 7 included, which it printed unchanged.

.. code-block:: sh

   python3 benches/sizing/size.py

The decks, logs and a copy of the kit's .spiceinit are written to
build/sizing/run, and ngspice is run there with PDK=ihp-sg13g2 and one thread.
The command exits with 1 when a logic check fails or bo_fa_1 leaks less than
the reference in fewer than 6 states at either corner, and with 2 when a CDL
line, a width, a deck or a measurement is wrong. ``--final-only`` skips the
sweep, and ``--cell`` limits the run to one cell.

The figures of Section 6 are printed by the command below. The unit step of
the Makefile runs these tests and the driver's unit tests
(tests/test_sizing.py) with the rest of the tests folder.

.. code-block:: sh

   $PYTHON_EXE -m pytest -q -rA tests/test_sizing_reference.py

9 bo_ha_1
---------

bo_ha_1 is a half adder. A NAND2 drives the inner node cn (the complement of
CO), and an OAI21 drives sn = !((A + B) cn), the complement of S. An inverter
follows each, so both outputs are driven by an inverter. The schematic is
cdl/bo_ha_1.cdl. The NAND2 and the CO inverter form the carry segment of the
layout and the OAI21 and the S inverter the sum segment (Cell layouts,
Section 7). The figures of this section come from one run of the command
below on the committed CDL, which took 33 s on one core.

.. code-block:: sh

   python3 benches/sizing/size.py --cell bo_ha_1

The widths are listed below in the form of Section 2.

==========  ==============================  =========  ==========
Segment     Devices                         Width/um   Delay/ps
==========  ==============================  =========  ==========
carry_n     MN1, MN2, MN6                   0.50       254.0
carry_p     MP1, MP2, MP6                   0.72       277.3
sum_n       MN3 to MN5, MN7                 0.44       277.3
sum_p       MP3 to MP5, MP7                 0.72       277.3
==========  ==============================  =========  ==========

The carry segments are timed by every CO arc and by the S arcs that start
with cn switching, because cn also drives MN5 and MP5 of the OAI21. The sum
segments are timed by every S arc. The slowest arc is B falling with A = 1,
which raises S in 277.3 ps. On this arc cn rises through MP2, and then MN5
and MN3 pull sn down.

The conditions and the NMOS limits are those of Section 3. The PMOS limit is
1.00 um in both segments, the pSD.i bound, because no gate contact of bo_ha_1
sits on the upper channel track. Trial runs of ``make layout`` with the widths
of the cell file edited, which are not kept in the project, completed and
passed the sign-off's drc with every device at 0.44 um, with every NMOS at
0.60 um and every PMOS at 1.00 um, and with either segment at one of these
extremes and the other segment at the other. A PMOS of 1.01 um stops at the
pSD.i check of the procedures. The PMOS candidates of this cell therefore
include 1.00 um. The worst arc of each candidate is listed below, in ps.

=========  =========  =========  =========  =========  =========
Width/um   carry_p    sum_p      Width/um   carry_n    sum_n
=========  =========  =========  =========  =========  =========
0.44       299.1      323.3      0.44       260.8      277.3
0.58       285.8      292.5      0.46       258.4      275.8
0.66       280.6      282.6      0.50       254.0      273.1
0.72       277.3      277.3      0.54       250.2      270.8
0.86       271.5      270.3      0.60       245.2      268.1
1.00       267.1      267.9
=========  =========  =========  =========  =========  =========

The standby reference of bo_ha_1 is its kit equivalent, sg13g2_xor2_1 for S
and sg13g2_and2_1 for CO, simulated from the kit's SPICE netlist with leakage
counted as in Section 4. No row of the specification covers the half adder,
so the sweep asks for 3 of its 4 states at both corners, the share that the
specification asks of bo_fa_1. The leakage at the chosen widths is listed
below, in pW.

=========  ============  ===========  ============  ===========
A B        bo_ha_1 typ   kit typ      bo_ha_1 slow  kit slow
=========  ============  ===========  ============  ===========
0 0        190.3         300.3         770.3        1178.3
0 1        202.2         258.2        1059.1        1263.9
1 0        181.8         231.9        1144.4        1395.5
1 1        173.2         228.3        1048.5        2061.5
=========  ============  ===========  ============  ===========

bo_ha_1 leaks less than the reference in 4 of 4 states at both corners. The
closest state is 1 0 at the typical corner, at 78 % of the reference, and
0 1 at the slow corner, at 84 %. Of all the candidates, only sum_p at 1.00 um
missed the count, with 2 of 4 states at the slow corner. The CDL passes the
logic check of Section 5 in all 4 states at both corners.

The widths were reached by starting every segment at 0.44 um and writing the
sweep's picks back until it kept every width, which took five runs. The runs
moved carry_p to 0.58 um and sum_p to 0.66 um, then carry_n to 0.46 um and
carry_p to 0.66 um, then carry_n to 0.50 um and sum_p to 0.72 um, and then
carry_p to 0.72 um. Started from 0.46 um NMOS and 0.72 um PMOS, the same
procedure ends with sum_n at 0.46 um, so sum_n depends on the path as three
segments of Section 3 do. Started from the upper limits, the cell leaks less
than the reference in one state at the typical corner and two at the slow
corner, no NMOS candidate restores three, and the sweep stops with an error.

The command exits with 1 when bo_ha_1 leaks less than the reference in fewer
than 3 states at either corner. It prints the carry figures of Section 7 only
when bo_fa_1 is among the cells it sizes.

The operating points of the logic check and of the leakage runs start with
gmin stepping (``.option noopiter``). At A = B = 1 the series node z1 is held
only by subthreshold current, and at some widths ngspice's first Newton step
was singular there. ngspice then warned, and the driver fails on any warning,
although gmin stepping went on to converge. Started with gmin stepping, ngspice
reaches the same operating point without the warning. A run of
``python3 benches/sizing/size.py --final-only --cell bo_fa_1 --cell bo_maj3_1``
with this option printed the worst arcs of Section 2 and the figures of
Sections 4 and 5 unchanged.

10 bo_fa_ama1_1
---------------

10.1 Design
~~~~~~~~~~~

bo_fa_ama1_1 is the first approximation of the mirror adder (A Comparative
Analysis of Different Approximate Adders Used for Image Compression and
Image Addition, Table 1, Sum1 and Cout1). Its derived model gives
CO = B + A CI and S = !CO in every row. The NMOS network pulls the inner node
cn to VSS through B alone or through A and CI in series, which is the carry
network of bo_fa_1 with MN2 shorted and MN4 removed. The PMOS network is its
dual, with A and CI in parallel from VDD in series with B. cn drives two
inverters and nothing else. The first gives CO, and the second feeds a third
inverter that gives S, so no output net drives a gate in the cell and
neither output's delay depends on the other output's load (Section 10.3).
The schematic is cdl/bo_fa_ama1_1.cdl.

The transistor count is given below beside the published counts for AMA1.

=====================================================  ===========
Design                                                 Transistors
=====================================================  ===========
bo_fa_ama1_1                                           12
sg13g2_a21oi_1 with sg13g2_inv_1 (kit equivalent)      8
AMA1, comparative analysis, Table 4, first count row   20
AMA1, comparative analysis, Table 4, second count row  16
=====================================================  ===========

The published design keeps a sum stage, and the paper's text on
approximation 1 removes 8 of the mirror adder's 24 transistors. The
published truth table makes S the complement of CO, so here the sum stage
reduces to two inverters after the carry node.

10.2 Device widths
~~~~~~~~~~~~~~~~~~

The stage, the CO inverter and the two S inverters are three diffusion
segments (Cell layouts, Section 8), so each is sized on its own, and the two
S inverters share one width. The limits and the chosen widths are listed
below. The delay column is the worst 50 % delay among the arcs that time the
segment, at the chosen width, at the typical corner.

==========  =================  =============  =========  ==========
Segment     Devices            Limits/um      Width/um   Delay/ps
==========  =================  =============  =========  ==========
stage_n     MN1, MN2, MN3      0.44 to 0.60   0.60       249.1
stage_p     MP1, MP2, MP3      0.64 to 1.00   1.00       262.4
co_inv_n    MN4                0.44 to 0.60   0.60       231.1
co_inv_p    MP4                0.44 to 1.00   1.00       212.9
s_inv_n     MN5, MN6           0.44 to 0.60   0.44       262.4
s_inv_p     MP5, MP6           0.44 to 1.00   0.86       262.4
==========  =================  =============  =========  ==========

The NMOS limits are those of Section 3. The PMOS limits follow this cell's
wiring. Every gate contact sits on the lower channel track, so pSD.i alone
stops every PMOS at 1.00 um. The p1 join passes under the VDD cut between
its two visits, which holds the stage PMOS at 0.64 um or more, and
bo::p_join refuses a narrower one.

Every stage arc ends at both outputs, the CO inverter's segments are timed
on the arcs that end at CO and the S inverters' on those that end at S. The
worst arc of each NMOS candidate is listed below, in ps.

=========  =========  =========  =========
Width/um   stage_n    co_inv_n   s_inv_n
=========  =========  =========  =========
0.44       274.0      255.8      262.4
0.46       270.1      251.8      262.0
0.50       263.0      244.7      261.3
0.54       256.9      238.7      260.7
0.60       249.1      231.1      260.2
=========  =========  =========  =========

The PMOS candidates are listed below in the same form. A dash marks a width
outside the segment's limits.

=========  =========  =========  =========
Width/um   stage_p    co_inv_p   s_inv_p
=========  =========  =========  =========
0.44       --         302.7      327.3
0.58       --         262.9      292.6
0.64       302.3      --         --
0.66       299.0      248.0      280.4
0.72       290.1      239.1      273.4
0.86       274.1      223.6      262.4
1.00       262.4      212.9      256.0
=========  =========  =========  =========

The sweep started from the upper limits for the stage and the CO inverter
and from 0.44 and 0.72 um for the S inverters. It moved s_inv_p to 0.86 um,
the smallest width within 5 % of the fastest, and a second sweep from the
moved widths kept every segment. The slowest arc is CI falling with A = 1
and B = 0, which raises S in 262.4 ps through the stage and both S
inverters.

10.3 Outputs on stages of their own
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A Liberty table holds each arc at one load, the same on every output
(Characterisation, Section 2), and a timing tool gives an output no
dependence on the load of another. A cell whose output net also drives
another output's stage therefore has tables that hold only where both
outputs carry the same load. bo_fa_ama1_1 keeps cn off both output nets for
this reason (Design review of the architecture, DR-29).

benches/sizing/cross_load.py holds the rule on the extracted netlist of
every cell with more than one output, at both corners. Each output is timed
at 0.0234 pF, after a 0.0966 ns ramp on one input, in every side state in
which that input's edge switches it, once with 0.001 pF and once with
0.18 pF on every other output. The two delays must differ by less than 5 %
of the first. The worst arc of each cell is listed below, from
``python3 benches/sizing/cross_load.py --jobs 3``.

============  ======  ==========================  ========  ========  ==========
Cell          Corner  Worst arc                   0.001 pF  0.18 pF   Difference
============  ======  ==========================  ========  ========  ==========
bo_fa_1       typ     CI fall to S rise, A=1 B=0  340.1 ps  333.4 ps  2.0 %
bo_fa_1       slow    CI fall to S rise, A=0 B=1  515.6 ps  505.5 ps  2.0 %
bo_ha_1       typ     A rise to S fall, B=1       252.0 ps  247.3 ps  1.9 %
bo_ha_1       slow    A rise to S fall, B=1       393.9 ps  386.0 ps  2.0 %
bo_fa_ama1_1  typ     B fall to S rise, A=1 CI=0  242.0 ps  239.9 ps  0.9 %
bo_fa_ama1_1  slow    B fall to S rise, A=0 CI=1  352.0 ps  348.8 ps  0.9 %
============  ======  ==========================  ========  ========  ==========

bo_fa_ama1_1's CO arcs move by 0.1 % at most. B rising with A = CI = 0
raises CO in 158.3 ps at the typical corner with either load on S. The
built tests of tests/test_cross_load.py run the same bench in ``make
checks``. They also time bo_fa_1's CI to CO arc with both outputs at
0.0234 pF against the Liberty's table at that point, within 2 % (220.7 ps
rising and 238.4 ps falling at typ, the same to 0.1 ps in the Liberty), and
fail against the other edge's table.

10.4 Standby leakage
~~~~~~~~~~~~~~~~~~~~

Leakage is measured as in Section 4. The reference is the kit equivalent
from the kit's SPICE netlist: sg13g2_a21oi_1 with A1 = A, A2 = CI, B1 = B
and Y = S, and sg13g2_inv_1 from S to CO. A unit test checks that this
reference does the cell's function in all 8 states, and that the check
fails with B and CI exchanged. The leakage of bo_fa_ama1_1 at its CDL widths
is compared with the reference below, in pW.

=========  ============  ===========  ============  ===========
A B CI     cell typ      kit typ      cell slow     kit slow
=========  ============  ===========  ============  ===========
0 0 0      226.1         167.4         991.8         652.4
0 0 1      218.4         160.8        1057.1         741.3
0 1 0      202.8         137.1         963.9         616.1
0 1 1      184.1         115.9         958.4         609.9
1 0 0      216.6         158.5        1048.1         729.0
1 0 1      197.1         129.4        1431.3        1139.2
1 1 0      184.1         115.9         958.4         609.9
1 1 1      136.3          62.9         796.6         428.9
=========  ============  ===========  ============  ===========

bo_fa_ama1_1 leaks more than its kit equivalent in every state at both
corners, because it carries two more inverters, each with one device off in
every state, and its stage and CO inverter stand at their upper widths. The
count of 6 of 8 states below the reference, which the other cells keep, is
not met at any width. With every segment at its smallest width the schematic
is below the reference in 5 of 8 states at the typical corner
(test_ama1_smallest_widths_still_miss_the_standby_count), so the count does
not bound this cell's sweep, the run exits with 1 on it, and the miss is
listed as plan:miss:ama1_standby_kit_pair in signoff/pending
(test_ama1_standby_count_against_the_kit_pair, a strict xfail). The
schematic passes the logic check of Section 5 in all 8 states at both
corners.

10.5 Reproduction
~~~~~~~~~~~~~~~~~

The figures of Sections 10.2 and 10.4 were printed by the command below on
the committed CDL, in 38 s on one core of a machine shared with other jobs.

.. code-block:: sh

   python3 benches/sizing/size.py --cell bo_fa_ama1_1

The segment limits, the candidates, the arcs of each output segment and the
kit equivalent are held to unit tests in tests/test_sizing.py, each with a
case just past its limit.

11 Comparison with kit gates
----------------------------

Every cell is set beside the kit gates that a user would otherwise place in
Kit comparison (doc/comparison.rst), which ``make compare`` writes in every
CI run from the extracted netlists at both corners, with benches/sizing/kit_pairs.py
as its simulator. Three of its results bear on the sizing. bo_fa_1 keeps the
standing of Section 7: slower from CI, faster from A and B to CO. In the kit
pair of sg13g2_a21oi_1 and sg13g2_inv_1, S is the a21oi's output and also
drives the inverter, so the pair's CO arcs carry S's load. bo_fa_ama1_1's CO
arcs take 0.53 to 0.70 of the pair's at the typical corner, and its S arcs,
which pass two more inverters, 1.12 to 1.86. bo_ha_1 is slower than
sg13g2_xor2_1 with sg13g2_and2_1 in 10 of its 12 arcs.

The simulator compares each kind of figure once with a second source, at the
typical corner. A kit arc, a carry arc of bo_fa_1, the leakage states of
sg13g2_nand2_1 and one transition's energy are set beside the kit's Liberty
and the project's Liberty in the table below, from one run of
``python3 benches/sizing/kit_pairs.py --jobs 2`` on the cells of step 5. The tests of
tests/test_kit_pairs.py hold each comparison and show that a swapped edge,
a swapped state, the wrong edge's energy and a factor of 2 fail.

========================================  =========  =========  ========  =========  ======
Quantity                                  Bench      Liberty    Error     Tolerance  Result
========================================  =========  =========  ========  =========  ======
sg13g2_nand2_1 A to Y, rise               118.24 ps  129.51 ps  -8.7 %    10 %       pass
sg13g2_nand2_1 A to Y, fall               151.28 ps  165.60 ps  -8.6 %    10 %       pass
bo_fa_1 CI to CO, rise                    220.67 ps  220.66 ps  +0.0 %    2 %        pass
bo_fa_1 CI to CO, fall                    238.40 ps  238.41 ps  -0.0 %    2 %        pass
sg13g2_nand2_1 leakage, A B = 0 0         41.12 pW   49.06 pW   -16.2 %   15 %       miss
sg13g2_nand2_1 leakage, A B = 0 1         61.21 pW   67.78 pW   -9.7 %    15 %       pass
sg13g2_nand2_1 leakage, A B = 1 0         35.27 pW   43.35 pW   -18.6 %   15 %       miss
sg13g2_nand2_1 leakage, A B = 1 1         157.03 pW  164.79 pW  -4.7 %    15 %       pass
sg13g2_nand2_1 Y rise energy, A falls     38.61 fJ   35.58 fJ   +8.5 %    15 %       pass
========================================  =========  =========  ========  =========  ======

The leakage tolerance is the 15 % to which the leakage check holds its own
deck against the kit's sg13g2_a21oi_1. Two states of the extracted nand2 read
lower than that, and the test stays in as a listed miss with the row
plan:miss:kit_pairs_nand2_leakage in signoff/pending. The other leakage
states and every pair's leakage ratio come from the same deck on both sides,
so a bias of the extracted netlists moves both sides of a pair. The energy
reference is the kit's rise_power at the comparison point plus the load's
C V\ :sup:`2`.

12 Limitations
--------------

The figures are from the schematic, without wiring parasitics, and the
standby comparison of the release is made on extracted netlists. The sweep
drives every input with an ideal source, so the input capacitance that a wide
segment adds costs nothing here. The widths depend on the path the repeated
sweeps took (Section 3). The output inverters are as wide as the stacks of
their segment, because a narrower inverter cannot be drawn without a width
step inside the segment. The inverter delay of Section 6 comes out 9 % to
12 % below the Liberty values, and the delays of Section 2 are measured in
the same way.
