# Wudrel

Wudrel is a cell library of NULL Convention Logic threshold gates with
hysteresis for the IHP SG13G2 process. Every cell is drawn on the kit's
thick-oxide 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos) and hardened against
single-event upset and latch-up, for the self-timed housekeeping control of a
satellite payload.

Each cell is drawn by a KLayout Ruby macro on one shared template, checked
against a hand-written CDL schematic, characterised in ngspice on its
extracted netlist, and delivered with LEF, Liberty and Verilog views. The
Liberty files cover two corners, typ_3p30V_25C and slow_3p00V_125C. The
library manual is doc/library.rst, the hardening rules and their deck are
described in doc/hardening.rst, and the design review table is
doc/design_review.rst.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

    make         # build every view of the library under build/
    make test    # build, route the example and the demonstrator, run pytest, the hardening deck and signoff run signoff/wudrel.toml

`make` runs the layout macros, writes LEF, extracts the cells with
`signoff extract`, characterises them into build/lib (5 minutes and
23 CPU minutes in the CI run of commit e9cafb9 on 8 cores, most of it for
wd_th33n_1; doc/library.rst, section 2.6) and writes the
Verilog models, whose delays come from the typical Liberty. `make update-views`
copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/ for a
commit. `make example` places and routes the example block in OpenROAD
(section "Use in OpenROAD"). `make demo` writes the demonstrator ncl_demo
from its description demo/ncl_demo.yaml, places and routes it in OpenROAD
and streams its GDS under build/demo (doc/demonstrator.rst). `make hardening`
holds every cell to the library's latch-up and separation rules (HR.NP,
HR.TAP, HR.ROW) with the KLayout deck rules/hardening.drc, and fails on any
violation. `make hardening-demo` runs the same deck on the routed
demonstrator, with HR.AB between its two copies. Among its
benches, signoff runs the critical-charge bench of each hysteresis cell
(`python3 -m wudrel.qcrit CELL`, doc/library.rst, section 5), which strikes
the storage node and the output in every hold state at both corners.

## Tools

The flow needs KLayout (with its Python module), Magic, Netgen, ngspice,
Icarus Verilog, Yosys, OpenSTA, OpenROAD, Python 3.11 or later with PyYAML
and pytest, the IHP SG13G2 kit under PDK_ROOT, and the sign-off command `signoff`. `signoff run` is the
project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands in signoff/pending with its reason.

## Cells

| Cell       | Function                                  | Pins            | Sites |
|------------|-------------------------------------------|-----------------|-------|
| wd_th12_1  | TH12 (OR2)                                | A B X           | 7     |
| wd_th12i_1 | inverting TH12 (NOR2)                     | A B Y           | 9     |
| wd_th22_1  | TH22 (C-element)                          | A B X           | 12    |
| wd_th22n_1 | TH22 with reset to 0 (RESET_B active low) | A B RESET_B X   | 14    |
| wd_th33n_1 | TH33 with reset to 0 (RESET_B active low) | A B C RESET_B X | 23    |
| wd_inv_2   | inverter, drive 2                         | A Y             | 5     |
| wd_buf_4   | buffer, drive 4                           | A X             | 11    |
| wd_tie     | tie high and tie low                      | L_HI L_LO       | 5     |
| wd_tap     | substrate and well tap                    | none            | 1     |
| wd_fill_1  | filler, fills any gap                     | none            | 1     |

wd_th23_1, the last cell of the library, is listed in signoff/pending until
it is drawn.

## Use in OpenROAD

The example block is a 4-bit dual-rail NCL pipeline of three register ranks
with their completion detectors (example/ncl_fifo.v), placed and routed by
example/flow.tcl. `make example` builds the LEF and Liberty views if needed
and runs the flow on two threads under build/example, where it writes the
DEF, the database, the global-routing guides and the reports of detailed
routing and check_antennas. tests/test_example.py reads them. A GDS of the
block, with a label on every port on the text layer of each metal that the
port is drawn on, is streamed from the DEF and the cells' own GDS by a
KLayout script:

    make example
    python3 -m wudrel.stream --def build/example/ncl_fifo.def     # build/example/ncl_fifo.gds

