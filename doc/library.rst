.. ============================================================================
.. library.rst  Manual of the Wudrel cell library
.. ============================================================================

===================
Wudrel cell library
===================

1. Cell template
================

Every row cell is drawn on one thick-oxide template, so that any two cells
abut in any flip. The devices are sg13_hv_nmos and sg13_hv_pmos at 3.3 V. Both
are drawn at the NFET minimum gate length (Gat.a3), which also exceeds the
PFET minimum (Gat.a4), so one poly pitch serves the whole cell.

A cell is a whole number of WdSite sites wide (CLASS CORE, SYMMETRY Y) and one
row high, which is 13 horizontal tracks. VSS runs along the lower cell edge
and VDD along the upper edge, each a Metal1 rail of the full cell width
centred on the edge. Horizontal tracks (Metal1, Metal3) are counted from the
VSS rail centre. Tracks 0 and 13 are the rail centres, and tracks 1 and 12 are
lost to the wide-line spacing M1.e beside the rails. Vertical tracks (Metal2,
Metal4) lie on the site centres. Every pin is drawn in Metal1 and has at least
one Via1 landing where a vertical track crosses a signal track. The cell
outline is a prBoundary rectangle of the cell width and the row height.

Ports are labelled on Metal1.text over their Metal1.pin shapes. The storage
node Z of every hysteresis cell is also labelled on Metal1.text, at the centre
of its first Metal1 shape, but has no pin shape. An extraction of a faulty
layout therefore still names Z, and the LEF writer makes no pin of it. The
name is read from the rule table (storage_node) by the layout, the LEF writer
and the characterisation and hold tools.

A tap stripe of the full cell width lies under each rail, P+ Activ under VSS
for the substrate and N+ Activ under VDD for the well, with one contact on
every site centre (HR.ROW). ThickGateOx covers the whole cell with both tap
stripes. NWell reaches from its lower edge to above the well tap. pSD covers
the substrate tap stripe and, across the full cell width, the PFET region
with its pSD.i1 enclosure. The tap pSD extends 0.11 um past each cell side,
so that the implant of a one-site cell (0.70 x 0.36 um) meets the minimum
area pSD.k of 0.25 um2. In a row the extensions of neighbours overlap and
merge.

A contact on GatPoly must keep Cnt.e from Activ. Beside full-height
diffusion only tracks 5 to 7 meet it, so every gate contact of such a column
lies on one of these tracks and is joined to other tracks by short Metal1
jogs. The template refuses a gate contact on any other track.

The template values are listed below, exactly as the rule table
(rules/sg13g2_hv.yaml) holds them. Vertical positions are measured from the
VSS rail centre and horizontal ones from the cell sides. The last column names
the rule or the cell that sets a value. The kit rules are those of "SG13G2
Layout Rules", sections 5.1 (NW), 5.7 (TGO), 5.8 (Gat), 5.10 (pSD), 5.14 (Cnt),
5.16 (M1) and 5.19 (V1), and the latch-up rules LU.a and LU.b of
section 7.2.

=================================  ======================  ======  =====  =================================
Item                               Key                     Value   Unit   Derived from
=================================  ======================  ======  =====  =================================
Site                               site_name               WdSite
Database unit                      dbu                     0.001   um
Site width, vertical track pitch   site_width              0.48    um
Row height                         row_height              5.46    um     track_pitch
Horizontal track pitch             track_pitch             0.42    um
First vertical track               track_offset_x          0.24    um     half a site
Lowest signal track                signal_track_min        2       track  M1.e beside the VSS rail
Highest signal track               signal_track_max        11      track  M1.e beside the VDD rail
Rail width                         rail_width              0.48    um
Tap stripe half height             tap_half_height         0.15    um     Cnt.a with Cnt.c on both sides
Tap contact pitch                  tap_contact_pitch       0.48    um     HR.ROW
Gate length                        gate_length             0.45    um     Gat.a3
NFET region lower edge             nfet_bottom             0.58    um     pSD.j1 above the tap pSD
NFET region upper edge             nfet_top                1.58    um     wd_th22n_1
PFET region lower edge             pfet_bottom             3.28    um     wd_th22n_1
PFET region upper edge             pfet_top                4.88    um     pSD.i1 inside psd_top
PFET pSD upper edge                psd_top                 5.28    um     pSD.d1 below the well tap
Tap pSD beyond the cell sides      psd_tap_ext_x           0.11    um     pSD.k in a one-site cell
Tap pSD half height                psd_tap_half_height     0.18    um     pSD.c1
ThickGateOx beyond the cell sides  tgo_ext_x               0.27    um     TGO.a over the tap stripes
ThickGateOx lower edge             tgo_bottom              -0.42   um     TGO.a below the substrate tap
ThickGateOx upper edge             tgo_top                 5.88    um     TGO.a above the well tap
NWell beyond the cell sides        nwell_ext_x             0.62    um     NW.e1 around the well tap
NWell upper edge                   nwell_top               6.23    um     NW.e1 above the well tap
NWell lower edge                   nwell_bottom            2.20    um     NW.d1 above nfet_top
Device Activ to the cell side      activ_edge_space        0.18    um     pSD.c inside the PFET implant
Pin line width                     pin_width               0.22    um     V1.a with V1.c on both sides
Lowest gate contact track          gate_contact_track_min  5       track  Cnt.e above nfet_top
Highest gate contact track         gate_contact_track_max  7       track  Cnt.e below pfet_bottom
Storage node label                 storage_node            Z              CDL of the hysteresis cells
N+ to P+ diffusion space, min      HR.NP                   1.60    um     NW.c1 plus NW.d1, tightened
Diffusion to own-well tap, max     HR.TAP                  2.50    um     LU.a and LU.b, tightened
=================================  ======================  ======  =====  =================================

The vertical budget follows from the implant rules at the two tap stripes and
from the hardening rules between them. The NFET region starts pSD.j1 above
the substrate tap implant. The PFET region ends pSD.i1 inside its implant,
which stops pSD.d1 below the well tap. Between these limits, wd_th22n_1, the
first drawn cell, set the NFET region top and the PFET region bottom. This
leaves a band of 1.70 um between N+ and P+ diffusion for gate contacts and
Metal1 wiring, which is more than HR.NP. Both regions also lie well inside
HR.TAP, which would allow N+ diffusion up to 2.65 um and P+ diffusion down to
2.81 um, measured from the tap stripe edges.

The hardening rules, their reasons and the deck that holds every cell to
them are described in the hardening datasheet (doc/hardening.rst).

Every later cell keeps its N+ diffusion at or below nfet_top and its P+
diffusion at or above pfet_bottom. The NWell lower edge, placed NW.d1 above
the highest N+ diffusion, is therefore the same in every cell, and the NWells
of abutting cells merge into one.


2. Corners and characterisation
===============================

2.1 Corners
-----------

Every logic cell is characterised at the two corners of the specification
(signoff/wudrel.limits.toml), into one Liberty file each. The models are the
kit's thick-oxide corner models, cornerMOShv.lib, in the section that the
corner's process names.

=================  =======  =======  ===========  ==============  ===============================
Corner             Process  VDD (V)  Temp. (C)    Models          Liberty
=================  =======  =======  ===========  ==============  ===============================
typ_3p30V_25C      tt       3.30     25           mos_tt          lib/wudrel_typ_3p30V_25C.lib
slow_3p00V_125C    ss       3.00     125          mos_ss          lib/wudrel_slow_3p00V_125C.lib
=================  =======  =======  ===========  ==============  ===============================

2.2 Method
----------

wudrel/char.py characterises each logic cell on build/extracted/CELL.spice,
the netlist with wiring capacitance that ``signoff extract`` writes, which is
also the netlist that signoff simulates. Each cell runs at each corner in two
jobs, each a chain of single-threaded ngspice sessions driven by control
scripts that the characteriser generates in a folder of the job's own,
build/char/CORNER/CELL/arcs or races. The arcs
job measures the delay, slew and energy tables (sections 2.3 and 2.5). The
races job measures the input edges that switch no output, the recovery and
removal limits (section 2.4) and the leakage states. The jobs run side by
side on ``nproc`` workers, the one with the most simulated time first. Every
input is an ideal voltage source with a straight ramp, every output drives an
ideal capacitor, and the supplies are ideal sources at VDD and 0 V. The
ngspice session itself (deck, run, log reader and CPU time of the ngspice
process) is wudrel/spice.py, which the critical-charge bench shares. The
arcs, side states and races are planned in wudrel/plan.py, the decks are
written by wudrel/deck.py, and the screening and the bracket are
wudrel/screen.py.

