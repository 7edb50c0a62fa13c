.. ============================================================================
.. demonstrator.rst  The demonstrator block ncl_demo
.. ============================================================================

=====================
Wudrel demonstrator
=====================

1. Block
========

ncl_demo is a routed block built from the library's row cells. It holds two
2-bit dual-rail NCL pipelines of three register ranks each. The hardened
pipeline follows the SEL and SEU resistant architecture of "Radiation
Hardened NULL Convention Logic Asynchronous Circuit Design" (Zhou, Smith and
Di, J. Low Power Electron. Appl. 5(4), 2015), Figure 7: two copies, a and b,
whose registers wait for Ki from both copies, with a rank of inserted TH22
filters after every register rank and the completion logic behind the
filters. The original pipeline of the same paper's Figure 4 sits beside it,
so that the cost of hardening is measured in one layout.

Both stage logics are wires in this version of the block. Each supply
group's RESET_B net is driven by a wd_buf_4 of its own from the group's reset
port, BASE holds a bank of spare cells held by a wd_tie, and wd_fill_1 fills
every gap in the rows. The stage 1 half adder and the block's gate-level
model are not built yet and stand in signoff/pending.

The block is described once, in demo/ncl_demo.yaml. wudrel/demo.py writes
from it the structural Verilog that OpenROAD places, the CDL schematic
against which signoff compares the extracted block, and the list of supply
groups that the place-and-route script reads. ``make demo`` runs the writer,
demo/flow.tcl and the GDS stream (wudrel/stream.py) under build/demo.

2. Parts
========

The parts of one hardened copy are listed below, in pipeline order. Rk is
register rank k, Fk its filter rank and COMPk the completion logic behind Fk.
A rail is named by its bit (0, 1) and its value (F for rail 0, T for rail 1).

======  ===========================  ================================  ==================================
Part    Cells per copy               Inputs                            Output goes to
======  ===========================  ================================  ==================================
R1      4 wd_th33n_1                 IN rail of the copy, Ki from       F1 of both copies
                                     COMP2 of copy a and of copy b
F1      4 wd_th22n_1                 the same rail of R1 in a and b     COMP1 and R2 (stage 1 logic)
COMP1   2 wd_th12i_1, 1 wd_th22_1    F1 rails                           KO_A or KO_B
R2      4 wd_th33n_1                 F1 rail, Ki from COMP3 of the      F2 of both copies
                                     same bit in a and b
F2      4 wd_th22n_1                 the same rail of R2 in a and b     COMP2 and R3 (stage 2 logic)
COMP2   2 wd_th12i_1, 1 wd_th22_1    F2 rails                           Ki of R1 in both copies
R3      4 wd_th33n_1                 F2 rail, KI_A and KI_B             F3 of both copies
F3      4 wd_th22n_1                 the same rail of R3 in a and b     OUT rails and COMP3
COMP3   2 wd_th12i_1                 F3 rails of one bit                Ki of the same bit of R2 in both
                                                                        copies
======  ===========================  ================================  ==================================

Each wd_th33n_1 register takes its copy's data rail on A, Ki from copy a on
B and Ki from copy b on C. Each filter takes copy a's rail on A and copy b's
on B. The outputs are taken behind F3, not from R3, so that a single upset
in R3 never shows the environment two complete words of different value.

COMP1 and COMP2 are word-level: the NOR (wd_th12i_1) of each bit's rails,
joined by a C-element (wd_th22_1). COMP3 is bit-wise: the NOR of each bit is
Ki of that bit of R2 in both copies, and it stores nothing. A word-level gate
that is struck while its word is half complete holds the wrong request until
the word completes. Where the missing bit can only arrive once its source
register sees that request, the pipeline deadlocks. Behind F3 the stage is
wires, so no R2 bit waits for another, and the completion there is bit-wise.
COMP2 stays word-level because the stage 1 half adder is input-complete, and
COMP1 because the environment applies a whole word at once. A user who
chains hardened stages applies the same rule: completion is bit-wise behind
a stage of wires.

The original pipeline in BASE has three ranks of wd_th22n_1 registers, each
taking its data rail and one Ki. Its completion is the same as in the
hardened copies: word-level behind R1 and R2, bit-wise behind R3.

BASE also holds a spare bank, so that every logic cell of the library has a
place in the routed block. It contains one of each drawn logic cell
(wd_th12_1, wd_th12i_1, wd_th22_1, wd_th22n_1, wd_th33n_1, wd_inv_2 and
wd_buf_4) and one wd_tie. Every data input of a spare is on the tie's L_LO
output, so the spare rests at NULL, and every RESET_B input is on L_HI, so
the reset is released. Each spare's output is a net of its own with no load.
The list of spares is part of the description, and a newly drawn cell
(wd_th23_1) is added there.

