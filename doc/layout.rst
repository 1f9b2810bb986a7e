.. ======================================================================
.. layout.rst  Cell layouts of bo_fa_1 and bo_maj3_1
.. ======================================================================

Cell layouts
============

1 Design
--------

Each cell is drawn by Tcl in batch Magic. The procedures in layout/lib place
sg13_lv_nmos and sg13_lv_pmos devices from the kit's generator
(magic::gencell_makecell, without gate contacts or vias), wire them in
GatPoly, Metal1 and Metal2, and draw the row frame of the kit's
sg13g2_stdcell cells. The frame numbers are measured from the kit's GDS by
tech/measure_template.py and held once in tech/template.tcl. Each cell's
file in layout/ lists its device widths, its columns and its wiring, and
``make layout`` flattens it and writes the GDS, the .mag and the LEF
abstract.

Neighbouring devices of one diffusion segment share a source or drain
contact, so the gate pitch is 0.51 um and a break between segments costs one
pitch. Because a narrower gate's end cap would pass 0.04 um from a wider
neighbour's Activ (Gat.d asks 0.07 um), every device of a segment has the
same width.

2 Row plan
----------

NMOS Activ is top-aligned and PMOS Activ bottom-aligned, so each gate
column crosses the channel as one straight poly line and the widths move
only the outer edges. The rows and tracks are listed below (y in um, from
the VSS rail centre).

==========  ===============  ================================================
Name        y (um)           Use
==========  ===============  ================================================
VSS rail    -0.22 to 0.22    Metal1 rail over the p-tap strip
JL          0.22 to 0.35     poly jumper under the column feet
R1          0.45 to 0.61     poly contacts at column feet, Metal1 track
NMOS        top at 1.40      Activ from 1.40 - W; W from 0.44 to 0.64
T1          1.54 to 1.70     poly contacts in the channel, Metal1 track
T2          1.93 to 2.09     Metal1 track, reached by a jog from T1
PMOS        bottom at 2.20   Activ to 2.20 + W; W from 0.44 to 0.86
R5          3.22 to 3.38     poly contacts at column heads, Metal1 track
JU          3.43 to 3.56     poly jumper over the column heads
VDD rail    3.56 to 4.00     Metal1 rail over the n-tap strip
==========  ===============  ================================================

The limits on W follow from these tracks. An R1 contact keeps 0.14 um from
the NMOS Activ (Cnt.e), a column that a JU jumper passes ends 0.18 um short
of it (Gat.b), and a Via1 on a contact stripe needs the stripe 0.29 um tall,
so W is at least 0.44 um. pSD.j and NW.d bound the NMOS window at 0.48 um and
1.44 um, and pSD.i bounds the PMOS window at 3.30 um.

Every VSS diffusion contact drops straight to the VSS rail and every VDD
contact rises to the VDD rail. A drop passes 0.005 um from an R1 contact on
the neighbouring column, so no R1 or R5 contact is placed beside a rail
contact.

3 Metal2
--------

The channel holds one row of poly contacts, so Metal1 there is one track
plus T2. Metal2 carries the nets that Metal1 and poly could not close in
these tracks: the inner nodes cn and sn, which cross from the NMOS to the
PMOS contact and run in the channel to their gate contacts, and the joins
of a node that the diffusion visits twice (x2 and p2, z1 and q1). Vias sit
on the contact stripes at y = 1.185 um (NMOS) and 2.415 um (PMOS) and on
the channel contacts at 1.645 um. The LEF lists this Metal2 as an
obstruction. The input pins lie on R1 or R5, away from it.

The choice of Metal2 rests on a search over the device orders of the mirror
adder with a simplified model of these tracks, made while the cells were
drawn. It found no order that Metal1 and poly alone close, and the search
itself is not part of the project.

4 Cells
-------

The cells of this landing are listed below. Widths and areas are those of
the cell boundary, from ``make layout`` and the area figures of
``signoff run signoff/bo_stdcell.toml``. The full adder built from kit
gates (two sg13g2_xor2_1 and three sg13g2_nand2_1) is given for
comparison.

=====================  ======  ==========  ===========  =========
Cell                   Sites   Width (um)  Area (um2)   Devices
=====================  ======  ==========  ===========  =========
bo_fa_1                18      8.64        32.66        28
bo_maj3_1              8       3.84        14.52        12
kit-gate full adder    28      13.44       50.80        32
=====================  ======  ==========  ===========  =========

The pins of bo_fa_1 are listed below. All are Metal1.

======  =========  ===============================================
Pin     Direction  Shape
======  =========  ===============================================
A       input      R1 contact under column 3
B       input      R5 contact over column 12
CI      input      R5 contact over column 4
CO      output     riser at the left side, with both CO stripes
S       output     riser at the right side, with both S stripes
VDD     inout      VDD rail
VSS     inout      VSS rail
======  =========  ===============================================

The pins of bo_maj3_1 are listed below.

======  =========  ===============================================
Pin     Direction  Shape
======  =========  ===============================================
A       input      R1 contact under column 3
B       input      T1 track from column 2 to column 6
C       input      R5 contact over column 4
X       output     riser at the left side, with both X stripes
VDD     inout      VDD rail
VSS     inout      VSS rail
======  =========  ===============================================

5 Column order of bo_fa_1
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
5        B      MN4    MP4    VSS / VDD
6        A      MN3    MP3    x2 / p2 (segment end)
7        A      MN6    MP6    z1 / q1
8        CI     MN8    MP8    VSS / VDD
9        B      MN7    MP7    z1 / q1
10       cn     MN9    MP9    sn / sn
11       CI     MN12   MP12   z2 / q2
12       B      MN11   MP11   z3 / q3
13       A      MN10   MP10   VSS / VDD
14       sn     MN14   MP14   S / S
=======  =====  =====  =====  ===========================

CO is the node left of column 1 and the second segment starts with a VSS
node left of column 7. A runs in JL under columns 3 to 13, B in T1 from
column 2 to 9 and in T2 from 9 to 12, and CI in JU over columns 4 to 11.

6 Limitations
-------------

The pins have not yet been reached by a router; the routed block of the
next step is the first test of their access past the Metal2 obstructions.
Every device of a segment has one width, so the output inverters are as
wide as the stacks they follow.
