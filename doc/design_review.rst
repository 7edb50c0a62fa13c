.. ============================================================================
.. design_review.rst  Design review findings and their coverage
.. ============================================================================

====================
Wudrel design review
====================

1. Findings on the design
=========================

The library and its demonstrator were checked for cases in which the design
or its verification fails. Each finding is entered with its failing case, its
severity, the fix, and the test, check or run that covers it. A part that is
not built yet is named by what it is and marked so.

The project contains the cell template (layout/template.rb), the rule table
(rules/sg13g2_hv.yaml), the THmn definition (wudrel/thmn.py), the layouts of
the central cells wd_tap, wd_th12i_1, wd_th22_1, wd_th22n_1 and wd_th33n_1,
the LEF and Verilog writers (wudrel/lef.py, wudrel/verilog.py), the
characteriser with its session, plan, deck and screening modules
(wudrel/char.py, spice.py, plan.py, deck.py, screen.py), the Liberty writer
(wudrel/liberty.py), the hold and critical-charge benches (wudrel/hold.py,
wudrel/qcrit.py), the kit comparison (wudrel/compare.py), the example block
(example/) and the demonstrator ncl_demo with its reset drivers and spare
bank (demo/, wudrel/demo.py, wudrel/floorplan.py), each with its tests.
signoff's lock, drc, abutment, lvs, pex, lef, original, logic, liberty, arcs
and rebuilt checks run on the drawn cells, with the hold rows of the
specification and the two TH33N faults, and its routed check runs on
ncl_demo. Of the findings in this section, DR1 and DR5 are covered, and
DR2 is covered for the TH33N layout fault but not yet for the TH23 fault,
whose cell is not drawn. The step times that DR7 asks for are printed by
.ci/run, and the CI run has been timed on 8 and on 2 cores (GR3).

