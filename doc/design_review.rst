1  Design review
================

chops characterises sky130_fd_sc_hd cells in ngspice at the tt corner of
sky130A, writes its own Liberty of them, and compares OpenSTA's stage and path
delays on small designs with ngspice runs of the same paths at transistor
level. Before design work the plan was examined against the chops
specification for faults that can be shown with a concrete case, and the plan
was then fixed. This section keeps the result.

The kit is built in parts. The first part characterises nor3_4, a221oi_1,
inv_1 and nand2_1 and signs their Liberty off in CI. The second writes the
cases with their SPEF and SDC and times them in OpenSTA. A fix that belongs to a
part not built yet stands on the pending list (signoff/pending) with a plain
reason until the test or run that covers it is in place.


1.1  Findings of the plan review
--------------------------------

The findings of the plan review are given in the table below. Each failing
case keeps the figures that showed it on the kit's cells.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - a221oi_1 A1 falling (Y rising) at 100 ps into 5 fF gives 221, 242 and
       272 ps with B1 B2 at 00, 01 and 10. A merged table holds 272 ps while
       a case may run 00, which puts the own calculator 23% off on a clean
       design. A single non_unate group for fa_1 A to SUM reads 409 ps
       against 144 ps (+184%).
     - high
     - One timing group per related pin and sense, as in the kit. Each group
       table holds the slowest side state at every point, and that state is
       recorded. Every per-state table is kept in build/cells/CELL.json.
       Cases tie side inputs to the recorded state, and the own calculator
       reads the table of the state that is tied (the chops architecture,
       sections 4.2, 5 and 8.2).
     - The side-state tests of a221oi_1, fa_1, mux2i_2 and o2bb2ai_1
       (tests/test_sidestates.py) and the worst-merge test
       (tests/test_merge.py). chain_complex ties mux2i_2 S and fa_1 A in
       both senses, and fa_1 u3 on purpose to a state that is not the
       slowest. The tie check of the case step holds every other tie to
       the slowest state, and tests/test_cases.py holds the exemption.
   * - R2
     - On a 3 kOhm net driven by nor3_4 the own pi model gives C1 (near)
       1.46 fF and C2 (far) 23.15 fF, while report_dcalc prints C2=0.0014
       and C1=0.0230 (pF), because OpenSTA names the far capacitance C1. A
       comparison by name fails correct code and passes the planted swap. A
       second net gives 4.81 and 11.79 fF against OpenSTA's C2=4.78 and
       C1=11.65 (fF).
     - high
     - OpenSTA's pi model names are mapped to chops's by position in the
       tree, not by name (the chops architecture, sections 6 and 8.4).
     - tests/test_sta.py reads the report_dcalc text of a nor3_4 net built
       to these figures (C2=0.0014, C1=0.0230) and maps it to 1.4 fF near
       and 23.0 fF far. The consistency check of the own pi against
       report_dcalc reads the same positions on every net (R13).
   * - R3
     - adder_rtl mapped on the kit Liberty uses and2_0, clkinv_1, maj3_1,
       xnor2_1 and six other cells that have no own tables, so the own
       calculator gate cannot run on it. No design is mapped onto a library
       that chops wrote.
     - high
     - adder_rtl is synthesised with abc -liberty on the committed own
       Liberty sample (the chops architecture, section 5).
     - The case step maps adder_rtl in every CI run and fails when Yosys
       picks a cell outside the own sample, and tests/test_cases.py holds
       the same rule. The own calculator gates run on adder_rtl's 61 stages
       and 14 timed paths in every CI run.
   * - R4
     - After chain_basic is simulated, a far segment is changed from 1 kOhm
       to 5 kOhm and annotate is run alone. The SDF carries the new SPEF's
       digest over delays from the old one, and the round trip passes.
     - medium
     - The simulate step records the digest of the SPEF that its decks were
       built from. The SDF writer copies that digest and refuses a changed
       SPEF, and the round-trip script refuses a stale SDF before read_sdf
       (the chops architecture, sections 7.1 and 9).
     - spice_stages.csv records the SHA-256 of the SPEF its decks were
       built from, and tests/test_paths.py holds it to the committed file.
       tests/test_sdf.py changes chain_basic's far segment of n3 (n3:2 to
       u7:A) from 333.333 to 1666.665 Ohm after simulation. annotate
       refuses in one line naming both digests and leaves the earlier SDF
       as it was, and the read-back refuses that SDF before OpenSTA starts,
       as does read_sdf.tcl before read_sdf.
   * - R5
     - A net has a near off-path receiver at 755.1 ps and a far on-path one
       at 779.5 ps. A check of each row against the previous row's arrival
       plus its delay fails in either row order (804.2 ps).
     - medium
     - Each row is checked against the arrival of its own from-pin, and every
       net arc is measured from the driver pin (the chops architecture,
       section 6).
     - The arrival check of every stage table in CI, and tests/test_sta.py
       on that net in three row orders and with planted wrong arrivals.
   * - R6
     - nor3_4 C rising at 1.5 ns on the lightest net measures -11.5 ps in
       SPICE and +3.6 ps in OpenSTA. The ratio (STA - SPICE) / SPICE reads
       -131%, optimistic in sign while STA is 15 ps pessimistic, and it is
       unbounded near 6.7 fF.
     - medium
     - Stage error is divided by the larger of the SPICE stage delay's
       magnitude and 40 ps. The error in ps and the plain ratio are reported
       beside it (the chops architecture, section 10.1).
     - tests/test_paths.py on a negative, a near-zero and a large SPICE
       delay, each with STA above and below it. The stage tables in
       build/reports carry the error in ps and the ratio beside it.
   * - R7
     - In tristate with A held at 1, OpenSTA's worst max path to y rising
       runs through the Z fall enable arc (282 ps), which cannot occur. The
       deck waits for an edge that never comes, so the gates on that path
       cannot run.
     - high
     - Paths are chosen with -rise_through or -fall_through at Z by the edge
       that the held A allows. The impossible edge gets set_false_path with
       its reason beside it, and separate cases hold A at 0 and at 1 (the
       chops architecture, section 5).
     - tristate_a0 and tristate_a1, whose SDC false-paths the enable edge
       that the held A cannot give, each with its reason. The stage step
       fails when an endpoint edge listed as false has a path or an
       unlisted one has none, and tests/test_cases.py holds the false paths
       of both cases.
   * - R8
     - A 0.5 ps step over 7 ns costs 2.7 s per fa_1 point, so 6,468 points
       take about 90 minutes on 2 cores. A 10 ps step puts the fa_1 SUM slew
       13% off at 10 ps and 0.5 fF. The 10/90 fault rebuilt the whole
       library.
     - high
     - Each point gets its own stop time and maximum step from its input
       slew and expected output slew. A 600 ps span at a 5 ps step held fa_1
       within 0.5 ps of a 0.2 ps step. Each fault rebuilds one cell only
       (the chops architecture, sections 4.6, 7.3, 12 and 14).
     - The step-rule test on inv_1 (tests/test_step_rule.py), which runs the
       fastest and slowest grid corners at the chosen step and at a tenth of
       it, and the measured time of the CI run on 2 cores in each closing
       note. The 10/90 fault rebuilds inv_1 alone. The path decks take their
       step from the smallest OpenSTA slew of the deck by the same rule.
   * - R9
     - nor3_4 C rising at 50 ps drives 5 kOhm and 60 fF in four segments.
       With one ramp at the Ceff slew the near net delay is 27.0 ps against
       36.4 ps (-26%) and the far one 125.2 ps against 139.8 ps (-10.4%),
       while the cell delay is within 3.4%.
     - high
     - A Thevenin driver (a ramp behind a resistance) is fitted at Ceff, a
       second Ceff is matched for the slew, and the exact response of the RC
       tree gives the net delays (the chops architecture, sections 8.2 and
       8.3).
     - The own calculator gate on that net in the resistive case, in every
       CI run, and the total-C [[fault]], which that gate catches there.
       The Thevenin ramp was replaced by the cell's own current (R12, H2).
   * - R10
     - A SPICE load taken as total charge over swing is about the total
       capacitance (64.6 fF on the net of R9). The own Ceff of 16.1 fF then
       reads as -75%, and the total-C fault would agree with it.
     - medium
     - SPICE Ceff is the charge delivered up to the driver pin's threshold
       crossing over the voltage change to it. The total charge is a column
       of its own (the chops architecture, section 7.2).
     - tests/test_paths.py runs an inv_1 through a zero-volt source into
       one 10 fF capacitor, where the SPICE Ceff must come within 0.2 fF.
   * - R11
     - The clamp fault's stage (nor3_4 C at 1.5 ns) gives -2.5 ps with 3 fF
       of wire and real receivers, and +22.6 ps with 6 fF. At case loads the
       clamp would change nothing.
     - medium
     - That stage gets the lightest line (2 fF, 50 Ohm) and inv_1 receivers,
       and its SPICE delay is held at -10 ps or below before the fault relies
       on it (the chops architecture, sections 5 and 12).
     - tests/test_paths.py simulates chain_basic and holds that stage at
       -10 ps or below (-11.55 ps in run D), which the clamp fault's entry
       runs. tests/test_sdf.py applies the same patch to a copy of the
       project, and the SDF round trip then fails on u1/Y of y rising.
   * - R19
     - chain_basic timed again with its seven side ports as netlist
       constants but the case's own SPEF: OpenSTA prints "Warning 1650 ...
       net aoi_a1 not found" for each of the seven nets, and the STA runner,
       which refuses any warning, fails the leak timing.
     - medium
     - The constants timing reads a SPEF without the tied nets' ``*D_NET``
       blocks and ``*PORTS`` lines and an SDC without their delay,
       transition and case-analysis lines, both read back and compared
       with the case's own, under the same no-warning rule (the chops
       architecture, section 6).
     - tests/test_leak.py: the case's own SPEF with the constants netlist
       is refused with the seven warnings, and the written SPEF runs clean.
   * - R17
     - tristate_a1, path en to y_en: an SDF rise and fall pair on the
       ebufn_2 TE_B to Z arc, (0.2501) (0.2602), is read by OpenSTA 3.1.0
       without a message and ignored, so u1/Z keeps the table's 0.3045 ns
       and the arrival is 54.4 ps off the annotated sum. The six-value form
       puts 0.2501 ns on u1/Z.
     - high
     - Three-state arcs are written in the six-value form, enable delays in
       Z1 and Z0 and disable delays in 0Z and 1Z, and the writer refuses a
       two-value entry on a three-state arc (the chops architecture,
       section 9).
     - tests/test_sdf.py: the round trip of the enable paths of
       tristate_a0 (Z0) and tristate_a1 (Z1), the writer's refusal of two
       values on TE_B to Z, and a pair written into the SDF outside the
       writer, which OpenSTA reads without a message and the read-back
       fails as an arc that is not annotated.
   * - R21
     - Nothing independent held receiver_capacitance2. signoff does not
       simulate it, so on d3bb3dc a library with it halved, its rise and
       fall tables swapped or the late charge counted passed every test
       (inv_1 A rising at 10 ps: 0.81, 1.76 and 2.25 fF against the
       segment's 1.62 fF).
     - medium
     - receiver_capacitance2 is held at 10 ps on each edge of inv_1 A and
       nor3_4 C to a second run that integrates the source current with
       ngspice's own ``meas ... integ`` from the pin's ``meas ... when``
       crossing to the end of the ramp, within 1 %, in the deck and in the
       committed library (the chops architecture, sections 4.5 and 8.3).
     - tests/test_receiver.py


1.2  Cases from the second reading
----------------------------------

A second reading of the plan and the chops specification raised five more
cases. They were found by reasoning. All five hold for the plan, and D5 was
also shown by a run of the characteriser. Where the action below differs from
the chops architecture, the action applies.

The cases are listed in the table below, numbered as they were raised.

.. list-table:: Cases from the second reading
   :header-rows: 1
   :widths: 5 35 33 27

   * - ID
     - Failing case
     - Action
     - Covered by
   * - D1
     - The kit median gate takes the median of the signed stage error. Five
       stages of 100 ps in SPICE that OpenSTA puts at 40, 45, 50, 55 and
       60 ps give a median of -50%, and errors of -60, -50, 0, +50 and +60%
       give a median of 0. Both pass the 25% bound although their median
       error size is 50%, and the optimistic set is the one that matters
       most for margin.
     - The gate will be the median of the absolute stage error, at most 25%.
       The signed error stays in the reports.
     - tests/test_paths.py with an all-negative set and a mixed-sign set,
       and the kit median gate of ``python -m chops compare`` in every CI
       run.
   * - D2
     - In adder_rtl the side inputs of a timed path are internal nets, often
       driven by the switching signal. Take an XOR of p and c built from four
       nand2_1 (n1 = nand(p, c), n2 = nand(c, n1), n3 = nand(p, n1),
       y = nand(n2, n3)) with p at 1 and c switching. The path through c, n1,
       n2 and y has no case value for the side pin c of n2. Wired to the real
       c, n2 stays at 1 apart from a glitch, so the stage has no valid delay.
     - For RTL cases a sensitising side state is chosen for each cell arc on
       each timed path and recorded. The deck ties those pins locally, and
       the own calculator reads the same record.
     - The path decks choose, for every cell on a timed path of adder_rtl,
       the state that build/cells records as slowest for its pin and output
       edge, tie it at the cell, and record it in side_states.csv and the
       side_state column of spice_stages.csv. The own calculator reads that
       column for every stage of every case.
   * - D3
     - The plan allows a class of arcs a bound of up to twice the listed one
       when a reason is measured. An own calculator that misses by 8 ps on
       100 ps falling arcs fails the 5 ps bound, but passes once a cause is
       written and 10% is set for the class, and no miss is listed. The same
       rule would allow a 50% kit median and a 20% timed-path bound.
     - The bounds are fixed at the chops specification's values. A measured
       reason is written beside a listed miss and never changes a limit.
       This replaces the last paragraph of the chops architecture,
       section 11.
     - The project's configuration (signoff/chops.toml) sets no wider bound.
   * - D4
     - OpenSTA's arrivals include the SDC input delay, and the SPICE
       arrivals are matched to them. With an input delay of 1.00 ns and a
       path of 0.30 ns in SPICE and 0.42 ns in the own calculator, the
       arrivals are 1.30 and 1.42 ns. That is a 9.2% error, which passes the
       10% gate, while the path delay is 40% off. A larger input delay
       loosens the gate further.
     - The timed-path error will be divided by the SPICE path delay, taken
       from the first input's threshold crossing to the endpoint's crossing
       with the input delay left out.
     - The timed-path gate in every CI run, over the span of H4.
   * - D5
     - Refinement tests each interval centre and splits the interval when it
       misses. An interval whose centre is 4% off is kept, and the final
       check simulates the same centre again, so it passes by construction.
       A delay curve that bends both ways inside an interval can be near its
       table value at the centre and more than 5% off a quarter of the way
       along, and that check never sees it. The first inv_1 run showed it.
       With refinement on midpoints alone every midpoint came within 0.94
       of the bound, while the off-centre point at 0.39 ns and 1.08 fF
       (Y falling) missed by 1.10 of it (2.20 ps).
     - Fixed in the characteriser. Refinement simulates the midpoint of
       every interval on the grid lines of the other axis and the centre of
       every grid cell, and it splits an interval whose point misses three
       quarters of the bound. The unseen check then simulates, in every grid
       cell, the point at 0.3 of the slew interval and 0.7 of the load
       interval, and only those points are called unseen. Refinement never
       simulates a point at those fractions.
     - The characteriser's unseen-point report, the per-cell results in
       build/cells/CELL.json and the test of the grid rule, in the first
       part (tests/test_grid.py, the chops architecture, section 4.3).


1.3  Findings of the first characterisation
-------------------------------------------

The first runs of the characteriser on the four cells showed one more fault of
the plan, given in the table below with its measured case.

.. list-table:: Findings of the first characterisation
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The plan takes each group's slew from the run with the largest
       delay. On a221oi_1 A1 with Y falling, at 10 ps and 0.5 fF, the side
       states B1 B2 = 00 and 10 give 24.82 and 24.84 ps of delay but 27.4
       and 34.2 ps of slew. The slew table jumps where the slowest state
       changes, no added grid point can interpolate it, and refinement split
       the A1 and A2 axes to 49 by 35 points without meeting the bound.
     - high
     - The slew table takes the largest slew over the group's side states
       at every point, on its own. The state that gives each point's delay
       and slew is kept, and refinement and the unseen check simulate both.
     - The worst-merge test (tests/test_merge.py) and the unseen points of
       a221oi_1 in every CI run.


1.4  Findings of the first cases
--------------------------------

Writing the cases showed two more faults of the plan. They are given in the
table below with their measured cases.

.. list-table:: Findings of the first cases
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The plan ties each side input to the slowest state of the arc's
       group, but the slowest state is recorded per output edge. On
       a221oi_1 A1 it is A2 B1 B2 C1 = 1100 for Y rising and 1000 for Y
       falling (build/cells of the characterisation at commit c9cf002).
       One case analysis serves both endpoint edges of a case, so one of
       the two timed paths would run a state that its table does not hold.
     - medium
     - A case ties a pin only where one state is the slowest for both
       output edges (chain_basic uses a221oi_1 B1, whose slowest state is
       A1 A2 B2 C1 = 1010 on both). The case step checks every tie against
       build/cells and fails when it is not the slowest state of both
       edges.
     - The tie check in ``python -m chops cases`` in every CI run, and
       tests/test_cases.py with a tie off the slowest state of each edge.
   * - E2
     - The plan gives every net a near and a far receiver, but a mapped
       design has nets with one receiver. In adder_rtl, mapped by Yosys 0.69
       onto the four-cell sample, 37 of the 67 nets have one (30 a cell
       pin, 7 an output port).
     - low
     - The generator adds an inv_1 load (near_N, output open) at the near
       end of every switching net with one receiver. Side inputs held by
       case analysis switch no path and keep their single receiver.
     - The receiver check of the case step, which fails on a switching net
       with fewer than two receivers, and tests/test_cases.py.


1.5  Findings of the second four cells
--------------------------------------

Characterising mux2i_2, fa_1, o2bb2ai_1 and ebufn_2 showed four more faults of
the plan, and reading the ebufn_2 tables in OpenSTA a fifth. They are given in
the table below with their measured cases.

.. list-table:: Findings of the second four cells
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The plan measures a release until Z has moved 10 % of the swing
       towards the rail of a 10 kOhm pull resistor, as though Z started at
       the other rail. The resistor loads the driver, so Z stands at 0.25 V
       with A low and at 1.03 V with A high before TE_B rises. Counted from
       the rail, the 10 % point (0.18 V) lies below the start with A low,
       and the delay would be negative at every point.
     - high
     - The 10 % is counted from the level that Z holds before the TE_B
       edge.
     - tests/test_measure.py on synthetic releases from 0.25 V and 1.03 V,
       with a case just short of 10 %, and tests/test_three_state.py
       against a deck timed by ngspice's own measures.
   * - G2
     - A resistor that holds Z at the other rail before an enable edge
       loads the driver after it. At 5 fF and 100 ps, 100 kOhm moved the
       enable slew by 12 % and 1 MOhm by 1 % against 100 MOhm.
     - medium
     - The enable deck holds Z through 100 MOhm, which leaves Z within
       1 mV of the rail before the edge.
     - signoff's arcs check, which simulates the enable arcs with Z starting
       at the other rail, and tests/test_three_state.py on the start level.
   * - G3
     - A three_state_disable group with delay tables alone draws OpenSTA
       warning 1210 (missing rise_transition and fall_transition), which
       fails the liberty check. A released output has no driven edge to
       measure.
     - low
     - The disable group's transitions are written as Liberty's scalar 0,
       as in the kit. No figure of chops rests on them.
     - signoff's liberty check in every CI run, and tests/test_writer.py.
   * - G4
     - The sweep deck loaded only the output being measured and left a
       second output open. On fa_1 CIN falling to SUM rising, at 53.13 ps
       and 8.82 fF with A B = 01, SUM took 394.5 ps with COUT open and
       381.1 ps with COUT at the same load, and signoff's run of the arc,
       which loads both outputs alike, gave 381.1 ps. The table then stood
       0.70 of the bound above signoff's figure.
     - medium
     - Every output of the cell carries the point's load in the sweep deck,
       as it does in the capacitance deck.
     - signoff's arcs check on fa_1 in every CI run.
   * - G5
     - ebufn_2 decks loaded Z with the index, but OpenSTA adds Z's declared
       capacitance: 131.04 ps against 102.32 ps into one inv_1.
     - high
     - Decks load Z with the index less Z's own capacitance of the edge.
     - tests/test_three_state_load.py


1.6  Findings of the redesigned reducer
---------------------------------------

A study of 18 single stages of the four first cells showed that the
first reducer could not meet the own-calculator bound, and the reducer was
redesigned around the receivers' threshold capacitance, the cell's own current
waveform and the exact tree (the chops architecture, section 8). A reviewer
who had no part in the redesign read it against the specification and the
study. The findings are given in the table below, each with what now stands
in place of the plan's figure.

.. list-table:: Findings of the redesigned reducer
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - nor3_4 into 5 kOhm and 60 fF (the net of R9). The lumped-load current
       at Ceff, about 10 fF, delivers at most 17.9 fC into 63 fF, so the far
       inv_1 never passes 0.28 V and the next stage has no input slew. Every
       far receiver fails the same way where Ceff is below 0.8 of the total.
       The receiver part of the redesign rests on the same study, in which a
       receiver drew 74 to 84 % of its full-swing charge up to its 50 % point
       on a falling input and 77 to 109 % on a rising one.
     - high
     - After the driver pin's threshold crossing the driver is the cell's
       own current against the pin's voltage, which falls to zero only at
       the rail, so every node charges to the rail (H2 below replaces the
       plan's single resistance). Every receiver is its
       receiver_capacitance1 up to its own threshold and its
       receiver_capacitance2 after it.
     - tests/test_own.py: on the R9 net both inv_1 receivers pass the upper
       slew threshold on both edges, far later and slower than near. Run I
       puts the near receiver's net delay at 39.50 ps against the ramp
       rerun's 35.57 ps on the fast edge and 74.72 against 74.15 ps on the
       slow one.
   * - R13
     - With the pi out of the gated delay, a swapped pi changes only figures
       that nothing gates, so the planted fault fails no check. Gating the
       pi playback instead fails the correct pi on the same net (+2.2 ps
       against 2 ps).
     - high
     - The own pi, computed with the Liberty pin capacitances that OpenSTA
       uses, must equal report_dcalc's pi within 1 % per element, with
       names mapped by position. The check fails CI and catches the swap.
       Playback misses are listed by net.
     - The pi-swap [[fault]] (caught on the resistive case's nets) and
       tests/test_own.py on the r9 and r2 nets. Run I: 110 pi models, the
       worst 0.006 % apart, which is the stage table's rounding. The pi
       playback of the R9 stage gives +1.37 ps, 0.69 of the bound.
   * - R14
     - The disabled ebufn_2 Z pin on the tristate line has no receiver
       model. Dropping it moves A to Z by about 24 ps against a bound of
       about 10 ps.
     - medium
     - The plan's constant pin capacitance missed in its turn (H1 below).
       A disabled driver's Z pin is measured like a receiver.
     - The tristate cases through the own calculator gate in every CI run.
   * - R15
     - SPICE Ceff by charge (12.1 fF on the R9 net) and the own
       delay-matching Ceff (10.3 fF when the delay is right) are different
       quantities, so gating Ceff at 5 % fails correct code.
     - medium
     - Only the cell delay is gated. The own Ceff is reported beside the
       lumped load at which the own table gives the ramp rerun's delay, and
       the SPICE charge Ceff stands in its own column.
     - build/reports/own_stages.csv. Run I, R9 net, fast edge: own Ceff
       15.23 fF, delay-matching load 14.82 fF, charge Ceff 14.13 fF, total
       64.11 fF.
   * - R16
     - The weighted sum of receiver_capacitance1 and 2 equals the full-swing
       charge by construction, so swapping the rise and fall tables passes
       it, while on the slow nor3_4 stage the swap moves the delay 5 to 6 ps
       against 2 ps.
     - low
     - receiver_capacitance1 is held to a second run that integrates the
       source current with ngspice's own measure, and the rising and
       falling values must differ in the measured direction.
     - tests/test_receiver.py on inv_1 A at 150 ps: 1.9242 fF rising and
       1.6374 fF falling, each within 0.003 % of the second run.


1.7  Findings of the own calculator
-----------------------------------

Building the own calculator on the six cases showed four more faults of the
plan. They are given in the table below with their measured cases, from the
ramp reruns and chained runs of run H.

.. list-table:: Findings of the own calculator
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A disabled ebufn_2 on a bus loads the line by its charge over the
       full swing (3.18 fF). tristate_a1 u8 A rising then reads 218.30 ps
       against the ramp rerun's 203.82 ps, 1.42 of the bound. With A at 1
       a rising Z draws only 1.07 to 1.12 fF up to its threshold and
       5.23 to 5.28 fF after it, and with A at 0 the split is the other
       way round.
     - high
     - The Z pin of a disabled driver is measured like a receiver, in two
       parts, for every data state over the slews of its arcs. The own
       calculator holds its enable pins at the off level and its data pins
       at their ties.
     - tests/test_own.py on both tristate cases. Run I: u8 at 0.30 of the
       bound.
   * - H2
     - After the threshold the plan drives the tree through one resistance
       fitted between the record's 50 % and 90 % crossings. On the R9
       stage's fast edge the driver pin then reaches 80 % at 72.2 ps
       against SPICE's 57.3 ps, and on the slow edge the near receiver
       crosses 15.5 ps early, because the cell's current does not fall as a
       resistor's does.
     - medium
     - The driver follows the record's own current against the pin's
       voltage, linear between the record's segments and falling to zero
       at the rail past the last one.
     - tests/test_reduce.py on a current that falls with voltage. Run I:
       the slow edge's near receiver 0.6 ps late. The fast edge's pin still
       lags at 90 % (139 ps against 97 ps), which is listed as a weakness:
       the record's current is the load's share, and the cell's own output
       capacitance takes a larger share at a lumped load's faster edge.
   * - H3
     - Handing the next stage the 20 to 80 % slew of the own net solution
       ignores the waveform's tail. resistive y_near rising reads -12.3 %
       against the chained run, past the 10 % gate, at the near receiver
       that section 3.4 of the datasheet finds 45.7 ps slower than a ramp.
       Over all 143 chained stages the own table at the chained 20 to 80 %
       slew misses the chained delay by a median 0.51 and at worst 4.58 of
       the bound.
     - high
     - The next stage is given the slew of a ramp through the pin's delay
       threshold with the edge's own slope up to the upper slew threshold.
       Over the same 143 stages that gives a median 0.36 and a worst 1.63.
     - The timed-path gate in every CI run. Run I: worst path +3.63 %.
   * - H4
     - The timed-path gate needs a start. The input port's net is driven by
       an ideal source, not a cell, so the own calculator has no driver
       record for it.
     - low
     - The path runs from the first cell input's threshold crossing to the
       endpoint's, in the own calculator and in the chained run alike. The
       SDC input delay is left out (D4).
     - The timed-path gate in every CI run, which reads both spans.


1.8  Findings of the failure review
-----------------------------------

A reading of the code at d3bb3dc looked for runs and inputs that end as a
pass, a value or a silent skip when they cannot be read. Each case below was
run on a copy of that code, and each covering test fails on it.

.. list-table:: Findings of the failure review
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A session point whose load ``alter`` names a missing device prints
       ``Error: no such device or model name cload_y`` and returns, so both
       points of the session cross at 112.07 ps. A transient stopped by
       ``Timestep too small`` returns a waveform cut at 3.93 of 5 ns, and a
       batch deck with three ``Error:`` lines exits 0 and prints its end
       mark.
     - high
     - Every session reply and batch log is scanned for error, warning,
       ``timestep too small``, ``aborted`` and ``no such command`` lines,
       and the first one fails the job, quoted. A session's echo of a
       command it was sent is skipped, because a file name may hold any
       word. Every waveform must reach its stop time within a step, or end
       on the deck's own halt flag, which is now written with the point.
       Recomputing the halt condition from the waveform instead failed 289
       of 28,813 points whose output stopped exactly on the 1.782 V level.
       Every input's measured slew must be within 0.5 % of the request.
     - tests/test_ngspice_scan.py, on real ngspice sessions and decks and
       on a real inv_1 session log and the chain_basic path deck log, in
       which the scan finds nothing. Over the main job's 28,813 sweep
       points the measured input slew is at most 8e-9 off the deck's ramp.
   * - F2
     - One SPICE ``delay_ps`` of chain_basic set to ``nan`` reads a kit
       median of 23.06 % where six of eight stages 50 % off give 47.13 %,
       and all set to ``nan`` reads ``nan%``. Both pass.
     - high
     - One reader takes every stage, ramp and playback table. It refuses
       an empty, garbled or non-finite value by file, line and column,
       unless the column may be empty there. Every median and worst
       refuses an empty or non-finite list, naming what it was taking.
     - tests/test_finite.py on the committed chain_basic stage tables.
   * - F3
     - The playback took 0.0 for a load it could not find. It counted a
       net driven from an input port as a cell output's load. The path
       and ramp decks took 0.0 for a kit pin without capacitance and for a
       net missing from the SPEF or the design.
     - medium
     - Each missing load raises by name. An output pin on no net is the
       one load that is zero, and it is given so explicitly. No figure
       moved.
     - tests/test_finite.py, tests/test_own.py
   * - F4
     - The own report counted only the stages it had, the tail median
       dropped rows without a share, and a measured Ceff of 0.0 printed as
       a dash.
     - low
     - A report states how many rows it could not compute and why, and a
       zero prints as 0.00.
     - tests/test_finite.py
   * - F5
     - ``chops second`` printed "listed miss" and exited 0 with the loaded
       write_path_spice deck 30 ps off. A far receiver put 30 ps before the
       near one was written to misses.txt and ``chops compare`` exited 0.
     - high
     - A listed miss states its figure as the first number in ps of its
       pending row's reason. The step that measures it fails when the
       miss is not listed, when it grows past the stated figure by more
       than half a unit of its last digit, and when a listed item no
       longer misses. Order misses are keyed per net and the figure is the
       largest shortfall of the far receiver's arrival or slew. The loaded
       write_path_spice deck is held to 1 ps.
     - tests/test_order.py on the chain_basic stage tables,
       tests/test_second.py, tests/test_pending.py
   * - F6
     - Rows keyed ``own/stage-bound``, ``reduce/path-error``,
       ``kit/median`` and ``accuracy/own-paths`` passed ``chops pending``,
       which caught a gate only by the spelling of its key.
     - high
     - A key starts with one of the prefixes cells, corners, steps,
       checks, faults, netlists, paths and playback, or is one of
       signoff's own NAME:CHECK keys other than arcs and reference. Any
       other key fails, and so does a key that names a gate.
     - tests/test_pending.py
   * - F7
     - With a failing inv_2 record the assembly printed "left out" and
       exited 0, and the pending list passed without a row for it. A
       written cell whose record lacks an edge's table lost that group
       without a word.
     - high
     - A left-out cell needs a row (``cells/CELL`` or signoff's
       ``NAME:liberty:CELL/CORNER/present``) whose reason holds its
       measured error, and a row for a cell that is not left out fails.
       Every kit timing table of a written cell, by related pin, output,
       sense and timing type, must be in the written library.
     - tests/test_assembly.py, tests/test_writer.py
   * - F8
     - CI accepted signoff's OPEN verdict, which exits 0 when all that
       failed stands on the pending list, whatever the list holds.
     - medium
     - CI passes on OPEN only while the pending list holds rows, and the
       README says that only SIGNOFF PASS is signed off.
     - .ci/run
   * - F9
     - The slew function that the 10/90 fault patches also measures each
       point's input ramp, so with the input-slew check of F1 the fault's
       build (inv_1 characterised again alone) stops with the input 33.3 %
       off the request. signoff counts a build that fails as no catch, and
       the fault failed the sign-off of the first clean-clone run of F1.
     - medium
     - The fault's entry runs the inv_1 sweep points of
       tests/test_step_rule.py as its own test, which passes on a clean copy
       and fails in the faulty one with the input slew 33.3 % off. The
       check is not moved out of the shared slew function, which would
       leave the input ramp measured by other code than the tables.
     - The thresholds-10-90 entry of signoff/chops.toml in every CI run.


1.9  Findings of the case review
--------------------------------

Three faults were shown on the code at d3bb3dc with a case each (K1, K2 and
K5). They are given in the table below with the faults that the fixes
themselves raised.

.. list-table:: Findings of the case review
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A design laid out as a case folder (netlist.v, CASE.spef and
       CASE.sdc) ran through ``chops stages``, but simulate, rerun and
       reduce stopped with a traceback ending in ``KeyError`` at
       ``CASES[name]``. It ran only after its input transitions, output
       load and ties were typed into the generator's definitions, which
       repeat what the SDC says with nothing comparing the two.
     - high
     - Every step after the writer reads input transitions, output loads,
       case analysis and false paths from the case's SDC through a strict
       reader of the subset that chops writes, and takes the buses from
       the SPEF's nets with several cell drivers. A name that is neither a
       case folder nor a generator case fails in one line on every step.
       A case whose SDC holds a port by case analysis must tie every side
       pin on its paths.
     - tests/test_foreign.py runs every step on a four-cell folder case
       with the committed records, and holds a chain_basic deck to its
       edited SDC. tests/test_constraints.py
   * - K2
     - OpenSTA 3.1.0 merges into an output's slew the slew of an arc whose
       from-pin is held by set_case_analysis. A nand2_1 with B on a port
       held at 1 with a 1.5 ns transition reads 169.7 ps of slew at its
       output and 242.9 ps of arrival at y behind an inv_1, against
       28.9 ps and 182.3 ps with B tied to 1'b1 in the netlist.
     - high
     - Every case is timed again with its side inputs as netlist
       constants, and each stage table row carries the difference in delay
       and slew (port ties less constants). Both timings must hold the same
       paths and rows. The kit median stays on the port ties, and the leak's
       median and worst per case are reported beside it. The largest leak
       of the committed cases is 109.9 ps of slew at chain_complex u12/Y.
     - tests/test_leak.py holds the nand2_1 leak above 100 ps, fails with
       a message if the installed OpenSTA no longer leaks, and finds none
       on the constant-tied copy.
   * - K3
     - With the stage step free of the generator's definitions, a folder
       case could not say which output edges its false paths leave with no
       path. OpenSTA's unconstrained path search does not report false
       paths: tristate_a1's y_en rising gives no path either way.
     - medium
     - Every output edge is listed with its path count. An edge with no
       path is accepted only where OpenSTA finds one once the SDC's
       set_false_path lines are left out, and the constants timing must
       agree edge for edge.
     - tests/test_sta.py on both tristate cases and on edges that the
       false paths do not explain.
   * - K4
     - The constants netlist of tristate_a0 ties both inputs of u9, which
       shares bus_data with u8. OpenSTA 3.1.0 then gives u9/Z no slew and
       u10/A and u11/A a slew of 0 ps, against 243.6 ps with port ties,
       which read as a false leak of 75.0 ps at u11.
     - medium
     - The ties of a cell whose every input is tied and whose output
       shares a net with another driver stay on ports in the constants
       timing, and the step names them. A zero slew on a path row in either
       timing fails by pin.
     - tests/test_leak.py
   * - K5
     - receiver_capacitance2 counted the charge that the pin draws after its
       input has reached the rail. nor3_4 C falling at 13 ps read 10.31 fF
       against 6.01 to 6.06 fF over the ramp's second segment (an
       independent run), and at 10 ps in run K 10.34 against 6.07 fF. Over
       every pin and slew the old value lay 19 % below to 71 % above the
       segment's charge.
     - medium
     - receiver_capacitance2 is the charge from the pin's delay-threshold
       crossing until it reaches the rail at the end of its ramp, over the
       voltage change across that segment, and the library declares both
       segments in a char_config group. The charge to the end of the run
       stays in the record as settled_capacitance2, which the own
       calculator keeps: with the segment's value the worst timed path moves
       from +3.63 % to -6.18 % (run K).
     - tests/test_receiver.py, tests/test_writer.py


1.10  Findings of the SDF round trip
------------------------------------

Building the SDF writer and its read-back into OpenSTA on the six cases
raised the choices below.

.. list-table:: Findings of the SDF round trip
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - One SDF cannot hold two values of one arc-edge. adder_rtl u3/A
       falling to Y rising is 250.1006 ps on sum[0] rising and 249.9719 ps
       on sum[2] rising, and resistive u1/C falling is 331.3174 ps on y_far
       and 331.3046 ps on y_near.
     - medium
     - A case whose arc-edges differ by more than the rounding between
       paths gets one SDF per path, as build/cases/CASE/sdf/CASE.PATH.sdf,
       and no CASE.sdf. The report lists the arcs that forced it. The
       writer removes every earlier SDF of the case, and the read-back takes
       the files it needs from spice_stages.csv.
     - tests/test_sdf.py
   * - S2
     - An arc-edge measured on two paths within one unit of the rounding
       (chain_complex u8/Y to u10/A, 20.9103 and 20.9104 ps) has no single
       measured value to write.
     - low
     - The rounded midpoint is written, which keeps the error of both
       within one unit.
     - tests/test_sdf.py
   * - S3
     - A non-unate arc measured from both input edges into one output edge
       cannot go into one unconditional IOPATH.
     - low
     - The writer refuses it by name. No committed case has one.
     - tests/test_sdf.py
   * - S4
     - The writer's refusal of a two-value three-state entry is the only
       guard of R17, and a form that OpenSTA ignores leaves the table's
       delay in place with no message.
     - medium
     - Every arc of a compared path must report itself annotated after
       read_sdf, or the read-back fails by name.
     - tests/test_sdf.py


1.11  Findings of the analysis
------------------------------

Building the histograms, the list of misses and the regression on the six
cases raised the choices below.

.. list-table:: Findings of the analysis
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A net arc's error taken as a share over the 40 ps floor of the stage
       error puts every net arc near zero, so the net classes of the
       histograms would show nothing.
     - low
     - Cell classes use the stage share of the stage tables, the own figure
       a signed share of 5 % or 2 ps, and net classes the error in ps. The
       far class holds the receiver of most resistance from its driver, and
       a receiver alone on its line.
     - tests/test_histograms.py
   * - A2
     - The first list of order misses chose between two paths' shortfalls
       of one net pair by their text, which kept the smaller.
     - low
     - Each net pair and edge is listed once with its largest shortfall.
     - tests/test_misses.py
   * - A3
     - The plain kit-over-own offset points the wrong way where the own
       delay is near zero: chain_basic u1 C rising reads 3.17 ps in the kit
       and -1.45 ps in the own table, a ratio less one of -3.19.
     - medium
     - The offset is (kit - own) / max(\|own\|, 40 ps), the floor of the
       stage error, which equals the plain ratio wherever the own delay is
       40 ps or more. Both tables are read at OpenSTA's input slew and
       Ceff, where the kit lookup must give OpenSTA's own cell delay within
       0.01 ps.
     - tests/test_regression.py, against a hand calculation on chain_basic
       u3 from the committed tables.
   * - A4
     - An ebufn_2 enable arc has no group of the sense that its edges
       suggest, because the output edge follows the data.
     - low
     - Three-state groups are picked by timing type alone, and other arcs
       by sense and type.
     - tests/test_regression.py
   * - A5
     - The split must keep every path on one side and work before and after
       a case is added.
     - medium
     - A fixed list of committed cases (chain_basic, resistive, tristate_a1)
       is held out whole and every other case trains, with at least 20
       training and 10 held-out stages. fa_1 and mux2i_2 stages appear only
       on the training side.
     - tests/test_regression.py


1.12  Findings of the cost review
---------------------------------

The cost review measured where the time of CI goes and changed how every
ngspice run loads the kit's device models. Its findings and those of the
change itself are given in the table below.

.. list-table:: Findings of the cost review
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - In one ngspice session, an inv_1 deck with the whole section gives
       51.81 ps. A models file without pfet_01v8_hvt loaded next prints
       ``Error: unknown subckt`` on stderr only, the load and the run return
       normally, and the measure repeats 51.81 ps from the circuit before.
     - high
     - A session removes its circuit before it loads another, and every
       line on either stream is read, so an ``Error`` line fails the job by
       name. The equality of the cut file and the whole section is tested
       in separate processes.
     - tests/test_models.py, a cut file without pfet_01v8_hvt loaded as a
       session's second circuit, and the same load without the removal
   * - R23
     - With the cut file, decks of 10, 100 and 400 nor3_4 copies load in
       0.9 s, 9.7 s (1.6 GB) and 115 s (6.4 GB), because each instance
       copies the size-binned models of its device.
     - medium
     - A deck of a case step holds at most 250 transistors, and larger
       cases run as several decks across the workers.
     - tests/test_paths.py, the split at the budget; peak memory in section
       1.7 of the datasheet
   * - R24
     - The model loads were about 7 % of characterisation but nearly the
       whole cost of path decks, ramp reruns, playback, second simulations
       and most unit tests.
     - low
     - The cost of each part is measured before and after.
     - Section 1.7 of the datasheet (run N)
   * - M1
     - Sweep loads of one slew as copies in one transient share the least
       step and the largest stop time. Joined by an estimate of time points,
       the full inv_1 grid took 3.27 CPU-seconds against 3.03 s as separate
       transients and moved a delay by 0.07 ps, because the stop time grows
       up to 40 times over the loads of one slew.
     - medium
     - Only loads with the same step and stop times within 1.25 of each
       other are joined.
     - tests/test_models.py, copies against separate transients on nor3_4
       at the grid's fastest and slowest slews within 0.01 ps
   * - M2
     - The models file's freshness was cached on the file's own time, so a
       kit file changed within one process was never digested again.
     - medium
     - The cache key holds the time and size of every recorded kit file.
     - tests/test_models.py, a kit file changed between two calls
   * - M3
     - Sweep sessions were kept by cell, corner and output, so a second
       set-up with another models file in the same worker ran on the old
       circuit.
     - low
     - Sessions are kept by their models file too.
     - tests/test_models.py, two set-ups of inv_1 with other models files
   * - M4
     - Splitting a case into several decks moves the time points of each
       transient. chain_complex's u8/Y falling to u9/A falling then measures
       8.7869 ps and 8.7880 ps on two paths, further apart than the SDF's
       rounding.
     - low
     - None. chain_complex gets one SDF per path, and the figures that
       moved are named in section 1.7 of the datasheet.
     - The SDF round trip of the main job


1.13  Findings of the routed design
-----------------------------------

Three designs that no test knew were run as a new user would: an
eight-stage chain with constant side inputs, a routed design from the
OpenROAD flow, and the cases of the earlier sections under other names. The
findings are given in the table below.

.. list-table:: Findings of the routed design
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The strict SDC reader refused ``[get_ports in]`` without braces,
       ``set_case_analysis`` on a pin and the flow's ``current_design``.
     - high
     - The SDCs are read by OpenSTA and written back by ``write_sdc``, whose
       canonical form the reader parses. An SDC that OpenSTA refuses fails
       with OpenSTA's message.
     - tests/test_forms.py
   * - D2
     - OpenSTA keeps SDC values in single precision, so ``write_sdc``
       prints a 1.5 ns transition as 1.49999998 ns.
     - low
     - Values are read to six significant digits.
     - tests/test_forms.py, braced and braceless SDCs give one stage table
   * - D3
     - Netlist constants and tie cells stopped the path decks (``pin U2/B is
       tied to the constant 1``), and a tie port needed a transition of its
       own that leaked into the stage table's slews (+9.67 ps).
     - high
     - ``1'b0``, ``1'b1``, conb_1 outputs and case analysis on pins hold a
       pin in every step alike, as a source at the rail in the decks.
     - tests/test_forms.py, pin case analysis, netlist constants and conb_1
       give equal decks
   * - D4
     - The flow's SPEF stopped at ``*NAME_MAP``, and its coupling
       capacitors were not read.
     - high
     - Name maps, ports, units and coupling capacitors are read. A coupling
       capacitor goes to the other net's node, held at a rail where that net
       is not in the deck, and the own calculator counts it to ground.
     - tests/test_coupling.py, ln 2 times R times Cc (3.466 ps) in ngspice
       within 0.05 ps, and the same delay at either rail
   * - D5
     - compare failed on a user design's order misses because they were not
       rows of the project's own list, and analyse stopped at 0 held-out
       stages on one case.
     - medium
     - A design outside tests/cases keeps its list in its own folder. The
       regression's held-out side is every second case name in sorted order,
       and a set too small to fit is reported with its counts and not
       fitted.
     - tests/test_user_design.py
   * - D6
     - The flow's synthesis stops with ABC status B on a library without a
       buffer.
     - low
     - The fixture's netlist is mapped onto the own Liberty first and handed
       to the flow, as its README gives.
     - The fixture in the main job


1.14  Findings of the blocked receivers
---------------------------------------

A held-out design of eleven single stages on random lines missed the own
calculator's bound on two cell arcs, and a routed design brought cells that
had not been characterised. The findings are given in the table below.

.. list-table:: Findings of the blocked receivers
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A receiver whose other inputs block it draws less charge than its
       sensitised model. On the blocked case, fa_1 u1 A to COUT rising read
       164.19 ps with the sensitised model of its mux2i_2 A0 receiver
       against 151.84 ps in the ramp rerun (1.63 of the bound), and
       o2bb2ai_1 u6 Y rising 157.13 against 134.50 ps (3.37).
     - high
     - A pin that the design's ties block gets a receiver model measured in
       that state, kept in the cell record and named in the own report.
     - tests/test_blocked.py, the blocked and sensitised models swapped on
       each net fail the gate on that stage
   * - B2
     - buf_12 stopped with ``Timestep too small`` on ``va#branch``: the
       static lead before the ramp was stepped at 1.2285 ps and ended
       2e-17 s short of the ramp's first corner, and the forced step onto it
       was too short for the rounding of the input current.
     - high
     - Sweep ramps start with the transient, from the operating point at
       the first rail.
     - tests/test_step_rule.py, buf_12's failing point and its grid corners
       at a tenth of the step
   * - B3
     - ``make cell`` writes a cell's record again without its blocked
       models.
     - low
     - None. The own calculator fails by name until ``python -m chops
       blocked`` has run, which the main job runs after the cases.
     - tests/test_blocked.py, a record without its blocked model fails by
       name


1.15  Findings of the drawn case
--------------------------------

The drawn case random_mix brings the regression to more stages than the
hand-written cases can. Its findings are given in the table below.

.. list-table:: Findings of the drawn case
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A first draw (seed 19, 176 cells) stopped the own calculator at
       c1_5 A, whose chained input slew of 1.530 ns lies past the 1.5 ns
       end of the own tables: a221oi_1 c1_4 drove 49.6 fF against its kit
       max_capacitance of 54.9 fF with the wire.
     - high
     - The generator times the drawn case in OpenSTA on the kit Liberty and
       moves a named net behind a nand2_1 buffer, or splits its fanout,
       until no pin is past the kit's max_transition or max_capacitance.
       The seed is never changed.
     - tests/test_rules.py, the committed case without violators and a
       planted heavy load refused with its pin named
   * - G2
     - OpenSTA 3.1.0's ``report_check_types -violators`` leaves out a
       capacitance slack within 1 fF of zero.
     - medium
     - The worst driver's capacitance is read as well and held to its
       limit exactly.
     - tests/test_rules.py, a load 0.01 fF past and inside the limit
   * - G3
     - Long drawn chains (six of 10 to 16 cells) took 865 s of path decks
       and 252 s of ramp reruns on two cores, and with one step and stop
       time for a whole case the fastest edge set a 1.25 ps step for all
       182 stages of the short chains.
     - high
     - Short chains of two to four cells, and every deck of a case step at
       the step and stop time of its own stages, the stages sorted by their
       own timing before the split.
     - The main job's step times (datasheet section 2.4)
