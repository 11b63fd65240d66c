# ufpadskew

ufpadskew is a generator of delay and deskew cells for the IHP SG13G2 pad ring. Its first product is the output slice of an optical-link transmitter, a breakdown-voltage doubler of npn13G2 transistors whose skew is set by a switched cap_cmim bank (ufp_capbank3) at the base of its upper transistor.

Every cell is drawn by plain klayout.db scripts from one rule table of kit values. No PCell is called and no kit cell is copied. The I/O site, cell height and ring rails are read from the kit's own LEF when the generator runs. Each cell is then extracted, simulated at the kit's corners with the project's ngspice benches and signed off by the `signoff` command.

## Cells

| Cell | State | Description |
|---|---|---|
| ufp_capbank3 | drawn; its drc, lvs, pex, lef, fault and bench items pass | 3-bit switched cap_cmim bank at node B of the slice (doc/ufp_capbank3.rst) |
| ufp_capbank3_ring2 | drawn; its drc, lvs, pex and ring bench items pass | abutment array of two banks under the kit's ring rails, the second mirrored; a test cell of the sign-off with no LEF, not a product cell |
| ufp_doubler | drawn; its drc, lvs, pex, lef and original items pass, and its prbs rows run on its klayout-pex netlist (doc/ufp_doubler.rst for the state of each row) | the BV-doubler output slice, sized by the level calculation (doc/levels.rst) and drawn at 80 by 180 um (doc/ufp_doubler.rst) |
| ufp_cascode | drawn; its drc, lvs, pex, lef and original items pass, and its top-share row runs on its klayout-pex netlist | the same slice with the upper base on a fixed bias, for comparison, drawn by the same generator |
| ufp_doubler_ring2 | drawn; its drc, lvs and seam bench items pass | abutment array of two slices, the second mirrored; a test cell of the sign-off with no LEF, not a product cell |
| ufp_bias | drawn; see doc/ufp_bias.rst for the state of its items | VCC2 regulator and the IBIAS and IAUX references of the slice |

The other cells of the plan are rows of `signoff/pending` until they are drawn.

## Requirements

`make` installs neither the tools nor the kit. These must be on `PATH`, and `make test` stops with an error that names any one that is missing:

| Tool | Use |
|---|---|
| klayout | the kit's DRC deck, run by `signoff` |
| magic, netgen | extraction and LVS, run by `signoff` |
| ngspice | the benches (ngspice 45 is used here) |
| signoff | sign-off of every configuration under `signoff/` |
| ihp-sg13g2 | the kit, found as `$PDK_ROOT/ihp-sg13g2` |

Python 3.11 or newer must be the `python3` on `PATH` (3.11.7 is used here). klayout-pex, the second extraction of the slices, needs Python 3.12: `make install` puts klayout-pex 0.6.12 into a virtual environment of its own, `.kpex`, made from `KPEX_PYTHON` (by default `/root/.pyenv/versions/3.12.1/bin/python`), and stops with an error when that is not a Python 3.12. The project's own environment also gets matplotlib, for the eye picture. When any of the Debian packages python3-venv, patch, make, git, time and poppler-utils is missing, the Makefile installs it with apt-get, through sudo unless it runs as root. The sign-off applies the fault patches with patch, and a test reads the current limits out of the kit's process specification with poppler-utils' pdftotext. The Makefile then makes a virtual environment in `.venv` and installs the package into it with its Python dependencies from PyPI.

Two KLayout builds are in play. The cells are drawn by the `klayout` Python module of the virtual environment (the newest release of at least 0.30 that PyPI gives, 0.30.12 when this was written), and the kit's DRC deck is run by the `klayout` program on `PATH` (0.30.8 here). The GDS that the module writes is the one that the program checks.

## Use

On a fresh machine, two commands are needed:

    make          # installs what it needs and builds every cell with its views
    make test     # installs what it needs and passes the tests

`make test` builds every cell with the klayout-pex netlists of the two slices, runs pytest, checks the space beside wide metal lines (below), runs the fringe bench and the node B comparison (below), checks the slice's level targets and the current in each of its resistors (below), holds the statics bench to a switched run of one mismatch sample (below) and runs `signoff run signoff/pad.toml` whole, printing the wall time of each stage after it ends.

