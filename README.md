# chops

chops (Correlating Hops Of Path Stages) checks OpenSTA's path delays on sky130_fd_sc_hd against
ngspice runs of the same paths, for an engineer who must know how much margin the timing tables and
the delay calculator hold. This release holds its characteriser, its cases and their path decks.
It simulates the kit's transistor netlists with the kit's tt device models, writes a small Liberty
of its own for sky130_fd_sc_hd__nor3_4, a221oi_1, inv_1, nand2_1, mux2i_2, fa_1, o2bb2ai_1,
ebufn_2 and buf_12, and signs that library off.
It writes small designs with their SPEF and SDC into `tests/cases`, and times every path of them in
OpenSTA with the kit's tt Liberty, which gives one stage table per case. Every timed path is then
simulated in ngspice stage by stage, and OpenSTA's stages are compared with SPICE in
`build/reports`. An own delay calculator reduces every net to a pi model, iterates an effective
capacitance against the cells' own tables and driver waveforms, and is held to SPICE on every stage
and timed path.

## 1  Set-up and use

Two commands do all set-up on a fresh machine, from the repository's root. The first runs the main
job on the shipped sample: it characterises the nine cells, assembles `build/lib/tt/chops_tt.lib`,
writes the cases, times and simulates them, runs the own calculator, compares OpenSTA with SPICE,
writes the SDF of SPICE delays and reads it back into OpenSTA, takes the routed fixture of
section 3 through the same steps, and runs `signoff run signoff/chops.toml`. The second runs the
tests.

```
make
make test
```

Both create a Python 3.11 virtual environment in `.venv` and install the package into it. The kit
is read in place under `$PDK_ROOT` (sky130A), which must be set. Every ngspice run of chops loads the
kit's device models through a file cut from the corner's section of the kit's combined library into
`build/models`, which holds only the devices that the cells in use need and is made again when a kit
file changes. signoff loads the whole section. The tools below must be on PATH.

| Tool | Use |
|---|---|
| ngspice | every simulation, one thread per run |
| OpenSTA (`sta`) | stage tables of the cases, the SDF read-back, and reading the written Liberty through `signoff` |
| tcllib | `sha256` in OpenSTA's Tcl, for the SPEF digest of the SDF read-back |
| Yosys | mapping of the cases (`adder_rtl` onto the committed own Liberty), run with `TMPDIR=/tmp` |
| `signoff` | the project's sign-off |