The findings and their coverage are listed in the table below.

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
       of series stacks float in silicon too, and a hold test that fails on
       any z would reject every good hysteresis cell.
     - high
     - In the switch-level netlist every transistor becomes a bidirectional
       tranif1 (NFET) or tranif0 (PFET). Only the storage node and the output
       are judged.
     - The hold benches hold_th12i, hold_th22, hold_th22n and hold_th33n,
       which the spec rows of the same names hold to 0 failures, and
       test_variants_hold in tests/test_hold.py, where drain and source are
       exchanged on two parallel hold devices of wd_th22n_1 and the cell
       still passes.
   * - DR2
     - A layout with a hold transistor removed fails ``signoff extract``, so
       a fault built through ``make views`` is never counted as caught. A
       fault built through ``make layout`` alone leaves the old clean netlist
       in build/extracted, and a hold test that reads it passes.
     - high
     - Layout faults are built with ``make layout``. The hold test is a
       signoff bench per cell that reads $SIGNOFF_NETLIST, which signoff
       extracts from the faulty copy. Its netlist reader accepts device, Cw,
       Rtie, Rfloat and Rlabel lines and fails on any other line.
     - The [[fault]] entry th33n_rst_a_layout, built with ``make layout``,
       which lvs catches. In tests/test_hold.py, test_missing_device_fails
       (a netlist without a hold1 or reset transistor fails the bench),
       test_reads_ties_labels_and_floating_metal (every accepted line kind)
       and test_netlist_refused (a garbled line, an Rw line, another device
       model, other ports and a missing storage node). The TH23 entry comes
       with wd_th23_1 (not built yet).
   * - DR3
     - A fault that bypasses F1 of copy a is never struck by the A_ODD run,
       because the bypassed rail comes from R1 of copy a, which lies in
       A_EVEN. Where a bypass of F1 or F2 is struck, the next filter rank, the
       TH33N consensus on Ki and the DATAX rule can still mask it.
     - high
     - The fault bypasses an F3 filter of copy a and targets spec row
       a_even_failures, whose run strikes R3 of copy a while Ki requests
       DATA. An early gate-level probe (event-driven, random gate delays)
       exposed this bypass, and masked bypasses of F1 and F2 by timing margin
       only. If the transistor-level run does not show the fault, it stays a
       listed miss with its reason, and the design is not weakened.
     - The gate-level filter study of the demonstrator, and the filter
       [[fault]] entry (not built yet).
   * - DR4
     - The extracted netlist holds only wiring capacitance, because gate and
       junction charge stay inside the PSP model. A hand check against
       C x V_switch from that netlist is far too low. Even with the full node
       capacitance the bisected charge exceeds C x V_switch, because the hold
       network restores the node during the loop delay.
     - medium
     - A short pulse of known charge below the critical charge must move the
       node by Q / C, with C from a separate AC analysis at the same hold
       point, and the change must follow the pulse sense. The frequency of
       that analysis and the bound are given in RR4. The ratio of critical
       charge to C x V_switch is reported without a bound.
     - tests/test_qcrit.py: test_short_pulse_moves_the_node_by_q_over_c,
       with test_short_pulse_with_doubled_capacitance_fails and
       test_short_pulse_with_swapped_sense_fails. The ratio is in the bench's
       CSV (doc/library.rst, section 5).
   * - DR5
     - Generators that write into lef/, lib/ and verilog/ overwrite the
       committed views on a fresh clone. The rebuilt check then compares a
       file with itself or with its own copy, and a stale committed view
       passes.
     - medium
     - Every generator writes under build/, and signoff reads build/. Each
       [[rebuilt]] pair compares a committed folder with build/, and
       ``make update-views`` copies the built views for a commit.
     - signoff's rebuilt check of lef/, lib/ and verilog/ against build/,
       and the [[fault]] entries th33n_rst_a_model_hold and
       th33n_rst_a_model_logic, which plant the exchange of RESET_B and A in
       the Verilog writer, rebuild with ``make verilog`` and must fail spec
       row hold_th33n and signoff's logic check.
   * - DR6
     - A_ODD holds 17 storage nodes. With TDD estimated at 5.7 to 7.5 ns at
       the slow corner, its pulses, the outage and eight cycles after the
       restore need about 280 to 350 ns, so a fixed 200 ns stop ends even a
       clean run too early.
     - high
     - Stop times are computed from token counts and the TDD measured at the
       corner. Pulses are one token apart once the checker shows that an
       upset is flushed within one token. Each group's pulses are split into
       short runs from reset that run in parallel. Only internal nodes are
       struck, and both hysteresis nodes get a critical charge.
     - The injection runs, which report each run's simulated and CPU time
       (not built yet).
   * - DR7
     - The critical-charge bench, the rebuild and rerun of the filter fault
       and the clean runs were missing from the first CI estimate. With them
       CI takes about 65 minutes on 8 cores and 85 to 97 minutes on 2. An ff
       corner would triple the injection cost.
     - high
     - Injection runs bind at the slow corner only, with the reason written
       in signoff/wudrel.limits.toml, and every spec row names its corners.
       The estimate counts the clean runs and the fault builds, bisection
       windows are 6 ns, and the injection and fault steps start first. The
       2-core figure stays open until it is measured.
     - The step times printed by .ci/run, in place for the steps built so
       far. The CI run of commit e9cafb9, with nine of the ten cells, took
       658 s on 8 cores and 1,351 s on 2 cores (GR3). The complete design is not built yet, and its
       2-core estimate stands in signoff/pending as plan:ci:two_cores.
   * - DR8
     - An early OpenROAD probe on the kit's LEF showed that
       initialize_floorplan cuts and rebuilds rows at every voltage domain
       edge, so domains side by side on one set of rows lose their rows or
       overlap. A Metal3 strap also feeds only the VDD rail under it.
     - medium
     - Each supply group is one row pair of its own, and the pairs are
       stacked with BASE between the copies. The rows are made again with
       odb::dbRow_create after the floorplan, and each domain's instances
       are added to its region.
     - tests/test_floorplan.py on the routed database of ncl_demo: no two
       rows overlap, the rows form the five pairs in order, and every
       instance lies in its group's pair (test_built_database_passes, and
       test_faulty_copy_fails with the cases rows_overlap and
       moved_instance).
       signoff's routed check of ncl_demo (DRC and LVS of the block).
   * - DR9
     - A signoff [[bench]] must name a cell and read that cell's
       $SIGNOFF_NETLIST. The hardening deck reads layouts, so it cannot run
       as a bench.
     - medium
     - The deck runs in ``make check``, which CI runs and which fails on any
       violation. The tap fault is a [[fault]] entry with the command
       ``make hardening``.
     - The hardening deck rules/hardening.drc, run by ``make hardening``
       in ``make check``, with its generated cases a grid step inside and
       outside each rule (tests/test_hardening.py), and the [[fault]] entry
       th22_tap_removed, whose command ``make hardening`` must print
       FAIL HR.TAP. HR.AB is tested on case DEFs and runs on the routed
       demonstrator in ``make hardening-demo`` (doc/demonstrator.rst,
       section 6).
   * - DR10
     - An early ngspice run upset the TH22 output node between 100 and
       200 fC at ss with 5 fF of load, so a search up to 200 fC can report
       its own upper end as the critical charge.
     - low
     - The search range is 0 to 400 fC. The bench first confirms that the
       upper end upsets the node and the lower end does not, and fails
       otherwise.
     - The benches qcrit_th22, qcrit_th22n and qcrit_th33n, and
       tests/test_qcrit.py: test_node_that_never_upsets_fails and
       test_node_that_upsets_at_zero_fails.
   * - DR11
     - With the outputs taken from R3, an upset that sets a wrong rail in R3
       of copy a while it waits for DATA is held by its TH33N. The next token
       can then complete both copies with different values, which the
       interface rule of "Radiation Hardened NULL Convention Logic
       Asynchronous Circuit Design" (J. Low Power Electron. Appl., 2015),
       section 6, cannot resolve.
     - medium
     - The outputs are taken behind F3, whose TH22 passes a rail only when
       both copies hold it. A struck filter then shows DATAX, which the rule
       resolves.
     - The outputs of ncl_demo are taken behind F3 (test_hardened_register_and_filter
       in tests/test_demo.py). The A_EVEN and B_EVEN injection runs, which
       strike every R3 storage node, are not built yet.
   * - DR12
     - An upset that sets carry rail 1 of copy a's output filter while DATA
       is requested makes OUTa show a wrong complete word for a moment while
       OUTb is correct. An environment that decides at the first complete
       pair then records a wrong token. The early gate-level probe showed
       this without any bypass.
     - medium
     - The environment waits while the copies show different complete words,
       and accepts a token when they agree or one of them shows DATAX. The
       same probe with this environment found no failure without a bypass,
       while an F3 bypass of copy a still deadlocked, so the fault of DR3
       stays exposed.
     - The A_ODD and B_ODD injection runs, which strike every F3 storage
       node, and a checker test with a recorded transient conflict that must
       not count as a token (not built yet).

