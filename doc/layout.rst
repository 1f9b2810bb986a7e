.. ======================================================================
.. layout.rst  Cell layouts of the adder cells
.. ======================================================================

Cell layouts
============

1 Design
--------

Each cell is drawn by Tcl in batch Magic. The procedures in layout/lib
place sg13_lv_nmos and sg13_lv_pmos devices from the kit's generator
(magic::gencell_makecell, without gate contacts or vias), wire them in
GatPoly and Metal1, and draw the row frame of the kit's sg13g2_stdcell
cells. The frame numbers are measured from the kit's GDS by
tech/measure_template.py and held once in tech/template.tcl. Each cell's file
in layout/ lists its device widths, its columns, the diffusion cuts that each
node keeps and its wiring. ``make layout`` writes the GDS, the .mag and the
LEF abstract, adds the Via1 cuts to the LEF's obstructions
(layout/lef_cuts.py, because Magic's ``lef write`` writes no cut
obstructions) and runs the routing rule check of Section 4
(checks/routing_rules.py).

Neighbouring devices of one diffusion segment share a source or drain, so
the gate pitch is 0.51 um and a break between segments costs one pitch.
Every device of a segment has the same width, because a narrower gate's end
cap would pass 0.04 um from a wider neighbour's Activ (Gat.d asks 0.07 um).

2 Row plan
----------

NMOS Activ is bottom-aligned at 0.84 um and PMOS Activ top-aligned at
3.06 um, so each gate column crosses the channel as one straight poly line
and narrower devices leave the channel taller. NW.d bounds the NMOS Activ
at 1.44 um and pSD.i the PMOS gates at 2.06 um. The rows and tracks are
listed below (y in um, from the VSS rail centre).

==========  ===============  ================================================
Name        y (um)           Use
==========  ===============  ================================================
VSS rail    -0.22 to 0.22    Metal1 rail over the p-tap strip
JL          0.22 to 0.35     poly jumper under the column feet
R1          0.44 to 0.65     poly contacts at column feet, Metal1 pin bar
NMOS        0.84 to 0.84+W   W from 0.46 to 0.54
x joins     1.25 to 1.41     Metal1 join of a node over a VSS node
Channel     1.59 to 2.31     gate contacts and two Metal1 tracks
p joins     2.29 to 2.65     Metal1 join of a node under a VDD node
PMOS        3.06-W to 3.06   W from 0.58 to 0.86
R5          3.17 to 3.38     poly contacts at column heads, Metal1 pin bar
JU          3.43 to 3.56     poly jumper over the column heads
VDD rail    3.56 to 4.00     Metal1 rail over the n-tap strip
==========  ===============  ================================================

The generator contacts every source and drain over the device width. After
the devices are placed, each node keeps its whole stripe of cuts, only the
cut beside the rail (low for NMOS, high for PMOS), only the cut beside the
channel, or none. The cuts given up are painted back as diffusion before any
wire is drawn. Rail nodes keep the cut beside their rail, so Metal1 can pass
over the rest of their diffusion. Series nodes (x1, z2, z3 and their PMOS
twins) keep no cut, because nothing connects to them.

3 Routing
---------

Inner wiring is GatPoly and Metal1. Input A runs in the JL poly jumper and
input B in the JU jumper. The third input (C or CI) runs in the channel on
its lower track. A node that the diffusion visits twice (x2 and z1, and
their PMOS twins p2 and q1) is joined over the VSS or VDD node between its
two visits: the NMOS join at 1.25 to 1.41 um, just above the VSS node's
cut, and the PMOS join just under the VDD node's cut. Both joins stay out of
the channel, so two Metal1 tracks cross every join. The carry node cn runs
on the upper track to the gates of the CO inverter and of MN9, and sn runs
over the PMOS row to the S inverter's gate.

The nets that take a vertical Metal2 jumper are listed below. Each is one
track wide, has a Via1 at each end beside the diffusion cut it lands on, and
keeps its centre at least 0.41 um from every pin's Via1 place.

=========  =====  ===========================================================
Cell       Net    Reason
=========  =====  ===========================================================
bo_fa_1    cn     CI's gate contact sits in the channel at the next column,
                  0.255 um from cn's node, so a Metal1 crossing of the
                  channel at cn would come within 0.05 um of it.
bo_fa_1    sn     CI's lower track passes under sn to MN12, so sn cannot
                  cross the channel in Metal1.
bo_maj3_1  cn     C's gate contact sits at the next column, as in bo_fa_1.
=========  =====  ===========================================================

No cell has horizontal Metal2. Every Metal2 shape and every Via1 cut is an
obstruction in the LEF.

4 Routing rule check
--------------------