The arcs come from the THmn definition (wudrel/thmn.py), not from a list
written by hand. A state is an input vector with the output level. The states
that a cell can reach are found from the vectors that set the output whatever
it held before, and every state is entered by its shortest path from such a
vector. An arc is a pin whose move changes the output, and its side states
are the states from which that move does so. Each side state is run along its
shortest path and along at most one more path that enters it by another pin,
since the two leave different charges on the inner nodes of the stacks. Each
pair of a side state and a path is a case. Each entry of a delay table is the
slowest measured case, and the entries of the slew and energy tables at that
grid point come from the run whose delay was taken. For wd_th22n_1 the arcs
are:

======================  =======================  ================================  ====
Arc                     Timing type and sense    Side states (A B RESET_B, X)      Runs
======================  =======================  ================================  ====
A rise to X rise        combinational, positive  0 1 1, X=0                        2
A fall to X fall        combinational, positive  1 0 1, X=1                        1
B rise to X rise        combinational, positive  1 0 1, X=0                        2
B fall to X fall        combinational, positive  0 1 1, X=1                        1
RESET_B fall to X fall  clear, positive          1 1 1, 0 1 1, 1 0 1, all X=1      4
RESET_B rise to X rise  combinational, positive  1 1 0, X=0 (release with DATA)    2
======================  =======================  ================================  ====

The other figures are measured as follows.

- Delay is from the input's crossing of 50 % of VDD to the output's, and slew
  is the time between the output's crossings of 20 % and 80 %.
- The internal energy of an output edge is the energy that VDD delivers from
  the start of the input ramp until the run ends, less the standing current
  at the end times that span, and, for a rising output, less the load's
  C x VDD^2. Rise plus fall is then the energy that the cell itself spends
  in a cycle.
- The internal energy of an input edge that moves no output is measured the
  same way and averaged over up to three side states. An input's rise can
  return charge to VDD through the gate overlap, so its rise energy can be
  negative. Rise plus fall is the figure to use.
- Pin capacitance is the charge that the input source delivers over the
  swing, at 50 ps slew and 2 fF load, averaged over every run that moves the
  pin, with and without an output edge.
- Leakage is the power of all sources at a DC operating point of each
  reachable state, each state in a circuit of its own, with gmin at
  1e-15 S. A held state and its opposite are both operating points, and
  where Newton's method fails, ngspice's gmin stepping drops the nodesets
  and settles on the state that the inputs favour. So the output is held at
  its level by an ideal source, whose power is counted with the others, and
  the characteriser stops with an error where that source carries more than
  1 uA or the storage node Z ends more than 5 % of the swing from its level.
  The cell's figure is the mean of its states.
- Recovery and removal are measured where the release of RESET_B and the
  fall of a data input race from a state in which their order decides the
  output, by the bracketed bisection of section 2.4.

Every run ends after the input edge plus 4 ns and 50 ps per fF of load, and
the characteriser stops with an error where the output is not within 5 % of
its rail at that time, where a measurement is missing, failed or not a
number, and where ngspice reports an error. A table that bends sharply, with
an entry off the line through its neighbours by more than 10 % of its own
size (plus 2 ps and a quarter of its slew), gets the midpoints on both sides
of the bend, measured for the kept cases (section 2.3) in one more session of
the arcs job. No table of any cell bent so sharply in the characterisation
of this revision.

The grid and the thresholds are listed below.

=============================  =============================================
Item                           Value
=============================  =============================================
Input slew, 20 % to 80 % (ns)  0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6
Load (pF)                      0.002, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16
Constraint slews (ns)          0.05, 0.4, 1.6, for the related and the
                               constrained pin
Delay threshold                50 % of VDD, input and output, both edges
Slew thresholds                20 % and 80 % of VDD, both edges
default_max_transition         1.6 ns, the last input slew of the grid
max_capacitance                the load at which the output's slowest slew
                               reaches 1.6 ns, at most 0.16 pF (section 6.4)
Time step                      at most 100 ps, gear integration, reltol 1e-3
=============================  =============================================

2.3 Screening of side states
----------------------------

Every case of an arc runs first at the screening points, the four corners of
the 7 x 7 grid and its centre (0.02 and 1.6 ns by 0.002 and 0.16 pF, and
0.2 ns by 0.02 pF). The rest of the grid then runs only the cases that an
arc keeps: at each screening point the slowest case, and every case whose
delay comes within 2 % of the slowest's. A case that is the slowest only
between screening points is thereby measured wherever it comes within 2 % at
one of them, and the entry there is then its own. A case that stays more
than 2 % below the slowest at all five points is not run on the rest of the
grid. The pin capacitance point (0.05 ns into 0.002 pF) runs every case, as
before, because its figure is the mean of every run that moves the pin.

As a second simulation, every case of every arc also runs at 0.1 ns and
0.04 pF, a point off the screening set. There the entry taken from the kept
cases must equal the entry of all cases within 1 % or 1 ps, for delay and for
slew, and the characteriser stops with an error otherwise. Its largest gaps
are printed for every cell and corner and kept in figures.json. In the
characterisation of this revision every gap was 0.00 ps at both corners.

The cases of the four logic cells and those that screening keeps are listed
below. The two paths into one side state differ by less than 1 % at every
screening point, so both are kept, and only the side states of the clear
arcs of wd_th22n_1 and wd_th33n_1 are dropped. The counts are the same at
both corners.

==============  =====  ====  ========================================
Cell            Cases  Kept  Dropped
==============  =====  ====  ========================================
wd_th12i_1      8      8
wd_th22_1       4      4
wd_th22n_1      12     11    1 of the 4 cases of RESET_B fall
wd_th33n_1      28     16    12 of the 14 cases of RESET_B fall
==============  =====  ====  ========================================

2.4 Recovery and removal
------------------------

Each race is bisected at the 3 x 3 points of the constraint grid. The
bisection gives the least gap at which the cell ends at the level of the
protected order, and, where that level is 0, never reaches mid-rail on the
way. The first point of a race (0.05 ns related slew, 0.05 ns constrained
slew) starts from the full range, -2 ns to 3 ns, and must find the order
failing at -2 ns and holding at 3 ns. Every other point starts from a
bracket reaching 0.3 ns below and above the limit at its neighbour, the point
before it in its row or, for the first point of a row, the first point of the
row before. Where both ends of that bracket give one outcome, the bracket
widens to the end of the full range on the side where the limit must lie, and
where the outcome is still the same there, the characteriser stops with an
error. The bracket is halved until it is at most 2 ps wide, and the limit is
its upper end, so a limit is at most 2 ps pessimistic. signoff's arcs check
disturbs the cell 30 % short of each limit. A run ends 4.1 ns after its
later event. The first event comes 4 ns after the last edge of the path into
the state, so that the second event's ramp at 1.6 ns slew (2.67 ns long)
starts after that edge even at -2 ns. No bracket widened in the
characterisation of this revision.

2.5 Liberty
-----------

The Liberty writer (wudrel/liberty.py) writes build/lib/wudrel_CORNER.lib
with a header that names its generator, the operating conditions, the voltage
maps of VDD and VSS, the thresholds, and the templates of the grid. Each table
also states its own indices. Areas come from the LEF abstracts. wd_tap and
wd_fill_1 have their area and their pg_pins only. wd_tie has its leakage and
an output of constant function for each level, with no arc.

A hysteresis cell is described by a statetable on its storage node Z, which
the output function reads through the output inverter, so X is "!Z". The
statetable of wd_th22n_1 is::

    statetable ("A B RESET_B", "Z") {
      table : "- - L : - : H, L L H : - : H, L H H : - : N,
               H L H : - : N, H H H : - : L";
    }

The writer builds the rows from the THmn definition. Before the file is
written, the writer reads its own text back and holds each statetable to the
definition: every input vector and state must meet a row, and the first row
that it meets must give the next state of the definition.

Each library states default_max_transition at 1.6 ns, and each output's
max_capacitance is the load at which its slowest slew reaches that limit
(section 6.4). The recovery and removal tables are indexed to the same
1.6 ns.

The Verilog writer takes the delay of each specify path from the typical
Liberty, at 0.1 ns input slew and 20 fF load, which is an entry of each table.

signoff's logic, liberty and arcs checks hold the Liberty and the Verilog to
the transistors: the function in every state, the pins, area and arcs, and
each kind of figure against fresh ngspice runs. The rebuilt check holds
lib/ to build/lib/ within 1 %. ``make update-views`` copies the built Liberty
into lib/.

2.6 Run time
------------

