# ufpadskew

ufpadskew is a generator of delay and deskew cells for the IHP SG13G2 pad ring. Its first product is the output slice of an optical-link transmitter, a breakdown-voltage doubler of npn13G2 transistors whose skew is set by a switched cap_cmim bank (ufp_capbank3) at the base of its upper transistor.

Every cell is drawn by plain klayout.db scripts from one rule table of kit values. No PCell is called and no kit cell is copied. The I/O site, cell height and ring rails are read from the kit's own LEF when the generator runs. Each cell is then extracted, simulated at the kit's corners with the project's ngspice benches and signed off by the `signoff` command.

## Cells

| Cell | State | Description |
|---|---|---|
| ufp_capbank3 | drawn; its drc, lvs, pex, lef, fault and bench items pass | 3-bit switched cap_cmim bank at node B of the slice (doc/ufp_capbank3.rst) |

The other cells of the plan are rows of `signoff/pending` until they are drawn.

## Requirements

| Tool | Use |
|---|---|
| klayout | DRC, and the `klayout` Python module that draws the cells |
| magic, netgen | extraction and LVS |
| ngspice | the benches |
| signoff | sign-off of every configuration under `signoff/` |
| ihp-sg13g2 | the kit, found under `$PDK_ROOT` |

The Debian packages and the Python environment (`.venv`) are installed by the Makefile when they are missing. A tool that is not on `PATH` stops the test with an error.

## Use

On a fresh machine, two commands are needed:

    make          # installs what it needs and builds every cell with its views
    make test     # installs what it needs and passes the tests

`make test` runs pytest, builds every cell and runs `signoff run signoff/pad.toml` whole, printing the wall time of each stage. Only a last line of SIGNOFF PASS is signed off. Items that are not met yet are listed in `signoff/pending` with their reasons.

Built files are written under `build/`, which is never committed.

## Repository

| Path | Contents |
|---|---|
| `rules/` | the rule table of kit values that every dimension is drawn from |
| `ufpadskew/` | the generator: kit reader, devices, cells, LEF writer and analysis |
| `schematics/` | SPICE subcircuits, written apart from the layout |
| `benches/` | ngspice decks and their post scripts |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `lef/` | committed LEF abstracts |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the fault patches in `tests/faults/` |
| `doc/` | cell documents, the design review table and the design rules of the cells not drawn yet |