The example block has the following figures (doc/library.rst, section 6,
gives the run that made them and the kit's DRC of its GDS).

| Item        | Value                                   |
|-------------|-----------------------------------------|
| Die         | 48.96 x 54.60 um                        |
| Core        | 47.04 x 43.68 um, 8 rows of 98 sites    |
| Logic cells | 42 (549 sites), 70 % of the core        |
| Taps        | 10 wd_tap placed by tapcell             |
| Fillers     | 225 wd_fill_1                           |

The flow reads the kit's technology LEF first, then wd_site.lef, the cell
LEFs and the typical Liberty. A design outside this repository reads the
committed views in lef/ and lib/ the same way. The timing views are
lib/wudrel_typ_3p30V_25C.lib and lib/wudrel_slow_3p00V_125C.lib.

    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef build/lef/wd_site.lef
    foreach lef [lsort [glob build/lef/wd_*.lef]] {
        if {$lef ne "build/lef/wd_site.lef"} { read_lef $lef }
    }
    read_liberty build/lib/wudrel_typ_3p30V_25C.lib

Rows are made on the site WdSite. The kit's default track grid puts the
vertical tracks on the site edges, where the cells' Via1 landings are not, so
the tracks are made with make_tracks after the floorplan. Vertical tracks
(Metal2, Metal4) lie at an x offset of 0.24 um with a 0.48 um pitch.
Horizontal tracks (Metal1, Metal3) have a 0.42 um pitch from the row's lower
edge. The offsets count from the die's lower-left corner, so the core's left
edge must lie on a multiple of 0.48 um and its lower edge on a multiple of
5.46 um, where initialize_floorplan puts the first row anyway. The example
leaves two sites and one row of margin, so that the rails and the wells,
which reach past the row edges, stay inside the die.

    initialize_floorplan -site WdSite \
        -die_area  {0 0 48.96 54.60} \
        -core_area {0.96 5.46 48.00 49.14}
    foreach layer {Metal1 Metal2 Metal3 Metal4} {
        make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
    }

The supply is a Metal1 follow-pin rail on every row edge, joined by Metal4
straps that also form the block's VDD and VSS pins.

    define_pdn_grid -name core -pins Metal4
    add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
    add_pdn_stripe -grid core -layer Metal4 -width 0.96 -pitch 15.36 -offset 7.44 -extend_to_boundary
    add_pdn_connect -grid core -layers {Metal1 Metal4}
    pdngen

NWell, ThickGateOx and the tap pSD reach past the cell sides, so any gap left
in a row fails the kit's DRC (NW.b, NBL.b, TGO.e, TGO.f, pSD.b). Every row
must be filled from end to end, and wd_fill_1, one site wide, is the filler. The
fillers are placed after the supply pins are joined, so global_connect is run
again after them, or their VDD and VSS pins stay on no net.

    filler_placement -prefix FILLER_ wd_fill_1
    global_connect

Signals are routed on Metal2 to Metal4. The router's violations after each
iteration are listed in build/example/droute.rpt, and check_antennas writes
the ratios of every gate pin to build/example/antenna.rpt. It can do so only
where the cell LEF gives the input pin an ANTENNAGATEAREA.

The streamed GDS carries no fill, so the kit's density rules (AFil.g, M1.j to
M5.j, TM1.c, TM2.c) fail on it when the kit's KLayout DRC is run on the block
alone.

## Simulation and reset timing

The Verilog models carry specify delays from the typical Liberty (at 0.1 ns
input slew and 20 fF load). Icarus Verilog applies them only when the design
is compiled with `-gspecify`, and without it every cell switches in zero
time. The Liberty files give RESET_B recovery and removal tables for the
n cells, but a self-timed block has no clock, and OpenSTA reports recovery
and removal only against a clock. Icarus does not check them either, and the
models state no Verilog timing check. The release of RESET_B is therefore
checked by the demonstrator's own gate-level model and injection checker,
which measure each release against the next data edge of that cell (not
built yet).

The Liberty limits agree with each other: default_max_transition is 1.6 ns,
the last input slew of the tables, and each output's max_capacitance at each
corner is the load at which its slowest output slew reaches 1.6 ns
(doc/library.rst, section 6.4). A net within its driver's max_capacitance,
driven from inputs within 1.6 ns, therefore stays within 1.6 ns in OpenSTA's
slew check too.