The characteriser prints the transients and the CPU time of every session,
and keeps them in build/char/CORNER/CELL/figures.json. The CPU time is that
of the ngspice process alone. The sessions of the characterisation in the CI
run of commit 90680c3, on 8 cores with all 16 jobs side by side, are listed
below. The step took 281 s wall and 1,317 CPU s, against 716 s and 1,837 CPU s
in the CI run of commit 6f21a20, before screening. The wall time is that of
wd_th33n_1's arcs job at tt. The screening session also runs every case at
the pin capacitance point and at the second simulation's point.

With wd_th12_1, wd_inv_2, wd_buf_4, wd_tie and wd_fill_1 added, the step runs
30 jobs. In the CI
run of commit e9cafb9 on 8 cores it took 299 s wall and 1,368 CPU s. The new
cells took 84 CPU s together at both corners: wd_th12_1 44 s (420 transients
a corner), wd_buf_4 29 s and wd_inv_2 11 s (196 transients a corner each),
and wd_tie one operating point a corner. The wall time is still that of
wd_th33n_1's arcs job.

==============  =================  ==========  ==========  =======  =======  =======  =======  ==========  ==========
Cell            Corner             Transients  Cases       Screen   Grid     Races    CPU (s)  Arcs job    Races job
                                               kept        CPU (s)  CPU (s)  CPU (s)           wall (s)    wall (s)
==============  =================  ==========  ==========  =======  =======  =======  =======  ==========  ==========
wd_th12i_1      typ_3p30V_25C      420         8 of 8      4        18       1        24       23          1
wd_th12i_1      slow_3p00V_125C    420         8 of 8      4        18       1        24       23          1
wd_th22_1       typ_3p30V_25C      252         4 of 4      3        29       4        36       32          4
wd_th22_1       slow_3p00V_125C    252         4 of 4      3        20       4        28       23          4
wd_th22n_1      typ_3p30V_25C      1080        11 of 12    14       69       64       146      83          64
wd_th22n_1      slow_3p00V_125C    1080        11 of 12    11       72       56       139      83          56
wd_th33n_1      typ_3p30V_25C      1648        16 of 28    69       210      200      480      280         201
wd_th33n_1      slow_3p00V_125C    1648        16 of 28    71       200      169      440      271         170
==============  =================  ==========  ==========  =======  =======  =======  =======  ==========  ==========

The old and the new characteriser were run back to back on 2026-12-21, each
session alone on one core of the same machine, with at most four such pairs
running at a time: the characteriser of commit cb38f34, one session per cell
and corner, and that of commit 90680c3, with its arcs and races jobs one after
the other. The CPU times are listed below.

==============  =================  ===========  ==========  ===========  ==========  =====
Cell            Corner             Transients   CPU (s)     Transients   CPU (s)     Ratio
                                   before       before      new          new
==============  =================  ===========  ==========  ===========  ==========  =====
wd_th12i_1      typ_3p30V_25C      420          27          420          31          1.14
wd_th12i_1      slow_3p00V_125C    420          28          420          25          0.90
wd_th22_1       typ_3p30V_25C      252          33          252          28          0.84
wd_th22_1       slow_3p00V_125C    252          23          252          22          0.98
wd_th22n_1      typ_3p30V_25C      1254         200         1080         156         0.78
wd_th22n_1      slow_3p00V_125C    1254         147         1080         132         0.90
wd_th33n_1      typ_3p30V_25C      2350         745         1648         472         0.63
wd_th33n_1      slow_3p00V_125C    2350         686         1648         414         0.60
All             both               8552         1888        7120         1280        0.68
==============  =================  ===========  ==========  ===========  ==========  =====

The four cells together take 0.68 of the CPU time that they took before, and
wd_th33n_1 0.63 at tt and 0.60 at ss, so the target of half is not met
(signoff/pending, plan:ci:char_budget). Screening
saves transients only where an arc has side states far apart in delay: the
two paths into one side state differ by less than 1 %, so both are always
kept, and wd_th12i_1 and wd_th22_1 keep every case. wd_th33n_1 keeps 16 of
its 28 cases, not the 8 to 12 that the budget assumed. The bracket saves 4 of the
15 transients of each bisection point after the first. wd_th12i_1 and
wd_th22_1 run the same transients as before, so their ratios (0.84 to 1.14)
show how much one session varies on this machine. With all 8 cores busy
the same sessions take more CPU time than with four (1,494 CPU s in the
characterisation of ``make update-views`` for commit 90680c3, against 1,280 s
in the table), so the CI figures above are the higher.

3. Hold test
============

3.1 Method
----------

Every logic cell has a signoff bench, hold_CELL (hold_th22n for wd_th22n_1,
and so on), which runs the command ``python3 -m wudrel.hold CELL`` on the
netlist that signoff extracts and hands it in $SIGNOFF_NETLIST. The bench
(wudrel/hold.py) generates a testbench that drives the cell through every
pair of a reachable state and a next input vector, and runs it in Icarus
Verilog twice: once on the Verilog model in build/verilog, and once on a
switch-level model generated from the extracted netlist. A failure is a
judged node at the wrong level, at x or at z, in either run. The bench prints
the failures of each run, their sum ``failures``, which the specification
holds to 0, and the number of judged vectors.

The expected levels come from the THmn definition (wudrel/thmn.py), not from
a model under test. A state is an input vector with the output level. The
search starts with every pin low, a vector that sets the output whatever it
held before, and finds every state that a sequence of vectors reaches. From
each state every vector is applied once, so every partial return to NULL
that must hold the output, every reset in the middle of a DATA wavefront and
every release of RESET_B with the inputs partly or fully asserted is among
the pairs. Between pairs the walk goes to the nearest state with a pair not
yet applied, and the steps of that walk are judged as well.

Pins that change in one vector are moved one at a time, 1 ns apart, in an
order whose outcome under the definition is that of the whole vector. The
outputs are judged 10 ns after the last move. Icarus applies changes at the
same time in the order of its statements, and a zero-delay switch network
then reaches a state that no real order of the edges would give.

In the switch-level model every transistor becomes a bidirectional switch
between its drain and source, tranif1 for sg13_hv_nmos and tranif0 for
sg13_hv_pmos, because Magic writes the two in no fixed order. VDD is supply1
and VSS supply0. The storage node Z and the output are judged, and Z must be
the inverse of the output. Inner nodes of series stacks are not judged,
because they float in silicon too. A missing hold transistor leaves Z
undriven in some held state, and the bench reads it as z. The netlist reader
accepts exactly the lines that the extraction writes: comments, the
.subckt and .ends lines, transistors of the two thick-oxide models, the wiring
capacitors Cw, which it ignores, the resistors Rtie and Rlabel, which join
their two nets, and the resistors Rfloat to ground, which it ignores. Any
other line, another device model, other ports or a missing storage node stop
the bench with an error that names the line.

wd_tie has no input, so its states are the charges that its nets hold when
the supply comes up. Its bench (hold_tie) generates a switch-level module in
which VDD is an input of the testbench, every net other than VDD and VSS has
a weak driver that stands for its charge, and every switch has a unit delay
and stays open until the testbench raises VDD. For every pattern of 0 and 1
over those nets, VDD is held at 0 while the pattern is loaded and then
raised, and after 50 ns L_HI must read St1 and L_LO St0, twice, 1 ns apart.
A weak level is left-over charge, not drive, and a second reading catches a
pair that oscillates. The cell has two nets, so there are four patterns, and
the Verilog model is judged once in the same way. A cross-coupled pair
without the two diode-connected devices of wd_tie stays at We0 and We1 from
the pattern L_HI = 0, L_LO = 1, which tests/test_hold.py holds as a failing
case. A tie cell with more than 12 such nets is refused, because each net
doubles the patterns.

3.2 Results
-----------

The judged vectors of each run and the failures of both runs are listed
below, from the signoff run of this revision.

============  ==============  ======================  ========
Bench         Cell            Judged vectors per run  Failures
============  ==============  ======================  ========
hold_th12     wd_th12_1       20                      0
hold_th12i    wd_th12i_1      20                      0
hold_th22     wd_th22_1       30                      0
hold_th22n    wd_th22n_1      107                     0
hold_th33n    wd_th33n_1      485                     0
hold_inv_2    wd_inv_2        6                       0
hold_buf_4    wd_buf_4        6                       0
hold_tie      wd_tie          5 (4 patterns, model)   0
============  ==============  ======================  ========

wd_inv_2 and wd_buf_4 are TH11 gates in the THmn table, inverting and not,
so their benches apply the Boolean function of an inverter and a buffer.

The bench does not depend on the corner, which signoff's no_corners key
records, and signoff runs it once for each corner of the specification.


4. Cells
========

4.1 wd_th22n_1
--------------