3. Supply groups
================

Each copy's parts fall into four initial groups, G0 = {R1}, G1 = {F1, COMP1,
stage 1 logic, R2}, G2 = {F2, COMP2, stage 2 logic, R3} and G3 = {F3,
COMP3}. The four-group division of the paper's section 5 joins every other
initial group of one copy, which gives the supply groups below. BASE holds
the original pipeline and the spare bank on the global VDD. The counts are
those of the netlist that demo/ncl_demo.yaml describes today, with each
group's reset driver. Storage nodes are the hysteresis cells (wd_th33n_1,
wd_th22n_1, wd_th22_1), and transistors are counted from the cells'
schematics. Three of the storage nodes of BASE are spares, whose inputs are
held at NULL.

=======  ==============================  =====  =======  ===========  ===========  ============
Group    Members                         Cells  Storage  Transistors  Supply net   Reset port
=======  ==============================  =====  =======  ===========  ===========  ============
A_EVEN   copy a, G0 and G2               16     13       286          VDD_A_EVEN   RST_N_A_EVEN
A_ODD    copy a, G1 and G3               18     13       262          VDD_A_ODD    RST_N_A_ODD
BASE     original pipeline, spare bank   29     17       332          VDD          RST_N
B_ODD    copy b, G1 and G3               18     13       262          VDD_B_ODD    RST_N_B_ODD
B_EVEN   copy b, G0 and G2               16     13       286          VDD_B_EVEN   RST_N_B_EVEN
=======  ==============================  =====  =======  ===========  ===========  ============

A_ODD and B_ODD gain 4 storage nodes (17) once the stage 1 half adder is
built. Every register and filter is a reset cell on its group's RESET_B net,
and every other hysteresis gate of a group reads only the group's own reset
cells, so a group that powers up in any state restarts at NULL once its
reset is released. VSS is common to all groups.

The reset port of a group reaches one cell only, the group's reset driver,
a wd_buf_4 that stands in the group's rows and is supplied by the group's
own VDD. Its output drives the group's RESET_B net, which reaches every
RESET_B pin of the group and nothing else. The driver and its net take the
group's prefix, as listed below.

=======  ================  ==============
Group    Reset driver      RESET_B net
=======  ================  ==============
A_EVEN   a_even_reset_buf  a_even_reset_b
A_ODD    a_odd_reset_buf   a_odd_reset_b
BASE     base_reset_buf    base_reset_b
B_ODD    b_odd_reset_buf   b_odd_reset_b
B_EVEN   b_even_reset_buf  b_even_reset_b
=======  ================  ==============

The spares' RESET_B pins are held by the tie and are on no group's RESET_B
net.

4. Ports
========

The block's signal ports are listed below. Every port is a scalar, and a
dual-rail bit i is the pair F(i), T(i).

===================================  =========  =========================================
Port                                 Direction  Use
===================================  =========  =========================================
IN_A_F0 IN_A_T0 IN_A_F1 IN_A_T1      input      data into R1 of copy a
IN_B_F0 IN_B_T0 IN_B_F1 IN_B_T1      input      data into R1 of copy b
KO_A, KO_B                           output     request of COMP1 of each copy
KI_A, KI_B                           input      requests into R3 of both copies
OUT_A_F0 ... OUT_A_T1                output     F3 of copy a
OUT_B_F0 ... OUT_B_T1                output     F3 of copy b
IN_F0 ... IN_T1, KI                  input      data and request of the original pipeline
OUT_F0 ... OUT_T1, KO                output     R3 and COMP1 of the original pipeline
RST_N_A_EVEN, RST_N_A_ODD,           input      reset of each supply group, active low,
RST_N_B_ODD, RST_N_B_EVEN, RST_N                into the group's reset driver
VDD_A_EVEN, VDD_A_ODD, VDD,          supply     each group's VDD, on its Metal3 strap
VDD_B_ODD, VDD_B_EVEN
VSS                                  ground     Metal4 straps
===================================  =========  =========================================

The environment follows the interface protocol of the paper's section 6. It
applies DATA, or NULL, to both copies' inputs only when KO_A and KO_B both
request it, and drives KI_A and KI_B from OUT_A and OUT_B.

5. Floorplan
============