`signoff` is a tool that the project needs and does not contain. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN`, `PARTIAL`, `FAIL` and `ERROR` are not. CI passes on
`SIGNOFF OPEN` only while rows stand in `signoff/pending`, because that verdict means that every
check which failed is listed there, and it fails on `OPEN` once the list is empty.

One cell can be characterised again alone, after which the library is assembled afresh from
`build/cells`:

```
make cell CELL=inv_1
```

`make WORKERS=2` limits the number of ngspice processes. The committed sample in `liberty/` is a
generated file, refreshed with `make sample` after a run, and `signoff` compares it with the rebuilt
library.

## 2  Flow

| Step | Command | Writes |
|---|---|---|
| Characterise | `python -m chops characterise CELL...` | `build/cells/CELL.json` with every side state's tables and driver crossings, and every pin's capacitance and receiver model |
| Assemble | `python -m chops liberty CELL...` | `build/lib/tt/chops_tt.lib` and `left_out.txt`; fails when a left-out cell is not on the pending list with its measured error, or a kit arc of a written cell is missing |
| Cases | `python -m chops cases [CASE...]` | `tests/cases/CASE/{design.v, netlist.v, CASE.spef, CASE.sdc}`; fails when a pin of the drawn case random_mix stays past the kit's max_transition or max_capacitance |
| Blocked receivers | `python -m chops blocked [CASE...]` | the receiver model of every pin that a case's ties block, in the state of its ties, added to `build/cells/CELL.json` |
| Stage tables | `python -m chops stages [CASE...]` | `build/cases/CASE/sta_stages.csv` |
| Path decks | `python -m chops simulate [CASE...]` | `build/cases/CASE/spice_stages.csv` and `side_states.csv` |
| Ramp rerun | `python -m chops rerun [CASE...]` | `build/cases/CASE/ramp_stages.csv`, `build/reports/tail.md` |
| Own calculator | `python -m chops reduce [CASE...]` | `build/reports/own.md` and `own_*.csv`; fails on a pi that differs from report_dcalc by over 1% or a gate miss |
| Pi playback | `python -m chops playback [CASE...]` | `build/cases/CASE/playback.csv`; fails when a missed net is not on the pending list |
| Second simulation | `python -m chops second` | `build/reports/second.txt`; fails when OpenSTA's write_path_spice deck with the endpoint load is over 1 ps from the chops deck, or the deck as written moves past the figure of its pending row |
| Comparison | `python -m chops compare [CASE...]` | `build/reports/`; fails when the kit median is past 25%, or a net whose far receiver is not later and slower is not held to its pending row |
| SDF round trip | `python -m chops annotate [CASE...]` | `build/cases/CASE/CASE.sdf` (or one SDF per path in `sdf/`), `sdf_arrivals.csv` and `build/reports/sdf.txt`; fails when the SPEF changed since simulation, OpenSTA warns, or an arrival after read_sdf is past the rounding |
| Analysis | `python -m chops analyse [CASE...]` | `build/reports/histograms/{CASE,all}/FIGURE_CLASS.{txt,png}` and `summary.txt`, `build/reports/misses.txt` and the regression report; fails only on a table it cannot read, since every gate fails in its own step |
| Sign off | `signoff run signoff/chops.toml` | `build/signoff/chops/report.json` |
| Pending list | `python -m chops pending` | prints `signoff/pending`, fails when an accuracy gate or a key of no known form stands on it |

A cell whose tables miss the bound at its unseen points is left out of the library and named in
`left_out.txt`, and it must then stand in `signoff/pending` with its measured error. Parts of the
specification that are not built yet stand there too, each with its reason, and CI prints the list.
A key starts with one of `cells/`, `corners/`, `steps/`, `checks/`, `faults/`, `netlists/`, `paths/`
and `playback/`, or is one of signoff's own `NAME:CHECK` keys, and no key may name an accuracy gate.
A row of signoff's `arcs` or `reference` check stands only where signoff itself cannot judge the
library: its reason starts with `tool:` and says what was seen, and the project's own check stands
in.
A listed miss that is measured in ps states its figure as the first number in ps of its reason, and
the step that measures it fails when the miss grows past that figure or no longer misses.

## 3  From a flow's output to a report

A design routed by the OpenROAD flow runs through every step from a folder `ROOT/NAME` that holds
the flow's final results under the names the flow gives them. chops reads them in place and writes
everything else under `build`.

| File | Contents |
|---|---|
| `6_final.v` (or `netlist.v`) | sky130_fd_sc_hd cells by their kit names, flat or hierarchical |
| `6_final.spef` (or `NAME.spef`) | the parasitics as the flow extracts them |
| `6_final.sdc` | the flow's constraints |
| `NAME.sdc` | the user's constraints, read after the flow's |
| `pending` | the design's listed misses, in the form of `signoff/pending` |

One command runs each step, from `stages` on. The records are made once for every cell that the
design's paths use, and the own Liberty only serves the regression's kit table offset.

| Step | Command |
|---|---|
| Cell records | `python -m chops characterise CELL...` |
| Own Liberty | `python -m chops liberty CELL...` |
| Blocked receivers | `python -m chops blocked NAME --root ROOT` |
| Stage tables | `python -m chops stages NAME --root ROOT` |
| Path decks | `python -m chops simulate NAME --root ROOT` |
| Ramp rerun | `python -m chops rerun NAME --root ROOT` |
| Own calculator | `python -m chops reduce NAME --root ROOT` |
| Pi playback | `python -m chops playback NAME --root ROOT` |
| Comparison | `python -m chops compare NAME --root ROOT` |
| SDF round trip | `python -m chops annotate NAME --root ROOT` |
| Analysis | `python -m chops analyse NAME --root ROOT` |

`make fixture` runs the committed example, `tests/fixtures/adder_routed`, through these steps, and
its `README.md` gives the flow run that made it.

OpenSTA reads the SDCs in order and writes them back in its own form into
`build/cases/NAME/design/NAME.sdc`, from which chops takes the clock, the input and output delays,
the input transitions, the output loads, the case analysis on ports and pins, and the false paths
through pins and ports. Any SDC that OpenSTA reads without a warning serves, and one that it refuses
fails with OpenSTA's own message. Settings of the clock network, design rules and path limits
(`set_max_delay`, `set_multicycle_path`) are passed over, since no timed path of chops depends on
them. A setting that changes delays in a way that the decks do not repeat, such as
`set_driving_cell` or `set_timing_derate`, is refused by name. Every input that starts a timed path
needs an input transition and every output an output load. The flow's SDC usually gives neither,
and all the ports that lack one are named in a single message, so a short `NAME.sdc` sets them.

A hierarchical netlist is read by OpenSTA as it is and flattened by Yosys for the design's
connectivity, each instance and net named by its path (`u_one/u2`) as the SPEF names it. The
SPEF's name map, port list, coupling capacitors and units are read. A coupling capacitor goes in
the decks to the other net's node. Where that net is simulated in the same deck the node is the
net's own, and otherwise a source holds it at ground. The own calculator counts it as a capacitor
to ground, as OpenSTA does. A net that the SPEF does not hold is pins only in every step,
and the stage table step counts such nets and the nets without receivers.

Netlist constants (`1'b0`, `1'b1`), the outputs of the tie cell `conb_1` and `set_case_analysis` on
a port or a pin hold a pin in every step alike, and the decks tie it to its rail. A held pin on a
switching net leaves its kit pin capacitance on the net in its place. When the SDC holds any port or
pin by case analysis, every side pin on a path must be held, and in a design with none an unheld
side pin takes the state that the record gives as the slowest. Registers and clocks on ports are
read, but not yet timed as launch or capture. Paths run from input ports to output ports, an output
that only a register drives is left out by name, and a design whose every output is registered
fails with a message that says so.

Every cell on a timed path, and every cell whose input sits on a net of one, needs its own record
in `build/cells`, because the path decks take their side states from it and the own calculator
reads its tables, receiver models and driver waveforms. The first step that needs records names
every missing one in one message, with the command that makes them.

A design that chops does not generate keeps its listed misses in `ROOT/NAME/pending`, under the
same rules as `signoff/pending`, and every step takes them from there. A row that no longer misses
fails, as in the project's own list. `build/reports` keeps every case that has been compared,
reduced, rerun, played back or annotated into the build folder, each step's rows of a case in place
of the ones it wrote before. `analyse` runs on any set of cases. The histograms of each case go
beside those of every other, and the figures over any set other than the committed cases go into
`build/reports/sets/NAME+NAME`. Its regression holds out every second case of those given, in
sorted order from the second, which holds out `blocked`, `chain_complex`, `resistive` and
`tristate_a1` of the eight committed cases. With fewer than 20 training or 10 held-out stages the regression is not fitted,
and the report says so with the cases given.

A receiver pin whose other inputs the design holds so that no output of its cell follows it is
blocked. It draws less charge than its sensitised model holds, so `blocked` measures its model in
the state of its ties and adds it to the record, and the own calculator fails by name on a blocked
pin whose state the record lacks.

## 4  Packages

The Python packages are numpy, scipy, Jinja2, liberty-parser, tqdm, matplotlib, scikit-learn and
pytest, all from PyPI under the names the specification uses, and `make setup` installs them into
`.venv` from the project's own `pyproject.toml`. matplotlib draws the histograms with its Agg backend
and needs no display, and scikit-learn fits the regression. Dask, which the specification names for
the executor, is not imported yet and so is not installed.

## 5  Documents

The design review table is in `doc/design_review.rst` and measured results are in
`doc/datasheet.rst`.
