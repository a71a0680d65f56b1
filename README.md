# alstave

alstave characterises the cells of an on-chip clock-jitter monitor in sky130 and writes their Liberty and other views. The monitor runs the rising CK edge down two inverter chains, offset by half a stage delay. When CK falls, every tap is stored by a dynamic latch behind a transmission gate, and the stored taps are encoded as a thermometer code. The cells (library alstave_jm) are transistor netlists in sky130_fd_pr devices under cells/. Every table comes from our own ngspice runs on the device models in libs.tech/combined.

## Getting started

On a fresh machine, from the repository root:

```
make
make test
```

`make` creates the virtual environment in .venv with the pinned packages of pyproject.toml and runs `alstave build`, which characterises the library at every corner, `alstave build --library kit_reference`, which characterises the kit reference sample, and `alstave closed`, which writes each corner's view with the samplers closed. A kit corner left out of signoff/kit_reference.toml is characterised too, into build/left_out/, and judged by signoff's reference check alone. The build prints its median and the row for signoff/pending, and copies its Liberty into lib/ only when the median meets the bound. `make test` creates the same environment if needed and runs the steps below. Each step prints its wall time, every step runs even after another has failed, and `make test` fails if any step failed.

| step | command |
|---|---|
| unit | pytest |
| sample | `alstave build --sample` and `alstave build --library kit_reference --sample`, into build/sample/, and `alstave closed --out build/closed` |
| paths | `alstave check paths`, the delay line in OpenSTA against ngspice, a rising `in` with the samplers open and a falling `in` with them closed, each driven by the chain edge and by a copy of the sampler clock path from CK |
| mapped | `alstave check mapped`, which prints a kit corner with no Liberty as not timed when signoff/pending holds exactly its row with the measured median |
| clocked | `alstave check clocked`, the worst register-to-register path of rtl/therm_readout.v on dfxtp_1, OpenSTA's clock to Q, logic and setup against the least period that ngspice captures, with the same rule for a kit corner with no Liberty |
| capacitance | `alstave check capacitance`, every input pin capacitance of the Liberty at every corner against a series ammeter in ngspice |
| loads | `alstave check loads`, the setup, hold and pulse width of dynlatch_1 at every corner searched again with 0.5, 1.6 and 3.5 fF, an inv_1 and an xor2_1 on Q_N, none of which the tables were taken with |
| signoff | `signoff run signoff/jm_cells.toml` and `signoff run signoff/kit_reference.toml` |
| pending | `alstave pending --check`, which prints signoff/pending |

The machine must have ngspice 45, OpenSTA (`sta`), Yosys, signoff and the sky130A PDK at $PDK_ROOT. Set PYTHON to choose the Python (3.11 or newer) that makes the environment. CI runs .ci/run, which installs any missing Debian package and then runs `make test`.

## Sign-off

The project needs signoff, the sign-off tool of the machine (`signoff help`). signoff/jm_cells.toml holds our configuration of alstave_jm and includes the locked specification signoff/jm_cells.limits.toml. signoff/kit_reference.toml does the same for the kit reference with signoff/kit_reference.limits.toml. We simulate the kit cells from the netlists that `signoff extract` writes from the kit's layouts into build/extracted/, and signoff's checks of that configuration simulate the same extraction (`parasitics = "c"` in the locked file). The last line of a run is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off.

## Views

| view | path | status |
|---|---|---|
| Liberty, one file per corner | lib/alstave_jm__CORNER.lib | built by `make` |
| Liberty with the samplers closed (GATE_N high), one file per corner | lib/alstave_jm__CORNER_closed.lib | written by `alstave closed` from lib/alstave_jm__CORNER.lib and lib/chain_edge_closed.json, the last step of `make`; written again into build/closed/ by `make test` |
| Input edge of the alstave_jm tables, a tap edge of the dlinv_2 chain | lib/chain_edge.json | built by `.venv/bin/python -m alstave.characterise.chain_edge`, before `make` when a chain cell changes |
| Tap edge, tap slews and A capacitance of dlinv_2 in the same chain with its samplers closed | lib/chain_edge_closed.json | built by the same command |
| CI sample, dlinv_1 at every corner and dynlatch_1 at tt_025C_1v80 | lib/sample/ (committed), build/sample/ (rebuilt) | built by `make test` |
| Kit reference Liberty, one file per kit corner | lib/kit_reference__CORNER.lib | built by `make` |
| CI sample of the kit reference, inv_1 and nand2_1 at tt_025C_1v80 | lib/sample/ (committed), build/sample/ (rebuilt) | built by `make test` |
| Verilog models with specify blocks | verilog/CELL.v | not built yet |
| SDF of the delay line | sdf/delay_line__CORNER.sdf | not built yet |
| Datasheet | doc/datasheet.md | not built yet |
| Delay against supply | models/scaling__CORNER.json | not built yet |

The corners are tt_025C_1v80, ss_125C_1v62, ff_n40C_1v98 and ff_n55C_1v98. ff_n55C_1v98 is a model extrapolation, because the device models are fitted down to -40 C only. The kit reference uses the kit's own corners tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, and the characterisation notes (Characterisation, section Kit reference) give its agreement with the kit's tables. After `signoff run signoff/kit_reference.toml`, `alstave report constraints` prints the worst setup, hold and pulse width errors of the kit reference against the kit's tables per corner, beside the median that signoff wrote to its report.json.

## Code

The package has one folder for each stage of the flow. Imports run one way, down the table, and tests/test_layout.py fails on an import against that order. Within checks/, a check imports only the shared modules of checks/ (gatelevel.py, timing.py and mapping.py), never another check.

| folder | holds | may import |
|---|---|---|
| alstave/cli.py, alstave/flow/ | the command line, the build driver and the left-out kit corner | every folder |
| alstave/checks/ | the path, mapped, clocked, capacitance, load and constraint checks, with the gate-level design, path timing, Yosys mapping and Liberty constraint tables that they share | monitor/, views/, characterise/, alstave/ |
| alstave/monitor/ | sizing, the chain B offset, retention and mismatch figures | views/, characterise/, alstave/ |
| alstave/views/ | the Liberty writer and the view with the samplers closed | characterise/, alstave/ |
| alstave/characterise/ | the combinational engine, the latch and flip-flop characterisers, grids, the select-setting rules, the chain edges of both sampler states, and the D capacitance and chain-stage tables of the closed view | alstave/ |
| alstave/ | corners, kit paths, the cell registry, the pending list, the ngspice runner and readers, the Liberty reader, waveforms and logic | alstave/ only |
| alstave/decks/ | Jinja2 deck templates | |

Entry points that signoff runs keep their module path (`python -m alstave.monitor.retention` in signoff/jm_cells.toml).

## Open items

signoff/pending lists every cell, corner, spec row, view, study and fault that is not built or not met yet, one row each with its reason. Rows under alstave: are our own, and the others are signoff's. A row may never excuse an accuracy check (arcs, the kit reference median, the scaling model at unseen supplies, timed paths, the power-noise prediction), because those must fail CI. `alstave pending --check` enforces this. A test case that fails stays in as a listed miss, marked xfail and strict, with its own row under alstave:xfail that gives the measured figure, and tests/test_listed_misses.py fails on an xfail test without its row or a row without its test.

The rules for the monitor netlist and bench are in the monitor notes (Monitor, under doc/), and the review table is in Design review.