The block is a stack of row pairs that share no row, from top to bottom
A_EVEN, A_ODD, BASE, B_ODD and B_EVEN. A pair is two WdSite rows that share
one VDD rail in the middle, the lower row in orientation R0 and the upper row
in MX, and neighbouring pairs share the VSS rail between them. The NWell of a
pair lies around its VDD rail, so the NWells of two groups are 4.40 um apart
across the VSS rail, more than NW.b1 (1.80 um). BASE, 10.92 um high, lies
between the two copies, so the storage nodes of copy a and copy b are more
than HR.AB (10.0 um) apart by construction.

demo/flow.tcl reads the groups that wudrel/demo.py writes from the
description and makes the floorplan as follows.

* The row length is the fullest group's sites over two rows at 89 %,
  rounded up. BASE, with the spare bank, is the fullest group. global_placement
  adds area for pin density to that of the cells and stops on a region that
  is over 100 % full by its count, which it reaches in BASE at 191 sites a
  row. The core starts two sites and one row inside the die, as in the
  example block, so that the wells stay inside the die and the tracks line
  up with every row.
* One voltage domain covers each pair. initialize_floorplan cuts rows back
  from every domain edge, so every row is destroyed and made again with
  odb::dbRow_create.
* Every instance is added to its domain's group and region by its name
  prefix (a_even\_, a_odd\_, base\_, b_odd\_, b_even\_), and every tap and
  filler by the pair it stands in, because neither the domain nor
  global_connect adds them.
* Each pair's VDD pins join its own supply net by a region-bound global
  connection, and every VSS pin joins VSS.
* pdngen runs twice. The first pass gives each domain its Metal1 follow-pin
  rails and one Metal3 strap, 0.96 um wide, on the pair's VDD rail, which
  reaches both block edges and is the group's pin. The second pass adds
  Metal4 VSS straps at a 15.36 um pitch.
* tapcell places wd_tap at a 20 um distance. After detailed placement
  filler_placement fills every gap with wd_fill_1, the library's one-site
  spacer, because NWell, ThickGateOx and the tap pSD reach past the cell
  sides and any gap fails the kit's DRC. global_connect then runs again, so
  that every filler is on its pair's supply. The flow prints the logic
  cells, taps and fillers of each group, counted by their masters.
* Signal pins lie on the top and bottom edges, because the VDD straps end on
  the left and right. Signals are routed on Metal2 to Metal4.

The figures of the make demo run of this change are listed below. A second
run of the same tree gave a byte-identical DEF file.

=============================  ===================================================
Item                           Value
=============================  ===================================================
Die                            94.56 x 65.52 um
Core                           92.64 x 54.60 um at (0.96, 5.46), 10 rows of 193 sites
Logic cells                    97 (25 wd_th33n_1, 37 wd_th22n_1, 19 wd_th12i_1,
                               7 wd_th22_1, 6 wd_buf_4, 1 wd_th12_1, 1 wd_inv_2,
                               1 wd_tie), 1,431 sites
Utilisation of the pairs       A_EVEN and B_EVEN 72.8 %, A_ODD and B_ODD 68.1 %,
                               BASE 88.9 %
wd_tap                         24 from tapcell
wd_fill_1                      475 as fillers
Transistors                    1,428
Wire length                    4,624.8 um (Metal2 2,802.8, Metal3 1,822.0)
Detailed routing               2 iterations, 13 and 0 violations
check_antennas                 272 gate pins, 0 violations
Largest cumulative area ratio  9.36 on Metal2, a_even_reset_buf/A (limit 200)
Flow wall time                 7 s on 2 threads, 8 s for ``make demo``
=============================  ===================================================

A row of 192 sites also routes with no violation, but global_placement then
counts BASE at 99.97 % full, and a row of 191 sites stops in global placement.
The block keeps 193 sites, the row length of the first version.

The instances of each pair are listed below.

=======  ===========  =====  ====  =======
Group    Supply net   Logic  Taps  Fillers
=======  ===========  =====  ====  =======
A_EVEN   VDD_A_EVEN   16     6     99
A_ODD    VDD_A_ODD    18     4     119
BASE     VDD          29     4     39
B_ODD    VDD_B_ODD    18     4     119
B_EVEN   VDD_B_EVEN   16     6     99
=======  ===========  =====  ====  =======

Each group's Metal1 VDD rail meets its Metal3 strap through one via stack of
four cuts near the middle of the row, and the VDD rails run to the die edges
with the strap. That feed is enough for a block of this size, but it is a
single point per group, and the supply network has no IR-drop figure yet.

6. Checks
=========

The block is held to the following checks in CI.

