# chops

chops (Correlating Hops Of Path Stages) checks OpenSTA's path delays on sky130_fd_sc_hd against
ngspice runs of the same paths, for an engineer who must know how much margin the timing tables and
the delay calculator hold. This release holds its characteriser, its cases and their path decks.
It simulates the kit's transistor netlists with the kit's tt device models, writes a small Liberty
of its own for sky130_fd_sc_hd__nor3_4, a221oi_1, inv_1, nand2_1, mux2i_2, fa_1, o2bb2ai_1 and
ebufn_2, and signs that library off.
It writes small designs with their SPEF and SDC into `tests/cases`, and times every path of them in
OpenSTA with the kit's tt Liberty, which gives one stage table per case. Every timed path is then
simulated in ngspice stage by stage, and OpenSTA's stages are compared with SPICE in
`build/reports`. An own delay calculator reduces every net to a pi model, iterates an effective
capacitance against the cells' own tables and driver waveforms, and is held to SPICE on every stage
and timed path.

## 1  Set-up and use

Two commands do all set-up on a fresh machine, from the repository's root. The first runs the main
job on the shipped sample: it characterises the eight cells, assembles `build/lib/tt/chops_tt.lib`,
writes the cases, times and simulates them, runs the own calculator, compares OpenSTA with SPICE,
writes the SDF of SPICE delays and reads it back into OpenSTA, and runs
`signoff run signoff/chops.toml`. The second runs the tests.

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
| Cases | `python -m chops cases [CASE...]` | `tests/cases/CASE/{design.v, netlist.v, CASE.spef, CASE.sdc}` |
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
A listed miss that is measured in ps states its figure as the first number in ps of its reason, and
the step that measures it fails when the miss grows past that figure or no longer misses.

## 3  Running chops on another design

Any folder `ROOT/NAME` that holds the three files below runs through every step from `stages` on.
The steps take the design's input transitions, output loads, case analysis and false paths from its
SDC, and a name that is neither such a folder nor a case that chops generates fails in one line.

| File | Contents |
|---|---|
| `netlist.v` | module `NAME`, flat, of sky130_fd_sc_hd cells by their kit names |
| `NAME.spef` | every net of the module, with its ports, pins, capacitors and resistors |
| `NAME.sdc` | the subset of SDC that chops writes, as below |

The SDC holds one `create_clock`, a `set_input_delay` and `set_input_transition` on every input, a
`set_output_delay` and `set_load` on every output, `set_case_analysis 0` or `1` on each side input
port, and `set_false_path` built from `-through`, `-rise_through` and `-fall_through` on
`[get_pins {...}]` or `[get_ports {...}]`, each with its reason in the comment lines above it.
Objects are written as `[get_ports {a[0]}]`, and any other command or form is refused with its
file and line. A net with several cell drivers is a bus.

Every cell on a timed path, and every cell whose input sits on a net of one, needs its own record
in `build/cells`, because the path decks take their side states from it and the own calculator
reads its tables, receiver models and driver waveforms. When the SDC holds any port by case
analysis, every side pin on a path must be tied, and in a design with no case analysis an untied
side pin is held at the state that the record gives as the slowest.

```
python -m chops characterise inv_1 nor3_4
python -m chops stages NAME --root ROOT
python -m chops simulate NAME --root ROOT
python -m chops rerun NAME --root ROOT
python -m chops reduce NAME --root ROOT
python -m chops playback NAME --root ROOT
python -m chops compare NAME --root ROOT
```

## 4  Packages

The Python packages are numpy, scipy, Jinja2, liberty-parser, tqdm, matplotlib, scikit-learn and
pytest, all from PyPI under the names the specification uses, and `make setup` installs them into
`.venv` from the project's own `pyproject.toml`. matplotlib draws the histograms with its Agg backend
and needs no display, and scikit-learn fits the regression. Dask, which the specification names for
the executor, is not imported yet and so is not installed.

## 5  Documents

The design review table is in `doc/design_review.rst` and measured results are in
`doc/datasheet.rst`.
