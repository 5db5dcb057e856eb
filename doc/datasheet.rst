1  chops characteriser datasheet
================================

chops characterises sky130_fd_sc_hd cells at transistor level in ngspice and
writes a Liberty library of its own, chops_tt, at the tt corner (25 C, 1.80 V).
Every cell is simulated from the kit's SPICE netlist with the combined sky130A
device models, section tt. Thresholds, slew derate, units and the driver
waveform are read from the header of the kit's tt Liberty, which is read in
place and never copied. The figures below come from run A unless a table says
otherwise.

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
from the same figures. The expected output figures come from the kit's tables
and only size the transient. Pin capacitance is the charge drawn from the
input source over the whole transient divided by the swing, with the output
loaded by the middle load of the grid, in every side state of the pin. The
largest value per edge is written.


1.2  Library contents
---------------------

The cells of chops_tt and their sweeps are listed below (run A).

.. list-table:: Cells, grids and sweep size
   :header-rows: 1
   :widths: 14 12 12 38 14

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

The four cells took 11,896 transient points. Every ngspice process holds one
cell's circuit and runs its points in turn, so the models load once per
worker and cell. Run A loaded them twelve times, eight times for the sweeps on
two workers and once for each cell's capacitance run.


1.3  Accuracy
-------------

The worst unseen point of each cell is given below as a share of the bound,
with its errors (table minus direct run, run A).

.. list-table:: Unseen points against direct runs
   :header-rows: 1
   :widths: 14 12 16 16 18 24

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

``signoff run signoff/chops.toml`` in run A passed all 99 arc items, whose
worst lies at 0.66 of the bound (a221oi_1 A1 to Y falling, between grid
points, 3.7 ps below the slowest state's 111.8 ps). The median error of the
library against the kit's tt tables is 12.8 % over 3,896 entries, within the
specification's 25 % for plain netlists. nor3_4 lies furthest from the kit at
16.8 %. The plain netlists carry no wiring parasitics, and the library's
input capacitance is 2 % to 15 % below the kit's, as the table below shows.

.. list-table:: Input pin capacitance in fF (run A, kit value for comparison)
   :header-rows: 1
   :widths: 16 10 14 14 14

   * - Cell
     - Pin
     - Rise
     - Fall
     - Kit
   * - nor3_4
     - A, B, C
     - 8.08, 8.09, 8.23
     - 8.14, 8.15, 8.23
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
of the project, whose build characterises inv_1 again alone. It must fail the
item named in the table (run B).

.. list-table:: Planted faults of the characteriser
   :header-rows: 1
   :widths: 22 30 48

   * - Fault
     - Caught by
     - Figure in the copy
   * - Slew between 10 % and 90 % of the swing in place of the header's
       20 % and 80 %
     - ``arcs`` item inv_1 slew A to Y falling
     - 16.77 ps in the table at 53.13 ps and 0.5 fF, against 11.58 ps in
       ngspice (+44.8 %)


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
edges, and the case step fails when a tie is not. Each held input keeps one
receiver. The SDC sets a 10 ns virtual clock, zero input and output delays,
an input transition on every input and 5 fF on every output. The cases are
listed below.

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
     - 96
     - 300 Ohm, 4 fF on every net

Yosys 0.69 maps adder_rtl onto 33 nand2_1, 22 inv_1 and 4 a221oi_1 of the
own sample, and the case step fails when it picks any other cell. 37 of its
67 nets come out of mapping with one receiver, and each gets an inv_1 load
(near_N) at its near end (finding E2 of the design review).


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

The stage tables of run C are summarised below.

.. list-table:: Timed paths and arcs (run C)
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
     - 97
     - 261
     - 150

On the R9 net OpenSTA puts Ceff at 20.1 fF of the 64.4 fF total for Y
falling (run C). The kit table gives 50.2 ps of cell delay at Ceff and
91.1 ps at the total, so loading the total capacitance moves that stage by
82 %, far past the specification's 5 % or 2 ps. OpenSTA times the slow
nor3_4 stage of chain_basic (1.5 ns, Y falling) at +3.17 ps.


3  Timed paths in ngspice
=========================

Every timed path of every case is simulated in ngspice as one chain of the
kit's subcircuits, so each stage is driven by the real waveform of the stage
before. The figures of this section come from run D.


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
of the pin that the path drives. These ties are recorded in
``build/cases/CASE/side_states.csv``. The output of a receiver off the path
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
fails when it is past the specification's 25 %. The results of run D are
given below.

.. list-table:: OpenSTA with the kit's tt tables against SPICE (run D)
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
     - 66
     - 7.6 %
     -
   * - All (kit median)
     - 90
     - 8.3 %
     - signed median +0.6 %. OpenSTA is later than SPICE on 48 stages and
       earlier on 42.
   * - Output rising
     - 45
     - 9.5 %
     - signed median -8.3 %, worst -31.8 %
   * - Output falling
     - 45
     - 6.0 %
     - signed median +5.1 %, worst +50.5 %

Four stages lie past 25 %. They are listed below with their stage delays.

.. list-table:: Stages past 25 % (run D)
   :header-rows: 1
   :widths: 55 15 15 15

   * - Stage
     - OpenSTA (ps)
     - SPICE (ps)
     - Error
   * - resistive u1 (nor3_4) C rising, Y falling, to the near receiver u2/A
       of the R9 net
     - 110.90
     - 73.69
     - +50.5 %
   * - resistive u2 (inv_1) A falling, Y rising, the near receiver of the
       R9 net
     - 136.65
     - 200.29
     - -31.8 %
   * - chain_basic u1 (nor3_4) C rising at 1.5 ns, Y falling
     - 3.39
     - -11.35
     - +36.9 %
   * - resistive u1 (nor3_4) C falling, Y rising, to u2/A
     - 507.48
     - 405.48
     - +25.2 %

The R9 net shows both sides of a resistive line. OpenSTA is 37 ps late at
the nor3_4 output into the near receiver, and 64 ps early at that receiver's
own output. How much of the second figure the waveform's tail behind the
5 kOhm line accounts for is for the ramp rerun to measure, which is not built
yet. The slow nor3_4 stage of chain_basic keeps a SPICE delay of -11.55 ps
for its cell arc, against +3.17 ps in OpenSTA.

On 34 path nets SPICE puts the far receiver's slew below the near one's by
0.002 to 0.054 ps, while its arrival is always later. The near and far
receivers of these nets differ in kind, side state or output load, and on
chain_basic n2 a step of 0.2 ps gives the same order, so the receivers' own
charge sets it and not the time step. The nets are listed by name in
``build/reports/misses.txt`` and stand on the pending list.


3.3  Second simulation
----------------------

One path is simulated a second time on a deck that chops does not write.
OpenSTA's ``write_path_spice`` writes the worst max path of chain_basic to y
rising, with the kit's subcircuits and the SPEF's parasitics, and ngspice
runs it at 25 C with the same options. OpenSTA 3.1.0 cannot read the kit's
cell netlist as it stands, so it is given a copy with each subcircuit's lines
ending in the cell's name, outside the repository. The endpoint arrivals of
run D are given below.

.. list-table:: chain_basic, y rising, endpoint arrival (run D)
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
two decks agree within 0.14 ps. The 44.64 ps of the deck as written stands on
the pending list as a listed miss.