The verdict of the sign-off is the last line that `signoff run` prints, which starts with SIGNOFF. In the output of `make test` it is followed by the line `stage signoff: N s`, and it is also the last line of `build/logs/signoff-pad.log`. Only SIGNOFF PASS is signed off. While `signoff/pending` holds rows, as it does today, the best verdict is SIGNOFF OPEN: every check that failed is a row of that list with its reason, `make test` exits 0, and the library is not signed off. SIGNOFF FAIL or SIGNOFF ERROR makes `make test` fail.

One cell is built with

    make install
    .venv/bin/python -m ufpadskew.build ufp_capbank3

which writes `build/gds/ufp_capbank3.gds` and, for a cell with a LEF, `build/lef/ufp_capbank3.lef`. For ufp_doubler and ufp_cascode it also writes the klayout-pex netlist `build/kpex/CELL.spice`, in the schematic's port order, which the sign-off takes as the slice's netlist; `--no-kpex` leaves it out. `signoff extract signoff/pad.toml ufp_capbank3` then writes Magic's netlist of it to `build/extracted/`, and `signoff run signoff/pad.toml --only drc,lvs` runs some checks alone while working (its verdict is SIGNOFF PARTIAL).

Each sign-off run empties and rewrites `build/signoff/pad/`. It holds `report.json` (the verdict, the figures and every check with its items) and, for each tool, its script, command line and log. Each bench run has its own folder under `build/signoff/pad/spec/BENCH/CORNER/`.

### Wide-line spaces

The kit's DRC deck misses a gap between two metal lines that are both wider than the width of M1.e, M1.f, Mn.e or Mn.f, so the sign-off's drc item passes it. `make wide-space` (`ufpadskew/widespace.py`) measures those four rules on every built cell, gaps between two wide lines included, and fails on any place where one is broken. It stands in for the sign-off there, and `KNOWN_ISSUES.md` lists what it or any other check outside the sign-off finds and the project has not mended yet.

### The fringe bench

The netlist that the sign-off simulates gives every MOS `pre_layout=0`, which drops the model's outer fringe, and the extraction adds no gate-to-diffusion capacitance in its place. `make fringe` runs the bank bench at every corner on Magic's netlist with `pre_layout=1` and holds the project's bank rows of `signoff/pad.toml` there. It writes `build/fringe/report.txt` and `build/fringe/figures.csv` and fails when a row is missed. Until the sign-off keeps the fringe, it stands in for the bank rows (row `netlist:mos_fringe` of `signoff/pending`, and doc/ufp_capbank3.rst for the figures).

### The level calculation and the step study

`make levels` runs the slice's level calculation (`ufpadskew/sim/levels.py`) at the three corners of the locked limits and writes `benches/levels.toml`, the targets (VCC2, IBIAS, IAUX and the level of every node in both static states) that the prbs and cascode benches read. It prints the level table with each HBT's V_CE and margin, and it exits with an error when a static V_CE is over its target or a conducting one is under the floor. `make test` runs it with `--check`, which prints the same table and fails when the committed file is not what the calculation gives. It takes about 30 s on two cores.

`make vce-step` builds the cells, runs the prbs bench on the slice's klayout-pex netlist at every corner and code at 1 ps, runs the one with the greatest V_CE again at 0.25 ps, and writes the difference with the netlist's digest to `benches/vce_step.toml`. The prbs bench adds that difference to vce_max_v, and it stops with an error when the study ran on another netlist, so the study must be made again after any change of the slice's layout, of its schematic or of ufp_bias's, which feeds the slice in the prbs bench.

`make nodeb` compares the capacitance at node B of the extracted slice with the bank bench's figure and a hand estimate of the slice's own wiring (doc/ufp_doubler.rst). `make test` runs it.

### The code sweep

The sign-off's codes bench (`benches/codes.py`) runs the slice's Magic netlist, which it has `signoff extract` write, at the typical corner with a 32-bit pattern at every bank code. It prints the skew from node M to node B, the kink figure and the 20-80 % time of the output edges for each code, the kink-free code, the code that the pole model of `ufpadskew/sim/pole.py` predicts, and the rows' figures. Beside them it runs one code on the klayout-pex netlist and gives R_h C_h of that code from the drawn R_h and the bank bench. It takes 5 to 8 minutes. `make code-study` runs the same sweep again with the bank's units left out and with capacitors added at node B, and writes `benches/code_study.toml` (doc/ufp_doubler.rst, Code sweep). It is not part of `make test`.