wd_th22n_1 is a TH22 gate (C-element) with hysteresis and an active-low reset
to 0. X rises once A and B are both asserted and falls only once both are
deasserted. Otherwise the cell holds its state. While RESET_B is low, the
storage node Z is held high and X is 0 whatever A and B do. When RESET_B
rises, X stays 0 until A and B are both asserted. The Verilog model
(verilog/wd_th22n_1.v) and the THmn definition (wudrel/thmn.py) follow this
function.

The pins are listed below.

=======  =========  ==========================================
Pin      Direction  Function
=======  =========  ==========================================
A        input      data input
B        input      data input
RESET_B  input      reset, active low, forces X to 0
X        output     TH22 output
VDD      supply     3.3 V rail and NWell tie
VSS      ground     ground rail and substrate tie
=======  =========  ==========================================

The circuit is the static form with set, reset, hold0 and hold1 networks on
the storage node Z, followed by an output inverter. Set (A.B) and hold1
(X.(A+B)) pull Z low through a common foot NMOS gated by RESET_B. Reset
(!A.!B) and hold0 (!X.(!A+!B)) pull Z high, and a PMOS gated by RESET_B pulls
Z high during reset. Z and X are the two hysteresis nodes. The schematic is
cdl/wd_th22n_1.cdl.

Every device has the gate length of the template and takes the full height
of its strip, as listed below.

=========  =====  ========  ========  ==========================================
Type       Count  W (um)    L (um)    Devices
=========  =====  ========  ========  ==========================================
NFET       7      1.00      0.45      set 2, hold1 3, reset foot 1, output 1
PFET       7      1.60      0.45      reset 2, hold0 3, reset pull-up 1, output 1
=========  =====  ========  ========  ==========================================

The cell is 14 sites wide (6.72 x 5.46 um, 36.6912 um2 in the signoff run of
this revision). One NFET strip and one PFET strip run the full width with no
diffusion break, in the gate order Z, RESET_B, A, B, B, A, X from left to
right. The output inverter sits at the left end and shares its rail node with
the core. The series nodes of the set and reset networks carry no contact.
The storage node Z has one N+ and two P+ diffusion regions, whose halves meet
through the GatPoly column of the output inverter, so that no Z metal crosses
the gate contact tracks. X runs on track 6 from the output node to the gate
of its hold devices. The pins and their Via1 landings are listed below.

=======  =====  ========================================
Pin      Track  Via1 landings on Metal2 tracks, x (um)
=======  =====  ========================================
A        5      2.64, 3.12, 3.60, 4.08, 4.56
B        7      3.12, 3.60, 4.08
RESET_B  7      1.20, 1.68
X        6      0.72 to 5.52, every site
=======  =====  ========================================

The figures below are entries of lib/ at 0.1 ns input slew and 20 fF load,
from the characterisation of this revision (section 2). Each delay is that of
the slowest side state. Energy is the internal energy of a rise plus a fall
of X from that pin, without the load's C x VDD^2 (218 fJ at typ_3p30V_25C).
Recovery is that of RESET_B against the fall of each input, at 50 ps on
both pins.

==================================  ======================  ======================
Figure                              typ_3p30V_25C           slow_3p00V_125C
==================================  ======================  ======================
A to X, rise / fall (ps)            307 / 385               469 / 591
B to X, rise / fall (ps)            327 / 363               502 / 550
RESET_B fall to X (ps)              288                     421
RESET_B rise to X (ps)              333                     511
X slew, rise / fall (ps)            217 / 159               338 / 239
Energy from A (fJ)                  311                     250
Capacitance A, B, RESET_B (fF)      9.3, 8.8, 5.3           9.0, 8.4, 5.1
Leakage, mean of 10 states          1.24 pW                 181 pW
Recovery against A, B (ps)          166, 162                256, 250
==================================  ======================  ======================

X falls more slowly than it rises: its fall waits for Z to rise through two
thick-oxide PMOS in series, and its rise for Z to fall through three NMOS in
series, the foot included. Recovery and removal are separate limits
(section 2.4). Between them X ends at 0 but passes mid-rail, and each
bisection stops up to 2 ps on the safe side of its own limit, so recovery
plus removal is 0.3 to 3.8 ps at every point of both files in lib/. The
largest sum is against A at typ_3p30V_25C, with A at 0.05 ns and RESET_B at
1.6 ns (205.37 and -201.56 ps). In the use of the library RESET_B is
released while the inputs are NULL, where neither limit applies.

4.2 wd_th22_1
-------------

wd_th22_1 is a TH22 gate (C-element) with hysteresis and no reset. X rises
once A and B are both asserted and falls only once both are deasserted.
Otherwise the cell holds its state. The cell has no defined state at
power-up until A and B are both deasserted or both asserted.

The pins are listed below.

=======  =========  ==========================================
Pin      Direction  Function
=======  =========  ==========================================
A        input      data input
B        input      data input
X        output     TH22 output
VDD      supply     3.3 V rail and NWell tie
VSS      ground     ground rail and substrate tie
=======  =========  ==========================================

The circuit is that of wd_th22n_1 without the reset devices. Set (A.B) and
hold1 (X.(A+B)) pull Z low to VSS, and reset (!A.!B) and hold0
(!X.(!A+!B)) pull Z high. In hold1 and hold0 the X device sits next to Z and
the parallel A and B devices next to the rail. The schematic is
cdl/wd_th22_1.cdl. Every device has the gate length of the template and takes
the full height of its strip, as listed below.

=========  =====  ========  ========  ==========================================
Type       Count  W (um)    L (um)    Devices
=========  =====  ========  ========  ==========================================
NFET       6      1.00      0.45      set 2, hold1 3, output 1
PFET       6      1.60      0.45      reset 2, hold0 3, output 1
=========  =====  ========  ========  ==========================================

The cell is 12 sites wide (5.76 x 5.46 um, 31.4496 um2 in the signoff run of
this revision), with one NFET strip and one PFET strip and no diffusion
break, in the gate order Z, B, A, X, A, B. As in wd_th22n_1 the halves of Z
run on tracks 4 and 8 and meet through the GatPoly column of the output
inverter. The hold nodes join on tracks 3 (n2) and 10 (p2). The pins and
their Via1 landings are listed below.

=======  =====  ========================================
Pin      Track  Via1 landings on Metal2 tracks, x (um)
=======  =====  ========================================
A        7      2.64, 3.12, 3.60
B        5      1.68 to 4.56, every site
X        6      0.72 to 2.64, every site
=======  =====  ========================================

The figures below are entries of lib/ at 0.1 ns input slew and 20 fF load,
from the characterisation of this revision, taken as for wd_th22n_1.

==================================  ======================  ======================
Figure                              typ_3p30V_25C           slow_3p00V_125C
==================================  ======================  ======================
A to X, rise / fall (ps)            284 / 313               429 / 467
B to X, rise / fall (ps)            271 / 305               414 / 459
X slew, rise / fall (ps)            194 / 132               305 / 196
Energy from A (fJ)                  274                     223
Capacitance A, B (fF)               9.2, 10.4               8.8, 10.0
Leakage, mean of 6 states           1.25 pW                 160 pW
==================================  ======================  ======================

Without the reset devices, whose foot sits in series with set and hold1 and
whose pull-up loads Z, X rises 23 ps to 56 ps and falls 58 ps to 72 ps
sooner than in wd_th22n_1 at typ_3p30V_25C.

4.3 wd_th33n_1
--------------

wd_th33n_1 is a TH33 gate with hysteresis and an active-low reset to 0. X
rises once A, B and C are all asserted and falls only once all three are
deasserted. Otherwise the cell holds its state. RESET_B acts as in
wd_th22n_1: while it is low, Z is held high and X is 0, and after its rise X
stays 0 until all three inputs are asserted.

The pins are listed below.

=======  =========  ==========================================
Pin      Direction  Function
=======  =========  ==========================================
A        input      data input
B        input      data input
C        input      data input
RESET_B  input      reset, active low, forces X to 0
X        output     TH33 output
VDD      supply     3.3 V rail and NWell tie
VSS      ground     ground rail and substrate tie
=======  =========  ==========================================

The circuit follows wd_th22n_1 with three inputs. Set (A.B.C) and hold1
(X.(A+B+C)) pull Z low through a common foot NMOS gated by RESET_B. Reset
(!A.!B.!C) and hold0 (!X.(!A+!B+!C)) pull Z high, and a PMOS gated by
RESET_B pulls Z high during reset. A stack of three devices of the template
width has 1.5 times the resistance of the two-high stack of wd_th22n_1, so
set and reset are each built as two chains of three devices in parallel.
The two chains take the inputs in different orders, as the shared gate
columns allow, and the delays from A, B and C differ by at most 4 ps at
typ_3p30V_25C and 21 ps at slow_3p00V_125C (table below). In hold1 and hold0 the X device sits next to Z, and the
parallel input devices next to the foot and to VDD. The schematic is
cdl/wd_th33n_1.cdl, and the devices are listed below.