* tests/test_floorplan.py reads the routed database through OpenROAD's odb
  (wudrel/floorplan.py). It requires that no two rows overlap, that every
  row is filled from end to end, that the rows form the five pairs in the
  description's order, that every instance stands in its group's pair with
  its VDD pin on that pair's supply net and its VSS pin on VSS, that each
  VDD net's special wires touch only its own rows, that each group has its
  own Metal3 strap with a pin, that each group's reset port reaches only its
  reset driver, that the driver is the described cell, stands in the
  group's rows and is on the group's supply, that the driver's output
  reaches every RESET_B pin of the group and no other pin or port, and that
  every input of every spare is on a net driven by a wd_tie output at the
  level the spare rests at (0 on data inputs, 1 on RESET_B). The dump of the
  database carries each pin's direction for these checks. Copies of the
  database with two rows made to overlap, a filler removed, a filler off its
  supply net, a filter of copy a on copy b's reset port, every RESET_B pin
  of A_ODD moved to the output of B_ODD's driver, a reset driver moved into
  BASE or off its supply, a spare input floating, on a logic net or on the
  tie's low output for RESET_B, an instance moved into another pair, and a
  strap or pin removed must each fail.
* tests/test_demo.py holds the description's netlist to hand counts and
  connections, among them the reset drivers and the spare bank, compares
  the CDL with the Verilog instance by instance, and passes six tokens
  through both pipelines in Icarus on the cells' models. A cell whose model
  is not yet in verilog/ is modelled in the bench from wudrel/thmn.py
  without delays, and a hysteresis cell without a model fails the test. A
  copy with one filter joining the wrong rails must deadlock. Descriptions
  with the reset driver or the spares missing, garbled or naming a wrong
  cell must fail.
* ``make hardening-demo`` runs the hardening deck on the streamed GDS. HR.AB
  places the storage-node boxes of every instance whose name starts with a\_
  or b\_ by the DEF.
* signoff's routed check compares every cell in the block's GDS with its
  drawing, and runs the kit's DRC and LVS on the block. signoff also lists
  ncl_demo as a cell with row = false, so that its drc, lvs, pex and lef
  checks run on the block and the extracted block is there for the
  injection benches.

The hardening deck (``python3 -m wudrel.hardening --block``, as run by
``make hardening-demo``) on the block of the same run gives the figures
below. The reset drivers carry no storage node, so HR.AB checks the same
boxes as in the first version.
The hand figure of HR.AB is the height of BASE plus the distance of the
lowest NFET diffusion from its row's VSS edge on both sides,
10.92 + 0.58 + 0.58 = 12.08 um.

======  =============  ==========  =======================================
Rule    Checked        Violations  Measured (limit)
======  =============  ==========  =======================================
HR.NP   219 regions    0           1.700 um (min 1.60 um)
HR.TAP  1,647 regions  0           2.030 um (max 2.50 um)
HR.ROW  3,860 sites    0           closed, 10 rows x 193 sites x 2 stripes
HR.AB   176 boxes      0           12.080 um (min 10.0 um)
======  =============  ==========  =======================================

The kit's KLayout DRC with its default rule set and ``--antenna`` was run once
on the GDS of the first version of the block (the CI run of commit 6f21a20),
which was filled with wd_tap, as for the example block (doc/library.rst,
section 6.5), with ``run_drc.py --path=ncl_demo.gds --run_dir=run --mp=2
--density_thr=2 --antenna`` in 60 s on 2 processes. It is a measurement, not a
CI step. 900 of its 908 rule categories have no marker, among them NW.b,
NBL.b, TGO.e, TGO.f, pSD.b, LU.a, LU.b and every antenna rule. The eight
whole-block density rules fail, because the block carries no fill, and are met
by fill at chip level. It has not been repeated on this version, whose DRC
and LVS are run by signoff's routed check. The densities of the first
version are listed below.

========  ==========  ============
Rule      Layer       Density (min)
========  ==========  ============
AFil.g    Activ       28.6 % (35 %)
M1.j      Metal1      18.3 % (35 %)
M2.j      Metal2      9.2 % (35 %)
M3.j      Metal3      13.3 % (35 %)
M4.j      Metal4      6.2 % (35 %)
M5.j      Metal5      0 % (35 %)
TM1.c     TopMetal1   0 % (25 %)
TM2.c     TopMetal2   0 % (25 %)
========  ==========  ============

The function of the block is not judged by signoff's logic and arcs checks,
which would need a Verilog model and Liberty of the whole block. The
injection benches and the delay study will judge it, and until they exist
the block's logic item stands in signoff/pending.