2. Cases on the demonstrator
============================

A second reading of the demonstrator found three cases in which the hardened
pipeline deadlocks, or in which its injection runs pass without testing a
real supply loss. Each fix is a requirement on the demonstrator ncl_demo and
its injection runs, which are not built yet.

The cases, their fixes and the parts that will cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 33 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A word-level completion gate that sees one bit complete holds its
       request for DATA. An upset flips it to a request for NULL, which it
       keeps until the word completes. If the missing bit can arrive only
       once its source register sees a request for DATA from both copies,
       that bit never sets and the pipeline deadlocks. In the demonstrator
       only COMP3 is exposed, and only by timing margin, because the half
       adder spreads its outputs by one or two gate delays against the four
       of R2, F2, R3 and F3.
     - medium
     - Completion behind F3 is bit-wise. COMP3 is one wd_th12i_1 per bit,
       and each drives Ki of the same bit of R2 in both copies, so it stores
       nothing. COMP2 stays word-level because the half adder is
       input-complete, and COMP1 because the environment applies a whole word
       at once.
     - COMP3 of ncl_demo is one wd_th12i_1 per bit, read by R2 of both
       copies (test_bitwise_completion_behind_f3 in tests/test_demo.py). The
       project's gate-level upset study with a slowed stage path and the
       injection runs of A_ODD and B_ODD are not built yet.
   * - SR2
     - A supply group that returns in an arbitrary state can deadlock the
       pipeline. With word-level completion behind F3, let VDD_A_ODD fail
       while F2 of both copies holds the carry of the token 1+1 but not yet
       the sum. After the restore F3 of copy a shows only the carry, so COMP3
       of copy a keeps its power-up state. If that state is 0 and the sum
       rail of R2 in copy a also powers up at 0, F2 never receives the sum
       and the pipeline waits for ever.
     - high
     - Every supply group has a reset port and a RESET_B net of its own
       (RST_N_A_EVEN, RST_N_A_ODD, RST_N_B_EVEN, RST_N_B_ODD, and RST_N for
       the unhardened BASE pipeline). Each net is driven inside its group by
       a wd_buf_4 on the group's own supply. The filters F1 to F3 are
       wd_th22n_1, and every other hysteresis gate of a group takes its
       inputs from the group's reset cells, so the group restarts at NULL.
     - Each group of ncl_demo has its own reset port, and each RESET_B net
       reaches only its own group's cells (test_each_reset_from_its_own_port
       in tests/test_demo.py, and test_faulty_copy_fails[reset_across] in
       tests/test_floorplan.py on the routed database). Each RESET_B net is
       driven by the group's own wd_buf_4 from the group's port, in the
       group's rows and on its supply, which test_faulty_copy_fails with the
       cases reset_moved, driver_moved and driver_off_supply checks on edited
       copies of the routed database. The gate-level outage study and the
       outage runs of every group's injection bench are not built yet.
   * - SR3
     - A 20 ns outage leaves the cells their state. A high node discharges
       only to about a threshold voltage while the opposite node sits at
       0 V, so every holding cell returns to its old value. The cut was also
       made at one handshake phase only, so the run passed without testing a
       real loss of supply.
     - high
     - At the restore, testbench switches tied to the group's own rail or to
       VSS force every storage node of the group to a chosen value, all 0 at
       one cut and all 1 at the other. The cuts fall at two handshake phases,
       with a word half complete on the DATA wave and on the NULL wave. The
       switches open before the group's reset is released.
     - The outage runs of every group's injection bench, and a checker test
       that counts cycles after each restore (not built yet).