=========  =====  ========  ========  ================================================
Type       Count  W (um)    L (um)    Devices
=========  =====  ========  ========  ================================================
NFET       12     1.00      0.45      set 6 (two chains of 3), hold1 4, reset foot 1,
                                      output 1
PFET       12     1.60      0.45      reset 6 (two chains of 3), hold0 4, reset
                                      pull-up 1, output 1
=========  =====  ========  ========  ================================================

The cell is 23 sites wide (11.04 x 5.46 um, 60.2784 um2 in the signoff run of
this revision). The gate order is Z, RESET_B, X, then A, B, C three times,
from left to right. The NFET strip has one diffusion break between the foot
node and the first Z node, and the PFET strip runs through it as one Z
region. The output inverter sits at the left end, and the X column is the
third, so that X reaches its hold gates on track 6 before the input lines
start. The inputs take one gate contact track each over the rest of the
strip, A on track 5, B on track 6 and C on track 7, and RESET_B shares
track 5 with A to the left of it. The NFET half of Z runs on track 4 and the
PFET half on track 8, and they meet through the GatPoly column of the output
inverter. The hold1 node n2 joins on track 3, the foot n3 on track 2 and the
hold0 node p2 on track 10. Z has two N+ and two P+ diffusion regions. The pins
and their Via1 landings are listed below.

=======  =====  ========================================
Pin      Track  Via1 landings on Metal2 tracks, x (um)
=======  =====  ========================================
A        5      4.08 to 8.40, every site
B        6      5.04 to 9.36, every site
C        7      5.52 to 9.84, every site
RESET_B  5      1.68, 2.16
X        6      0.72 to 2.64, every site
=======  =====  ========================================

The figures below are entries of lib/ at 0.1 ns input slew and 20 fF load,
from the characterisation of this revision, taken as for wd_th22n_1.

==================================  ======================  ======================
Figure                              typ_3p30V_25C           slow_3p00V_125C
==================================  ======================  ======================
A to X, rise / fall (ps)            357 / 338               557 / 515
B to X, rise / fall (ps)            353 / 339               551 / 497
C to X, rise / fall (ps)            356 / 339               550 / 518
RESET_B fall to X (ps)              366                     538
RESET_B rise to X (ps)              408                     623
X slew, rise / fall (ps)            209 / 137               325 / 205
Energy from A (fJ)                  351                     286
Capacitance A, B, C, RESET_B (fF)   15.3, 15.2, 14.7, 5.3   14.8, 14.7, 14.2, 5.1
Leakage, mean of 22 states          1.39 pW                 199 pW
Recovery against A, B, C (ps)       197, 204, 202           300, 310, 306
==================================  ======================  ======================

X falls sooner than in wd_th22n_1 (338 ps against 385 ps from A at
typ_3p30V_25C, 515 ps against 591 ps at slow_3p00V_125C), so Z rises no more
slowly through the three-high chains than through the two-high stack of
wd_th22n_1. X rises later (357 ps against 307 ps, and 557 ps against
469 ps), because Z falls through four NMOS in series with a single foot
device shared by both set chains. The inputs carry 15 fF each, six gates of
the template width, against 9 fF on wd_th22n_1.

4.4 wd_th12i_1
--------------

wd_th12i_1 is an inverting TH12 gate, a NOR2. Y is 0 while A or B is
asserted and 1 while both are deasserted. It has no hysteresis and no
storage node. It serves as the completion detector of one dual-rail bit,
whose output requests DATA while both rails are NULL.

The pins are listed below.

=======  =========  ==========================================
Pin      Direction  Function
=======  =========  ==========================================
A        input      data input
B        input      data input
Y        output     !(A | B)
VDD      supply     3.3 V rail and NWell tie
VSS      ground     ground rail and substrate tie
=======  =========  ==========================================

The pull-up is two chains of two PMOS in parallel, so that Y rises about as
quickly as the output inverter of the hysteresis cells, and each input drives
two NFET fingers in parallel on the same columns. The schematic is
cdl/wd_th12i_1.cdl, and the devices are listed below.

=========  =====  ========  ========  ==========================================
Type       Count  W (um)    L (um)    Devices
=========  =====  ========  ========  ==========================================
NFET       4      1.00      0.45      two per input, in parallel
PFET       4      1.60      0.45      two chains of two
=========  =====  ========  ========  ==========================================

The cell is 9 sites wide (4.32 x 5.46 um, 23.5872 um2 in the signoff run of
this revision), in the gate order B, A, A, B with no diffusion break. Y is
strapped from track 2 to track 11 at both ends of the strip and joins the
middle NFET node on track 3. The pins and their Via1 landings are listed
below.

=======  =====  ========================================
Pin      Track  Via1 landings on Metal2 tracks, x (um)
=======  =====  ========================================
A        5      1.68, 2.16
B        7      1.20 to 3.12, every site
Y        6      0.72 to 3.60, every site
=======  =====  ========================================

The figures below are entries of lib/ at 0.1 ns input slew and 20 fF load,
from the characterisation of this revision. Energy is the internal energy
of a rise plus a fall of Y from that pin.

==================================  ======================  ======================
Figure                              typ_3p30V_25C           slow_3p00V_125C
==================================  ======================  ======================
A to Y, rise / fall (ps)            176 / 83                268 / 112
B to Y, rise / fall (ps)            172 / 77                256 / 104
Y slew, rise / fall (ps)            181 / 70                288 / 93
Energy from A (fJ)                  127                     103
Capacitance A, B (fF)               10.2, 10.3              9.8, 9.9
Leakage, mean of 4 states           1.03 pW                 160 pW
==================================  ======================  ======================

Y falls twice as fast as it rises, since the pull-down has four fingers
against the two chains of the pull-up. The fall internal energy is slightly
negative at 20 fF (-7 fJ from A), because the rising input returns charge
to VDD through the gate overlap of the PMOS, so rise plus fall is the figure
to use.

4.5 wd_th12_1
-------------

wd_th12_1 is a TH12 gate, a two-input OR. X is 1 while A or B is asserted
and 0 while both are deasserted. It has no hysteresis and no storage node.

The pins are listed below.

=======  =========  ==========================================
Pin      Direction  Function
=======  =========  ==========================================
A        input      data input
B        input      data input
X        output     A | B
VDD      supply     3.3 V rail and NWell tie
VSS      ground     ground rail and substrate tie
=======  =========  ==========================================

A NOR of A and B drives the inner net nr, and an output inverter of the
template's full width drives X. The NOR drives only that inverter, so each of
its devices is a single finger. The schematic is cdl/wd_th12_1.cdl, and the
devices are listed below.

=========  =====  ========  ========  ==========================================
Type       Count  W (um)    L (um)    Devices
=========  =====  ========  ========  ==========================================
NFET       3      1.00      0.45      NOR 2 in parallel, output 1
PFET       3      1.60      0.45      NOR 2 in series, output 1
=========  =====  ========  ========  ==========================================

The cell is 7 sites wide (3.36 x 5.46 um, 18.3456 um2 in the signoff run of
this revision), in the gate order nr, A, B with no diffusion break. Both
inner NFET nodes need a contact, so the strip does not fit in 6 sites. The
halves of nr meet through the GatPoly column of the output inverter, on
tracks 4 and 8, as Z does in wd_th22_1. The pins and their Via1 landings are
listed below.

=======  =====  ========================================
Pin      Track  Via1 landings on Metal2 tracks, x (um)
=======  =====  ========================================
A        5      1.68, 2.16
B        7      1.68 to 3.12, every site
X        6      0.24, 0.72
=======  =====  ========================================

The figures below are entries of lib/ at 0.1 ns input slew and 20 fF load,
from the characterisation of this revision. Energy is the internal energy
of a rise plus a fall of X from that pin.

==================================  ======================  ======================
Figure                              typ_3p30V_25C           slow_3p00V_125C
==================================  ======================  ======================
A to X, rise / fall (ps)            203 / 240               300 / 360
B to X, rise / fall (ps)            193 / 236               288 / 345
X slew, rise / fall (ps)            160 / 111               252 / 167
Energy from A, B (fJ)               159, 142                128, 114
Capacitance A, B (fF)               5.3, 5.0                5.1, 4.8
Leakage, mean of 4 states           0.96 pW                 121 pW
max_capacitance of X (pF)           0.16                    0.139
==================================  ======================  ======================