`python -m ufpadskew.views.pictures layout ufp_doubler doc/ufp_doubler.png` and `... eye RAW doc/ufp_doubler_eye.png --title TEXT` make the layout and eye pictures of doc/ufp_doubler.rst from the built layout and from a raw file that the prbs bench wrote in a sign-off run. `... skew LOG doc/ufp_doubler_skew.png --title TEXT` plots skew against code from the output of the codes bench in a sign-off run (`build/signoff/pad/spec/codes/typ_1p20V_3p30V_25C/command.log`).

`make currents` holds the greatest static current of every resistor of the slice's schematic at the three corners to the current limits of the kit's process specification, which the rule table holds, and fails naming any resistor past its limit. `make test` runs it. doc/levels.rst gives the margins.

`make op-grid` finds the operating point of the slice with ufp_bias at every process, at -40 to 125 C, at iovdd of 3.0 to 3.6 V and in both input states, with self-heating on, and writes `benches/op_grid.toml` with the greatest static V_CE and the least V_CE of a conducting HBT at each point. Every point under the 0.4 V floor or over 1.6 V must be named in the row `case:op_grid` of `signoff/pending` (tests/test_opgrid.py). It took 2 min 24 s with one job for each of eight cores on the tree committed as 9e85c96; `--jobs N` sets the count. It is not part of `make test`. The file holds the digest of the netlists it ran on, so `tests/test_opgrid.py` fails until `make op-grid` is run again after a change of either schematic.

`make bias-study` measures the phase margin of each of ufp_bias's four loops at every corner, and runs cold starts of ufp_bias with the slice's schematic attached after iovdd ramps of 1, 3 and 10 us at the typical and fast corners. It writes `benches/bias_study.toml` and takes about a minute on four cores. It is not part of `make test`; doc/ufp_bias.rst quotes it.

### The supply path

The sign-off's prbs_rails bench (`benches/prbs_rails.py`) runs the slice's klayout-pex netlist with Magic's netlist of ufp_bias, which it has `signoff extract` write and whose parallel fingers it merges, behind the supply path that doc/ufp_doubler.rst (Limits of use) states: a series inductance on each of iovdd and iovss, decoupling between them on chip and the load off chip on a supply of its own. At each corner it runs PRBS7 at the code with the greatest V_CE that `make rails-study` found, and its row rails_vce_max holds that V_CE to 1.6 V. `make rails-study` runs the path at every corner and code, the same code at 0.25 ps, other inductances and decouplings at the worst corner and code and 1 nH without decoupling at every corner and code, and writes `benches/rails_study.toml` with the digest of both netlists. The bench refuses the study when a netlist or the path has changed, so the study must be made again after any change of the slice's layout or ufp_bias's. It is not part of `make test`.

### Mismatch

The sign-off's statics bench (`benches/statics.py`) finds the operating point of the slice's klayout-pex netlist with ufp_bias in both input states in one ngspice run, so that both hold the same mismatch sample, and prints the swing, both shares, the least V_CE of a conducting HBT, the greatest V_CE and the iovdd current. Its project rows hold it at 30 samples of the sign-off's draw. `make statics-check` runs one sample (seed 2112) both by operating point and as a 32-bit switched run at the shipped code, and fails when the swing, a share or the floor disagree past their bounds; `make test` runs it. `make spread-study` draws the samples of one group of the slice's and ufp_bias's devices at a time on the schematics and writes `benches/spread_study.toml`, with the schematic variants that doc/levels.rst (Mismatch) weighs. It took 6 min with five jobs and is not part of `make test`.

Built files are written under `build/`, which is never committed.

## Repository

| Path | Contents |
|---|---|
| `rules/` | the rule table of kit values that every dimension is drawn from |
| `ufpadskew/` | the generator: kit reader, rule table, devices, the router and drawing parts that cells share, cells, the LEF writer, the klayout-pex runner, and the pictures in `ufpadskew/views/` |
| `ufpadskew/sim/` | the simulation side: netlist and raw readers, ngspice decks, benches, studies and the level calculation |
| `schematics/` | SPICE subcircuits, written apart from the layout |
| `benches/` | ngspice decks, bench commands and their post scripts; the generated level targets, step study, code study, bias study and supply path study |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `KNOWN_ISSUES.md` | breaks of the kit's rules or the project's limits that the sign-off cannot show |
| `lef/` | committed LEF abstracts |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the fault patches in `tests/faults/` |
| `doc/` | cell documents, the design review table and the design rules of the cells not drawn yet |