3. Review of the first drawn cell
=================================

The first drawing of wd_th22n_1 had the pins A B RST X, an output stage
X = NOR(Z, RST) and a width of 15 sites. Its review found the five cases
below. The redrawn cell has static set, reset, hold0 and hold1 networks on
the storage node Z and an output inverter X = !Z. While RESET_B is low, Z is
1 and X is 0 whatever A and B do.

The findings and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 33 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - X = NOR(Z, RST) was pulled up through two thick-oxide PMOS in series,
       so the output rose 2.6 to 3.3 times more slowly than it fell. Into
       20 fF on the extracted cell it rose in 468 ps against 314 ps falling
       at tt, and in 729 ps against 477 ps at ss. The reset also clamped
       only X, while Z kept following the data inputs.
     - high
     - The output is an inverter at the full template width. The reset is
       active low (RESET_B) and acts on Z itself, through an NMOS at the
       common foot of the set and hold1 networks and a PMOS from VDD to Z.
       The redrawn wd_th22n_1 is built.
     - The characterisation of wd_th22n_1 (doc/library.rst, section 4.1)
       and signoff's arcs check, which simulates its delay tables again.
       Into 20 fF at 0.1 ns input slew, X now rises from A in 307 ps and
       falls in 385 ps at typ_3p30V_25C, and in 469 ps and 591 ps at
       slow_3p00V_125C. The slow edge is now the fall, which waits for Z to
       rise through two thick-oxide PMOS in series.
   * - CR2
     - The output devices were 0.88 um (NFET) and 1.30 um (PFET) wide
       against 1.00 um and 1.60 um available, because the gate contacts of
       Z and RST sat on tracks 4 and 8, where the diffusion had to shrink.
     - medium
     - Gate contacts over full-height diffusion use tracks 5 to 7 only. The
       range is written once in rules/sg13g2_hv.yaml
       (gate_contact_track_min, gate_contact_track_max).
     - signoff lvs of wd_th22n_1, which compares the output devices' widths
       with cdl/wd_th22n_1.cdl (1.00 um and 1.60 um), and
       tests/test_rules.py::test_gate_contact_tracks_follow_kit_rules, which
       derives the range from Cnt.e and the diffusion edges.
   * - CR3
     - 14 transistors on 7 poly columns in two Activ strips, with a 0.21 um
       diffusion break between the output stage and the core, needed
       6.85 um, so the cell took 15 sites where 14 suffice.
     - medium
     - The transistors lie in one NFET strip and one PFET strip with no
       diffusion break, and the output stage shares its rail node with the
       core. The cell is 14 sites wide (6.72 um x 5.46 um).
     - signoff's figure wd_th22n_1.area_um2, 36.6912 um2 in the signoff run
       of this change.
   * - CR4
     - In a one-site cell the pSD over the substrate tap stripe was
       0.54 x 0.36 = 0.194 um2, below the 0.25 um2 of pSD.k ("SG13G2 Layout
       Rules", section 5.10), so a one-site filler failed the kit's DRC.
     - high for wd_fill_1
     - The tap pSD extends 0.11 um past each cell side (psd_tap_ext_x in
       rules/sg13g2_hv.yaml), which gives 0.70 x 0.36 = 0.252 um2 in one
       site. Neighbours carry the same stripe, so the extensions merge.
       wd_tap is rebuilt with it.
     - tests/test_rules.py::test_one_site_tap_psd_meets_psd_k and
       tests/test_rules.py::test_tap_psd_5nm_short_fails_psd_k. signoff drc
       and abutment on wd_fill_1, which pass in the signoff run of this
       change.
   * - CR5
     - Only tracks 5 to 7 can take a gate contact over full-height
       diffusion, and wd_th22n_1 already uses all three. wd_th33n_1 needs
       the gate nets A, B and C, which overlap in every Euler order, and X
       and Z must also cross the strip.
     - medium
     - The X column is the third from the output stage, after RESET_B and
       a break in the NFET strip, so that X reaches its hold gates on
       track 6 before the input lines start. A, B and C then take tracks 5,
       6 and 7 over the rest of the strip. The halves of Z run on tracks 4
       and 8 and meet through the output gate column, and the hold nodes
       join on tracks 3 (n2) and 10 (p2). Set and reset are each two chains
       of three devices in parallel, so that Z rises no more slowly than in
       wd_th22n_1. The cell is 23 sites wide.
     - signoff drc, lvs, lef and abutment on wd_th33n_1, and its delay
       figures in doc/library.rst, section 4.3: X falls from A in 338 ps
       against 385 ps for wd_th22n_1 at typ_3p30V_25C, and in 515 ps
       against 591 ps at slow_3p00V_125C, into 20 fF.

4. Second reading of the design
===============================

The design with the fixes of sections 1 to 3 was read once more for cases in
which a run passes without testing what it claims, or fails a correct
design, and for the cost of CI. The findings and their coverage are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 33 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR1
     - The outage opened the group's supply switch. Its off resistance and
       the group's own capacitance left the rail floating near VDD, so
       wd_buf_4 kept running and reset the group from a live rail, and the
       ideal switch closed as a step. The group never lost power and never
       ramped, while a supply cut must take the rail to ground.
     - high
     - Each group's rail is driven by a source of its own that falls to 0 V
       in 0.2 ns, stays at 0 V for 5 ns and ramps back in 1 ns at the first
       cut and 10 ns at the second. The group's RST_N is held low from the
       cut until 2 ns after the rail reaches 90 %. The forcing switches of
       SR3 tie a node to VSS or to the group's own rail, never to the global
       VDD, so no PMOS drain is forward-biased into the NWell.
     - The outage runs of every group's injection bench, whose checker
       confirms from the waveforms that the rail reached 0 V (not built
       yet).
   * - RR2
     - Under the filter fault signoff simulates only spec row
       a_even_failures. Pulse times taken from another bench's clean run are
       missing in the faulty copy, or belong to the clean block, whose
       routing and delays differ (the bypassed rail is one filter delay
       faster). R3 of copy a is then struck outside its hold state, and a
       harness error would pass as a caught fault.
     - high
     - Each injection bench makes its own clean run first and takes its
       pulse times from it. A wrong token or a deadlock counts as a failure,
       a pulse that stays below mid-rail as ineffective, and a node not
       struck in its hold state as unpulsed.
     - The filter [[fault]] entry, and a checker test in which a pulse lands
       outside its hold state and must count as unpulsed, not as a failure
       (not built yet).
   * - RR3
     - Under a layout fault signoff names only the inner nets labelled in
       the cell. An unlabelled Z would get a name made up by Magic, and a
       bench that looks Z up by name would crash instead of failing on a
       floating node.
     - medium
     - The finding held for this library, whose macros labelled only the
       ports (wd_th22n_1 names z, n1, n2, n3, p1 and p2 in a clean
       extraction because signoff takes them from the schematic once LVS
       matches). Each hysteresis macro now labels its storage node on the
       metal of Z, where a removed transistor leaves the label in place. The
       name comes from the rule table's storage_node. The critical-charge
       bench finds the node by that name and fails with a message that names
       the missing label.
     - tests/test_labels.py (one Z label on the metal of Z in each
       hysteresis cell) and test_missing_storage_label_fails in
       tests/test_qcrit.py. The TH23 [[fault]] entry is not built yet.
   * - RR4
     - On an early probe TH22 at ss, held at A = 1, B = 0 with Z high, the
       AC capacitance of Z was 17.3 fF at 1 GHz, 12.2 fF at 10 GHz and
       6.3 fF at 100 GHz. Pulses of 1 ps and 5 ps carrying 0.5, 5 and 15 fC
       moved Z 21 % to 32 % more than Q / C at 1 GHz predicts, so a 10 %
       bound fails a correct bench unless the frequency is tuned until it
       fits.
     - medium
     - C is taken at 1 GHz, Q is at most 0.1 x C x VDD, and the bound is
       35 %, which still catches a factor of 2 and a wrong sense. A separate
       session confirms the bisection at 0.9 and 1.1 times fc.
     - tests/test_qcrit.py: the comparison at 35 % with a swapped sense and
       a doubled C that must fail, test_confirmation_in_a_separate_session
       and test_short_pulse_carries_its_charge. At this library's other hold
       points the node moves less than Q / C, and the output held low misses
       the bound (doc/library.rst, section 5.3, two listed misses).
   * - RR5
     - One 6 ns transient of a TH22 at ss takes 1.2 to 1.5 s, so 78
       bisections of 15 runs at two corners take about 47 CPU minutes, and
       TH33N alone needs 11 wall minutes in one session. The pulses and
       outages add up to about 124 TDD (1,240 ns), or about 75 CPU minutes
       with the fills and cut windows. On 8 cores CI reaches about
       61 minutes.
     - medium
     - The bisection runs 9 steps to 1 fC from a bracket around a first
       estimate, the column with 10 fF on X is run at ss only, and cells and
       corners run in parallel. The estimate is 185 CPU minutes and 57 wall
       minutes on 8 cores, open until measured, and every CI step is timed.
     - The step times printed by .ci/run, in place. The critical-charge
       benches of the three central cells took 274 CPU seconds in all in the
       CI run of 2026-12-20 at commit dd4f63a, and 129 s wall for the
       longest (doc/library.rst, section 5.2). The 2-core
       CI timing is not done and stands in signoff/pending as
       plan:ci:two_cores.

5. Third reading: the routable central cells
============================================

A block of 184 central cells, placed and routed from the LEFs at 65 %
utilisation, ended detailed routing with no violation but failed the kit's
DRC at every gap that the placer left, and the LEFs carried no antenna data.
The design was revised for a routed block and read once more. The findings
and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 33 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - GR1
     - The routed block had 57 markers in the kit's DRC (NW.b 16, NBL.b 15,
       TGO.e 15, TGO.f 8, pSD.b 3) at the gaps between cells, because
       NWell, ThickGateOx and the tap pSD reach past the cell sides.
       wd_tap, two sites wide, could not fill an odd gap.
     - high
     - wd_tap is one site wide and fills every gap after detailed
       placement, so every row is filled from end to end.
     - signoff's drc, abutment, lvs, lef and original checks on the one-site
       wd_tap. test_rows_filled and test_empty_site_fails in
       tests/test_example.py on the example block. The kit's DRC run on the
       example's GDS (doc/library.rst, section 6). On ncl_demo,
       tests/test_floorplan.py requires every row filled end to end and
       fails on a copy with one filler removed
       (test_faulty_copy_fails[empty_site]), and signoff's routed check
       runs the kit's DRC on the block.
   * - GR2
     - The LEFs carried no ANTENNAGATEAREA or ANTENNADIFFAREA, so
       check_antennas reported no violation because it found no gate.
     - medium
     - wudrel/lef.py measures the gate area of every input and the
       diffusion area of every output on the layout.
     - test_library_antenna_areas_match_the_hand_figures and
       test_extra_gate_adds_exactly_its_area in tests/test_lef.py (wd_th22n_1
       A and B 2.34 um2, RESET_B 1.17 um2). test_antenna_gate_area in
       tests/test_example.py, which requires a ratio for every input pin of
       the example block.
   * - GR3
     - Counting every hold state of both nodes and the demonstrator's
       stage logic brings the injection and critical-charge runs to about
       58 wall minutes on 8 cores, against a plan of 45.
     - high
     - The budget is recounted, injection runs are sized from the first
       routed block's TDD, and each long bench gets a cap on its workers.
     - The step times printed by .ci/run, which include ``make demo`` and
       ``make hardening-demo``. In the CI run of commit e9cafb9 on a clean
       clone, ``make demo`` took 8 s and the whole run 658 s on 8 cores
       (characterisation 299 s, pytest 152 s, signoff 141 s). The same run
       pinned to 2 cores with taskset -c 0,1 took 8 s for ``make demo`` and
       1,351 s in all (characterisation 754 s, pytest 286 s, signoff
       229 s). The injection benches are not built yet, and the 2-core
       estimate of the complete design stands in signoff/pending as
       plan:ci:two_cores.
   * - GR4
     - A 10 fC EXP pulse at a 20 ps step delivered 9.2 fC and peaked 8 %
       low, because ngspice adds no time point inside the pulse.
     - medium
     - Injection strikes are written as a PWL with a corner every 2 ps,
       and the checker requires each strike's charge within 2 %.
     - The injection checker is not built yet. The critical-charge bench
       keeps its EXP source at a longest step of 10 ps and integrates every
       pulse's charge in the same run, within 1 % (doc/library.rst,
       section 5.1). A run of the bench on wd_th22_1 at slow_3p00V_125C with
       the longest step set to 1 ps (retries at 0.6, 1.3 and 0.4 ps) gave
       fc = 32.91 fC against 32.41 fC at 10 ps, on 2026-12-20 at commit
       1263a0e, so the 10 ps step reports 1.5 % less charge, not more.
       The command was ``python3 -c "import sys; from wudrel import qcrit;
       qcrit.LONGEST_STEP = 1e-12; qcrit.RETRY_STEPS = (0.6e-12, 1.3e-12,
       0.4e-12); sys.exit(qcrit.main(['wd_th22_1', '--corner',
       'slow_3p00V_125C', '--dir', 'build/qstep']))"``.
   * - GR5
     - A Verilog $recovery check on RESET_B is not applied by Icarus, and
       OpenSTA reports recovery and removal only against a clock, so
       neither checks the reset release in a self-timed block.
     - medium
     - No Verilog timing check is claimed. The README says so, and the
       demonstrator's gate-level model and the injection checker measure
       each RESET_B release against the next data edge of that cell.
     - test_icarus_applies_specify_only_with_its_flag in
       tests/test_verilog.py for the specify delays. The reset-release
       check is not built yet and stands in signoff/pending as
       plan:review:GR5.
   * - GR6
     - At 0.16 pF, the old max_capacitance, the output rise of every logic
       cell at ss was 1.83 to 1.91 ns, above a default_max_transition of
       1.6 ns, and the recovery and removal tables stopped at 0.8 ns.
     - low
     - Each output's max_capacitance is the load at which its slowest
       slew reaches 1.6 ns, and the constraint tables are indexed to
       1.6 ns.
     - tests/test_slew_limits.py: the built Liberty at both corners, a
       load just past max_capacitance that must fail, OpenSTA's slew check
       just inside and just past it, and a second simulation of wd_th22n_1
       at ss at its max_capacitance.
   * - GR7
     - filler_placement after global_connect leaves the fillers' VDD and
       VSS on no net.
     - low
     - global_connect runs again after filler_placement.
     - test_supply_pins and test_filler_off_supply_fails in
       tests/test_example.py. On ncl_demo, tests/test_floorplan.py checks
       every instance's VDD net against its row pair's supply and fails on
       copies of the database with a filler's VDD on no net and on another
       group's net (test_faulty_copy_fails with the cases filler_off_supply
       and filler_on_other_supply).