X falls more slowly than it rises, because its fall waits for nr to rise
through two PMOS in series. The cell is two sites narrower than wd_th12i_1
and loads each input with half the capacitance, at the cost of one gate
delay.

4.6 wd_inv_2
------------

wd_inv_2 is an inverter of drive 2: Y = !A. It is two fingers of the
template's full-width inverter in parallel. wd_inv_2 and wd_buf_4 are TH11
gates in the THmn table (wudrel/thmn.py), inverting and not.

=======  =========  ==========================================
Pin      Direction  Function
=======  =========  ==========================================
A        input      data input
Y        output     !A
VDD      supply     3.3 V rail and NWell tie
VSS      ground     ground rail and substrate tie
=======  =========  ==========================================

The schematic is cdl/wd_inv_2.cdl, and the devices are listed below.

=========  =====  ========  ========  ==========================================
Type       Count  W (um)    L (um)    Devices
=========  =====  ========  ========  ==========================================
NFET       2      1.00      0.45      in parallel, A to Y
PFET       2      1.60      0.45      in parallel, A to Y
=========  =====  ========  ========  ==========================================

The cell is 5 sites wide (2.40 x 5.46 um, 13.104 um2 in the signoff run of
this revision), in the order Y, A, rail, A, Y on both strips. The strip with
its edge spaces needs 2.32 um, more than 4 sites. Y is strapped from track 2
to track 11 at both ends and joined by its pin line on track 6.

=======  =====  ========================================
Pin      Track  Via1 landings on Metal2 tracks, x (um)
=======  =====  ========================================
A        5      1.20
Y        6      0.72, 1.20, 1.68
=======  =====  ========================================

The figures below are entries of lib/ at 0.1 ns input slew and 20 fF load,
from the characterisation of this revision.

==================================  ======================  ======================
Figure                              typ_3p30V_25C           slow_3p00V_125C
==================================  ======================  ======================
A to Y, rise / fall (ps)            104 / 71                142 / 96
Y slew, rise / fall (ps)            89 / 61                 136 / 78
A to Y into 0.16 pF, rise / fall    459 / 296               696 / 416
Energy from A (fJ)                  72                      55
Capacitance A (fF)                  10.7                    10.3
Leakage, mean of 2 states           0.98 pW                 114 pW
==================================  ======================  ======================

4.7 wd_buf_4
------------

wd_buf_4 is a buffer of drive 4: X = A. A first inverter of the template's
full width drives the inner net nb, and four full-width fingers in parallel
drive X. It drives the RESET_B net of each supply group of the demonstrator
(doc/demonstrator.rst), which carries up to 12 reset pins and its wiring.

=======  =========  ==========================================
Pin      Direction  Function
=======  =========  ==========================================
A        input      data input
X        output     A
VDD      supply     3.3 V rail and NWell tie
VSS      ground     ground rail and substrate tie
=======  =========  ==========================================

The schematic is cdl/wd_buf_4.cdl, and the devices are listed below.

=========  =====  ========  ========  ==========================================
Type       Count  W (um)    L (um)    Devices
=========  =====  ========  ========  ==========================================
NFET       5      1.00      0.45      input 1, output 4 in parallel
PFET       5      1.60      0.45      input 1, output 4 in parallel
=========  =====  ========  ========  ==========================================

The cell is 11 sites wide (5.28 x 5.46 um, 28.8288 um2 in the signoff run of
this revision), in the order nb, A, rail, nb, X, nb, rail, nb, X, nb, rail on
both strips. The strip with its edge spaces needs 4.81 um, 10 nm more than
10 sites. The X straps cross the band between the strips, so the four output
gates are joined by a GatPoly bar on track 5, and nb reaches it through one
gate contact. The bar is about 6.5 squares long, some 45 ohm, small beside
the on-resistance of the first stage.

=======  =====  ========================================
Pin      Track  Via1 landings on Metal2 tracks, x (um)
=======  =====  ========================================
A        7      1.20
X        6      2.16 to 4.56, every site
=======  =====  ========================================

The figures below are entries of lib/ at 0.1 ns input slew and 20 fF load,
unless a load is named, from the characterisation of this revision. At the
last load of the grid, 0.16 pF, wd_buf_4 is set beside wd_th22n_1, whose X
drives the same load.

==================================  ======================  ======================
Figure                              typ_3p30V_25C           slow_3p00V_125C
==================================  ======================  ======================
A to X, rise / fall (ps)            170 / 201               236 / 291
A to X into 0.16 pF, rise / fall    352 / 338               521 / 492
wd_th22n_1 A to X into 0.16 pF      1015 / 864              1574 / 1286
X slew into 0.16 pF, rise / fall    301 / 192               473 / 285
Energy from A (fJ)                  399                     308
Capacitance A (fF)                  5.4                     5.2
Leakage, mean of 2 states           2.44 pW                 283 pW
==================================  ======================  ======================

Into 0.16 pF wd_buf_4 is 2.6 to 3.0 times faster than wd_th22n_1. Into
20 fF its first stage, which carries four fingers, makes it slower than
wd_inv_2.

4.8 wd_tie
----------

wd_tie holds L_HI at 1 and L_LO at 0 for inputs that a block ties to a
constant. Each output is driven through a transistor, and no pin is wired to
a rail, so no gate of the block sits on a rail.

=======  =========  ==========================================
Pin      Direction  Function
=======  =========  ==========================================
L_HI     output     1
L_LO     output     0
VDD      supply     3.3 V rail and NWell tie
VSS      ground     ground rail and substrate tie
=======  =========  ==========================================

A PMOS from VDD, gated by L_LO, drives L_HI, and an NMOS to VSS, gated by
L_HI, drives L_LO. That cross-coupled pair alone would also rest with L_HI
low and L_LO high after power-up, with both devices off. A diode-connected
NMOS from L_LO to VSS and a diode-connected PMOS from L_HI to VDD conduct in
that state and pull the pair to its only stable state. In it every device
has no voltage between drain and source. The schematic is cdl/wd_tie.cdl.

=========  =====  ========  ========  ==========================================
Type       Count  W (um)    L (um)    Devices
=========  =====  ========  ========  ==========================================
NFET       2      1.00      0.45      L_LO driver, diode on L_LO
PFET       2      1.60      0.45      L_HI driver, diode on L_HI
=========  =====  ========  ========  ==========================================

The cell is 5 sites wide (2.40 x 5.46 um, 13.104 um2 in the signoff run of
this revision), with the gate columns L_HI and L_LO over the NFET nodes
L_LO, VSS, L_LO and the PFET nodes L_HI, VDD, L_HI. Its LEF class is CORE,
because one cell carries both levels.

=======  =====  ========================================
Pin      Track  Via1 landings on Metal2 tracks, x (um)
=======  =====  ========================================
L_HI     7      0.24, 0.72, 1.20
L_LO     5      1.20, 1.68, 2.16
=======  =====  ========================================

The Liberty gives each output a constant function and the cell's leakage,
and no arc. The characteriser takes an operating point at each corner, which
must put each output within 5 % of its rail. It measured L_HI at the rail
and L_LO at 0 V, and a leakage of 6.3e-5 pW at typ_3p30V_25C and 1.7e-5 pW
at slow_3p00V_125C. With no voltage across any device these figures are at
the resolution of the operating point, not a leakage that the models
predict. One-off ngspice transients on the extracted netlist, made while the
cell was drawn and not part of CI, ramped VDD from 0 V to the corner's VDD
in 1 ns, started once with L_HI at 0 and L_LO at VDD and once with both at
0, and both outputs ended at their rails at both corners.

4.9 wd_tap
----------

wd_tap is one site wide (0.48 x 5.46 um, 2.6208 um2) and contains the
template frame alone: both rails, both tap stripes with one contact each,
the wells and the implants. Its LEF class is CORE WELLTAP. Every row cell
carries the same tap stripes, so wd_tap is placed where a block flow asks
for a tap cell. Because NWell, ThickGateOx and the tap pSD reach past the
cell sides, a gap left between two cells fails the kit's DRC. wd_tap filled
every gap of the first blocks, and wd_fill_1 (section 4.10) fills them now.
Its tap
implant is 0.70 x 0.36 um (0.252 um2), which meets pSD.k (0.25 um2) in a
single site.

4.10 wd_fill_1
--------------

wd_fill_1 is the filler of the library, one site wide (0.48 x 5.46 um,
2.6208 um2). It draws the same frame as wd_tap under the LEF class CORE
SPACER, because in this template every site carries both tap stripes with a
contact. Block flows fill every gap of a row with it (section 6.2). It has
no logic, which its [[cell]] entry in signoff/wudrel.toml records.

