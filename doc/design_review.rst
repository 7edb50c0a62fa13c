.. ============================================================================
.. design_review.rst  Design review findings and their coverage
.. ============================================================================

====================
Wudrel design review
====================

1. Findings on the plan
=======================

The plan of the library (Wudrel architecture) was checked for cases in which
the design or its verification fails as planned. Each finding below is
entered with its failing case, its severity, the change made to the plan or
the reason for none, and the test or run that covers it. A test that belongs
to a later step is named by its step in the order of work (Wudrel
architecture, section 13).

Today the project contains the template, the rule table, the wd_tap and
wd_th22n_1 layouts, the LEF writer and the Verilog UDP writer with their
tests, and signoff's lock, drc, abutment, lvs, pex, lef, original and rebuilt
checks. No finding of this table is covered by any of them, with one
exception. The fix of DR5 is in place for the LEF only, because the LEF writer
writes under build/ and the [[rebuilt]] pair compares lef/ with build/lef/.

The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 33 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Magic writes source and drain in either order, so a one-way switch
       model of a transistor can leave a driven output at z. The inner nodes
       of series stacks float in silicon too, so a hold test that fails on
       any z rejects every good hysteresis cell.
     - high
     - Every transistor becomes a bidirectional tranif1 (NFET) or tranif0
       (PFET). Only the storage node and the output are judged.
     - Hold benches on every logic cell, and a pytest case with a netlist
       whose terminals are reversed, step 3 (not built yet).
   * - DR2
     - A layout with a hold transistor removed fails ``signoff extract``, so
       a fault built through ``make views`` is never counted as caught. A
       fault built through ``make layout`` alone leaves the old clean netlist
       in build/extracted, and a hold test that reads it passes.
     - high
     - Layout faults build with ``make layout``. The hold test is a signoff
       bench per cell that reads $SIGNOFF_NETLIST, which signoff extracts
       from the faulty copy. Its reader accepts device, Cw, Rtie, Rfloat and
       Rlabel lines and fails on any other line.
     - TH33N [[fault]] entries and a pytest case for each line kind and for a
       garbled line, step 3 (not built yet). TH23 [[fault]] entry, step 6
       (not built yet).
   * - DR3
     - The planned filter fault bypassed F1 of copy a, whose rail comes from
       R1a in A_EVEN, which the A_ODD run never strikes. Where a bypass of F1
       or F2 is struck, the next filter rank, the TH33N consensus on Ki and
       the DATAX rule can mask it.
     - high
     - The fault bypasses an F3 filter of copy a and targets
       a_even_failures, whose run strikes R3 of copy a while Ki requests
       DATA. The gate-level probe made while planning (event-driven, random
       gate delays) exposed this bypass, and masked F1 and F2 bypasses by
       timing margin only. If the transistor-level run does not show the
       fault, it stays a listed miss with its reason, and the design is not
       weakened.
     - Gate-level filter study on the cells' Verilog models, step 7 (not
       built yet). Filter [[fault]] entry, step 8 (not built yet).
   * - DR4
     - The extracted netlist holds only wiring capacitance, because gate and
       junction charge stay inside the PSP model. A hand check against
       C x V_switch from that netlist is far too low, and even with the full
       node capacitance the bisected charge exceeds C x V_switch, because the
       hold network restores the node during the loop delay.
     - medium
     - A short pulse of known charge below the critical charge must move the
       node by Q / C within 10 %, with C from a separate AC analysis at the
       same hold point and the sign following the pulse sense. The ratio of
       critical charge to C x V_switch is reported without a bound.
     - pytest comparison with the critical-charge bench, step 5 (not built
       yet).
   * - DR5
     - Generators that write into lef/, lib/ and verilog/ overwrite the
       committed views on a fresh clone. The rebuilt check then compares a
       file with itself or with its own copy, and a stale committed view
       passes.
     - medium
     - Every generator writes under build/, signoff reads build/, each
       [[rebuilt]] pair compares a committed folder with build/, and
       ``make update-views`` copies the built views for a commit.
     - In place for the LEF only, in signoff's rebuilt check of lef/ against
       build/lef/. Liberty and Verilog pairs, step 2 (not built yet). TH33N
       model [[fault]] entry, step 3 (not built yet).
   * - DR6
     - A_ODD holds 18 storage nodes. With TDD estimated at 5.7 to 7.5 ns at
       the slow corner, its pulses, the outage and eight cycles after the
       restore need about 280 to 350 ns, so a fixed 200 ns stop ends even a
       clean run too early.
     - high
     - Stop times are computed from token counts and the TDD measured at the
       corner. Pulses are one token apart once the checker shows an upset is
       flushed within one token. Each group's pulses are split into short
       runs from reset that run in parallel. Only internal nodes are struck,
       and both hysteresis nodes get a critical charge.
     - Injection runs, which report each run's simulated and CPU time,
       step 8 (not built yet).
   * - DR7
     - The critical charge, the rebuild and rerun of the filter fault and the
       clean runs, which the first budget left out, raise the CI estimate to
       about 65 minutes on 8 cores and 85 to 97 minutes on 2. An ff corner
       would triple the injection cost.
     - high
     - Injection runs bind at the slow corner only, with the reason written
       in the specification, and every spec row names its corners. The
       budget has rows for the clean runs and the fault builds, bisection
       windows are 6 ns, and the injection and fault steps start first. The
       2-core figure stays open until measured.
     - Step times printed by .ci/run, in place for the steps built so far,
       and a timed 2-core run with the demonstrator, steps 7 and 8 (not
       built yet).
   * - DR8
     - An OpenROAD probe on the kit's LEF, made while planning, showed that
       initialize_floorplan cuts and rebuilds rows at every voltage domain
       edge, so domains side by side on one set of rows lose their rows or
       overlap. A Metal3 strap also feeds only the VDD rail under it.
     - medium
     - Each supply group is one row pair of its own, stacked with BASE
       between the copies. Rows are made with odb::dbRow_create, and each
       domain's instances are added to its region (Wudrel architecture,
       section 9.4).
     - Floorplan test (no two rows overlap, every instance lies in its
       group's pair) and signoff's routed check of ncl_demo, step 7 (not
       built yet).
   * - DR9
     - A signoff [[bench]] must name a cell and read that cell's
       $SIGNOFF_NETLIST. The hardening deck reads layouts, so it cannot run
       as a bench.
     - medium
     - The deck runs in ``make check``, which CI runs and which fails on any
       violation. The tap fault is a [[fault]] entry with the command
       ``make hardening``.
     - Hardening deck with its generated cases just inside and just outside
       each limit, and the tap [[fault]] entry, step 4 (not built yet).
   * - DR10
     - An ngspice run made while planning upset the TH22 output node between
       100 and 200 fC at ss with 5 fF of load, so a search up to 200 fC can
       report its own upper end as the critical charge.
     - low
     - The search spans 0 to 400 fC in 13 steps. The bench first confirms
       that the upper end upsets the node and the lower end does not, and
       fails otherwise.
     - Critical-charge bench, step 5 (not built yet).
   * - DR11
     - With the outputs taken from R3, an upset that sets a wrong rail in R3
       of copy a while it waits for DATA is held by its TH33N. The next token
       can then complete both copies with different values, which the
       interface rule of Radiation Hardened NULL Convention Logic
       Asynchronous Circuit Design, section 6, cannot resolve.
     - medium
     - The outputs are taken behind F3, whose TH22 passes a rail only when
       both copies hold it. A struck filter then shows DATAX, which the rule
       resolves.
     - A_EVEN and B_EVEN injection runs, which strike every R3 storage node,
       step 8 (not built yet).
   * - DR12
     - An upset that sets carry rail 1 of copy a's output filter while DATA
       is requested makes OUTa show a wrong complete word for a moment while
       OUTb is correct. An environment that decides at the first complete
       pair then records a wrong token, as the gate-level probe made while
       planning showed without any bypass.
     - medium
     - The environment waits while the copies show different complete words,
       and accepts a token when they agree or one of them shows DATAX. The
       same probe with this environment found no failure without a bypass,
       while an F3 bypass of copy a still deadlocked, so the fault of DR3
       stays exposed.
     - A_ODD and B_ODD injection runs, which strike every F3 storage node,
       and a checker test with a recorded transient conflict that must not
       count as a token, step 8 (not built yet).

2. Second review of the plan
============================

A second review of the plan found the three cases below. Each rule is a
requirement that the demonstrator description (demo/ncl_demo.yaml, step 7)
and the injection runs (step 8) must meet. None of the parts concerned is
built yet.

The cases and their rules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 50 33 12

   * - ID
     - Failing case
     - Rule
     - Status
   * - SR1
     - Completion over a whole word deadlocks after one upset when the bits of
       a word arrive apart (Wudrel architecture, section 9.1, COMPk, Ko and
       Ki). The pipeline starts at NULL with Ko1a = Ko1b = 1, and the source
       is another hardened stage, so each input rail comes from a wd_th33n_1
       that takes Ko1a and Ko1b as its Ki. Bit 0 arrives first and sets F1 in
       both copies, so the wd_th22_1 of COMP1a sees 0 and 1 and holds 1. An
       upset flips it, and Ko1a stays at 0. The source register of bit 1 then
       sees 1, 0, 1 and never sets. F1 bit 1 stays NULL, so COMP1a is never
       driven back to its correct value and the pipeline deadlocks. COMP3 and
       R2 fail in the same way when the stage logic spreads the bits of a word
       by more than the delay from R2 through F2 and R3 to F3. No planned
       bench shows this, because their source sends both bits together.
     - Completion must be built per bit, so that the Ki of each register bit
       is made only from outputs that cannot change before that bit
       arrives. Where a stage is only wires, the bit's wd_th12i_1 alone is
       enough and stores nothing. A bench must present the bits of a word
       apart and strike the completion gate while a word is half complete.
     - not built yet
   * - SR2
     - A supply group that returns in an arbitrary state can deadlock the
       pipeline (Wudrel architecture, sections 9.1 and 9.2). For the token
       1+1, the carry rail leads the sum rail by one wd_th12_1 delay. Let
       VDD_A_ODD fail while F2 of both copies holds the carry but not yet the
       sum. After the restore F3a shows only the carry, so COMP3a sees 0 and
       1 and keeps its power-up state. If that state is 0 and the sum rail of
       R2a also powers up at 0, F2 never receives the sum and the pipeline
       waits forever.
     - Every supply group must have a power-on reset that holds its RST high
       until its supply is good. The filters must use a resettable cell
       (wd_th22n_1) instead of wd_th22_1, so that F3a starts at NULL and
       COMP3a at 1. The pipeline must resume from any power-up state.
     - not built yet
   * - SR3
     - The planned 20 ns outage of a group (Wudrel architecture, section 9.5,
       spec rows such as a_odd_failures and a_odd_cycles) leaves the cells
       their state. A high node discharges only to about a threshold voltage
       while the opposite node sits at 0 V, so every holding cell returns to
       its old value. The cut is also made at one handshake phase only, so
       the run passes without testing a real loss of supply.
     - Before each restore, the injection runs must remove the old charge and
       impose chosen power-up states that cover both values of every holding
       cell. The cut must be repeated at several handshake phases, including
       those where a word is half complete.
     - not built yet
