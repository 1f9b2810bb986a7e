.. ======================================================================
.. design_review.rst  Review findings, their fixes and their cover
.. ======================================================================

=============
Design review
=============

The plan of the library (borrow-chain architecture) was reviewed once before
any design work, and the findings are kept in the Design review of the
architecture, Section 1. Each finding is held here with its fix and the test or
run that covers it. Failing cases are restated from that review in short.

The first landing is step 1 of the order of work (borrow-chain architecture,
Section 12). It contains the cell template, the layout procedures, and
bo_fa_1 and bo_maj3_1 through layout, LVS, LEF, abutment and signoff in CI,
with the fault cut_carry_fa. Step 2 adds the characteriser, Liberty at both
corners, Verilog with specify blocks and the leakage check. Step 3 adds the
routed block bo_sub4, the kit-only and adder-mapped references and the Yosys
adder map. Step 4 redraws bo_fa_1 and bo_maj3_1 for the router and answers
the second round of the review (Section 6). Step 5 brings the published
tables, the error figures, bo_fa_ama1_1 and bo_ha_1 with swap_b_ci_ama1 and
the approximate chain, and step 6 the standby and kit comparisons, the
datasheets, the README and release 1. Where a finding is covered by a later
step, that step is named and the part is listed in signoff/pending with a
key that begins with ``plan:``. Every figure from a run names the run that
printed it, and a figure whose run is not kept in the project is not given.


1 Findings of the first review
------------------------------

