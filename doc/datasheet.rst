1  chops characteriser datasheet
================================

chops characterises sky130_fd_sc_hd cells at transistor level in ngspice and
writes a Liberty library of its own, chops_tt, at the tt corner (25 C, 1.80 V).
Every cell is simulated from the kit's SPICE netlist with the combined sky130A
device models of section tt, cut to the devices in use (section 1.7).
Thresholds, slew derate, units and the driver waveform are read from the
header of the kit's tt Liberty, which is read in place and never copied. Each figure below names the run that made it.

.. list-table:: Runs that made the figures
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - A
     - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of
       commit 0d7d930, two cores, 2026-12-19. Set-up, tests, characterisation,
       library and ``signoff run signoff/chops.toml`` took 873 s in all, and
       signoff ended SIGNOFF PASS.
   * - B
     - The same command on a clean clone of commit 2a43740, two cores,
       2026-12-20. It took 959 s, and signoff ended SIGNOFF PASS with the
       planted 10/90 fault caught.
   * - C
     - The same command on a clean clone of commit 861c487, two cores,
       2026-12-20, which also writes the cases and their stage tables. It
       took 882 s and ended SIGNOFF PASS.
   * - D
     - The same command on a clean clone of commit fcd2c97, two cores,
       2026-12-20, which also simulates every timed path and compares it
       with OpenSTA. It took 1,105 s and ended SIGNOFF PASS.
   * - E
     - The same command on a clean clone of commit b29cf85, two cores,
       2026-12-20, with the eight cells and six cases and every transient
       run to its stop time. It took 3,130 s, 2,678 s of them in
       characterisation, and ended SIGNOFF PASS.
   * - F
     - The same command on a clean clone of commit 87eddbb, two cores,
       2026-12-20, with each transient ended once its output has settled and
       the ramp rerun of every stage. It took 2,230 s, 1,570 s of them in
       characterisation, and ended SIGNOFF PASS with both planted faults
       caught.
   * - G
     - The same command on a clean clone of the commit that adds this row, on
       all eight cores, 2026-12-20. It counts each rerun stage once in the
       tail report, and the figures of section 3.4 come from it.
   * - H
     - ``make liberty cases stages paths rerun compare`` on a clean clone of
       commit 043bebe, all eight cores, 2026-12-20, the first with receiver
       models and driver crossings. ebufn_2 was then characterised again
       alone with the driver-off split of section 1.6. The studies behind
       findings H1 to H4 of the design review were made on its build.
   * - I
     - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of
       commit a3ade96, two cores, 2026-12-20, with the reducer, the own
       calculator and the pi playback. It took 1,120 s, about 700 s of them
       in characterisation, and ended SIGNOFF PASS with all four planted
       faults caught. The figures of sections 1.6 and 4 come from it.
   * - J
     - ``make liberty cases stages paths rerun reduce playback compare`` on a
       clean clone of commit d3bb3dc, six cores, 2026-12-20, followed by the
       stage step of the commit that adds this row, which times every case a
       second time with its side inputs as netlist constants. The figures of
       section 2.3 come from it.
   * - K
     - ``python -m chops --workers 4 characterise`` of the eight cells and
       ``liberty`` on commit b2b6ceb with the receiver segments of the commit
       that adds this row, into a copy of run J's build, four cores,
       2026-12-20 (characterisation 910 s), then ``reduce`` twice on the same
       records, once with each second-segment value. The receiver figures of
       sections 1.6 and 4.1 come from it.
   * - L
     - ``python -m chops annotate`` of the commit that adds this row, on a
       copy of run J's build with the stage tables of the commit before it,
       four cores, 2026-12-20, and the same step on a copy of chain_basic
       whose far segment of n3 was made five times as large. The figures of
       section 3.5 come from it.
   * - M
     - ``python -m chops rerun``, ``reduce`` and ``compare`` of commit
       b694279 on a copy of run L's build with run K's records, then
       ``python -m chops analyse`` of the commit that adds this row on the
       six cases, cores 2, 3, 6 and 7, 2026-12-20. The figures of section 5
       come from it.
   * - N
     - ``make WORKERS=6`` on a clean clone of commit 82bc701, 2026-12-20,
       then on copies of its build, two cores each and side by side on a
       shared host, 2026-12-21: ``characterise`` of the eight cells and the
       steps from ``simulate`` to ``analyse``, once with commit 82bc701 and
       once with the commit that adds this row. Every ngspice process of the
       second case steps was timed. The figures of section 1.7 come from it.
   * - O
     - ``python -m chops --workers 2 characterise`` of the eight cells and
       buf_12 on the commit that adds this row, into a copy of a full build
       of commit 2248f81, two of eight shared cores, 2026-12-21, then
       ``liberty``, ``make sample``, every step from ``cases`` to
       ``analyse`` on the seven cases, and ``signoff run
       signoff/chops.toml``, which ended SIGNOFF PASS. The case blocked was
       also run under ``--root`` with S of u2 and A of u7 held at 0, and
       reduced with the code of commit 2248f81. The figures of sections 1.8
       and 4.5 come from it.
   * - P
     - ``make all WORKERS=6`` on a clean clone of commit 03f4dd4, eight
       cores, 2026-12-21, which stopped after six cells on a clash of two
       threads over the models file; then, on commit 59508ea, which mends
       that and changes no figure, the other three cells and every step from
       ``liberty`` to ``signoff``, which ended SIGNOFF PASS. The figures
       before the ebufn_2 load convention in section 1.3 come from it.
   * - Q
     - ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` on a clean
       clone of commit bb989d4 with the eight cases and the routed fixture,
       two cores of a host whose other six ran other ngspice work,
       2026-12-21. It took 3,869 s and ended SIGNOFF PASS. The figures of
       section 2.4 and those of section 5 that name it come from it.
   * - R
     - ``make all WORKERS=7`` on a clean clone of commit 776b375, which
       indexes the ebufn_2 tables by the total on Z, eight cores,
       2026-12-21. Its signoff ran on the sample of the commit before, so
       its rebuilt item failed, and its arcs item was read for ebufn_2.
       Its library is the committed sample. The ebufn_2 figures of sections
       1.2, 1.3 and 1.5 come from it.


1.1  Method
-----------

Each input pin is driven by a straight ramp, the kit's normalized driver
waveform, whose 0 to 100 % time is the library slew times the derate over the
slew threshold span. Delay runs from the input's 50 % crossing to the
output's 50 % crossing, and slew is the time between the 20 % and 80 %
crossings over the derate. All six thresholds and the derate are taken from
the header.

The side states of every arc are found by Boolean difference of the pin's
function. Each state is simulated on both input edges at every grid point and
kept as its own table in ``build/cells/CELL.json``. The library has one timing
group per related pin and sense. At every point its delay is the largest over
the group's states, and its slew is the largest over the same states, taken on
its own (finding C1 of the design review). The state whose delay is largest at
the most points is recorded as the slowest.

The grid starts from the kit's index for the arc. Refinement simulates the
midpoint of every interval on the grid lines and the centre of every grid
cell, and splits an interval where a table value misses three quarters of the
specification's bound (5 % or 2 ps, whichever is larger), for at most three
rounds. Every check runs each side state that gives the largest delay or
slew at one of the nodes around it. The final grid is then checked at one
unseen point in every grid cell, at 0.3 of the slew interval and 0.7 of the
load interval, which refinement never simulates. A cell with any unseen
point past the bound is left out of the library.

Each point's maximum time step is a fortieth of the shorter of its input ramp
and its expected output transition, at most 10 ps, and its stop time follows
from the same figures. The ramp starts with the transient, from the operating
point at its first rail (section 1.8). The expected output figures come from
the kit's tables and only size the transient. A transient ends before its stop time once every
input rests within 1 % of a rail and the output has passed 97 % of its swing,
which ngspice checks at every time point, so the settled tail is not
simulated. On 120 fa_1 points drawn with a fixed seed this took the run from
80.8 s to 24.3 s on one core, two model loads included, with every delay and
slew equal to the last digit. A three-state release runs to its stop time. Every output of a cell carries the point's load,
so that fa_1's SUM is timed with COUT loaded alike. Pin capacitance is the
charge drawn from the input source over the whole transient divided by the
swing, with every output loaded by the middle load of the grid, in every side
state of the pin. The largest value per edge is written.


1.2  Library contents
---------------------

The cells of chops_tt and their sweeps are listed below (run F).

.. list-table:: Cells, grids and sweep size
   :header-rows: 1
   :widths: 14 10 10 46 14

   * - Cell
     - Groups
     - States
     - Grid per related pin (slew by load)
     - Transient points
   * - nor3_4
     - 3
     - 3
     - A 10 by 7, B 10 by 9, C 12 by 12
     - 2,876
   * - a221oi_1
     - 5
     - 21
     - A1 8 by 7, A2 8 by 7, B1 9 by 7, B2 8 by 7, C1 10 by 9
     - 5,596
   * - inv_1
     - 1
     - 1
     - A 10 by 13
     - 1,324
   * - nand2_1
     - 2
     - 2
     - A 10 by 12, B 9 by 11
     - 2,100
   * - mux2i_2
     - 4
     - 6
     - A0 9 by 7, A1 9 by 7, S 9 by 7
     - 3,396
   * - fa_1
     - 9
     - 18
     - A 7 by 7, B 8 by 7, CIN 8 by 7
     - 6,697
   * - o2bb2ai_1
     - 4
     - 12
     - A1_N 8 by 7, A2_N 8 by 7, B1 9 by 7, B2 10 by 8
     - 4,436
   * - ebufn_2 (run R)
     - 3
     - 5
     - A 7 by 7, TE_B 11 by 11
     - 2,888
   * - buf_12 (run O)
     - 1
     - 1
     - A 12 by 12
     - 1,400

The eight cells took 28,953 transient points in run F. Every ngspice
process holds one cell's circuit and runs its points in turn, so the models
load once per worker, cell and output.


1.3  Accuracy
-------------

The worst unseen point of each cell is given below as a share of the bound,
with its errors (table minus direct run, run F).

.. list-table:: Unseen points against direct runs
   :header-rows: 1
   :widths: 14 10 12 30 16 18

   * - Cell
     - Points
     - Worst share
     - Where
     - Delay error (ps)
     - Slew error (ps)
   * - nor3_4
     - 494
     - 0.59
     - B, Y falling
     - -1.59
     - +0.52
   * - a221oi_1
     - 492
     - 0.67
     - B2, Y falling
     - -2.94
     - -0.92
   * - inv_1
     - 216
     - 0.61
     - A, Y falling
     - -1.54
     - +0.25
   * - nand2_1
     - 358
     - 0.62
     - B, Y falling
     - -1.43
     - -0.37
   * - mux2i_2
     - 384
     - 0.64
     - A0, Y falling
     - -3.78
     - +0.45
   * - fa_1
     - 720
     - 0.66
     - CIN, COUT rising
     - -7.10
     - -0.98
   * - o2bb2ai_1
     - 390
     - 0.60
     - B2, Y falling
     - -1.55
     - -0.35
   * - ebufn_2 (run R)
     - 472
     - 0.66
     - TE_B, Z falling (three_state_disable)
     - -1.61
     - none
   * - buf_12 (run O)
     - 242
     - 0.65
     - A, X rising
     - -2.77
     - -0.06

``signoff run signoff/chops.toml`` in run F passed all 263 arc items. The
worst table lies 0.66 of the bound from signoff's slowest side state
(a221oi_1 A1 to Y falling, between grid points, 108.1 ps against 111.8 ps).
signoff does not simulate three_state_disable, and it compares capacitance
only within a factor of 1.35. The median error of the library against the
kit's tt tables is 13.6 % over 8,492 entries, within the specification's 25 %
for plain netlists, and mux2i_2 lies furthest from the kit at 20.3 %. In run R
it is 14.4 % over 9,112 entries. ebufn_2's own median error against the kit
moved from 6.0 % in run P to 12.4 % with the load convention of section 1.5,
since the kit's tables are indexed by the total on Z as well: its tables now
lie a median of 32 ps below the kit's, where they lay 14 ps below. The
plain netlists carry no wiring parasitics, and the library's input
capacitance lies below the kit's, as the table below shows. fa_1 lies
furthest below, by 38 % to 42 %.

.. list-table:: Input pin capacitance in fF (run F, kit value for comparison)
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Cell
     - Pin
     - Rise
     - Fall
     - Kit
   * - nor3_4
     - A, B, C
     - 8.08, 8.09, 8.23
     - 8.14, 8.15, 8.22
     - 8.67, 9.00, 8.38
   * - a221oi_1
     - A1, A2, B1, B2, C1
     - 2.02, 1.98, 2.02, 1.99, 2.06
     - 2.04, 1.98, 2.04, 1.98, 2.06
     - 2.31, 2.30, 2.33, 2.34, 2.25
   * - inv_1
     - A
     - 2.06
     - 2.06
     - 2.30
   * - nand2_1
     - A, B
     - 2.06, 2.02
     - 2.06, 2.00
     - 2.32, 2.32
   * - mux2i_2
     - A0, A1, S
     - 4.11, 4.11, 6.03
     - 4.11, 4.11, 6.02
     - 4.33, 4.19, 6.41
   * - fa_1
     - A, B, CIN
     - 3.92, 3.71, 2.82
     - 3.91, 3.72, 2.82
     - 6.73, 6.03, 4.52
   * - o2bb2ai_1
     - A1_N, A2_N, B1, B2
     - 2.02, 2.06, 1.99, 2.02
     - 2.00, 2.06, 1.98, 2.00
     - 2.36, 2.50, 2.32, 2.38
   * - ebufn_2
     - A, TE_B (section 1.5)
     - 1.33, 3.22
     - 1.33, 3.26
     - 1.82, 4.08
   * - buf_12 (run O)
     - A
     - 8.23
     - 8.23
     - 9.19

The capacitance measurement is held to a plain 5 fF capacitor in ngspice,
which reads 5.000 fF on both edges against a tolerance of 0.01 fF. The delay
and slew measurement is held to the analytic response of a 100 ps ramp into
1 kOhm and 50 fF, measured with thresholds that differ in every pair (input
40 %, output 60 %, slew 30 to 70 %, derate 0.5). Both figures agree with the
analytic ones (63.887 ps of delay and 102.791 ps of slew) within the
tolerance of 0.05 ps.


1.4  Planted faults
-------------------

The fault below is a patch in tests/faults that ``signoff`` applies to a copy
of the project. The slew function also measures every point's input ramp,
which must lie within 0.5 % of the slew asked of its source, so the sweep
itself refuses the fault, and the fault's entry runs the inv_1 points of
tests/test_step_rule.py. Before that check existed, run B characterised inv_1
again alone in the copy, and ``signoff``'s arcs item caught it, as the last
column gives.

.. list-table:: Planted faults of the characteriser
   :header-rows: 1
   :widths: 22 30 48

   * - Fault
     - Caught by
     - Figure in the copy
   * - Slew between 10 % and 90 % of the swing in place of the header's
       20 % and 80 %
     - the input-slew check of the sweep, on inv_1 A rising at 10 ps
       (``arcs`` item inv_1 slew A to Y falling in run B)
     - input slew 13.33 ps against the 10.00 ps asked (+33.3 %). In run B,
       16.77 ps in the table at 53.13 ps and 0.5 fF against 11.58 ps in
       ngspice (+44.8 %)



1.5  Three-state cell
---------------------

ebufn_2 drives Z from A while TE_B is low. A to Z is characterised with TE_B
held low. TE_B to Z has a three_state_enable group (negative unate, TE_B
falling) and a three_state_disable group (positive unate, TE_B rising), and
each of their tables is simulated in the one state of A that gives its edge.
The deck holds Z with a resistor whose value and rail are set for each point,
as listed below.

.. list-table:: Resistor on Z in the characterisation deck
   :header-rows: 1
   :widths: 26 18 56

   * - Arc
     - Resistor
     - Rail
   * - A to Z
     - 1 TOhm
     - ground, so the resistor is open
   * - three_state_enable
     - 100 MOhm
     - the rail opposite the edge, so Z starts there before TE_B falls
   * - three_state_disable
     - 10 kOhm
     - the rail that Z moves to once it is released (vdd for the rise,
       0 to Z, and ground for the fall, 1 to Z)

The enable resistor must hold Z at its start level without loading the
driver. At 5 fF and 100 ps, 100 kOhm moved the enable slew by 12 % and
1 MOhm by 1 % against 100 MOhm, which leaves Z within 1 mV of the rail
before the edge. The disable delay runs from the TE_B threshold crossing
until Z has moved 10 % of the swing towards the rail of the 10 kOhm
resistor, from the level that Z holds before the edge. That level is not the
rail, because the resistor loads the driver: Z stands at 0.25 V with A low
and at 1.03 V with A high. A released output has no driven edge, so the
disable group's transitions are written as Liberty's scalar 0, as in the
kit, because OpenSTA warns on a three_state_disable group without them. The
disable delay is negative at slow TE_B edges with A high (-780 ps at 1.5 ns
and 3.3 fF), because the driver turns off well before TE_B reaches its
threshold and Z then has only 0.18 V to fall.

Z is a three-state pin, and its capacitance is measured with TE_B high, so
that the driver is off, by charge over a full swing of a source on Z with A
at each level. TE_B cannot be swung fully with the driver off, because its
falling edge turns the driver on. Its driver-off figure is the small-signal
capacitance at TE_B high, from the admittance at 1 MHz with A at each level,
and its charge over swing on both edges with A at each level is given beside
it. The largest of these is written. The figures are listed below.

.. list-table:: ebufn_2 capacitance in fF
   :header-rows: 1
   :widths: 14 36 14 14 22

   * - Pin
     - Figure
     - A = 0
     - A = 1
     - Written
   * - TE_B
     - small-signal at TE_B high, 1 MHz
     - 2.16
     - 2.17
     - 3.26
   * - TE_B
     - charge over swing, rising and falling
     - 3.18, 3.22
     - 3.22, 3.26
     -
   * - Z
     - charge over swing at TE_B high, rising and falling
     - 2.51, 2.70
     - 3.18, 2.91
     - 3.18
   * - Z
     - small-signal at 0.9 V and TE_B high, 1 MHz
     - 3.11
     - 3.37
     -

The figures are those of run F, and run R gives the same. The small-signal
figure of Z is a second method that signoff does not apply, and its larger
value lies within 6 % of the written charge figure.

A timing table's index_2 is total_output_net_capacitance, and OpenSTA counts
a driving three-state pin's declared capacitance in that total. Every ebufn_2
table entry at index L, in A to Z, three_state_enable and three_state_disable
alike, is therefore the cell simulated with Z loaded by L less Z's declared
capacitance for the entry's output edge: 3.18 fF for the rise tables and
2.91 fF for the fall tables, a release being named by the level it leaves.
Z's capacitance is measured before the sweep for that reason, and refinement
and the unseen points run at the same convention. The index is the kit's,
from 3.25 fF, so the least load on Z is 0.08 fF rising and 0.34 fF falling.
The own calculator holds the same figure at the root of each net that ebufn_2
drives, as OpenSTA does, and the pi playback takes it off the pi's C1 and off
Ceff, since the transistors hold Z's own capacitance.

The figures below come from run R. OpenSTA reads ebufn_2 A to Z driving one
inv_1 with no wire, TE_B at 0 and a 100 ps input transition, at 103.65 ps
rising and 131.40 ps falling, against 102.32 ps and 129.25 ps in ngspice of
the two kit subcircuits (+1.30 % and +1.67 %; tests/test_three_state_load.py
holds the pair to 5 % or 2 ps). The same test reads the written tables at
index L against the cell simulated at L less Z's capacitance, at the unseen
points of the first load interval in every slew interval of each group and
edge, and the worst of its 52 points lies 0.66 of the bound. The path of
tristate_a1 from data rising to y_data falling, timed in OpenSTA on chops_tt
with its side inputs as netlist constants, takes 330.3 ps against 314.79 ps
in ngspice (+4.9 %).

signoff's arcs item loads Z with the index itself, about 3 fF more than the
ebufn_2 tables hold, so it finds them fast. In run R, 14 of its 16 ebufn_2
delay and slew items miss, the furthest by -34.6 % (the slew of TE_B to Z
falling at 242.4 ps and 4.958 fF, 21.16 ps in the table against 32.38 ps in
its ngspice run). Read at the index plus Z's capacitance, the same tables
give 31.90 ps there, and at five more of those items (A to Z rising and
falling, TE_B to Z rising, and the delay of TE_B to Z falling) they lie
within 1.6 ps of signoff's ngspice figures. That item stands in signoff/pending with a reason that starts with
'tool:', and the checks above stand in for it.

1.6  Receiver models and driver waveforms
-----------------------------------------

Every input pin carries Liberty's two-segment CCS receiver model, a
``receiver_capacitance ()`` group with four tables over input slew on a
template of its own. receiver_capacitance1 is the charge drawn from the pin's
source from the start of the edge to the pin's own delay threshold, over the
voltage change to it. receiver_capacitance2 is the charge from that crossing
until the pin reaches the rail at the end of its ramp, over the voltage change
across that segment. Each pin is run in the side state whose arc is slowest
for each edge (the largest delay at the middle node of the kit's index), with
every output at the middle load, over every slew of the final grids of its
arcs. The runs share the capacitance deck, so the pin capacitance of section
1.3 is unchanged. A disabled ebufn_2's Z pin is measured the same way in each
data state, for the own calculator's buses, and is not written to the
library.

The Liberty Reference Manual, version R-2020.09, leaves the segment limits to
the library. In its library group, the char_config attributes
receiver_capacitance1_voltage_lower_threshold_pct_rise to
receiver_capacitance2_voltage_upper_threshold_pct_fall give the
current-integration limits of the CCS receiver capacitances in percent of the
voltage, from 0 to 100, and the multi-segment model's
receiver_capacitance_rise_threshold_pct and _fall_threshold_pct split the
swing at points from 0 to 100 % of the rail. Its pin group holds the
two-segment tables in the receiver_capacitance group. The library declares
its limits with these attributes in a ``char_config ()`` group of its header,
with lower and upper as voltage levels, as given in the table below for the
kit's 50 % delay thresholds.

.. list-table:: Receiver segments declared in char_config, in % of the voltage
   :header-rows: 1
   :widths: 28 10 10 10 42

   * - Table
     - Edge
     - Lower
     - Upper
     - Segment
   * - receiver_capacitance1
     - rise
     - 0
     - 50
     - start of the edge to the delay threshold
   * - receiver_capacitance2
     - rise
     - 50
     - 100
     - delay threshold to the rail at the end of the ramp
   * - receiver_capacitance1
     - fall
     - 50
     - 100
     - start of the edge to the delay threshold
   * - receiver_capacitance2
     - fall
     - 0
     - 50
     - delay threshold to the rail at the end of the ramp

Charge that the pin draws after it has reached the rail lies in neither
segment and is left out of receiver_capacitance2. The first version counted
it, up to the end of the run. Over every input pin and index slew of the
eight cells that value lay between 19 % below and 71 % above the segment's
charge, and up to 38 % above at slews over 0.5 ns (a221oi_1 C1 falling at
650.7 ps). The table below gives nor3_4 C at the ends of its index (run K).
receiver_capacitance1 and every delay and slew table are those of run J.

.. list-table:: nor3_4 C receiver_capacitance2 in fF, counted to the end of the run and to the rail (run K)
   :header-rows: 1
   :widths: 12 16 36 36

   * - Edge
     - Slew
     - To the end of the run
     - To the rail
   * - rise
     - 10 ps
     - 9.93
     - 7.33
   * - rise
     - 1.5 ns
     - 7.72
     - 7.72
   * - fall
     - 10 ps
     - 10.34
     - 6.07
   * - fall
     - 1.5 ns
     - 9.91
     - 9.84

The charge to the end of the run stays in the cell record as
settled_capacitance2_rise and _fall, because the own calculator uses it
(section 4.1). It is not written to the library.

The table below gives receiver_capacitance1 beside the full-swing pin
capacitance at two index slews (run I). Before its threshold a falling input
draws 71 to 95 % of its full-swing charge and a rising one 85 to 116 %.

.. list-table:: receiver_capacitance1 in fF at 53.1 ps and 650.7 ps (run I)
   :header-rows: 1
   :widths: 12 18 8 20 21 21

   * - Cell
     - Pin
     - Edge
     - Pin capacitance
     - At 53.1 ps
     - At 650.7 ps
   * - nor3_4
     - A, B, C
     - rise
     - 8.08, 8.09, 8.23
     - 7.49, 7.23, 7.01
     - 8.04, 8.11, 8.25
   * - nor3_4
     - A, B, C
     - fall
     - 8.14, 8.15, 8.23
     - 6.42, 6.33, 6.35
     - 6.56, 6.52, 6.52
   * - a221oi_1
     - A1, A2, B1, B2, C1
     - rise
     - 2.02, 1.98, 2.02, 1.99, 2.06
     - 1.87, 1.87, 1.81, 1.82, 1.80
     - 1.95, 2.04, 1.97, 2.05, 2.02
   * - a221oi_1
     - A1, A2, B1, B2, C1
     - fall
     - 2.04, 1.98, 2.04, 1.98, 2.06
     - 1.60, 1.62, 1.58, 1.59, 1.60
     - 1.64, 1.64, 1.63, 1.63, 1.63
   * - inv_1
     - A
     - rise
     - 2.06
     - 1.89
     - 2.00
   * - inv_1
     - A
     - fall
     - 2.06
     - 1.63
     - 1.65
   * - nand2_1
     - A, B
     - rise
     - 2.06, 2.02
     - 1.87, 1.88
     - 1.97, 2.06
   * - nand2_1
     - A, B
     - fall
     - 2.06, 2.00
     - 1.61, 1.63
     - 1.65, 1.65
   * - mux2i_2
     - A0, A1, S
     - rise
     - 4.11, 4.11, 6.03
     - 3.62, 3.62, 5.45
     - 3.97, 3.97, 5.94
   * - mux2i_2
     - A0, A1, S
     - fall
     - 4.11, 4.11, 6.02
     - 3.16, 3.16, 4.83
     - 3.27, 3.27, 4.93
   * - fa_1
     - A, B, CIN
     - rise
     - 3.92, 3.71, 2.82
     - 3.70, 3.53, 2.42
     - 3.95, 3.84, 2.57
   * - fa_1
     - A, B, CIN
     - fall
     - 3.91, 3.72, 2.82
     - 3.63, 3.18, 2.33
     - 3.69, 3.30, 2.40
   * - o2bb2ai_1
     - A1_N, A2_N, B1, B2
     - rise
     - 2.02, 2.06, 1.99, 2.02
     - 1.84, 1.83, 1.87, 1.84
     - 2.09, 2.04, 2.05, 2.05
   * - o2bb2ai_1
     - A1_N, A2_N, B1, B2
     - fall
     - 2.00, 2.06, 1.98, 2.00
     - 1.62, 1.59, 1.61, 1.60
     - 1.65, 1.65, 1.64, 1.63
   * - ebufn_2
     - A, TE_B
     - rise
     - 1.33, 3.22
     - 1.21, 3.45
     - 1.31, 3.73
   * - ebufn_2
     - A, TE_B
     - fall
     - 1.33, 3.26
     - 1.05, 2.31
     - 1.07, 2.34

The measurement is held to a plain 5 fF capacitor, where every part reads
5 fF within 0.05 fF on both edges, and to a second run that drives the pin
alone and integrates its source current with ngspice's own measure
statements, between the pin's crossing found by ``meas ... when`` and the
start or the end of the ramp. For receiver_capacitance1 on inv_1 A at 150 ps
the deck gives 1.9242 fF rising and 1.6374 fF falling against the second
run's 1.9242 and 1.6373 fF. receiver_capacitance2 is held at the fastest
index slew, 10 ps, on both edges of inv_1 A and nor3_4 C, and both the deck
and the written library must agree with the second run within 1 %. The
table below gives the figures (run K). Halving the value, taking the other
edge's value (8.8 % off on inv_1 A) or counting the late charge each misses
that limit by at least twice.

.. list-table:: receiver_capacitance2 at 10 ps against the second run, in fF (run K)
   :header-rows: 1
   :widths: 14 8 20 16 20 22

   * - Pin
     - Edge
     - Second run
     - Deck
     - Library
     - With late charge
   * - inv_1 A
     - rise
     - 1.6211
     - 1.6210
     - 1.6208
     - 2.2496
   * - inv_1 A
     - fall
     - 1.7641
     - 1.7641
     - 1.7639
     - 2.5048
   * - nor3_4 C
     - rise
     - 7.3295
     - 7.3295
     - 7.3284
     - 9.9228
   * - nor3_4 C
     - fall
     - 6.0723
     - 6.0722
     - 6.0714
     - 10.2760

OpenSTA 3.1.0 and Yosys read the receiver groups and the ``char_config ()``
group with no warning.

Every transient that fills a table also keeps the output's crossings of 5 %,
10 %, ..., 95 % of the swing, from the input's delay-threshold crossing, in
the per-state record of build/cells/CELL.json. This is the cell's own driver
waveform on a lumped load, interpolated in slew and load like the tables, and
the own calculator drives its nets with it. The crossings of a ramp into an
RC agree with the analytic response within 0.1 ps. The receiver runs and the
driver-off split added 408 transient points, 1.4 % more than run F
(29,361 in all).


1.7  Device models and run cost
-------------------------------

Every ngspice run of chops loads the device models of its corner through one
models file in ``build/models``, cut by ``chops.spice.models`` from the
corner's section of the kit's combined library. The file holds the section's
``.param`` lines, its parameter files and the global models whole, and of the
model files only the subcircuits that the kit netlists of the cells in use
instantiate, followed through every subcircuit, model and parameter that they
name, as the kit's text. Its header records the SHA-256 of each of the 119 kit
files that the tt section includes, and the file is made again when one of
them changes or the cells need other devices. For the eight cells it holds
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt in 11,001 lines.
signoff loads the whole section in its own runs. The load of one process is
given below for an inv_1 deck at tt, whose 50 % delay was 4.374699e-11 s both
ways.

.. list-table:: Model load of one ngspice process (run N)
   :header-rows: 1
   :widths: 50 25 25

   * - Models
     - CPU
     - Peak memory
   * - Whole section tt
     - 10.4 s
     - 80 MB
   * - Cut file
     - 0.26 s
     - 22 MB

One sweep point of each of the eight cells on both edges, the chain_basic
path deck and one receiver run give the same figures to the last written
digit with the cut file and with the whole section, each side in a process of
its own, at tt, ss and ff. A session removes its circuit before it loads
another, and every line that ngspice prints is read, so a circuit that names a
device the file lacks fails its job (finding R22 of the design review).

The decks of a case step hold at most 250 transistors and run as jobs across
the workers. On run N the six cases took 35 ngspice processes (12 path decks,
11 ramp decks, 10 playback decks and 2 second simulations), 246 CPU-seconds in
all, each at most 195 MB. The steps took the times below on two cores.

.. list-table:: Case steps on two cores (run N)
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Commit 82bc701
     - Cut models and split decks
   * - simulate
     - 119 s
     - 51 s
   * - rerun
     - 108 s
     - 51 s
   * - reduce
     - 38 s
     - 40 s
   * - playback
     - 96 s
     - 51 s
   * - second
     - 48 s
     - 34 s
   * - compare, annotate, analyse
     - 59 s
     - 59 s
   * - All
     - 468 s
     - 286 s

Splitting a case into several decks changes the time points of each
transient. Delays and arrivals of adder_rtl and chain_complex moved by at
most 0.0024 ps, eight order-miss figures of section 3.2 by 0.0001 ps, and the
SPICE charge Ceff of chain_complex u8 S to Y, which is reported and not gated,
from 16.01 to 16.63 fF. chain_complex now needs one SDF per path, because
u8/Y falling to u9/A falling measures 8.7869 ps and 8.7880 ps in two decks,
further apart than the SDF's rounding. The held-out R\ :sup:`2` of the
regression moved from 0.7074 to 0.7072. The kit median (10.22 %) and the own
calculator's worst shares did not move.

In the characteriser, the loads of one slew share a transient as copies of
the cell where their steps are equal and their stop times lie within 1.25 of
each other. Copies share the least step and the largest stop time, and within
a slew of the kit's grid the stop time grows up to 40 times over the loads,
so joining every load costs more than it saves: on the full inv_1 grid of 98
points, joining by an estimate of time points took 3.27 CPU-seconds against
3.03 s as separate transients, and nand2_1 5.01 s against 4.35 s. On run N
28,834 sweep points ran in 25,236 transients. Characterising the eight cells
took 1,739 s on two cores against 1,864 s for commit 82bc701 beside it, and
the library's values moved by at most 0.0038 ps. The characteriser's time is
in its transient points (29,384, about 0.12 CPU-seconds each), not in model
loads, of which it has about 30.


1.8  Strong cells and the start of the input ramp
-------------------------------------------------

buf_12 came into the kit with a routed design, and its characterisation
stopped after 472 s with ngspice's ``Timestep too small; time = 2e-11,
timestep = 1.53562e-24: trouble with node "va#branch"``. On the code before
run O, ``python -m chops --workers 2 characterise buf_12`` stopped the same
way at its unseen points, after 254 s. The point was A falling at 487.7 ps
into 1.77 fF, and ``va#branch`` is the current of the input source.

The point's maximum step by the step rule is 1.2285 ps. The circuit rests
until its ramp starts at 20 ps, so ngspice stepped that lead at the maximum
step, and its last time point fell at 19.99998 ps, 2e-17 s short of the
ramp's first corner. ngspice forces a step onto a source's corner, and it
took one of 2e-17 s. In a step that short the companion currents of the
input stage's gate charge are large, and the rounding of the source's
current lies above abstol (1e-14 A). Each failed step is cut to an eighth,
which makes the rounding larger, until ngspice gives up. The same deck ran
through with the corner at 20.6 ps or with a 1.0 ps step, and inv_1, buf_4
and buf_6 ran it through unchanged, while buf_8 and buf_16 stopped like
buf_12. Any cell meets such a step by chance somewhere on its grids, and only
the large input stages fail on it, so buf_8 passed on the routed design
because none of its points met one.

The fix is in the sweep. Every ramp starts with the transient, from the
operating point at its first rail, so no static lead can end short of a
corner. The tolerances and the step rule are unchanged. On 294 grid points of
inv_1, nor3_4 and fa_1, run with the 20 ps lead and without it, the delays
moved by at most 0.02 ps and the slews by at most 0.10 ps. In run O every
cell was characterised again, and the worst unseen share of each of the
eight cells moved by at most 0.01 from run F. The capacitance and receiver
runs keep their 20 ps lead and ran through on every cell.

buf_12 then took 1,400 transient points, 346 s and 441 CPU-seconds on two
cores. Its one group needed all three rounds of refinement (3.29, 1.05 and
0.66 of the bound), and its worst unseen point lies at 0.65 of the bound, so
it is written to the library. Its pin capacitance is 8.23 fF on both edges,
against 9.19 fF in the kit. The fastest and slowest corners of its grid agree
with a run at a tenth of the step within 0.5 ps, and the point above runs
through with the ramp at time zero and stops again with the 20 ps lead, both
as tests.


2  Cases and OpenSTA stage tables
=================================

chops writes its own small designs into ``tests/cases`` and times them in
OpenSTA 3.1.0 with the kit's tt Liberty, read in place. Each case holds a
design, the netlist that Yosys writes from it, a SPEF and an SDC, and writing
again gives the committed files byte for byte.


2.1  Cases
----------

Every net that switches is a resistive line of equal pi segments from its
driver, with a near receiver after the first segment and a far one at the
end. Side inputs are primary inputs held by ``set_case_analysis``, tied to
the side state that the characteriser recorded as slowest for both output
edges, and the case step fails when a tie is not, except for the one tie of
chain_complex that is off the slowest state on purpose and the two receivers
of blocked whose ties block them. A tie that sensitises no output fails the
step unless the case lists the receiver as blocked, with its reason. Each
held input keeps one receiver. The SDC sets a 10 ns virtual clock, zero input and output
delays, an input transition on every input and 5 fF on every output. The
cases are listed below.

.. list-table:: Cases
   :header-rows: 1
   :widths: 14 40 14 32

   * - Case
     - Design
     - Cells
     - Lines of note
   * - chain_basic
     - nor3_4 C, inv_1, a221oi_1 B1 and nand2_1 A in a chain, with
       inv_1 near receivers. The nor3_4 input has a 1.5 ns transition.
     - 9
     - n1 after nor3_4: 50 Ohm, 2 fF, two inv_1 receivers
   * - resistive
     - Three drivers on long lines. The R9 net is timed to both receivers.
     - 16
     - r9: 5 kOhm, 60 fF in four segments. r2: 3 kOhm, 20 fF in three.
       m: 1 kOhm, 10 fF.
   * - adder_rtl
     - A 4-bit adder with less-than and equal outputs, synthesised with
       ``synth`` and ``abc -liberty`` onto the committed chops_tt.lib
     - 100
     - 300 Ohm, 4 fF on every net
   * - chain_complex
     - mux2i_2 S in both senses, fa_1 A to SUM in both senses and to COUT,
       o2bb2ai_1 A1_N and a221oi_1 B1. fa_1 u3 is tied to B CIN = 00,
       which is slowest for SUM falling only, so that SUM rising runs a
       state that its table does not hold.
     - 15
     - s_pos: 50 Ohm, 2 fF. sum_pos: 2 kOhm, 25 fF. m_neg: 1.5 kOhm,
       15 fF.
   * - tristate_a0, tristate_a1
     - ebufn_2 u1 and u2 on one bus with opposite enables (u2's TE_B on en,
       u1's through an inv_1), A of u1 held at 0 or 1 and u2's at the
       other level, and ebufn_2 u8 driving a second bus through A, with the
       disabled u9 on it.
     - 13
     - bus_en: 1 kOhm, 20 fF, rooted at u1/Z. bus_data: 500 Ohm, 10 fF.
   * - blocked
     - fa_1 A to COUT and o2bb2ai_1 A1_N, each driving an inv_1 and an
       off-path receiver held blocked: mux2i_2 A0 with A1 and S at 1 on
       carry, nor3_4 C with A at 1 and B at 0 on oai (section 4.5).
     - 10
     - carry and oai: 200 Ohm, 2 fF, the blocked receiver near.
   * - random_mix
     - 28 chains of two to four cells drawn from the eight, each from its
       own input to its own output (section 2.4)
     - 269
     - every line drawn from 50 Ohm to 5 kOhm and 2 fF to 60 fF

Yosys 0.69 maps adder_rtl onto 32 nand2_1, 23 inv_1, 3 a221oi_1, 1 nor3_4
and 1 o2bb2ai_1 of the own sample, and the case step fails when it picks a
cell outside it. 40 of its 68 nets come out of mapping with one receiver, and
each gets an inv_1 load (near_N) at its near end (finding E2 of the design
review).

A bus has its drivers along its line and is rooted at the driver under test.
The SDC of each tristate case sets a false path, with its reason beside it,
on every edge that its drivers cannot give or that the deck cannot measure:
the enable edge that the held A rules out (finding R7), the disable edges,
which hand the bus to the other driver, and u2's enable while the two
drivers overlap. The stage step fails when an endpoint edge that the case
lists as false has a path, or one that it does not list has none. y_en
falling in tristate_a0 and y_en rising in tristate_a1 are false by design.


2.2  Stage tables
-----------------

``tcl/stage_table.tcl`` takes the worst max path to every output, once for a
rising and once for a falling endpoint, through OpenSTA's path API. Each path
becomes rows of cell arcs and net arcs in ``build/cases/CASE/sta_stages.csv``,
every receiver of a net with its own row, marked on or off the path. A cell
arc carries the pi model of its net (near C1, Rpi, far C2), Ceff, delay and
slew from report_dcalc, with OpenSTA's C1 and C2 taken by position because
OpenSTA names the far capacitance C1. Every row's arrival is checked against
the arrival of its own from-pin plus its delay within 0.005 ps. OpenSTA must
read every SPEF with no warning. The delay calculator is OpenSTA's default,
dmp_ceff_elmore, and the run is repeated with it named to show that it is the
one in use.

The stage tables of run F are summarised below. A bus counts the Z pin
capacitance of both of its drivers in its load. OpenSTA has no wire arc to
the disabled driver's Z, so that pin has no row of its own.

.. list-table:: Timed paths and arcs (run F)
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Case
     - Paths
     - Cell arcs
     - Net arcs
     - Net arcs off the path
   * - chain_basic
     - 2
     - 8
     - 20
     - 10
   * - resistive
     - 8
     - 16
     - 48
     - 24
   * - adder_rtl
     - 14
     - 89
     - 256
     - 153
   * - chain_complex
     - 6
     - 16
     - 44
     - 22
   * - tristate_a0
     - 3
     - 7
     - 20
     - 10
   * - tristate_a1
     - 3
     - 7
     - 20
     - 10

On the R9 net OpenSTA puts Ceff at 20.1 fF of the 64.4 fF total for Y
falling (run C). The kit table gives 50.2 ps of cell delay at Ceff and
91.1 ps at the total, so loading the total capacitance moves that stage by
82 %, far past the specification's 5 % or 2 ps. OpenSTA times the slow
nor3_4 stage of chain_basic (1.5 ns, Y falling) at +3.17 ps.


2.3  Case-analysis leak
-----------------------

OpenSTA 3.1.0 merges into an output's slew the slew of an arc whose from-pin
is held by set_case_analysis, where the held level does not control the
output. A nand2_1 whose B port is held at 1 with a 1.5 ns input transition
reads 169.7 ps of output slew, against 28.9 ps with B tied to 1'b1 in the
netlist. The cases hold their side inputs through ports, as a user's flow
holds a mode, so the stage step times every case a second time with the side
inputs as netlist constants, on a SPEF without the tied nets and an SDC
without their lines. Each row of ``sta_stages.csv`` carries the difference
in delay and slew (port ties less constants) as ``leak_delay_ps`` and
``leak_slew_ps``. The kit median and the stage errors of section 3.2 stay on
the port ties.

The leak over each case's cell arcs is given below (run J). adder_rtl holds
no input by case analysis. On the tristate cases the ties of the disabled bus
driver u9 stay on ports in the second timing, because OpenSTA 3.1.0 gives a
bus driver whose inputs are all constant no slew and the receivers on its bus
a slew of 0 ps.

.. list-table:: Case-analysis leak in ps, port ties less constants (run J)
   :header-rows: 1
   :widths: 16 14 30 14 26

   * - Case
     - Delay median
     - Delay worst
     - Slew median
     - Slew worst
   * - chain_basic
     - 0.00
     - +3.50 (u7/A falling)
     - 0.30
     - +8.11 (u5/B1 rising)
   * - resistive
     - 0.00
     - +1.64 (u8/A falling)
     - 0.11
     - +23.71 (u1/C rising)
   * - adder_rtl
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - chain_complex
     - 0.00
     - +0.52 (u12/A1_N falling)
     - 0.29
     - +109.89 (u12/A1_N rising)
   * - tristate_a0
     - 0.00
     - +0.50 (u4/A falling)
     - 0.00
     - +1.23 (u1/TE_B falling)
   * - tristate_a1
     - 0.00
     - +0.16 (u4/A rising)
     - 0.00
     - +0.92 (u1/TE_B falling)

The largest shift of an endpoint arrival is +3.50 ps, at chain_basic y.


2.4  The drawn case
-------------------

random_mix is drawn in the generator from a seed written in its code (29).
It holds 28 chains, each from its own input port through two to four cells
to its own output port. Every cell switches on one input, drawn with the cell
from the pins whose recorded slowest side state is the slowest for both
output edges, and its other inputs are held on ports at that state. Every net
is a line drawn log-uniform over 50 Ohm to 5 kOhm and 2 fF to 60 fF, in two to
four segments, with one to three further receivers drawn the same way in a
drawn order along it. The outputs of those receivers are left open. Input
transitions are drawn log-uniform over 50 to 500 ps, and each output carries
5 fF.

The generator then holds the case to the kit's max_transition and
max_capacitance. It writes the case, times it in OpenSTA on the kit's tt
Liberty and reads ``report_check_types -max_slew -max_capacitance
-violators``. Each net that holds a named pin gets a nand2_1 buffer with B
held at 1. In a net of three or more receivers the driver keeps the near
half of them and the buffer, which sits at the end of the driver's share of
the line, and the buffer takes the far half on the rest. A net of two
receivers moves whole behind the buffer, and its driver is left with the
buffer and an inv_1 load on a 50 Ohm, 2 fF stub. A net whose driver's input
net is named as well waits for that net. The case is timed again after each
pass until no pin is named, and the written files are timed once more and
refused with every pin past a limit named. OpenSTA 3.1.0 leaves a
capacitance slack within 1 fF of zero out of its violators, so the worst
driver's capacitance is read as well and held to its limit exactly. The
generator holds only random_mix to these limits. chain_basic's 1.5 ns input
reaches u1/C at 1.5007 ns, as its slow stage needs.

.. list-table:: Fix-ups of random_mix
   :header-rows: 1
   :widths: 12 34 54

   * - Buffer
     - Fix-up
     - Pins that OpenSTA named
   * - b1
     - takes net n23_1 whole
     - c23_2/A1_N and l23_2_1/S at 1.608 ns
   * - b2
     - takes net out18 whole
     - l18_4_1/B at 1.557 ns
   * - b3
     - takes net out24 whole
     - c24_4/Y at 60.29 fF against 54.94 fF and 1.893 ns against
       1.752 ns, l24_5_1/A at 1.894 ns

.. list-table:: random_mix through every step (run Q)
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - Instances
     - 269: 88 chain cells, 175 further receivers, three buffers and their
       stub loads. By cell 44 inv_1, 39 a221oi_1, 38 nand2_1, 37 mux2i_2,
       33 ebufn_2, 30 fa_1, 25 o2bb2ai_1, 23 nor3_4.
   * - Held side inputs
     - 482 ports, each on the slowest recorded state
   * - Timed paths
     - 56, with 182 cell arcs and 594 net arcs (356 off the path)
   * - Kit median
     - 15.90 % over 182 stages (the eight cases and the fixture 12.91 %
       over 376)
   * - Own calculator
     - every stage unseen. Worst share cell rise 0.66 (c21_2 A to SUM),
       cell fall 0.59 (c20_4 C1 to Y), no three-state arc. Worst path
       -3.13 % (out17 falling).
   * - Pi playback
     - worst -14.70 ps, 0.49 of the bound (c16_1 B2 rising)
   * - SDF round trip
     - one SDF, 776 arrivals, worst +0.0025 ps against 0.011 ps
   * - Case-analysis leak
     - delay worst +99.08 ps (c10_3/A rising), slew worst +478.70 ps
       (c4_2/A2_N rising)
   * - Misses
     - 49 OpenSTA stages past 25 %, which section 5.2 lists, and 69 net
       pairs out of near-to-far order, each net on the pending list with
       its figure


3  Timed paths in ngspice
=========================

Every timed path of every case is simulated in ngspice as one chain of the
kit's subcircuits, so each stage is driven by the real waveform of the stage
before. The figures of this section come from run F.


3.1  Path decks
---------------

Each case gets one deck that holds a disjoint copy of every timed path. A copy
holds every net of its path from the SPEF, every cell on the path and every
receiver of those nets as its kit subcircuit, and a zero-volt source at each
driver pin. The first input is driven by the Liberty's normalized driver
waveform at the SDC's input transition. Side inputs are tied to their
case-analysis values. In adder_rtl, which has none, each cell on the path is
tied at its side pins to the state that build/cells records as slowest for
its pin and output edge, and each receiver off the path to the slowest state
of the pin that the path drives. Where a side pin sits on a net of the same
path, which happens once in adder_rtl, the pin is tied at the cell and a copy
of the cell in the same state stands on the net in its place, so that the
net keeps that receiver's load. These ties are recorded in
``build/cases/CASE/side_states.csv``. Every driver of a bus is in the deck,
each behind its own zero-volt source. The output of a receiver off the path
is loaded by the Liberty pin capacitance of its own fanout.

Crossings and slews are taken at the thresholds of the Liberty header, the
output thresholds at driver pins and the input thresholds elsewhere. The
SPICE Ceff of a cell arc is the charge through its driver's zero-volt source,
from the moment its input has left the rail by 2 % of the swing until the
driver pin's threshold crossing, over the voltage change in that time. The
total charge of the transition is kept in its own column. The maximum time
step is a fortieth of the shortest ramp in the deck, at most 10 ps, as in the
characteriser.


3.2  OpenSTA against SPICE
--------------------------

A stage is a cell arc with the net arc to its on-path receiver. Its error is
the OpenSTA stage delay less the SPICE stage delay, over the larger of the
SPICE delay's size and 40 ps, and each stage counts once however many paths
run through it. The kit median is the median of the error's size, and CI
fails when it is past the specification's 25 %. The results of run F are
given below.

.. list-table:: OpenSTA with the kit's tt tables against SPICE (run F)
   :header-rows: 1
   :widths: 22 14 20 44

   * - Set
     - Stages
     - Median of the error size
     - Note
   * - chain_basic
     - 8
     - 11.8 %
     -
   * - resistive
     - 16
     - 13.1 %
     -
   * - adder_rtl
     - 67
     - 7.8 %
     -
   * - chain_complex
     - 14
     - 26.9 %
     - the kit's mux2i_2 S and fa_1 tables lie 30 % to 47 % above SPICE
   * - tristate_a0
     - 7
     - 18.1 %
     -
   * - tristate_a1
     - 7
     - 13.1 %
     -
   * - All (kit median)
     - 119
     - 10.2 %
     - signed median +4.8 %. OpenSTA is later than SPICE on 74 stages and
       earlier on 45.
   * - Output rising
     - 58
     - 12.0 %
     - signed median -3.6 %, worst +47.4 %
   * - Output falling
     - 61
     - 10.0 %
     - signed median +10.0 %, worst +50.5 %

Thirteen stages lie past 25 %. They are listed below with their stage delays.

.. list-table:: Stages past 25 % (run F)
   :header-rows: 1
   :widths: 55 15 15 15

   * - Stage (case, instance, input edge, output edge, receiver)
     - OpenSTA (ps)
     - SPICE (ps)
     - Error
   * - resistive u1 (nor3_4) C rising, Y falling, to u2/A on the R9 net
     - 110.90
     - 73.69
     - +50.5 %
   * - chain_complex u1 (mux2i_2) S rising, Y rising, to u3/A
     - 358.14
     - 242.95
     - +47.4 %
   * - chain_complex u10 (fa_1) A rising, SUM falling, to u12/A1_N
     - 509.35
     - 360.00
     - +41.5 %
   * - chain_complex u10 (fa_1) A falling, SUM rising, to u12/A1_N
     - 615.44
     - 436.98
     - +40.8 %
   * - chain_complex u8 (mux2i_2) S falling, Y rising, to u10/A
     - 404.87
     - 288.43
     - +40.4 %
   * - chain_complex u10 (fa_1) A falling, COUT falling, to y_cout
     - 547.50
     - 389.87
     - +40.4 %
   * - adder_rtl u23 (nand2_1) B falling, Y rising, to u24/B2
     - 199.83
     - 143.44
     - +39.3 %
   * - chain_basic u1 (nor3_4) C rising at 1.5 ns, Y falling
     - 3.39
     - -11.35
     - +36.9 %
   * - resistive u2 (inv_1) A falling, Y rising, the near receiver of the
       R9 net
     - 136.65
     - 200.29
     - -31.8 %
   * - chain_complex u3 (fa_1) A falling, SUM falling, to u5/B1
     - 656.17
     - 502.99
     - +30.4 %
   * - chain_complex u1 (mux2i_2) S falling, Y falling, to u3/A
     - 220.59
     - 169.96
     - +29.8 %
   * - tristate_a1 u8 (ebufn_2) A rising, Z rising, to u11/A
     - 270.14
     - 208.48
     - +29.6 %
   * - resistive u1 (nor3_4) C falling, Y rising, to u2/A
     - 507.48
     - 405.48
     - +25.2 %

The R9 net shows both sides of a resistive line. OpenSTA is 37 ps late at
the nor3_4 output into the near receiver, and 64 ps early at that receiver's
own output. The ramp rerun of section 3.4 puts 45.7 ps of the second figure
on the waveform's tail behind the 5 kOhm line. The slow nor3_4 stage of chain_basic keeps a SPICE delay of -11.55 ps
for its cell arc, against +3.17 ps in OpenSTA. The same data stage of the two
tristate cases differs only in the level at which the disabled u9 holds A,
and SPICE gives it 227.0 and 208.5 ps, so the state of a disabled driver on
a bus moves its neighbour's delay.

On 42 path nets SPICE puts the far receiver's slew at or below the near
one's, by up to 0.054 ps on the lines and 0.62 ps on the buses, where a
disabled driver's Z sits between the receivers, while the far arrival is
always later. The near and far receivers of these nets differ in kind, side
state or output load, and on chain_basic n2 a step of 0.2 ps gives the same
order, so the receivers' own charge sets it and not the time step. The nets
are listed by name in ``build/reports/misses.txt`` and stand on the pending
list one net at a time, each with its largest shortfall, and ``chops compare``
fails when a net misses by more than its row states.


3.3  Second simulation
----------------------

One path is simulated a second time on a deck that chops does not write.
OpenSTA's ``write_path_spice`` writes the worst max path of chain_basic to y
rising, with the kit's subcircuits and the SPEF's parasitics, and ngspice
runs it at 25 C with the same options. OpenSTA 3.1.0 cannot read the kit's
cell netlist as it stands, so it is given a copy with each subcircuit's lines
ending in the cell's name, in the case's run folder under ``build``. The
endpoint arrivals of
run F are given below.

.. list-table:: chain_basic, y rising, endpoint arrival (run F)
   :header-rows: 1
   :widths: 60 20 20

   * - Deck
     - Arrival (ps)
     - Against chops
   * - chops path deck
     - 521.90
     -
   * - ``write_path_spice`` as written
     - 477.26
     - -44.64 ps
   * - ``write_path_spice`` with the 5 fF SDC load of y added
     - 521.75
     - -0.14 ps
   * - OpenSTA's stage table
     - 502.24
     -

OpenSTA's deck leaves out the SDC load of the output port and the gate of
u0, whose input shares the ideal source's net. With the port load added the
two decks agree within 0.14 ps, and ``chops second`` fails past 1 ps. The
44.64 ps of the deck as written stands on the pending list as a listed miss,
and the step fails when it grows past that figure or drops within 1 ps.


3.4  Waveform tail
------------------

Every stage of every timed path is simulated a second time with its cell
input driven by the Liberty's driver waveform, stretched so that its slew
between the header's thresholds equals the SPICE slew measured at that pin
in the chained run. The cell keeps its recorded side state and its net is the
same RC tree. Every receiver is its kit subcircuit with its output loaded by
the total capacitance of the net it drives, wire and pins, so that its output
moves at the rate it has in the design and its Miller charge on the stage's
net is the one the chained run sees. A bus has no upstream edge in this deck
to hand it over, so its other driver stands at its level after the edge and
the bus is held at the stage's start level through 100 MOhm, as in the
characteriser's enable deck. The chained delay less the ramp delay is the
delay moved by the real waveform's tail, listed per stage in
``build/reports/tail.md`` and summarised by arc class below (run G). A stage
that several paths share with one chained input is run once and counts once.

.. list-table:: Waveform tail by arc class (run G)
   :header-rows: 1
   :widths: 18 12 18 18 34

   * - Arc class
     - Stages
     - Median tail
     - Median share
     - Largest
   * - cell rise
     - 54
     - +4.12 ps
     - +2.5 %
     - +45.72 ps, resistive u2 A falling, the near receiver of the R9 net
   * - cell fall
     - 55
     - +2.16 ps
     - +2.1 %
     - +12.45 ps, chain_basic u5 B1 rising
   * - three-state
     - 2
     - +8.38 ps
     - +4.0 %
     - +10.13 ps, tristate_a1 u1 TE_B falling

The tail makes 85 of the 111 stages slower than the ramp of equal slew and 26
faster. The first
stage of chain_basic, whose input comes from the SDC's own ramp through a
50 Ohm line, gives its chained delay again within 0.25 ps on both edges
(-11.48 against -11.55 ps and 429.68 against 429.94 ps), and every ramp
rerun's input slew equals its chained slew within 0.1 ps.


3.5  SDF round trip
-------------------

The annotate step writes the SPICE delays of every case as SDF 3.0, in ns
with six decimals, so one unit of the last digit is 0.001 ps. Each instance
gets one CELL entry with an IOPATH for every measured cell arc, and each net
arc from driver pin to receiver gets its own INTERCONNECT entry. Both edges
are written where both were simulated, and a negative delay is written as
measured (chain_basic u1 C to Y falling, -11.548 ps, which OpenSTA keeps).
Three-state arcs use the six-value form, with enable delays in Z1 and Z0 and
disable delays in 0Z and 1Z, because OpenSTA 3.1.0 ignores a rise and fall
pair on such an arc without a message. The VERSION field holds the SHA-256
of the SPEF that the decks were built from, copied from spice_stages.csv.

OpenSTA then reads each case with its SPEF, SDC and SDF, and every SPICE
path is timed through its own pins and edges. Every arc of the path must be
annotated, and every arrival, off-path receivers included, must equal the
SPICE arrival from the same start within 0.001 ps per arc up to that pin. A
warning or an error from OpenSTA fails the step. Where one arc-edge was
measured on two paths more than 0.001 ps apart, the case gets one SDF per
path, and ``build/reports/sdf.txt`` lists the arcs that forced it. The
results of run L are given below.

.. list-table:: Arrivals after read_sdf against SPICE (run L)
   :header-rows: 1
   :widths: 18 10 10 14 28 20

   * - Case
     - SDF files
     - Arrivals
     - Worst (ps)
     - Where
     - Allowance there (ps)
   * - chain_basic
     - 1
     - 28
     - +0.0009
     - u8/A falling, path y falling
     - 0.009 (9 arcs)
   * - resistive
     - 8
     - 64
     - +0.0017
     - y_near rising
     - 0.005 (5 arcs)
   * - adder_rtl
     - 14
     - 345
     - +0.0027
     - near_39/A falling, path sum[3] falling
     - 0.017 (17 arcs)
   * - chain_complex
     - 1
     - 60
     - -0.0015
     - y_pos rising
     - 0.007 (7 arcs)
   * - tristate_a0
     - 1
     - 27
     - -0.0016
     - u5/A rising, path y_en rising
     - 0.007 (7 arcs)
   * - tristate_a1
     - 1
     - 27
     - +0.0008
     - u11/A rising, path y_data falling
     - 0.003 (3 arcs)

resistive was split by five arc-edges at u1 and its net, which y_far and
y_near run at different input slews, and adder_rtl by 13, the widest being
u3/A falling at 250.1006 and 249.9719 ps. No arrival used more than half of
its allowance.

The writer refuses to write when the SPEF on disk differs from the digest in
spice_stages.csv, and the read-back refuses an SDF whose digest differs from
the SPEF that it hands to OpenSTA. Each refusal is one line naming both
digests with exit status 1, and OpenSTA is not started. With chain_basic's
far segment of n3 made five times as large after simulation, both refused in
run L.


4  Own delay calculator
=======================

The own calculator times every stage from the own records in build/cells and
the case's SPEF. It is held to the ramp rerun of each stage (section 3.4),
which is the direct transistor-level run with real receivers, and to the
chained run of each timed path.


4.1  Method
-----------

Each net is read from the SPEF as an RC tree rooted at the driver pin. A
receiver is its receiver_capacitance1 for the edge and its input slew up to
its own threshold and its settled_capacitance2 after it, and a receiver that
its ties block takes both from its model in that state (section 4.5). A
disabled three-state driver on a bus is its own driver-off split in the state
of its data pins, and an output port is its SDC load. The pi model follows O'Brien
and Savarino from the first three moments of the driving-point admittance.

settled_capacitance2 is the charge from the pin's threshold crossing to the
end of its receiver run, over the voltage change from the threshold to the
rail (section 1.6). Unlike the Liberty receiver_capacitance2 it holds the
charge that the pin draws after its input has reached the rail, which the
calculator places in the tail of the receiver's edge on the net. In run K the
cases of run J were reduced twice on the same fresh records, once with each
value. The settled value gives every figure of section 4.2 again. The table
below gives the worst share of the bound per arc class and the timed paths
with each value.

.. list-table:: Own calculator with each second-segment value (run K)
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - settled_capacitance2
     - receiver_capacitance2
   * - Cell rise, worst
     - 0.36
     - 0.36
   * - Cell fall, worst
     - 0.45
     - 0.46
   * - Three-state, worst
     - 0.12
     - 0.12
   * - Timed path, worst
     - +3.63 % (resistive y_near rising)
     - -6.18 % (adder_rtl sum[2] falling)
   * - Timed path, median
     - 1.58 %
     - 3.29 %

The Liberty value moves no stage's share of the bound by more than 0.012.
It makes the receivers' edges faster, so that the median receiver slew
against the ramp rerun goes from +2.61 % to -1.46 % over the 241 net arcs,
and the timed paths come out early, the 14 adder_rtl ones by 1.63 to 6.18 %
against 0.38 to 2.26 % (838.77 against 894.05 ps at sum[2]). Both values
stay inside the 10 % path gate, and the settled value is used because it
keeps the worst path further inside it.

Ceff starts at the total capacitance. For a trial load the driver is the
cell's own load current at that load and the stage's input slew, from the
driver waveform of the tied side state, and it drives the exact tree. The next
trial is the charge delivered when the driver pin crosses the output
threshold, over the voltage change to it. Secant steps are limited to half of
the load and stop below 0.01 %; after 30 updates the stage fails by name. The
cell delay and slew are the tied state's own tables at the input slew and
Ceff. No stage took more than 5 updates in run I.

The net is then solved once more with the driver's current against time up to
the driver pin's threshold and against the pin's voltage after it, so that
every node reaches the rail. Net delays and receiver slews are taken at the
header's thresholds, and the receivers' slews are fed back into their
receiver capacitances until they move by less than 0.1 %. A timed path hands
each stage the slew of a ramp through its input's delay threshold with the
edge's own slope up to the upper slew threshold (design review H3). A path
runs from its first cell input's threshold crossing to the endpoint's.

The tree solution is held to closed forms (a constant current into a
capacitor and into a two-node line, a resistance to the rail, a current that
falls with voltage, and a capacitance that changes at a level), the moments
and the pi to hand calculations on one and two segments, and Ceff on a lumped
capacitor to the capacitor within 0.1 %.


4.2  Stages and paths
---------------------

The table below gives, per arc class, the worst and median error over the
bound (5 % or 2 ps, whichever is larger) of each calculator against the ramp
rerun, over the 111 stages of run I. Every stage is unseen, since no input
slew and Ceff pair lies on a simulated point. The own calculator is gated;
total capacitance, the same iteration on the pi and OpenSTA with the kit's
tables are reported beside it. OpenSTA times each stage at its own input
slew, so its column also holds the slew that OpenSTA carries along the path.

.. list-table:: Cell delay against the ramp rerun, as a share of the bound (run I)
   :header-rows: 1
   :widths: 14 8 18 12 12 36

   * - Arc class
     - Stages
     - Calculator
     - Worst
     - Median
     - Worst stage
   * - cell rise
     - 54
     - own
     - 0.36
     - 0.09
     - adder_rtl u34 B1, 314.09 against 319.80 ps
   * - cell rise
     - 54
     - total C
     - 5.87
     - 0.36
     - resistive u1 C, 428.58 against 331.30 ps
   * - cell rise
     - 54
     - own on the pi
     - 0.36
     - 0.09
     - adder_rtl u34 B1, 314.09 against 319.80 ps
   * - cell rise
     - 54
     - OpenSTA
     - 9.80
     - 1.57
     - chain_complex u1 S, 347.69 against 233.36 ps
   * - cell fall
     - 55
     - own
     - 0.45
     - 0.12
     - chain_basic u1 C, -12.38 against -11.48 ps
   * - cell fall
     - 55
     - total C
     - 20.21
     - 1.07
     - resistive u1 C, 78.57 against 38.16 ps
   * - cell fall
     - 55
     - own on the pi
     - 0.86
     - 0.12
     - resistive u1 C, 39.88 against 38.16 ps
   * - cell fall
     - 55
     - OpenSTA
     - 8.93
     - 2.45
     - chain_complex u10 A to COUT, 535.89 against 370.47 ps
   * - three-state
     - 2
     - own
     - 0.12
     - 0.10
     - tristate_a1 u1 TE_B, 257.98 against 259.58 ps
   * - three-state
     - 2
     - total C
     - 1.11
     - 0.83
     - tristate_a0 u1 TE_B, 154.75 against 146.61 ps
   * - three-state
     - 2
     - own on the pi
     - 0.12
     - 0.10
     - tristate_a1 u1 TE_B, 257.98 against 259.58 ps
   * - three-state
     - 2
     - OpenSTA
     - 4.30
     - 3.88
     - tristate_a0 u1 TE_B, 178.10 against 146.61 ps

Over the 36 timed paths the own path delay lies within 3.63 % of the chained
run (resistive y_near rising, 283.94 against 273.98 ps), with a median of
1.58 %. Net delays are reported beside the ramp rerun and Elmore, not gated.
Over 241 net arcs the median difference is 0.11 ps and the largest +4.93 ps,
at the far receiver of the R9 net on its fast edge (141.59 against
136.66 ps, Elmore 160.24 ps), where the driver pin lags late in its edge
(design review H2).


4.3  Effective capacitance
--------------------------

The own Ceff is a delay-matching load, so it is compared with the lumped load
at which the own table gives the ramp rerun's delay. The SPICE charge Ceff of
section 3.1 is a different quantity and is given beside it. The table below
shows the R9 net (run I).

.. list-table:: Loads of the R9 stage in fF (run I)
   :header-rows: 1
   :widths: 16 14 18 16 14 22

   * - Output edge
     - Own Ceff
     - Delay-matching load
     - SPICE charge Ceff
     - Total
     - Own on the pi
   * - fall
     - 15.23
     - 14.82
     - 14.13
     - 64.11
     - 16.70
   * - rise
     - 47.94
     - 47.45
     - 47.17
     - 64.11
     - 47.94


4.4  Pi playback and consistency
--------------------------------

Every stage's pi model is played back in ngspice: the cell, driven by the
matched ramp in its side state, into C1, R and C2, and once more into the
lumped own Ceff. Both are compared with the cell into the full tree. No pi
misses the bound in run I. The largest difference is the R9 stage's fast
edge, 39.53 against 38.16 ps (0.69 of the bound). The lumped Ceff played back
lies a median 0.21 ps and at most 3.46 ps from the own table at the same load,
which is the tables' interpolation. A net whose pi misses would stand on the
pending list by name, and the playback step fails when such a net is missing
from it.

The own pi is also computed with the inputs that OpenSTA uses, the pin
capacitances of the kit's Liberty for each edge, the SDC port loads, and a
three-state driver's own pin capacitance at the root. Over the 110 pi models
of the six cases it matches report_dcalc within 0.006 %, the rounding of the
stage table, against a limit of 1 % per element. Both planted faults of the
reducer are caught in run I: the pi with near and far swapped fails this
check on the resistive nets, and total capacitance in place of Ceff fails the
own calculator gate on the R9 stage at 19.87 of the bound.


4.5  Blocked receivers
----------------------

A receiver pin is blocked on a case when the case's ties hold every other
input of its cell at levels under which no output follows the pin, such as
mux2i_2 A0 with S at 1 or nor3_4 C with A at 1. The transistors behind such
a pin no longer move their outputs, so the pin draws less charge than its
receiver model of section 1.6, which is measured in the pin's slowest
sensitised state.

``python -m chops blocked`` finds every blocked pin on the nets of the cases
that the ties do not hold, and measures it in the exact state of its ties:
receiver_capacitance1, both second-segment values and the full-swing pin
capacitance, with the deck, output load, sizing and slew index of the pin's
sensitised receiver run. Only states that a case or design needs are
measured, so the set grows with the designs and not with the states of the
cells. Each model is kept in the cell record under the pin's ``blocked``
entry, with the receivers that need it. The own calculator takes it for a
blocked pin in the RC tree and in the total capacitance, and fails by name
where the record lacks it. ``own_nets.csv`` names the model of every
receiver and ``own.md`` lists the blocked ones. The written Liberty is
unchanged. Its pin-level receiver_capacitance group has no condition, and a
timing group's receiver_capacitance belongs to an arc, which a blocked pin
does not have in that state.

The case blocked (section 2.1) holds one blocked receiver near the driver on
each of two timed nets. The table below gives their capacitances at their
slews on the case, from the ramp rerun, against the sensitised model, with
the charge that each model draws over the swing (run O). In run O the step
measured 42 transient points of the two states in 13.5 CPU-seconds.

.. list-table:: Blocked receivers against their sensitised models, in fF and fC (run O)
   :header-rows: 1
   :widths: 22 8 10 20 20 20

   * - Receiver
     - Edge
     - Slew (ps)
     - Up to the threshold, blocked / sensitised
     - After the threshold, blocked / sensitised
     - Charge, blocked / sensitised
   * - mux2i_2 u2/A0 (A1=1 S=1)
     - rise
     - 79.95
     - 2.02 / 3.66
     - 3.14 / 4.57
     - 4.65 / 7.40
   * - mux2i_2 u2/A0 (A1=1 S=1)
     - fall
     - 69.31
     - 2.94 / 3.17
     - 2.02 / 5.05
     - 4.47 / 7.40
   * - nor3_4 u7/C (A=1 B=0)
     - rise
     - 121.43
     - 4.39 / 7.41
     - 5.95 / 9.04
     - 9.31 / 14.81
   * - nor3_4 u7/C (A=1 B=0)
     - fall
     - 85.27
     - 6.36 / 6.39
     - 3.91 / 10.06
     - 9.25 / 14.80

The second segment is the settled value that the own calculator uses. A
blocked pin draws 37 to 40 % less charge over the swing. Before its
threshold it draws 45 % less on a rising edge of mux2i_2 A0 and 41 % less on
one of nor3_4 C, which is what loads a rising driver, and 7 % and 0.5 % less
on a falling edge. The full-swing pin capacitance is 2.58 fF blocked against
4.11 fF for mux2i_2 A0, and 5.17 fF against 8.23 fF for nor3_4 C.

The table below gives the stage delays of the two drivers with each model,
beside the ramp rerun of the case and of the same case with S of u2 and A of
u7 held at 0, so that both pins are sensitised in SPICE.

.. list-table:: Stage delays of the blocked nets in ps, share of the bound in brackets (run O)
   :header-rows: 1
   :widths: 22 10 14 16 16 22

   * - Stage
     - Output
     - Ramp rerun
     - Own, blocked model
     - Own, sensitised model
     - Ramp rerun, pin sensitised
   * - fa_1 u1 A to COUT, net carry
     - rise
     - 151.84
     - 151.26 (0.08)
     - 164.19 (1.63)
     - 164.63
   * - fa_1 u1 A to COUT, net carry
     - fall
     - 313.13
     - 310.97 (0.14)
     - 312.58 (0.04)
     - 314.56
   * - o2bb2ai_1 u6 A1_N to Y, net oai
     - rise
     - 134.50
     - 133.63 (0.13)
     - 157.13 (3.37)
     - 159.44
   * - o2bb2ai_1 u6 A1_N to Y, net oai
     - fall
     - 156.83
     - 156.39 (0.06)
     - 156.69 (0.02)
     - 156.94

With the sensitised model the own calculator of commit 2248f81 missed both
rising stages, at 1.63 and 3.37 of the bound, and the path to y_oai falling
by +16.09 %, as on the held-out design of the issue. With the blocked model
its worst share on the case is 0.13 on cell rise and 0.26 on cell fall (an
inv_1 stage that no blocked pin loads), and its worst path lies at -4.06 %.
The sensitised SPICE run lands within 0.44 and 2.31 ps of the sensitised
model's figures, so the load of the blocked pin, not the calculator, made the
miss. The falling stages move little, because a falling edge of either pin
draws nearly the same charge up to its threshold in both states, and most
of the charge after it comes once the driver has crossed. Giving u2 or u7 its
sensitised model again fails the gate on that net's rising stage, as a test.

In the other six cases no receiver is blocked by its ties. adder_rtl holds no
ties, and in its ramp reruns none of its 127 receivers is held blocked by the
levels of its path either, so the ties cover every blocked pin of the seven
cases.


5  Analysis
===========

5.1  Error histograms
---------------------

``python -m chops analyse`` bins every compared figure per arc class, for each
case and for all cases together, into
``build/reports/histograms/SET/FIGURE_CLASS.txt`` and ``.png`` with the same
fixed bins, and counts values outside the range in an under or over bin.
OpenSTA with the kit tables is compared with the chained SPICE run as the
stage error of section 3.2 for cell arcs and in ps for net arcs. The own
calculator is compared with the ramp rerun as a signed share of 5 % or 2 ps
for cell arcs and in ps for net arcs, and the tail is the chained delay less
the ramp delay in ps. The far class holds the receiver of most resistance from
its driver, which is also a receiver alone on its line, and the near class
every other receiver. The table below gives all cases together (run M).

.. list-table:: Medians of the size and worst values per arc class (run M)
   :header-rows: 1
   :widths: 24 14 8 12 12 30

   * - Figure
     - Class
     - Arcs
     - Median
     - Signed median
     - Worst
   * - OpenSTA, stage share
     - cell rise
     - 57
     - 0.120
     - -0.036
     - +0.474, chain_complex u1 S rising
   * - OpenSTA, stage share
     - cell fall
     - 60
     - 0.099
     - +0.099
     - +0.505, resistive u1 C rising
   * - OpenSTA, stage share
     - three-state
     - 2
     - 0.133
     - +0.133
     - +0.148, tristate_a0 u1 TE_B falling
   * - OpenSTA, net ps
     - net near
     - 159
     - 0.11
     - +0.01
     - +25.09, resistive r9 to u2/A falling
   * - OpenSTA, net ps
     - net far
     - 134
     - 0.15
     - +0.02
     - -12.99, resistive r9 to u3/A rising
   * - Own, share of bound
     - cell rise
     - 54
     - 0.085
     - -0.085
     - -0.357, adder_rtl u34 B1 falling
   * - Own, share of bound
     - cell fall
     - 55
     - 0.121
     - -0.115
     - -0.452, chain_basic u1 C rising
   * - Own, share of bound
     - three-state
     - 2
     - 0.103
     - -0.103
     - -0.124, tristate_a1 u1 TE_B falling
   * - Own, net ps
     - net near
     - 130
     - 0.11
     - -0.10
     - +3.93, resistive r9 to u2/A falling
   * - Own, net ps
     - net far
     - 111
     - 0.11
     - -0.11
     - +4.93, resistive r9 to u3/A falling
   * - Tail, ps
     - cell rise
     - 54
     - 4.63
     - +4.12
     - +45.72, resistive u2 A falling
   * - Tail, ps
     - cell fall
     - 55
     - 2.50
     - +2.16
     - +12.45, chain_basic u5 B1 rising
   * - Tail, ps
     - three-state
     - 2
     - 8.38
     - +8.38
     - +10.13, tristate_a1 u1 TE_B falling
   * - Tail, ps
     - net near
     - 130
     - 0.004
     - +0.002
     - +0.118, adder_rtl n48 to near_29/A
   * - Tail, ps
     - net far
     - 111
     - 0.005
     - +0.003
     - +0.192, resistive r9 to u3/A rising


5.2  Misses
-----------

The same step lists every arc past its bound in ``build/reports/misses.txt``,
sorted by case, instance, pins and edges, with both values, the error in ps
and as a share of the bound, and the bound's name. The list is written and
never judged, because each gate fails in its own step. Run M has 47 misses,
and none of them is of the own calculator, the timed paths, the pi playback
or the SDF round trip. The OpenSTA stages past 25 % are given below. The
other 34 misses are the net pairs of section 3.2 whose far receiver is not
slower, by at most 0.62 ps (tristate_a0 bus_en).

With random_mix and the blocked case, run Q has 175 misses: 66 OpenSTA
stages past 25 % (49 of random_mix, the worst c2_2 S to Y at +63.4 %) and 109
net pairs out of near-to-far order (69 of random_mix, the largest 0.84 ps at
n25_1). None is of the own calculator, the timed paths, the pi playback or the
SDF round trip.

.. list-table:: OpenSTA stages with the kit tables past 25 % (run M, ps)
   :header-rows: 1
   :widths: 14 8 28 12 10 10 18

   * - Case
     - Instance
     - Pins
     - Edges
     - OpenSTA
     - SPICE
     - Error (of bound)
   * - adder_rtl
     - u23
     - B to Y to u24/B2
     - fall, rise
     - 199.83
     - 143.44
     - +56.40 (+1.57)
   * - chain_basic
     - u1
     - C to Y to u3/A
     - rise, fall
     - 3.39
     - -11.35
     - +14.74 (+1.47)
   * - chain_complex
     - u1
     - S to Y to u3/A
     - fall, fall
     - 220.59
     - 169.96
     - +50.63 (+1.19)
   * - chain_complex
     - u1
     - S to Y to u3/A
     - rise, rise
     - 358.14
     - 242.95
     - +115.19 (+1.90)
   * - chain_complex
     - u10
     - A to COUT to y_cout
     - fall, fall
     - 547.50
     - 389.87
     - +157.63 (+1.62)
   * - chain_complex
     - u10
     - A to SUM to u12/A1_N
     - fall, rise
     - 615.44
     - 436.98
     - +178.45 (+1.63)
   * - chain_complex
     - u10
     - A to SUM to u12/A1_N
     - rise, fall
     - 509.35
     - 360.00
     - +149.35 (+1.66)
   * - chain_complex
     - u3
     - A to SUM to u5/B1
     - fall, fall
     - 656.17
     - 502.99
     - +153.18 (+1.22)
   * - chain_complex
     - u8
     - S to Y to u10/A
     - fall, rise
     - 404.87
     - 288.43
     - +116.44 (+1.61)
   * - resistive
     - u1
     - C to Y to u2/A
     - fall, rise
     - 507.48
     - 405.48
     - +102.00 (+1.01)
   * - resistive
     - u1
     - C to Y to u2/A
     - rise, fall
     - 110.90
     - 73.69
     - +37.20 (+2.02)
   * - resistive
     - u2
     - A to Y to y_near
     - fall, rise
     - 136.65
     - 200.29
     - -63.64 (-1.27)
   * - tristate_a1
     - u8
     - A to Z to u11/A
     - rise, rise
     - 270.14
     - 208.48
     - +61.66 (+1.18)


5.3  Causes of miscorrelation
-----------------------------

A gradient-boosted regressor (scikit-learn, fixed random_state) is fitted to
the signed stage error of OpenSTA with the kit tables from seven features:
the chained input slew, the own total capacitance, the wire shielding
(1 minus the own Ceff over that capacitance), the input-to-output slew ratio,
the waveform tail, the case-analysis leak, and the kit table's offset from the
own table at OpenSTA's input slew and Ceff, taken as (kit - own) over the
larger of the own delay and 40 ps. Every second case of those given, in
sorted order from the second, is held out whole and every other case trains,
so no path has stages on both sides. Causes are ranked by permutation
importance on the held-out stages (30 repeats, fixed seed), and a linear
model on standardised features is fitted beside it as a check. On the eight
cases of run Q, 264 stages train (adder_rtl 67, chain_basic 8, random_mix
182, tristate_a0 7) and 45 are held out (blocked 8, chain_complex 14,
resistive 16, tristate_a1 7). The held-out R^2 is 0.811 for the boosted
model and 0.793 for the linear one, against 0.707 and 0.246 on the six cases
of run M, and the ranking is given below.

.. list-table:: Permutation importance on the held-out stages (run Q)
   :header-rows: 1
   :widths: 8 24 20 20 28

   * - Rank
     - Feature
     - Importance
     - Spread
     - Linear coefficient
   * - 1
     - kit_offset
     - 1.204
     - 0.196
     - +0.126
   * - 2
     - leak_delay_ps
     - 0.057
     - 0.013
     - +0.029
   * - 3
     - tail_ps
     - 0.049
     - 0.028
     - -0.035
   * - 4
     - load_ff
     - 0.034
     - 0.019
     - -0.001
   * - 5
     - shielding
     - 0.018
     - 0.018
     - +0.013
   * - 6
     - slew_ratio
     - 0.005
     - 0.007
     - +0.001
   * - 7
     - input_slew_ps
     - 0.005
     - 0.006
     - +0.002

The kit table's offset from the own table explains most of the held-out
error on the eight cases as on the six. The case-analysis leak ranks second
now that the blocked case, whose leak reaches +31.28 ps, is held out. Below
the first two, each importance lies within two spreads of zero.
