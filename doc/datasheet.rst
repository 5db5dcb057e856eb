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
       2026-12-20, which also writes the cases and their stage tables.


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