The twelve findings and the state of their cover after step 5 are listed
below. Section numbers refer to the borrow-chain architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With one timing group per side state, release 2 needs about 273
       groups (80 for the S output of bo_cmp42_1 alone), which is about 180
       core-minutes of transients at the slow corner.
     - Blocks release 2
     - One group per input, output and sense, with a ``when`` over the side
       states it covers. Every side state is screened at one grid point and
       the table is filled from the slowest. Stop times follow slew and load
       (Section 6.2).
     - Step 2. The tcltest cases of tests/char/merged.test and
       tests/char/choose.test: a merged group's table equals that of its
       slowest side state at the screened point, with the slower state given
       in both orders, and a side state whose screening run is missing,
       garbled, cut short or holds an ngspice error stops the characteriser.
       The CPU time of the characterisation step is printed by .ci/run as
       ``cpu liberty``. The one-point screening was widened while
       characterising (C2-1 and C2-2 in Section 4).
   * - DR-2
     - A wall-clock budget drawn up for 8 cores takes about 90 minutes on a
       2-core machine, past the 60-minute limit of CI.
     - Blocks a release
     - The budget is kept in core-minutes, at most 100 in all, and CI prints
       the CPU time of each step (Section 10).
     - Started in step 1. .ci/run runs ``make test`` and prints the CPU time
       of each step, which is compared with the budget table at each
       release. The CI run of commit af5f6be printed 6.7 s for the install
       step, 28.4 s for the unit tests, 0.3 s for the template, 12.7 s for
       the layout, 3.8 s for the extraction, 211.5 s for the
       characterisation of both cells at both corners (its budget is
       6 core-minutes), 0.1 s for the Verilog models, 229.4 s for the three
       blocks, 9.5 s for the own checks and 152.3 s for the whole signoff run
       with its two faults, about 10.9 core-minutes in all.
   * - DR-3
     - The ORFS platform ihp-sg13g2 ignores ADDITIONAL_LIBS, so synthesis of
       bo_sub4 stops on bo_fa_1 as an unknown module and timing has no arcs
       for the library's cells.
     - Costs a day
     - block/views.mk sets ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS
       (Section 7). ADDITIONAL_FAST_LIBS waits for the fast corner
       (``plan:later:fast_corner``) and is not set.
     - ``make block`` in every CI run places and routes bo_sub4 and the
       mapped block with the library's Liberty at both corners.
       checks/block_timing_arcs.py (``make checks``) takes one report for
       each corner of the limits file, fails on a missing, repeated or
       unknown corner, and fails unless the worst path of bo_sub4 at each
       corner passes bo_fa_1 arcs with a delay (tests/test_block_timing_arcs.py).
       tests/test_blocks_built.py times the routed block with the library's
       Liberty left out, which must fail, and with
       tests/cases/block/unannotated_fa.lib, whose bo_fa_1 keeps its leakage
       but has arcs of zero delay, so the reports read whole and the arc
       check itself must fail. It also looks up each arc's delay in the
       Liberty within 2 %.
   * - DR-4
     - Row cells landed before the block that uses them, so signoff's routed
       check failed over several landings, and cut_carry_fa landed two steps
       after the cell it breaks.
     - Costs a day
     - Central cells first, then the routed block, then more cells. Every
       landing that adds a row cell adds it to the block, and each fault
       lands with the part it tests (Section 12).
     - In step 1, cut_carry_fa lands with bo_fa_1 and is run by signoff's
       faults check. From step 3 on, signoff's routed check passes in every
       CI run on bo_sub4, which holds bo_fa_1 and bo_maj3_1 as drawn.
   * - DR-5
     - signoff extracts from build/gds, so a patch to layout/bo_fa_1.tcl
       leaves the copied GDS unchanged and cut_carry_fa passes lvs.
     - Costs a day
     - The fault's build remakes that one cell's GDS in the copy. In
       signoff/bo_stdcell.toml, cut_carry_fa has
       ``build = "make layout CELLS=bo_fa_1"`` and ``fails = "lvs"``
       (Section 8).
     - signoff's faults check on every CI run, from step 1. In the CI run
       of commit af5f6be, cut_carry_fa turned bo_fa_1's lvs item from pass
       to fail (20 nets in the layout against 19 in the schematic).
       swap_b_ci_ama1 follows the same rule since step 5, with
       ``build = "make layout CELLS=bo_fa_ama1_1"`` and ``fails = "logic"``,
       and swap_b_ci_ama1_cdl, the same swap in the schematic alone, must
       fail lvs, which shows that the first changes both views together.
   * - DR-6
     - The planned grid did not span the kit's tables, so the middle grid
       point was a different operating point in each library, and the whole
       of bo_sub4 was to be compared with a single kit subtractor.
     - Costs a day
     - The grid is a subset of the kit's index values. Pins carry
       max_transition 1.263 ns and max_capacitance 0.18 pF. Comparisons use
       the point 0.0966 ns, 0.0234 pF, and block/kitref is compared with the
       exact chain alone (Sections 6.1 and 7).
     - Since step 2 both Liberty files hold the grid and the pin limits, and
       the built test of tests/test_built_figures.py holds each pin limit
       to its tables' last index. The characteriser writes each limit from
       the last entry of its index, with tcltest cases in
       tests/char/liberty.test. Since step 6 the kit comparison
       (studies/compare, ``make compare`` in every CI run) measures both
       sides at the shared point, and tests/test_compare.py composes the
       majority equivalent's A to X from the kit's Liberty at that point by
       hand, -6.7 % from the simulation on both edges, with the edges
       exchanged failing (test_second_methods_agree_and_swaps_differ,
       test_recorded_delay_with_its_edges_exchanged_misses). Blocks are
       compared as bo_sub4's exact chain, approximate chain and mapped
       against kitref (test_block_ratios_to_kitref_in_either_order).
   * - DR-7
     - The compressor paper's Table 1 has X4 to X1 in and Carry and Sum out,
       and its rows 9 to 16 repeat rows 1 to 8, so X4 reaches no device. The
       plan had given bo_cmp42a_1 the pins CI, S, C and CO.
     - Costs a day (release 2)
     - bo_cmp42a_1 has X1 to X4 in and S and CO out. Release 2's own review
       settles whether X4 stays, and error figures are taken against the
       exact compressor with X4 = CI (Section 3).
     - tests/test_tables.py reads the compressor table (compressor paper,
       Section 3, Table 1) into 16 rows and derives S' = X1 ^ X2 ^ X3 and
       CO' = maj(X1, X2, X3), without X4, for bo_cmp42a_1
       (test_derived_functions_give_the_published_rows); a value more or
       fewer, a value other than 0 or 1 and repeated inputs fail
       (test_garbled_compressor_fails). Release 2's review of the X4 pin is
       not held yet.
   * - DR-8
     - In the comparative analysis, Table 4, the error-count rows hold nine
       values under ten columns, so which design lacks a count depends on an
       unstated reading. Table 3 labels two columns InAX2 and InAX3.
     - Costs a day
     - The reading is stated once in models/table4_reading.csv, the reader
       fails on any row that does not fit it, and every design with a
       published table is recounted (Section 9.2).
     - tests/test_tables.py: the committed reading passes; the Carry row
       shifted by one cell either way, a number where the reading has a dash
       and a dash where it has a number, an extra row and a garbled reading
       fail (test_garbled_line_fails); each missing fixture fails
       (test_missing_fixture_fails). The reading and the recount are printed
       in Error figures of the published approximate adders, Sections 2 to 4
       and 8, which [[rebuilt]] holds to models/tables.tcl's output in every
       CI run.
   * - DR-9
     - With a signed R, the relative error is negative for the 120 vectors
       with a < b, so a study and a model written apart can disagree on
       MRED. At 0.60 V and below no settled 1 reaches half the nominal
       supply.
     - Costs a day (release 2)
     - R = a - b, R' = 16 co + d - 16, MRED over \|R\| for the 240 vectors
       with a != b, and the sweep ends at 0.62 V (Section 9.5).
     - Unit tests of studies/vos and of studies/vos/model.py on the
       truth-table cases given in Section 9.5. Release 2, not built yet.
   * - DR-10
     - A signoff bench runs at every corner, so at slow_1p08V_125C the exact
       chain misses the period found at typical. The period search alone
       takes over 30 minutes in CI.
     - Blocks release 2's CI
     - The release study commits the period as a number. The CI bench runs
       1.20, 1.00 and 0.80 V in parallel at typ_1p20V_25C only, with the
       reason written on its rows (Section 9.5).
     - The VOS bench in CI. Release 2, not built yet.
   * - DR-11
     - Raising every PMOS of the mirror adder to balance rise and fall leaves
       it below the kit-gate adder in only 4 of 8 states at typical, short
       of the 6 that the standby row asks for.
     - Costs a day
     - Each series stack is sized on its own, with standby leakage as a
       constraint (Section 3).
     - Started in step 1 by the sizing run of doc/sizing.rst
       (``python3 benches/sizing/size.py``), which sizes each diffusion
       segment on its own and holds the leakage of bo_fa_1 in each input
       state against the NAND-NAND carry kit-gate adder. doc/sizing.rst
       gives the count of states at both corners from that run. Since
       step 6 the standby bench (benches/standby, the spec row
       standby_states) counts the states at both corners on extracted
       netlists in every CI run. bo_fa_1 leaks less than each of the three
       kit-cell adders in 8 of 8 states at both corners.
   * - DR-12
     - Generator devices placed apart at a 1.02 um pitch make a 14-device
       row wider than the kit-gate adder, and an NMOS and a PMOS that each
       carry both gate contacts do not fit between the tap strips.
     - Costs a redesign if missed
     - Neighbours share a diffusion contact. Devices are drawn without the
       generator's gate contacts, and the cell's own poly contacts sit in
       the channel between the rows. Cell widths are whole sites
       (Section 2).
     - Step 1. The placing procedures in layout/lib with their tcltest
       cases, and signoff's drc, lvs and abutment on bo_fa_1 and bo_maj3_1.
       The width of each cell in sites is the SIZE in its LEF, compared with
       the kit-gate adder (two sg13g2_xor2_1 and three sg13g2_nand2_1, 28
       sites in the kit's LEF). ``make layout`` gives bo_fa_1 18 sites
       (8.64 um, 32.66 um2) and bo_maj3_1 8 sites (doc/layout.rst). Since
       step 6 each datasheet (doc/make_datasheet.py, ``make datasheets`` in
       every CI run, held by [[rebuilt]]) sets the cell's width in sites
       beside its kit-gate equivalent's, and tests/test_datasheets.py
       recomputes the area from the LEF SIZE and the transistor count from
       the CDL (test_area_is_the_lef_size, test_transistor_count_is_the_cdl).


2 Cases of the second review
----------------------------

Three further cases were raised against the plan after the first review.
Each holds for the plan as written. Each row gives the rule that the part
must follow when built and the unit case it must pass. SR-2 is covered since
step 2, SR-1 since step 5 and SR-3 since step 6.

.. list-table::
   :header-rows: 1
   :widths: 6 24 22 16 22 10

   * - Case
     - Failing case
     - Rule when built
     - Unit case
     - Checked here
     - Pending row
   * - SR-1
     - Error figures of bo_cmp42a_1 (Sections 9.2 and 3). The distance
       \|(2 CO + S) - (2 CO' + S')\| leaves out the exact compressor's C
       output. With X4 = CI the exact outputs are S = X1 ^ X2 ^ X3,
       CO = maj(X1, X2, X3) and C = X4. The cell gives the same S and CO, so
       every row reads 0. At X1 = X2 = X3 = 0 and X4 = CI = 1 the exact
       value is 2 and the cell gives 0.
     - For the approximate compressor the exact value is S + 2 (C + CO) of
       the exact 4:2 compressor with X4 = CI, compared with S' + 2 CO' of
       the cell. Full adders keep the distance of Section 9.2. The error
       figures land in step 5.
     - Distance 2 in each of the eight rows with X4 = 1 and 0 in the other
       eight, 16 in total.
     - tests/test_review_cases.py enumerates the exact 4:2 compressor built
       as two full adders, which meets X1 + X2 + X3 + X4 + CI =
       S + 2 (C + CO) in all 32 input rows. With X4 = CI and the cell giving
       S' = X1 ^ X2 ^ X3 and CO' = maj(X1, X2, X3), the plan's distance
       totals 0 and the corrected one 16, with 2 in the eight rows with
       X4 = 1, and the row above gives 2 against 0. Since step 5,
       models/tables.tcl applies the rule to the published table, and
       tests/test_tables.py checks the distance of all 16 rows and the total
       of 16 against the hand count in tests/cases/tables/expected_figures.csv
       (test_error_figures_match_the_hand_counts,
       test_compressor_rows_of_the_document).
     - none since step 5
   * - SR-2
     - Internal power (Section 6.2). In bo_fa_1 with B = 0 and CI = 1, a
       rising A makes S fall and CO rise in one event. The A-to-S and
       A-to-CO groups each take the whole cell's supply energy less their
       own load's CV\ :sup:`2`, so each holds the event's energy E, and a
       power tool that adds the internal power of every switching output
       reports about 2E. In bo_fa_ama1_1 and bo_fa_inxa3_1 S = !CO, so every
       output event counts twice.
     - Where one input edge switches several outputs, the characteriser
       subtracts the load energy of all of them from the event's supply
       energy and divides the rest among their groups, so that the groups
       sum to the event's energy once. The characteriser lands in step 2.
     - bo_fa_1, B = 0, CI = 1, A rising. At one grid point the internal
       energies of the A-to-S and A-to-CO groups sum to the supply energy of
       that transient less the CV\ :sup:`2` of both loads.
     - test_shared_event_energy_against_own_integration in
       tests/test_built_figures.py runs tests/cases/review/shared_event.sp
       on the extracted bo_fa_1 at typ_1p20V_25C, both outputs loaded with
       0.0234 pF. It holds the supply and inner energies below to their last
       digit and the charge into the CO load to its CV\ :sup:`2` within
       1 %. In its run on the build of commit af5f6be the event drew
       41.2 fJ from the supply, 33.7 fJ of which charged the CO load. Taking
       the load's CV\ :sup:`2` off the group whose output rises, the A-to-S
       group holds 41.2 fJ and the A-to-CO group 7.5 fJ, 48.7 fJ together
       against 7.5 fJ of energy spent inside the cell.
     - Covered in step 2 by the tcltest cases of tests/char/shared.test,
       which divide an event of 43.3 fJ with 33.7 fJ into the CO load and
       find shares that sum to the energy inside the cell once, and by the
       same built test, which integrates the supply energy of the event at
       0.0966 ns and 0.0234 pF in a deck of its own
       (tests/cases/char/event_energy.sp) and holds the sum of the two
       groups in lib/bo_stdcell_typ_1p20V_25C.lib to it within 5 %. On the
       build of commit af5f6be it printed 7.45 fJ inside the cell against
       7.40 fJ in the Liberty. The sign-off's arcs check adds the groups of
       every switching output too. The pending row is removed.
   * - SR-3
     - Standby comparison (Section 9.3). The reference is the candidate with
       the least mean leakage, but a mean does not order state counts. In
       equal units, bo_fa_1 leaks 9 in every state, a candidate P leaks 10
       in six states and 1 in two (mean 7.75), and the xor2, xnor2 and
       a21oi adder leaks 8 in four states and 20 in four (mean 14). P is
       picked and the bench prints 6, a pass, while bo_fa_1 is below the
       xor2, xnor2 and a21oi adder in only 4 states.
     - At each corner benches/standby counts the states in which bo_fa_1
       leaks less than each candidate separately, prints the least count as
       standby.fa_states_below_kit, and lists the missed states against the
       candidate that gave it.
     - The example above prints 4 with the candidates given in either
       order, and a candidate with a missing state fails the bench.
     - tests/test_review_cases.py enumerates the example. The means are 7.75
       and 14, the counts 6 against P and 4 against the xor2, xnor2 and
       a21oi adder, so the least-mean rule prints 6 and the least count is
       4, with the candidates given in either order. The sizing run of
       step 1 compares bo_fa_1 with the NAND-NAND carry adder alone, so its
       count is an upper bound on what this rule will print. Since step 6
       tests/test_standby.py runs the example through the bench's own
       counting (test_least_count_of_the_review_case) and holds an
       equal value to be a miss (test_equal_value_is_a_miss).
     - none since step 6


3 Changes made while drawing step 1
-----------------------------------

Drawing the first two cells changed three points of the plan. Each is held
below in the same form as the findings, with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1-1
     - Neighbours that share a diffusion contact but differ in width put
       the narrower gate's end cap 0.04 um from the wider Activ, and Gat.d
       asks 0.07 um. Sizing each series stack on its own (Section 3 of the
       plan, DR-11) gives such steps inside a segment.
     - Costs a redesign if missed
     - Every device of one diffusion segment has one width, and the sizing
       run sweeps whole segments, each output inverter with its stage
       (doc/sizing.rst).
     - signoff's drc on both cells, and the sizing driver's check that the
       devices of a segment share one width (tests/test_sizing.py).
   * - S1-2
     - The channel between the rows holds one row of poly contacts, so
       Metal1 and poly cannot carry cn, sn and the joins of x2 and z1 as
       well as the inputs. A search over the device orders with a simplified
       model of the tracks found no order that closes with Metal1 and poly
       alone. That search has no run in the project.
     - Costs a day
     - In step 1, Metal2 carried cn, sn and the joins, as the plan allows
       where Metal1 cannot close a net, and the LEF listed it as an
       obstruction. The redraw of step 4 (Section 7) moved the joins into
       Metal1 outside the channel. Metal2 now carries only vertical jumpers
       (cn and sn in bo_fa_1, cn in bo_maj3_1), and no cell has horizontal
       Metal2 (doc/layout.rst).
     - checks/routing_rules.py in ``make layout`` on both cells, with its
       cases in tests/test_routing_rules.py, signoff's lef and lvs checks,
       and signoff's routed check on bo_sub4, the routed block of step 3,
       which places and routes both cells in every CI run.
   * - S1-3
     - The tracks above and below the device rows and the Metal2 vias on
       the contact stripes bound the device widths. A PMOS wider than
       0.86 um ends within 0.18 um of a JU jumper, and a stripe of a device
       narrower than 0.44 um has no room for a Via1.
     - Costs a day
     - In step 1, NMOS widths lay within 0.44 to 0.64 um and PMOS widths
       within 0.44 to 0.86 um, and the sizing run used these limits. Since
       the redraw of step 4 (C4-1), NMOS Activ is bottom-aligned at 0.84 um
       and must stay below the NW.d bound at 1.44 um, so the placing
       procedures refuse an NMOS wider than 0.60 um. PMOS Activ is
       top-aligned at 3.06 um and must stay above the pSD.i bound at
       2.06 um. The sizing driver keeps NMOS widths within 0.44 to 0.60 um
       and PMOS widths within 0.44 to 0.86 um. The gate contacts on the
       upper channel track bound the PMOS of some segments further, to
       0.60 um in bo_fa_1's sum stage and 0.80 um in bo_maj3_1, which the
       driver does not know (Sizing of the adder cells, Section 3).
     - The tcltest cases device-1 to device-4 (tests/layout/place.test), in
       which an NMOS of 0.61 um and a PMOS of 1.01 um fail and 0.60 um and
       1.00 um are placed, jumper-1 and jumper-2 (tests/layout/wire.test),
       the layout procedures' own checks, and the width limits of the
       sizing driver with their tests (tests/test_sizing.py).


4 Changes made while characterising step 2
------------------------------------------

Characterising the two cells changed the method of Section 6 of the plan at
five points. Each is held below in the same form as the findings, with the
test or check that covers it. The runs that first showed these cases are not
kept in the project, so their figures are not given. The screening, the
splitting of groups and the sharing of energy are described in
doc/characterisation.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C2-1
     - With every table filled from the state slowest at the middle point,
       the 0.001 pF column held another state's slew wherever the slowest
       state changed, and the sign-off's arcs check failed on such entries.
     - Blocks sign-off
     - The 0.001 pF column is screened in every side state together with
       the middle point, and is filled point by point from the slowest
       state. The rest of the table still comes from the state slowest at
       the middle point.
     - The tcltest case of tests/char/merged.test on the first column, and
       the sign-off's arcs check in every CI run (149 of 149 items passed
       in the CI run of commit af5f6be).
   * - C2-2
     - Two states of one group can lie within 1 % in delay and differ in
       slew, as bo_fa_1's negative A-to-S group did at 0.001 pF and
       0.0186 ns at the slow corner. Which state is slower depends on the
       charge that earlier inputs left on the inner nodes, so no single
       slew satisfies the arcs check for both.
     - Blocks sign-off
     - Such a group is split into one group for each state, at both
       corners, so both Liberty files hold the same groups for multi-corner
       timing. bo_fa_1 has 11 timing groups instead of 9 (the negative
       groups of S from A and from B are split), as in the Liberty of the
       CI run of commit af5f6be. The energy of a split group's events is
       then written per state for every output that shares them.
     - The tcltest cases of tests/char/choose.test on the tie rule, just
       inside and just past each limit, and the sign-off's arcs and liberty
       checks.
   * - C2-3
     - At the default trtol, ngspice took so few steps on a fast output edge
       after a slow input that the slew at 0.001 pF came out long against a
       run at a 2 ps step (bo_fa_1, S falling at 1.263 ns).
     - Blocks sign-off
     - Every run uses trtol 0.15, chgtol 1e-16 and abstol 1e-9. Sources and
       loads are altered in place between points, because a reset parses
       the netlist and the models again.
     - The sign-off's arcs check and the CPU time of ``cpu liberty``.
   * - C2-4
     - A falling edge that followed a rising one in the same transient
       started from inner nodes that had not settled, and its delay differed
       from that of the same edge started from the operating point.
     - Minor
     - Every transient holds one input edge and starts from the operating
       point.
     - The characteriser's check that every output lies within 2 % of its
       logic value at the end of each window.
   * - C2-5
     - The plan's figure for screening (one grid point) and the
       characterisation budget assumed one table per group. bo_fa_1 needs
       most of its states anyway, because its groups' slowest states and its
       split groups differ from group to group, so the screening saves
       little on this cell. build/char/CORNER/bo_fa_1/plan.txt lists the
       state that fills each table.
     - Costs time in release 2
     - The screening keeps its role for wider cells, where most states are
       never the slowest. The step's CPU time is printed by CI and compared
       with the budget of 6 core-minutes for both cells at both corners
       (211.5 s in the CI run of commit af5f6be).
     - ``cpu liberty`` in every CI run.


