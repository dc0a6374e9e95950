# merloom

A Rust library of typed layout primitives for IHP SG13G2 that writes SPICE, GDS (gds21) and LEF
(lef21), and the block built from it: an interpolating ring VCO whose control path is linearised by
an unbalanced weak-inversion translinear cell, the column quantizer of an image sensor.

## Commands

| command | what it does |
|---|---|
| `make` | installs what is missing (a Python venv in build/venv) and builds every view into build/ |
| `make size` | prints the sizing report (`merloom size`). Its planned part gives lambda by eqn. 11 of "Interpolating ring VCO with V-to-f linearity compensation" (McNeill), and tune and end-line error at every LAM code of the drawn translinear cell over the control window (VCTL 0.45 to 0.75 V), with the FC range. Its measured part gives the ring's spread of f and lambda_opt over the corners and crossings of doc/ring_corners.csv, which must hold every corner of the VCO's specification. `merloom size --json` prints both parts as JSON |
| `make check` | the drawing checks: the drawn MOS against the kit's PCell by XOR (`check-xor`), the guard rings of the cells in signoff/guarded.txt (`check-guard`), LU.b and the wide-metal space of every gallery cell (`check-rules`), and the extracted wire capacitance of the matched nets in signoff/matched_pairs.txt (`check-pairs`, after a `signoff run --only pex`) |
| `make bench-generation` | builds NMOS UnitArrays of 64, 512 and 4096 units, validates them and writes their views into memory (cargo example generation_cost, release build); prints the times and the 4096-to-512 ratio, and checks no time |
| `make test` | cargo test, pytest, `make check`, and `signoff run` on signoff/primitives.toml and signoff/vco.toml; fails on any failed check and on SIGNOFF FAIL or ERROR |

Every target exports PDK=ihp-sg13g2. The machine's default kit is another, and with it the kit's
.spiceinit loads no OSDI model.

## Tools the project needs

| tool | for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches over corners, faults. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on signoff/pending |
| cargo (rustup in /root/.rustup) | the crate and its binary `merloom build --out build` |
| KLayout, Magic, netgen, ngspice | run by signoff; KLayout's Python module also by pytest |
| the IHP SG13G2 kit under $PDK_ROOT | layers, rules, models |

## Layout of the repository

    Cargo.toml Cargo.lock src/ tests/*.rs     the crate: tech, geom, cell, prim, vco, write, gallery
    examples/generation_cost.rs               build, validate and write times of large UnitArrays (`make bench-generation`)
    python/merloom/                           figure arithmetic (figures.py); the XOR (xor.py), guard ring (guard.py), LU.b and wide-metal (rules.py) and pair-symmetry (pair_symmetry.py) checks; the benches' arithmetic (quad_transfer.py, ctl_linearity.py, fc_steps.py, ring_fit.py, bias_start.py, buffer_duty.py), the ring's corner table for the sizing report (ring_corners.py, which writes doc/ring_corners.csv), the bench output's path (bench_output.py)
    tests/py/                                 pytest: KLayout read-back, figure arithmetic, sympy cross-check of the sizing
    benches/                                  signoff benches (quad.sp: the translinear cell; ctl.sp: the control path; fc.sp: the centre trim; ring.sp: the ring; bias.sp: the constant-gm bias and its start on a supply ramp; buffer.sp: the output buffer); study decks in benches/study/
    tests/cases/                              the project's own test inputs (mos_xor.csv: the XOR case list)
    tests/faults/                             deliberate test bugs, planted by signoff's fault check
    signoff/                                  configurations, the locked limits, the open-items list
    doc/                                      design notes, studies, the rule measure's note (rules.md) and the one review table (design_review.rst)
    .ci/run                                   CI: installs, runs `make test` with an empty HOME, prints signoff/pending

`merloom build --out build` writes build/gds/CELL.gds, build/spice/CELL.spice, build/lef/CELL.lef
and build/gds/CELL.json (a summary of the GDS for the read-back test) for every gallery cell. Cells
that have a netlist and no layout yet go to build/spice/CELL.spice only, one file with all their
subcircuits: the control path ctl (doc/ctl.md), the ring (doc/ring.md), the centre trim fc_trim
(doc/fc_trim.md), the constant-gm bias (doc/bias.md) and the output buffer outbuf (doc/outbuf.md).
Their rows in signoff/vco.toml are measured on the schematic, and a goal on each holds it to the
row's bound until the cell is laid out. signoff/crossings.toml runs the blocks' benches at the
corner crossings, outside `make test`.
`merloom bare --cases tests/cases/mos_xor.csv --out build/bare` (`make bare`) writes the bare Mos
cell of each XOR case. `merloom help` lists every command with its options and their units.
Nothing under build/ is committed.

## State

What is not built or not met yet is listed, one row each, in signoff/pending; CI prints it.
The gallery cells and their figures: doc/primitives.md.
