.. ============================================================================
.. hardening.rst  Latch-up and separation rules of the Wudrel library
.. ============================================================================

========================
Wudrel hardening rules
========================

1. Rules
========

A Wudrel cell is drawn to the kit's own rules and to four rules of the
library's own, which guard against single-event latch-up and against one
particle upsetting both copies of a hardened pipeline. The values are held
once, in the hardening section of the rule table (rules/sg13g2_hv.yaml), which
the layout macros, the deck and the tests read. The rules are listed below.
Kit rules are those of "SG13G2 Layout Rules", sections 5.1 (NW.c1, NW.d1) and
7.2 (LU.a, LU.b).

=======  ===============================================================  ========  ====================================
Rule     Requirement                                                      Value     Kit rule tightened
=======  ===============================================================  ========  ====================================
HR.NP    Space from N+ Activ in PWell to P+ Activ in NWell, min           1.60 um   NW.c1 + NW.d1 = 1.24 um
HR.TAP   Distance from any point of source or drain Activ to a            2.50 um   LU.a, LU.b = 20.00 um
         contacted tap of its own well, max
HR.ROW   Both tap stripes span the cell width at the rail edges and       closed    none
         carry a contact in every site
HR.AB    Space between storage-node diffusion of copy a and copy b        10.0 um   none
         in a block, min
=======  ===============================================================  ========  ====================================

1.1 HR.NP
---------

The N+ source of an NFET, the PWell, the NWell and the P+ source of a PFET
form the parasitic thyristor of CMOS, two cross-coupled bipolar
transistors whose positive feedback turns a particle's current spike into a
short between the supplies ("Radiation Hardened NULL Convention Logic
Asynchronous Circuit Design", section 1). The N+ to P+ space sets the base
widths of both bipolar transistors. The kit's densest placement is the sum of
the NWell enclosure of P+ Activ (NW.c1) and the NWell space to N+ Activ
(NW.d1), 1.24 um inside ThickGateOx. HR.NP adds 0.36 um to it, which lowers
the gain of the lateral transistors.

1.2 HR.TAP
----------

A bipolar transistor of the thyristor turns on when the current collected in
its base well raises the well potential near the source by about a junction
voltage. The well resistance between a source and its tap sets that
current, and it grows with the distance. The kit's latch-up rules allow
20 um from diffusion to a tap, and HR.TAP allows one eighth of it, measured
from every point of source and drain Activ (Activ outside GatPoly), not from a
device's centre. A tap counts only if it is Activ of the well's own type (P+
in PWell for NFETs, N+ in NWell for PFETs) and holds a contact.

1.3 HR.ROW
----------

Every site of every cell carries both tap stripes with a contact on the site
centre. No device therefore depends on a neighbour's tap, a row cut
anywhere keeps HR.TAP, and a gap filled by any one-site cell with the template
frame leaves both stripes closed. The kit has no such rule.

1.4 HR.AB
---------

The hardened pipeline keeps each token in two copies, a and b, and a TH22
filter passes a rail only when both copies hold it. One particle that upsets
a storage node of each copy at once defeats the filter. The charge of one
track is collected by drift and diffusion over a few micrometres, so storage-
node diffusion of copy a and copy b is kept at least 10.0 um apart. The rule
belongs to a placed block and is measured on its DEF, never on a single cell.

2. Deck
=======

The deck rules/hardening.drc is a KLayout Ruby DRC script. It reads one GDS
with one top cell, takes every layer from the rule table and works on the
flattened shapes. It is run as ``klayout -b -r rules/hardening.drc`` with the
variables below, each given as ``-rd NAME=VALUE``.

=========  ====================  ==========================================================
Variable   Default               Meaning
=========  ====================  ==========================================================
gds                              GDS to check, required
report                           text report to write, required
table      rules/sg13g2_hv.yaml  rule table
only       HR.NP,HR.TAP,HR.ROW   rules to run, separated by commas, with HR.AB added to
                                 the default when a DEF is given
def                              placed DEF whose components carry the storage nodes
storage    build/gds             folder of the CELL.storage.yaml files
markers                          KLayout marker database of the violations
=========  ====================  ==========================================================

The layers it derives are given below.

=================  ==================================================
Derived layer      Definition
=================  ==================================================
P+ Activ           Activ inside pSD
N+ Activ           Activ outside pSD
N+ in PWell        N+ Activ outside NWell
P+ in NWell        P+ Activ inside NWell
Source and drain   N+ in PWell or P+ in NWell, outside GatPoly
Substrate tap      P+ Activ outside NWell that covers a whole Cont
Well tap           N+ Activ inside NWell that covers a whole Cont
=================  ==================================================

Each rule is measured as follows.

* HR.NP is a Euclidean space check between N+ in PWell and P+ in NWell. A
  pair that touches counts as space 0. The smallest space found within
  twice the limit is reported.
* HR.TAP grows the taps of each well by a disc of the limit's radius and
  reports the source and drain Activ left outside. The source and drain
  of a PFET count only the well taps of their own NWell island. The disc is
  a 64-gon inscribed in the circle, which leaves thin slivers uncovered near
  the corners of a tap, so a piece left outside counts only if one of its
  vertices lies farther than the limit from the nearest tap, measured
  exactly. The largest distance is found by bisection on the manufacturing
  grid between 0 and four times the limit, with the same test.
* HR.ROW takes each prBoundary box of the layout and, at its lower and upper
  edges, the band of the tap stripe's height. Any part of a band outside
  Activ is a violation, as is every site of a band that holds no whole Cont
  inside both Activ and Metal1, and a last site cut short by a width that is no whole number
  of sites.
* HR.AB reads a DEF. Every component whose name begins with a\_ or a/ belongs
  to copy a, and with b\_ or b/ to copy b. Each component's storage-node
  boxes come from CELL.storage.yaml, written by the cell's layout macro beside
  its GDS, and are placed by the component's position and orientation (N, S,
  FN or FS). Every pair of boxes of different copies closer than the limit
  is a violation, and the smallest space is reported. A component cell
  without a storage file, a garbled DEF and a DEF with no storage box of one
  copy stop the deck.