5 Changes made while routing step 3
-----------------------------------

Placing and routing the blocks changed or settled the plan's Section 7 at four
points. Each is held below in the same form as the findings. The figures are
in doc/blocks.rst, which names the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C3-1
     - The plan writes the reference as ``assign {co, d} = a + ~b + 1``. In
       a 5-bit context ~b is widened before it is inverted, so its fifth bit
       is 1 and co comes out as the borrow, the inverse of bo_sub4's
       co_exact, in all 256 vectors.
     - Costs a day (blocks that differ in function)
     - block/kitref/sub4_behav.v takes the complement at 4 bits in a wire of
       its own. kitref and mapped share this source.
     - tests/test_subtractor_rtl.py, which finds all 256 vectors wrong with
       the inline complement, and the exhaustive simulation of all three
       routed netlists in tests/test_blocks_built.py.
   * - C3-2
     - With the library's Liberty in the flow, ABC mapped part of the
       kit-only reference onto bo_maj3_1, so kitref was not on
       sg13g2_stdcell alone. The run that showed it is not kept.
     - Costs a day (wrong comparison)
     - Only bo_sub4 and mapped include block/views.mk, which adds the
       library's LEF, GDS and Liberty. kitref reads the platform alone.
     - block/report.py counts each cell of the library in every block's
       routed netlist and prints the counts in doc/blocks.rst. It fails when
       kitref holds one, when kitref's synthesis or final report reads the
       library's Liberty or the adder map, when bo_sub4 lacks a cell of the
       library, and on a master named ``bo_*`` that is not in the library.
       It also fails when mapped holds no bo_fa_1.
       tests/test_block_report.py holds kitref with one bo_maj3_1, bo_sub4
       without bo_maj3_1 and mapped without bo_fa_1, each of which must
       fail.
   * - C3-3
     - With two corners defined in one OpenSTA run, report_power gives zero
       for every instance at the second corner, in the flow's final report
       as well as in block/sta.tcl.
     - Costs a day (leakage of zero at the slow corner)
     - block/sta.tcl times and reports one corner per run, and the flow is
       run without CORNERS. The report reader fails on a counted instance
       with no leakage.
     - tests/test_block_report.py, on a report whose bo_fa_1 has no leakage.
   * - C3-4
     - A core of 55.68 um by 52.92 um still failed the platform's TopMetal2
       stripes (PDN-0185). The run that failed is not kept.
     - Minor
     - All three blocks use one floorplan, a 70.08 um by 68.04 um core in a
       106.56 um by 105.84 um die, with the platform's grid unchanged.
     - ``make block`` in every CI run.