6. Fourth reading: characterisation cost on slower hosts
========================================================

On the hosts of 2026-12-21 every ngspice session ran 2.2 to 2.8 times as long
as on those of 2026-12-19 with the same decks, and CI of the central cells
took 1,676 s on 8 cores, 1,248 s of it characterisation. The plan for the
characterisation, the injection runs and the budget was read again against
the characteriser and slices of its wd_th33n_1 deck. The findings and their
coverage are listed below. BR2 and BR3 concern the injection benches, which
are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 33 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - A walk through the state graph that measures many arcs in one long
       transient must still replay each side state's history. In
       wd_th33n_1 every reset fall and every data fall leaves X at 0, so
       reaching A=0 B=1 C=0 after a reset fall takes 6 edges in a walk
       against 3 from a settled start. A covering walk needs at least 94
       edges per grid point against the 75 that the separate transients
       replay, and saves only their start-up solves.
     - high
     - The walk is dropped. Side states are screened at the four corners
       and the centre of the grid, the rest of the grid runs the slowest
       case of each arc and every case within 2 % of it at a screening
       point, and the recovery and removal bisections start from a bracket
       around the neighbouring point's limit (doc/library.rst, sections 2.3
       and 2.4). A second simulation at 0.1 ns and 0.04 pF runs every case
       and holds the screened entry to the entry of all cases within 1 % or
       1 ps.
     - tests/test_screen.py: picks in both orders, a case kept at 1.9 %
       and dropped at 2.1 %, a crossing between screening points found at
       1.5 % and missed at 2.5 %, the second simulation's limits, the
       bracket in ngspice with the limit inside it, just outside it on
       either side and never changing, and the second simulation of every
       logic cell at both corners in the build. The characterisation times
       of the CI runs are in doc/library.rst, section 2.6.
   * - BR2
     - The injection budget was computed at 1.6 CPU s per simulated ns
       (20 ps step, hosts of 2026-12-19). On today's hosts a 50 ps step
       costs 1.7 CPU s per ns, so the campaign needs about 101 CPU minutes,
       at least 13 wall minutes on 8 cores against the 8 planned.
     - high
     - The injection runs use a 100 ps longest step (1.2 CPU s per ns on a
       ring of 1,008 transistors). Each group's bench makes one short clean
       run and splits its strikes and outages over two runs that start from
       reset, about 2,000 simulated ns in all, 60 CPU minutes.
     - The CPU time of each injection run, printed by its bench in CI (not
       built yet, signoff/pending row plan:review:BR2).
   * - BR3
     - A 10 fC PWL strike with a corner every 2 ps over 250 ps took 558
       time points in 252 ps at a 50 ps longest step, against 32 in the
       nanosecond before, because ngspice cuts its step after every
       breakpoint. At the demonstrator's size one strike costs about
       30 CPU s, 30 CPU minutes for 60 strikes, whatever the longest step.
     - medium
     - The PWL has a corner every 2 ps through the rise and the peak (the
       first 30 ps) and every 10 ps in the tail, where a straight segment
       departs from the 50 ps exponential by about 0.3 %.
     - The injection checker's charge integration of every strike, and one
       strike compared at 5 ps and at 100 ps (not built yet, signoff/pending
       row plan:review:BR3).
   * - BR4
     - With the characterisation walks, the injection at 133 CPU minutes
       and the faults at 40, the earlier totals of 161 CPU minutes and 45
       wall minutes on 8 cores became about 280 and 68, over the 60 minutes
       of CI, and about 140 minutes on 2 cores.
     - high
     - The budget is restated from the screened characterisation (about 50
       CPU minutes for ten cells), the 100 ps injection (60) and the faults
       (24): 188 CPU minutes and about 49 wall minutes on 8 cores. The
       2-core time, about 95 minutes, stays open in signoff/pending.
     - .ci/run's step times, and the CI times on 8 and 2 cores in each
       change's closing note. The characterisation's share of this change
       is in doc/library.rst, section 2.6, and the open 2-core time in the
       signoff/pending row plan:ci:two_cores.