checks/routing_rules.py reads a cell's GDS and LEF. It fails on Metal2
wider than one track (0.21 um), on a LEF whose Via1 obstructions differ from
the layout's Via1 cuts in either direction, on Metal2 outside the LEF's
obstructions, and on a signal pin with fewer than two Via1 places. A Via1
place is a cut centre on the pin's Metal1 where the kit's enclosures fit
(0.01 um, with 0.05 um end caps on two opposite sides), from which a 0.20 um
Metal2 path runs straight up or down out of the cell at least 0.21 um from
the cell's Metal2, and which is at least 0.41 um from every jumper's centre
line. Places count as two when their centres are one Via1 pitch (0.41 um)
apart. A flip of the cell about either axis maps vertical paths onto
vertical paths, so the count holds in both orientations.

5 Cells
-------

The cells are listed below. Widths and areas are those of the cell boundary,
from ``make layout`` and the area figures of
``signoff run signoff/bo_stdcell.toml``. The full adder built from kit
gates (two sg13g2_xor2_1 and three sg13g2_nand2_1) is given for
comparison.

=====================  ======  ==========  ===========  =========  ==========
Cell                   Sites   Width (um)  Area (um2)   Devices    Jumpers
=====================  ======  ==========  ===========  =========  ==========
bo_fa_1                18      8.64        32.66        28         2
bo_maj3_1              8       3.84        14.52        12         1
bo_ha_1                11      5.28        19.96        14         0
bo_fa_ama1_1           10      4.80        18.14        12         0
kit-gate full adder    28      13.44       50.80        32         0
=====================  ======  ==========  ===========  =========  ==========

The redraw kept both widths, so no site was added against the limits of 20
and 9.

The pins of bo_fa_1 are listed below, with the Via1 places that
``make layout`` prints. All are Metal1.

======  =========  ====================================================  ======
Pin     Direction  Shape                                                 Places
======  =========  ====================================================  ======
A       input      R1 bar between the carry stage's VSS drops            2
B       input      R5 bar over z2 and z3                                 2
CI      input      lower channel track, widened over the sum stage       4
CO      output     riser at the left side, with both CO cuts             2
S       output     riser at the right side, with both S cuts             2
VDD     inout      VDD rail
VSS     inout      VSS rail
======  =========  ====================================================  ======

The pins of bo_maj3_1 are listed below.

======  =========  ====================================================  ======
Pin     Direction  Shape                                                 Places
======  =========  ====================================================  ======
A       input      R1 bar between the two VSS drops                      3
B       input      channel bar left of cn                                2
C       input      channel bar over the x2 joins                         3
X       output     riser at the left side, with both X cuts              2
VDD     inout      VDD rail
VSS     inout      VSS rail
======  =========  ====================================================  ======

6 Column order of bo_fa_1
-------------------------

The carry stage and the CO inverter form the first diffusion segment and the
sum stage and the S inverter the second. The columns are listed below, left
to right; the nodes between them are named as in cdl/bo_fa_1.cdl.

=======  =====  =====  =====  ===========================
Column   Gate   NMOS   PMOS   Node to its right (N / P)
=======  =====  =====  =====  ===========================
1        cn     MN13   MP13   VSS / VDD
2        B      MN1    MP1    x1 / p1
3        A      MN2    MP2    cn / cn
4        CI     MN5    MP5    x2 / p2
5        A      MN3    MP3    VSS / VDD
6        B      MN4    MP4    x2 / p2 (segment end)
7        CI     MN8    MP8    z1 / q1
8        A      MN6    MP6    VSS / VDD
9        B      MN7    MP7    z1 / q1
10       cn     MN9    MP9    sn / sn
11       CI     MN12   MP12   z2 / q2
12       B      MN11   MP11   z3 / q3
13       A      MN10   MP10   VSS / VDD
14       sn     MN14   MP14   S / S
=======  =====  =====  =====  ===========================

CO is the node left of column 1 and the second segment starts with a VSS
node left of column 7. A runs in JL under columns 3 to 13 and B in JU over
columns 2 to 12. The x2 joins cross columns 5 and 6, and the z1 joins
columns 8 and 9, which carry only A and B, so their gates need no contact in
the channel.

7 bo_ha_1
---------

bo_ha_1 is 11 sites wide (5.28 um, 19.96 um2), where its kit equivalent,
sg13g2_xor2_1 and sg13g2_and2_1, takes 13 sites (6.24 um). Its 14 devices
stand in seven gate columns. The NAND2 and the CO inverter form the first
diffusion segment, and the OAI21 and the S inverter the second. The NMOS
network has four nodes of odd degree (CO, cn, S and z1), so one break is the
fewest. The columns are listed below, left to right, with the nodes named as
in cdl/bo_ha_1.cdl.

=======  =====  =====  =====  ===========================
Column   Gate   NMOS   PMOS   Node to its right (N / P)
=======  =====  =====  =====  ===========================
1        cn     MN6    MP6    VSS / VDD
2        B      MN2    MP2    x1 / cn
3        A      MN1    MP1    cn / VDD (segment end)
4        A      MN3    MP3    sn / q1
5        B      MN4    MP4    z1 / sn
6        cn     MN5    MP5    VSS / VDD
7        sn     MN7    MP7    S / S
=======  =====  =====  =====  ===========================