6 Findings of the second round
------------------------------

The second round of the review (Design review of the architecture,
Section 3) raised five findings against the plan change that followed the
first cells. Their cover after step 4 is listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The routing rules had no check: bo_fa_1 had horizontal Metal2 over
       most of its width, single-Via1 pins and no Via1 in its LEF, and
       still passed lef, drc, abutment and lvs. A routed block at low
       utilisation does not show a breach.
     - Costs a day
     - checks/routing_rules.py runs in ``make layout`` on every cell. It
       fails on Metal2 wider than one track, on a pin with fewer than two
       Via1 places, on a LEF whose Via1 obstructions differ from the
       layout's cuts, on a layout with no Metal1 pin shapes and on a LEF pin
       that covers none. layout/lef_cuts.py writes the Via1 obstructions.
     - tests/test_routing_rules.py: a horizontal Metal2 strip, a pin with one
       place, a LEF with one cut missing and one extra, a layout without pin
       shapes, a LEF pin without one, and missing or garbled input all fail;
       ``make layout`` prints each pin's places (doc/layout.rst, Section 5).
   * - DR-14
     - A one-finger carry fast enough for 23.4 fF leaves no room to wire
       the carry.
     - Costs a day
     - bo_fa_1 keeps its one-finger sizing. The sizing run prints CI to CO
       beside the NAND-NAND kit-gate adder, both extracted, at both corners.
     - ``python3 benches/sizing/size.py`` (its carry table, or
       ``--carry-only``), quoted in doc/sizing.rst.
   * - DR-15
     - No width reaches the kit-gate adder's carry at the chain's own load.
     - Costs a day
     - The chain-load figure (CO driving the next adder's CI and 2 fF) is
       printed beside the kit-gate adder's, not targeted.
     - The same carry table, the block comparison in doc/blocks.rst, and
       since step 6 every arc of bo_fa_1 beside the three kit-cell adders at
       both corners in Kit comparison, which ``make compare`` writes in
       every CI run.
   * - DR-16
     - The 0.36 um pin spacing held under one reading only.
     - Minor
     - A jumper's centre keeps 0.41 um from the centre of every Via1 place,
       and places need not lie on a track.
     - tests/test_routing_rules.py: a place 0.40 um from a jumper's centre
       fails and 0.41 um passes.
   * - DR-17
     - cut_carry_fa edited the Metal2 run that the redraw removes.
     - Minor
     - The patch now deletes the Metal1 run that carries cn over the sum
       stage, so the gates of MN9 and MP9 float; its header says so.
     - signoff's faults check, where lvs must fail.


7 Changes made while redrawing step 4
-------------------------------------

Redrawing the two cells changed the row plan and the characteriser at the
points listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C4-1
     - With NMOS Activ top-aligned and PMOS Activ bottom-aligned, the sum
       stage's narrow devices (0.46 and 0.58 um) left 0.34 um of channel
       over the z1 joins, one track, and every column order with both
       outputs at the cell sides needed two nets across one of the joins.
       The carry stage's joins left 0.48 um, 0.02 um short of two tracks.
     - Blocks the redraw
     - NMOS Activ is bottom-aligned at 0.84 um and PMOS Activ top-aligned
       at 3.06 um, inside the NW.d and pSD.i bounds. Every join leaves two
       channel tracks.
     - The tcltest cases device-1 to device-4 and jumper-1 and jumper-2
       (tests/layout), and signoff's drc and lvs on both cells.
   * - C4-2
     - The generator contacts every source and drain over the device width,
       so no Metal1 can pass over a node.
     - Blocks the redraw
     - Each node keeps its full stripe of cuts, the cut beside its rail or
       the channel, or none; the rest is painted back as diffusion before
       wiring.
     - The tcltest cases contact-1 to contact-6, and signoff's lvs and pex.
   * - C4-3
     - Decks name the extracted netlist by path, so ``make liberty`` after a
       new layout found every deck unchanged and kept the old results.
     - Costs a day (stale Liberty outside CI)
     - Every ngspice run in the job files depends on its netlist as well as
       its deck.
     - The tcltest cases jobs-1 and jobs-2 (tests/char/decks.test).
   * - C4-4
     - Magic writes a Via1 cut only into a via1 area of 0.20 um or more, so
       the first jumpers' 0.19 um vias were left out of the GDS and lvs
       found cn open.
     - Minor
     - Via1 areas are drawn 0.20 um square.
     - signoff's lvs and tests/test_routing_rules.py's cut comparison.
   * - C4-5
     - After the redraw the kit-scaled input capacitance estimate misses on
       bo_fa_1 B (30.1 % high) and passes on CI (21 %), as printed by
       tests/test_built_figures.py on the build of commit af5f6be.
     - Minor
     - The listed miss moved to B, and the pending row says so.
     - tests/test_built_figures.py and
       ``plan:miss:input_capacitance_estimate``.


8 Changes made in the repair after step 4
-----------------------------------------

The repair that brought the documents in line with the redrawn cells found
the points below. Each is held in the same form as the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - Own checks passed on partial input. checks/block_timing_arcs.py
       passed on whatever reports it was given, one included.
       checks/leakage_states.py took its cells from each Liberty file, so a
       cell missing from one file was never reported. checks/routing_rules.py
       read an absent layer as empty, so a layout without Metal1 pin shapes
       passed.
     - Costs a day (a check that passes what it never saw)
     - The arc check takes one report for each corner of the limits file.
       The leakage check takes its cells from signoff/bo_stdcell.toml and one
       Liberty file for each corner of the limits file, and fails on a
       listed cell missing from any file or an unlisted cell in one. The
       routing check fails on a layout with no Metal1 pin shapes and on a
       LEF pin that covers none.
     - tests/test_block_timing_arcs.py (one corner missing, in both orders,
       a corner given twice, a corner outside the limits file),
       tests/test_leakage_states.py (a Liberty with one cell missing, given
       first and second, and a limits corner without a file) and
       tests/test_routing_rules.py (no_pin_shapes and pin_without_shape).
   * - R-2
     - bo_sub4 routed with the platform's fill cells, which add
       sg13g2_decap_4 and sg13g2_decap_8, and Metal1 as the lowest routing
       layer failed signoff's routed check with two M1.b violations inside
       decap_8 cells and three supply shorts (vdd to a[2] and to maj_x, vss
       to d_exact[1]). ORFS places fill after detailed routing, so the
       decap cells' Metal1 lands on Metal1 wires. The same fill passed with
       Metal2 as the lowest layer. The runs were ``make block-sub4`` with
       the FILL_CELLS line of block/common.mk removed (and, for the second,
       MIN_ROUTING_LAYER set to Metal2), then ``signoff run
       signoff/bo_stdcell.toml --only routed``, on the build of commit
       af5f6be. They are not kept in the project.
     - Minor
     - The blocks keep FILL_CELLS at sg13g2_fill_1 and sg13g2_fill_2, and
       the comment in block/common.mk gives the reason. The README tells a
       user who routes from Metal1 to do the same.
     - signoff's routed check on bo_sub4 in every CI run.
   * - R-3
     - The sizing driver still allowed and swept an NMOS of 0.64 um, which
       the placing procedures refuse since the redraw (S1-3).
     - Minor
     - The NMOS limit and candidate are 0.60 um. The PMOS bound of 0.86 um
       holds for bo_fa_1's carry segment only, and the driver does not know
       the narrower bounds of the other segments (S1-3).
     - tests/test_sizing.py, where 0.60 um passes and 0.62 um fails, and the
       sizing run of Sizing of the adder cells, Section 8, which keeps
       every CDL width.


9 Findings of the third round
-----------------------------

The third round of the review (Design review of the architecture, Section 4)
read the two work orders of step 5. Its findings and their cover after
step 5 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-18
     - Derived functions would have reached the Verilog generator only, while
       the characteriser and the model test read models/functions.tcl.
     - Costs a day
     - models/tables.tcl writes build/models/cell_functions.tcl in the form
       that models/functions.tcl serves, and functions.tcl reads it beside
       the functions written for bo_maj3_1, bo_ha_1 and bo_cmp42_1, which
       have no published table. ``make liberty`` and ``make verilog`` depend
       on the derived file. The characteriser and the Verilog generator take
       their cells from signoff/bo_stdcell.toml, so unbuilt cells are never
       characterised.
     - tests/test_tables.py simulates every derived function in iverilog
       against the rows it came from and checks bo_fa_1 against A ^ B ^ CI
       and maj(A, B, CI). tests/test_verilog_specify.py compares every
       model with functions.tcl by simulating all input rows, so a model
       written in other words passes and a changed function fails.
   * - DR-19
     - A half adder in 10 sites does not fit the project's rows.
     - Minor
     - bo_ha_1 takes 11 sites (5.28 um): seven gate columns and one
       diffusion break, because its NMOS network has four nodes of odd
       degree. bo_fa_ama1_1 takes 10 sites.
     - lef/bo_ha_1.lef and lef/bo_fa_ama1_1.lef, which signoff's lef and
       rebuilt checks hold to the built views, and Cell layouts, Sections 7
       and 8.
   * - DR-20
     - The adder map's test would keep half adders that nothing uses.
     - Costs a day
     - The map's test script reads black-box stubs of bo_fa_1 and bo_ha_1
       before synthesis, as ORFS reads the Liberty, and a test holds the
       stubs' ports to models/functions.tcl. The map decides each bit on its
       own.
     - tests/test_adder_map.py: a + b gives exactly 3 bo_fa_1 and
       1 bo_ha_1, a + b + ci 4 bo_fa_1, a $fa with the constant zero on A,
       on B and on C each one bo_ha_1 of the other two, a 3-bit $fa with one
       constant bit 2 bo_fa_1 and 1 bo_ha_1, all simulated exhaustively;
       without the stubs the script keeps 7 bo_ha_1
       (test_without_the_cells_unused_half_adders_stay), and a garbled map,
       drifted stubs and the planted swap_adder_map_outputs fail.
   * - DR-21
     - A generated document that names its commit cannot equal its rebuild.
     - Minor
     - doc/error_figures.rst names its generator and ``make models`` only.
     - tests/test_tables.py runs the generator twice and compares the bytes
       (test_second_run_gives_equal_bytes), finds no path, date or host in
       the outputs, and compares the committed document with the generator's
       output; signoff's [[rebuilt]] compares it in every CI run.
   * - DR-22
     - A make rule for the fixture copy would make CI name ../shared.
     - Costs a day
     - tests/fixtures/published/copy_published.py is a developer's script,
       run with the reference folder as its argument. No Makefile rule or CI
       step runs it.
     - tests/test_tables.py (test_build_and_ci_name_no_reference_folder),
       with a planted text to show that the search finds the name.


10 Findings of the fourth round
-------------------------------

The fourth round of the review (Design review of the architecture,
Section 5) read the work orders of step 6. DR-23 is met by the repair that
precedes the standby bench, and DR-25 and DR-27 by the standby bench and the
kit comparison, and DR-24 and DR-26 by the datasheets and the README of
release 1. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - The characteriser and the leakage check took leakage as the supply
       current times VDD, while the kit's Liberty also counts the gate
       current of every input held high, and OpenSTA adds both kinds in one
       block. bo_fa_1 with every input high gave 157.8 pW against 311.8 pW
       from every source at typ.
     - Costs a day
     - The characteriser's leakage deck prints the supply's power and the
       power of every source. Liberty takes the second, and the energy
       tables still take the first off the supply's charge.
       checks/leakage_states.py counts every source in decks of its own.
       lib/, the characterisation tables and the block report are
       regenerated.
     - tests/test_leakage_states.py: the supply-only values of bo_fa_1 in
       tests/cases/leakage/fa_vdd_only_typ.lib fail the check on the built
       netlist, off by -49 % in state 1 1 1 (test_supply_only_liberty_fails).
       The check's deck on sg13g2_a21oi_1, extracted by ``signoff extract``
       in the test's own folder, meets the kit's Liberty within 15 % with
       every input high, where the supply alone is 77 % low
       (test_supply_alone_misses_the_kit_liberty). In states 0 0 0 and
       1 0 0 it is 15.1 % and 16.3 % low, a strict xfail with the row
       ``plan:miss:leakage_kit_a21oi_extracted``. tests/char/decks.test
       holds the deck's two figures. signoff's faults check still catches
       swap_leakage_when.
   * - DR-24
     - A datasheet that lists every arc does not fit one page.
     - Blocks a release
     - A datasheet shows the worst arc of each output and edge, every arc
       stays in the characterisation tables, and the generator fails past
       60 lines, a row of figures counting 12.
     - tests/test_datasheets.py: a case of exactly one page passes and one
       line over fails (test_exactly_one_page_passes,
       test_one_line_over_the_page_fails), and figures too wide for one row
       are stacked and overrun. The four datasheets of ``make datasheets``
       take 60, 60, 54 and 54 lines.
   * - DR-25
     - A generated comparison that names its CI run cannot equal its
       rebuild.
     - Costs a day
     - Each figure names its command only (``make compare``, ``make
       block``).
     - signoff's [[rebuilt]] check on doc/comparison.rst in every CI run,
       and tests/test_compare.py (test_study_gives_the_same_bytes_twice,
       test_document_names_its_generator_and_command_only).
   * - DR-26
     - Step 6 was called a release while the pending list keeps rows.
     - Minor
     - No release is cut while any row stands. Step 6 removes every
       release 1 row, and the README says which rows remain and why.
     - The pending list that CI prints, README Section 6, and one run of
       ``signoff run signoff/bo_stdcell.toml --release`` at the end of
       step 6.
   * - DR-27
     - The second methods could not catch a swapped edge or state.
     - Costs a day
     - Each second method has a case that swaps what it guards.
     - tests/test_kit_pairs.py swaps the edges of both delay comparisons,
       the A and B states of the nand2 leakage and the edge and size of the
       energy, and each fails. tests/test_compare.py does the same for the
       composed majority delay (edges 41.6 % apart) and for one transition's
       energy against internal_power plus C V\ :sup:`2` (the reverse
       toggle, twice and half the energy miss). tests/test_standby.py
       exchanges the nand2's A and B states against the kit's Liberty
       (test_swapped_liberty_states_fail).


11 Findings of the fifth round
------------------------------

The fifth round (Design review of the architecture, Section 6) read the plan
of release 2. Its finding on a cell of release 1 is listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-29
     - bo_fa_ama1_1 took S from the node that drives the CO inverter, so
       CO's Liberty missed S's load.
     - Costs a day
     - S takes two inverters of its own, in 10 sites.
     - tests/test_cross_load.py at both corners.