4.11 Beside the kit's cells
---------------------------

wd_th12_1 and wd_th12i_1 are set beside the kit's sg13g2_or2_1 and
sg13g2_nor2_1 for context only. The kit's cells are thin-oxide cells at
1.2 V, and the library's are thick-oxide cells at 3.3 V, so neither area
nor delay is a like-for-like figure. The table is written by wudrel/compare.py
from the kit's typical Liberty and LEF and from build/lib and build/lef
(``make update-views`` runs it), and tests/test_compare.py holds one kit
figure to a reading of the kit's files.

.. include:: kit_comparison.rst


5. Critical charge
==================

5.1 Method
----------

Every hysteresis cell has a signoff bench, qcrit_CELL (qcrit_th22n for
wd_th22n_1, and so on), which runs ``python3 -m wudrel.qcrit CELL`` at both
corners on the extracted netlist that signoff hands it in $SIGNOFF_NETLIST,
with the models of $SIGNOFF_HEADER. The bench (wudrel/qcrit.py) runs one
ngspice session, single-threaded, from a control script that it generates in
the bench's run folder. It prints fc, the least critical charge over the
struck nodes and hold states, which the specification holds to at least
15 fC, and writes every strike to qcrit.csv beside its log.

The hold states come from the THmn definition (wudrel/thmn.py). A hold vector
is an input vector under which the next output is the present one, and each
is taken with the output held high and with it held low. TH22 and TH22N have
four hold states and TH33N has twelve. RESET_B is high in every hold state.
The cell starts at the setting vector nearest to the hold vector with RESET_B
high, so the operating point at time 0 is unique, and the pins that differ
move to the hold vector at 50 ps with 50 ps ramps.

Two nodes are struck in every hold state: the storage node Z and the output
X. Z is found by its name in the extracted netlist. The name is the rule
table's storage_node, which the CDL, the layout label and the Liberty
statetable also use, and the bench stops with an error that names the
missing label where the netlist has no such net. X carries only its own
wiring, which is its weakest case. At the slow corner X is struck once more
with 10 fF on it, for the datasheet, and that column does not enter fc.

The pulse is ngspice's EXP current source, fed through a 0 V source that
measures it. Its parameters are listed below.

=====================  ===========================================
Item                   Value
=====================  ===========================================
Delay                  600 ps for both edges
Rise time constant     5 ps
Fall time constant     50 ps
Charge                 I x (50 ps - 5 ps)
Sense                  removes charge from a high node, adds it to a low one
Upset                  X on the other side of VDD / 2 from its held level
                       3 ns after the pulse (at 3.6 ns)
Longest time step      10 ps
=====================  ===========================================

The sense is taken from the node's level at the pulse delay in the run with
0 fC. Each strike first runs 0 fC, which must leave the cell held, and
400 fC, which must upset it. Either disagreement stops the bench with a
message that names the node and the state. A first estimate is then tried,
which is the charge that the same node withstood in the previous state
(40 fC for the first). The estimate is multiplied or divided by 1.3 until
the cell changes its answer, and the bracket is bisected until it is at
most 1 fC wide. fc is the lower end of the bracket, the largest charge seen
to leave the cell held. The CSV also gives the upper end, the least charge
seen to upset it.

The charge is integrated from the source current in every run with a pulse,
and a run whose charge differs from the requested one by more than 1 % stops
the bench. A pulse of several hundred fC drives its node several volts past
a rail, where ngspice now and then gives up on a time step. Such a run is
repeated with a longest step of 6 ps, 13 ps and then 4 ps, which place the
time points elsewhere. Only a run that reaches its end counts, and the bench
prints how many were repeated.

The session ends with an AC analysis of each node at each hold point, at
1 GHz, with the output held at its level at DC through a 1 H inductor (6 GOhm
at 1 GHz). It gives the node's capacitance C, and the CSV gives the ratio of
fc to C x VDD / 2 without a bound.

5.2 Results
-----------

The figures below are from the signoff run in CI of 2026-12-20 at commit
dd4f63a, on 8 cores, where the benches share the machine with signoff's other
checks. fc repeats exactly from run to run, and the times vary by a few
seconds. fc is the least over both nodes and every hold state, with nothing
added on X.

===========  ===============  =====  ====  ===================================  =============  ========================
Cell         Corner           fc     Node  Weakest hold state                   fc, 10 fF on   Strikes, transients,
                              (fC)                                              X (fC)         wall (s)
===========  ===============  =====  ====  ===================================  =============  ========================
wd_th22_1    typ_3p30V_25C    41.5   Z     A=1 B=0, X held 0                                   8, 68, 14
wd_th22_1    slow_3p00V_125C  32.4   Z     A=1 B=0, X held 0                    66.6           12, 100, 20
wd_th22n_1   typ_3p30V_25C    44.1   Z     A=0 B=1, X held 0                                   8, 68, 14
wd_th22n_1   slow_3p00V_125C  36.1   Z     A=0 B=1, X held 0                    70.8           12, 104, 25
wd_th33n_1   typ_3p30V_25C    50.4   Z     A=0 B=1 C=0, X held 1                               24, 215, 73
wd_th33n_1   slow_3p00V_125C  40.8   Z     A=0 B=1 C=0, X held 1                69.3           36, 319, 129
===========  ===============  =====  ====  ===================================  =============  ========================

Every cell meets 15 fC at both corners, by at least a factor of 2.1 at the
slow corner. Z is the weakest node of every cell. X alone withstands 44.5,
52.0 and 45.1 fC at the slow corner (wd_th22_1, wd_th22n_1, wd_th33n_1), and
10 fF on X raises its least figure by 19 to 24 fC. Over every strike the AC
capacitance of Z is 8.5 to 20.8 fF and that of X 6.4 to 7.9 fF. The critical
charge is 1.6 to 3.5 times C x VDD / 2 on Z and 4.0 to 7.7 times on X,
because the hold network and the output inverter restore the node during the
loop delay. wd_th33n_1 repeated two transients at the typical corner and
one at the slow corner. The benches of all three cells run side by side in
signoff, and wd_th33n_1 at the slow corner sets the wall time, 129 s. CPU
time equals wall time within 1 s in every session.

5.3 Second simulation
---------------------

The bench is compared with a second simulation of wd_th22_1 at the slow
corner, held at A = 1, B = 0 with Z high (tests/test_qcrit.py). The node's
capacitance C comes from one session, an AC analysis at 1 GHz at the hold
point. Another session applies a pulse of 1 ps and 5 ps time constants that
carries 0.1 x C x VDD, with a longest step of 0.05 ps, and takes the peak
change of the node within 100 ps. The change must follow the pulse sense and
lie within 35 % of Q / C. The same test fails with C doubled and with the
sense swapped. A third session confirms the bisection at that point: 0.9 x fc
leaves the cell held and 1.1 x fc upsets it.

The comparison at every hold point of wd_th22_1 is listed below, from
``python3 -m wudrel.qcrit wd_th22_1 --corner slow_3p00V_125C --short`` on
this revision. The ratio is the peak change over Q / C.

==========  =======  ====  ======  ======  ===========  =====
Inputs      X held   Node  C (fF)  Q (fC)  Change (V)   Ratio
==========  =======  ====  ======  ======  ===========  =====
A=0 B=1     1        Z     8.51    2.55    +0.255       0.85
A=0 B=1     1        X     7.46    2.24    -0.249       0.83
A=0 B=1     0        Z     13.13   3.94    -0.323       1.08
A=0 B=1     0        X     6.81    2.04    +0.187       0.62
A=1 B=0     1        Z     11.22   3.37    +0.264       0.88
A=1 B=0     1        X     7.44    2.23    -0.242       0.81
A=1 B=0     0        Z     9.34    2.80    -0.300       1.00
A=1 B=0     0        X     6.85    2.05    +0.193       0.64
==========  =======  ====  ======  ======  ===========  =====

The node moves less than Q / C wherever it is held through a conducting
path. The restoring current already removes part of the charge within the
5 ps tail, and more so the lower the path's resistance. The output held low,
pulled down by the on NFET of the output inverter, moves 36 to 38 % short of
Q / C, outside the bound. Those two points stand in tests/test_qcrit.py as
listed misses. At the point of the comparison, where Z is held high through
two PFETs in series, the ratio is 1.00.


6. Use in a block
=================

6.1 Rows, tracks and supply
---------------------------