CO is the node left of column 1, and the second segment starts with a z1 / VDD
node left of column 4. A runs in JL under columns 3 and 4 with its contact on
R1 at column 3, and B in JU over columns 2 to 5 with its contact on R5 at
column 5. cn runs on the lower channel track from the CO inverter's gate at
column 1 to MN5's gate at column 6. Its PMOS cut right of column 2 drops to
the track and its NMOS cut right of column 3 rises to it. sn leaves its NMOS
cut right of column 4 at 1.25 to 1.41 um, passes over the z1 and VSS cuts,
which sit beside the rail, and rises at column 7 to the S inverter's gate and
on to the upper track. There it meets the drop from its PMOS cut right of
column 5. z1 is visited twice, and both of its cuts drop to a Metal1 join on
R1 (0.44 to 0.60 um) under the sn node. The cell has no Metal2 and no Via1.

Every gate contact of bo_ha_1 sits on the lower channel track, so no contact
bounds the PMOS from below and both segments take PMOS up to the pSD.i bound
of 1.00 um (Sizing, Section 9). S keeps one cut on each side, beside the
rails, and each cut is padded to a Via1 landing.

The pins of bo_ha_1 are listed below, with the Via1 places that
``make layout`` prints. All are Metal1.

======  =========  ====================================================  ======
Pin     Direction  Shape                                                 Places
======  =========  ====================================================  ======
A       input      R1 bar between the VSS drop and the z1 join           2
B       input      R5 bar between the VDD rises of the OAI21             2
CO      output     riser at the left side, with both CO cuts             2
S       output     riser at the right side, with both padded S cuts      2
VDD     inout      VDD rail
VSS     inout      VSS rail
======  =========  ====================================================  ======

8 bo_fa_ama1_1
--------------

bo_fa_ama1_1 is the mirror adder's carry stage reduced to the node
cn = !(B + A CI), which drives the CO inverter and the first of two S
inverters and nothing else, so neither output's delay depends on the other
output's load. It takes 10 sites (4.80 um, 18.14 um2) with 12 devices and
no Metal2 jumper. The kit equivalent, sg13g2_a21oi_1 with sg13g2_inv_1,
takes 8 sites, and there S is the a21oi's output that also drives the
inverter.

The stage, the CO inverter and the S inverters form three diffusion
segments. The PMOS row of the stage ends on cn where an inverter needs VDD,
and CO and sn each end their segment, so both rows break twice. At the
0.51 um pitch the nine nodes need 4.59 um, so 10 sites is the fewest. The
columns are listed below, left to right, with the nodes named as in
cdl/bo_fa_ama1_1.cdl. The node left of column 1 is VSS / p1, the second
segment starts with a VSS / VDD node left of column 4 and the third with
sn / sn left of column 5.

=======  =====  =====  =====  ===========================
Column   Gate   NMOS   PMOS   Node to its right (N / P)
=======  =====  =====  =====  ===========================
1        CI     MN3    MP2    n1 / VDD
2        A      MN2    MP1    cn / p1
3        B      MN1    MP3    VSS / cn (segment end)
4        cn     MN4    MP4    CO / CO (segment end)
5        cn     MN5    MP5    VSS / VDD
6        sn     MN6    MP6    S / S
=======  =====  =====  =====  ===========================

A is contacted on R1 at column 2 and B on R5 at column 3, the only columns
whose neighbours leave those tracks free of rail drops. CI is contacted in
the channel on the lower track. cn rises from its NMOS node to the same
track, right of CI's bar, runs on it to its PMOS node and on to a poly
contact over the VSS / VDD node left of column 4. A poly strip in the
channel carries it from there to column 4, because a contact on column 4
itself would overlap CO's stripe, which crosses the channel at the next
node. Columns 4 and 5 are joined by the JL jumper. sn crosses the channel
at its node and runs on the lower track over column 5 to column 6. n1 keeps
no cut. The VDD node between the two visits of p1 keeps only the cut beside
the rail, and p1 is joined under it by bo::p_join, which refuses the join
when it would come within 0.18 um of that cut. This holds the stage PMOS at
0.64 um or more.

The pins are listed below, with the Via1 places that
``make layout CELLS=bo_fa_ama1_1`` prints. All are Metal1.

======  =========  ====================================================  ======
Pin     Direction  Shape                                                 Places
======  =========  ====================================================  ======
A       input      R1 bar between the two VSS drops                      2
B       input      R5 bar between the two VDD rises                      2
CI      input      lower channel track at the left side                  2
CO      output     stripe across the channel at its node, both cuts      5
S       output     riser at the right side, with both S cuts             3
VDD     inout      VDD rail
VSS     inout      VSS rail
======  =========  ====================================================  ======

The routing rule check passes, and the sign-off's drc, lvs, pex, abutment
and lef checks pass on this layout.

9 Limitations
-------------

Every device of a segment has one width, so the output inverters are as
wide as the stacks they follow. Rail nodes and joined nodes keep one cut
each. The extracted netlists hold capacitance only, so neither they nor the
Liberty include that contact resistance.