The deck writes a text report, with one line for each rule (its limit, the
number of regions, sites or boxes checked, its violations and its measured
figure), one line for each violation with its bounding box in um, and a last
line that reads end. The report is written only once every rule is measured,
so a run that stops leaves none. Given a file name, the deck also writes the
violations into a KLayout marker database.

3. Cell batch
=============

``make hardening`` runs wudrel/hardening.py. It places every cell's GDS in one
row of one GDS (build/hardening/cells.gds), in the order of the Makefile's
cell list, with 6 sites between neighbours, which is more than HR.TAP. A cell
therefore meets the rules with its own taps alone. Cells that abut would
hide a missing tap, and in a block the substrate stripe of the next row lies
0.43 to 1.43 um from a cell's NFETs, so the batch has no row above or below.
The driver runs HR.NP, HR.TAP and HR.ROW, and HR.AB waits for a DEF.

The driver prints one line for each rule, which begins with pass or FAIL, and
fails on any violation, a rule that checked nothing, a deck that exits with
an error, a missing report and any report line out of form. ``make check``
runs it after pytest and before signoff.

4. Results
==========

The figures below come from ``make hardening`` on the five central cells
(wd_tap, wd_th12i_1, wd_th22_1, wd_th22n_1, wd_th33n_1) of this revision,
report build/hardening/cells.report.

=======  ==========  ==============================  ==========  ==============
Rule     Limit       Checked                         Violations  Measured
=======  ==========  ==============================  ==========  ==============
HR.NP    1.60 um     9 N+ and P+ regions             0           1.700 um
HR.TAP   2.50 um     67 source and drain regions     0           2.030 um
HR.ROW   closed      120 tap stripe sites            0
=======  ==========  ==============================  ==========  ==============

Both figures follow from the template. Every logic cell draws its NFET strip
from 0.58 to 1.58 um and its PFET strip from 3.28 to 4.88 um, so the smallest
N+ to P+ space is 3.28 - 1.58 = 1.70 um, and the farthest diffusion from a tap
is the PFET strip's lower edge, 5.31 - 3.28 = 2.03 um below the well tap. The
NFET strip's upper edge lies 1.58 - 0.15 = 1.43 um above the substrate tap.
The tests compare the deck's figures with these sums on a batch built from
the macros.

5. Cases and tap fault
======================

The scripts in tests/cases/hardening write a GDS for each rule at test time,
under pytest's own folder or under build/hardening/cases, and the tests run
every case through the deck. A distance rule has a case one manufacturing grid
step (5 nm) inside its limit, one exactly at the limit, which passes, and one
a grid step outside, which fails. HR.ROW has a closed frame and open ones, and
HR.AB has two storage boxes in a small DEF at 10.005 um and 9.995 um.

The fault th22_tap_removed, a [[fault]] entry of signoff/wudrel.toml, patches
the wd_th22_1 macro with tests/faults/th22_tap_removed.patch so that its
substrate tap stripe is erased with its contacts and implant. signoff builds
the copy with ``make layout`` and runs ``make hardening``, which must exit
with an error and print FAIL HR.TAP. In the signoff run of this revision the
faulty copy gave 7 HR.TAP violations, the NFET diffusion of wd_th22_1 up to
5.935 um from the nearest substrate tap (that of a neighbour in the batch),
and 13 HR.ROW violations, the open stripe and its 12 sites.
