# checkercell

checkercell generates low-power current-steering DACs for two open PDKs from one source tree: SKY130 with its 1.8 V devices and IHP SG13G2 with its 1.2 V low-voltage CMOS. The first product is `trimdac8`, an 8-bit trim DAC split 5:3 (31 unary cells of 8 LSB plus binary cells of 1, 2 and 4 LSB) with a 10 nA LSB.

A generator takes the kit, the bit count with its unary:binary split, the unit current and a switching sequence name. Netlists are written by Hdl21 generators (`sky130-hdl21`, `ihp-hdl21`) and exported to SPICE. Layouts are drawn in `klayout.db`: SKY130 devices by our own primitives, SG13G2 devices from the kit's `SG13_dev` PCells.

## Setting up a machine

Two commands do everything:

| Command | What it does |
|---|---|
| `make` | creates `.venv` (Python 3.11 with pinned `hdl21`, `sky130-hdl21`, `ihp-hdl21`, `klayout`, `jinja2`, `numpy`, `pytest`) and builds the SPICE netlist and GDS of every cell for both kits into `build/sky130/` and `build/sg13g2/` |
| `make test` | runs pytest and the ring check of the built matrix (`make check-rings`), then `signoff run` on `signoff/trimdac8_sky130.toml` and `signoff/trimdac8_sg13g2.toml`, the two kits in parallel with one run folder each (`build/signoff/<name>/`) |

The build takes the generator's inputs on its command line, with the trim DAC as the default: `python -m checkercell.build sky130 build/sky130 --bits 8 --split 5:3 --unit-current-na 10 --sequence segmented_antisymmetric`. A value that the kit's sizing does not cover (a unit current other than the characterised 10 nA, or a split whose unary cells are not 8 LSB) is refused before anything is written.

`make characterise` runs the sizing study of the unit source on both kits and rewrites the committed results in `doc/characterisation/` (about 5 minutes, 62 ngspice runs, four at a time). It is not part of CI, but pytest holds the committed results to the current sizes and to hand calculations. `make views` copies freshly built netlists into `views/<kit>/`, which signoff's rebuilt check compares with every build. `make check-rings` proves the guard ring and the dummy ring of the built matrix, which extraction cannot see, and `make check-sequence` holds the built switching sequence against a linear gradient of 5 percent; `make test` runs both. `make model` runs the behavioural model of the switching sequences and Magic's resistance extraction of the matrix's VDD rail, and rewrites the generated part of `doc/sequences.md` (about 40 s, not part of CI). `.ci/run` installs the system packages it uses, checks that the machine's tools are present, calls `make test` and prints `signoff/pending` and `tests/misses.md`.

## Tools the project needs

These come with the machine and are not installed by the project: `signoff`, ngspice, Magic, Netgen, KLayout, Python 3.11, and the kits `sky130A` and `ihp-sg13g2` under `$PDK_ROOT` (default `/opt/pdk`).

`signoff` is the project's sign-off. It runs the kits' DRC and LVS, extracts parasitics, runs the benches on the extracted netlists at the locked corners and holds every figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The limits files and `signoff/pending` are copies of the project's locked specification and are never loosened.

### Which checks run on each kit

| Check | SKY130 | SG13G2 |
|---|---|---|
| DRC | the kit's KLayout deck and Magic's full rules | the kit's KLayout decks |
| LVS | Magic extraction compared by Netgen | Magic extraction compared by Netgen |
| Parasitics | Magic, capacitance only (`parasitics = "c"`) | Magic, capacitance only |

The statement of work names the kit's KLayout LVS deck for SG13G2. That deck is not run. `signoff` runs Magic and Netgen for LVS on both kits, and the project writes no runner of its own for a check that signoff makes, so SG13G2 layouts are compared with their schematics through Magic's extraction only.

## Source tree

| Path | Contents |
|---|---|
| `checkercell/` | the package: `config.py` (inputs), `sizing.py`, `kits/`, `netlist/` (Hdl21 generators), `layout/` (klayout.db cells), `measure/` (figures from bench waveforms), `model/` (behavioural model, sequence check, rail extraction), `build.py` |
| `benches/` | ngspice decks |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `views/<kit>/` | committed small views |
| `doc/` | design notes and the design review |
| `tests/` | pytest; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files from elsewhere, `tests/faults/` fault patches |

GDS, waveforms and extraction output are built by make and never committed.

## Design notes

| Note | Contents |
|---|---|
| `doc/unit_source.md` | sizing of the cascoded unit source of every weight on both kits, with mismatch, overdrive, compliance and drift at the corners |
| `doc/current_cell.md` | the switch buffer, latch, unary and binary steering cells and the bias mirror on both kits, with the crossing margins, the start-up of the bias and the break_before_make fault |
| `doc/unary_matrix.md` | the unary matrix, its dummies, pieces, routing and guard ring, the ring check, and the thermometer decoder |
| `doc/sequences.md` | the placement of the unary matrix, the binary pieces, how each switching sequence was reconstructed from the paper, the behavioural model's comparison of the sequences, the unit-mismatch allowance, the sequence check and the power-line drop |
| `doc/sequence_orders.md` | each sequence's order on the built grid, generated by `python -m checkercell.sequence` |
| `doc/trimdac8.md` | the whole block on both kits, its floorplan, the static linearity measured outside CI and what holds those rows out of sign-off, the power, settling, glitch and output loading with the shields they needed, the movement of the held output, and the CI time |
| `doc/design_review.rst` | the failing cases found in the reviews of the plan, their fixes and what covers them |