Rows are made on the site WdSite (0.48 x 5.46 um, SYMMETRY Y), with every
other row flipped so that neighbouring rows share a rail. The kit's default
track grid puts the vertical tracks on the site edges, away from the cells'
Via1 landings, so the tracks are made with make_tracks after the floorplan:
Metal2 and Metal4 at an x offset of 0.24 um and a pitch of 0.48 um, Metal1
and Metal3 at a pitch of 0.42 um from the row's lower edge. The offsets count
from the die's lower-left corner, so the core's left edge lies on a multiple
of 0.48 um and its lower edge on a multiple of 5.46 um. The wells reach
0.62 um past the cell sides and 0.77 um above the row, so the core is placed
at least two sites and one row inside the die. The rails are Metal1
follow-pins on every row edge, joined by Metal4 straps.

6.2 Taps and fill
-----------------

Every cell carries both tap stripes with a contact in every site (HR.ROW),
so a row of cells is tapped by its own cells. tapcell may still place wd_tap
where a flow expects tap cells. NWell, ThickGateOx and the tap pSD reach past
the cell sides, and a gap of a few sites between two cells leaves a space
below the kit's minimum (NW.b, NBL.b, TGO.e, TGO.f, pSD.b). Every row is
therefore filled from end to end after detailed placement with the one-site
wd_fill_1 (``filler_placement wd_fill_1``), and global_connect is run again
after it, because cells placed after the first global_connect have their
VDD and VSS on no net. The example block and the demonstrator are filled
this way.

6.3 Antennas
------------

Every input pin of the LEF carries ANTENNAGATEAREA, the area of GatPoly over
Activ of the transistors that the pin's net reaches, and every output pin
carries ANTENNADIFFAREA, the source and drain Activ area on its net. Both are
measured on the layout by the LEF writer (wudrel/lef.py) through the layout's
connectivity from GatPoly and Activ up to Metal2. The writer stops with an
error where an input reaches no gate or an output no diffusion. The areas are
listed below.

==========  ============================  ===================
Cell        ANTENNAGATEAREA (um2)         ANTENNADIFFAREA (um2)
==========  ============================  ===================
wd_th12i_1  A 2.34, B 2.34                Y 2.148
wd_th22_1   A 2.34, B 2.34                X 0.884
wd_th22n_1  A 2.34, B 2.34, RESET_B 1.17  X 0.884
wd_th33n_1  A, B, C 3.51, RESET_B 1.17    X 0.884
==========  ============================  ===================

Each data input gates one NFET (1.0 um) and one PFET (1.6 um) of 0.45 um
length per use, 1.17 um2, so A of wd_th22n_1 is 2 x 1.17 = 2.34 um2. The
outputs drain the contacted ends of both strips, 0.34 um wide, which gives
0.34 x (1.0 + 1.6) = 0.884 um2. OpenROAD's check_antennas reads these areas
together with the kit's ratios from its technology LEF.

6.4 Slew and load limits
------------------------

Each Liberty states default_max_transition at 1.6 ns, the last input slew of
its tables. Each output's max_capacitance is the load at which the output's
slowest slew, over every arc, edge and input slew up to 1.6 ns, reaches
1.6 ns, taken along the table as OpenSTA interpolates it and cut to five
significant digits. Where no slew reaches 1.6 ns within the grid,
max_capacitance is the last load, 0.16 pF. The writer reads its own text back
and stops with an error where a slew at max_capacitance passes the limit, or
where a recovery or removal table is not indexed to 1.6 ns. The limits of the
characterisation of 2026-12-20 at commit 99a6d8c are listed below.

==========  =====================  =======================
Cell        typ_3p30V_25C (pF)     slow_3p00V_125C (pF)
==========  =====================  =======================
wd_th12i_1  0.16                   0.13656
wd_th22_1   0.16                   0.1349
wd_th22n_1  0.16                   0.13217
wd_th33n_1  0.16                   0.13344
==========  =====================  =======================

At typ_3p30V_25C no output slew reaches 1.6 ns at 0.16 pF (the slowest is
1.22 ns). At slow_3p00V_125C the output rise is the slowest edge of every
cell. A second ngspice run of wd_th22n_1 at slow_3p00V_125C, driven at 1.6 ns
into 0.13217 pF, gives a slowest output slew of 1.599 ns, the rise from A
(test_max_capacitance_against_a_second_simulation in
tests/test_slew_limits.py).

6.5 Example block
-----------------

example/ncl_fifo.v is a 4-bit dual-rail NCL pipeline of three register ranks
(wd_th22n_1), each with a completion detector of wd_th12i_1, wd_th22_1 and
wd_th33n_1. example/flow.tcl places and routes it in OpenROAD under
build/example (``make example``), and tests/test_example.py reads its DEF and
reports. The test requires every row to be filled from end to end, every
instance's VDD and VSS pins to be on the special supply nets, the last
detailed-routing iteration to end with no violation, and check_antennas to
report a ratio for every input pin of every instance. A copy of the DEF with
one filler removed, and one with a filler off VDD, must fail it. The figures
of the run of ``make example`` at commit 99a6d8c are listed below. The
fillers were wd_tap then. Since wd_fill_1 is drawn the flow fills with it,
and the run of this revision placed the same 225 fillers as wd_fill_1.

================================  ====================================
Item                              Value
================================  ====================================
Die                               48.96 x 54.60 um
Core                              47.04 x 43.68 um, 8 rows of 98 sites
Logic cells                       42 (24 wd_th22n_1, 12 wd_th12i_1,
                                  3 wd_th22_1, 3 wd_th33n_1), 549 sites
Utilisation                       70.0 % of the core sites
wd_tap                            10 from tapcell, 225 as fillers
Routing layers                    Metal2 to Metal4
Detailed routing                  1 iteration, 0 violations
check_antennas                    114 gate pins, 0 violations
Largest cumulative area ratio     3.30 on Metal3 (limit 200)
Wall time                         9 s on 2 threads
================================  ====================================

The kit's KLayout DRC (run_drc.py with its default rule set and
``--antenna``), run once on a GDS streamed from the DEF and the cells' GDS by
example/stream.py, which has since moved to wudrel/stream.py, gives the
results below. It is a measurement, not a CI step. The block carries no metal or active fill, so the whole-block density
rules fail, as they must on any unfilled block. They are met by fill at chip
level.

=========================================  =========  ==========================
Rules                                      Markers    Measured (limit)
=========================================  =========  ==========================
NW.b, NBL.b, TGO.e, TGO.f, pSD.b (gaps)    0
LU.a, LU.b (latch-up)                      0
Ant.a to Ant.i (antenna, 31 rules)         0
Every other rule but density               0
AFil.g, global Activ density               1          27.5 % (min 35 %)
M1.j, global Metal1 density                1          17.6 % (min 35 %)
M2.j, global Metal2 density                1          6.6 % (min 35 %)
M3.j, global Metal3 density                1          5.8 % (min 35 %)
M4.j, global Metal4 density                1          11.8 % (min 35 %)
M5.j, global Metal5 density                1          0 % (min 35 %)
TM1.c, global TopMetal1 density            1          0 % (min 25 %)
TM2.c, global TopMetal2 density            1          0 % (min 25 %)
=========================================  =========  ==========================

The run checked 908 rule categories in 101 s on 2 processes, with
``run_drc.py --path=build/example/ncl_fifo.gds --run_dir=build/example/drc
--mp=2 --density_thr=2 --antenna`` on the GDS of commit 99a6d8c.

6.6 Hardened pipelines
----------------------

A hardened pipeline in the form of "Radiation Hardened NULL Convention Logic
Asynchronous Circuit Design" (J. Low Power Electron. Appl., 2015), Figure 7,
is built from wd_th33n_1 registers, which wait for Ki from both copies, and
wd_th22n_1 filters behind every register rank, with the completion logic
read behind the filters. The demonstrator ncl_demo is such a pipeline, and
doc/demonstrator.rst describes its parts, supply groups and floorplan.

Completion must be bit-wise behind a stage of wires: the NOR (wd_th12i_1) of
each bit's rails drives Ki of the same bit of the previous register rank in
both copies. A word-level completion gate holds state, and if it is struck
while its word is half complete it keeps a wrong request until the word
completes. Where the missing bit can only arrive once its own register sees
that request, the pipeline deadlocks. Word-level completion is safe behind
input-complete logic, where no output bit sets before every input bit has,
and at the block's inputs, where the environment applies a whole word at
once.

Every register and filter of a supply group takes the group's own RESET_B
net, and every other hysteresis gate of the group reads only the group's
reset cells, so that a group that powers up in any state restarts at NULL.
Each supply group takes one row pair of its own, so that no rail is shared
between two groups.
