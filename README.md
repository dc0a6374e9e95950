# merloom

A Rust library of typed layout primitives for IHP SG13G2 that writes SPICE, GDS (gds21) and LEF
(lef21), and the block built from it: an interpolating ring VCO whose control path is linearised by
an unbalanced weak-inversion translinear cell, the column quantizer of an image sensor.

## Commands

| command | what it does |
|---|---|
| `make` | installs what is missing (a Python venv in build/venv) and builds every view into build/ |
| `make size` | prints the sizing report (`merloom size`). Its planned part gives lambda by eqn. 11 of "Interpolating ring VCO with V-to-f linearity compensation" (McNeill), and tune and end-line error at every LAM code of the drawn translinear cell over the control window (VCTL 0.45 to 0.75 V), with the FC range. Its measured part gives the ring's spread of f and lambda_opt over the corners and crossings of doc/ring_corners.csv, which must hold every corner of the VCO's specification. Its budget part gives the device area of each sub-block from the generated netlists and the supply current of each part from doc/vco_currents.csv against the plan's budgets. `merloom size --json` prints the planned and measured parts as JSON |
| `make check` | the drawing checks: the drawn MOS against the kit's PCell by XOR (`check-xor`), the guard rings of the cells in signoff/guarded.txt (`check-guard`), LU.b and the wide-metal space of every gallery cell (`check-rules`), and the extracted wire capacitance of the matched nets in signoff/matched_pairs.txt (`check-pairs`, after a `signoff run --only pex`) |
| `make bench-generation` | builds NMOS UnitArrays of 64, 512 and 4096 units, validates them and writes their views into memory (cargo example generation_cost, release build); prints the times and the 4096-to-512 ratio, and checks no time |
| `make bench-out` | runs bench out on the block at tt, its seven points and then one point, single-threaded, and prints the CPU time of each: the cost of rows out_running and out_running_samples (doc/vco.md) |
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

    Cargo.toml Cargo.lock src/ tests/*.rs     the crate: tech, geom, cell, prim, vco, write, gallery, sizing, budget
    examples/generation_cost.rs               build, validate and write times of large UnitArrays (`make bench-generation`)
    python/merloom/                           figure arithmetic (figures.py); the XOR (xor.py), guard ring (guard.py), LU.b and wide-metal (rules.py) and pair-symmetry (pair_symmetry.py) checks; the benches' arithmetic (quad_transfer.py, ctl_linearity.py, fc_steps.py, ring_fit.py, bias_start.py, buffer_duty.py, vco_sweep.py), the block's current table for the sizing report (vco_currents.py, which writes doc/vco_currents.csv), the ring's corner table for the sizing report (ring_corners.py, which writes doc/ring_corners.csv), the bench output's path (bench_output.py)
    tests/py/                                 pytest: KLayout read-back, figure arithmetic, sympy cross-check of the sizing
    benches/                                  signoff benches (quad.sp: the translinear cell; ctl.sp: the control path; fc.sp: the centre trim; ring.sp: the ring; bias.sp: the constant-gm bias and its start on a supply ramp; buffer.sp: the output buffer; sweep.sp: f of the block against VCTL and the FC code; parts.sp: the block's current by part; pwrup.sp: the block's start on a supply ramp; out.sp: OUT's edges against the ring's); study decks in benches/study/
    tests/cases/                              the project's own test inputs (mos_xor.csv: the XOR case list; review_draw.csv: the survivors of a mismatch draw, run by benches/study/review_draw.py outside CI)
    tests/faults/                             deliberate test bugs, planted by signoff's fault check
    signoff/                                  configurations, the locked limits, the open-items list
    doc/                                      design notes, studies, the rule measure's note (rules.md) and the one review table (design_review.rst)
    .ci/run                                   CI: installs, runs `make test` with an empty HOME, prints signoff/pending

`merloom build --out build` writes build/gds/CELL.gds, build/spice/CELL.spice, build/lef/CELL.lef
and build/gds/CELL.json (a summary of the GDS for the read-back test) for every gallery cell. Cells
that have a netlist and no layout yet go to build/spice/CELL.spice only, one file with all their
subcircuits: the control path ctl (doc/ctl.md), the ring (doc/ring.md), the centre trim fc_trim
(doc/fc_trim.md), the constant-gm bias (doc/bias.md), the output buffer outbuf (doc/outbuf.md) and
the block vco that joins them, with vco_meter, the same block with a supply port for each part
(doc/vco.md). Their rows in signoff/vco.toml are measured on the schematic, and a goal on each holds
it to the row's bound until the cell is laid out. The block's sweep and parts benches have no row
yet and run outside `make test`, for example `signoff sim signoff/vco.toml sweep --schematic -j 4`.
signoff/crossings.toml runs the blocks' benches at the corner crossings, outside `make test`.
`merloom bare --cases tests/cases/mos_xor.csv --out build/bare` (`make bare`) writes the bare Mos
cell of each XOR case. `merloom help` lists every command with its options and their units.
Nothing under build/ is committed.

## State

Every row of the specification and of the project's own configurations. The primitives' rows come
from the clean-clone CI run ci-17 (`.ci/run` on commit e9cbe44, 2026-12-25, pinned to two cores), the
VCO's from run top-v2 (`signoff run signoff/vco.toml -j 5`, with the output buffer's pre-amplifier and
the ring's two-finger pairs), the buffer's duty rows from run buffer-4 (doc/outbuf.md), and the block's
own figures from the runs of doc/vco.md. A row on a cell with no layout is measured on the schematic only,
and its schematic figure is given.

| row | cell | figure | limit | value (worst corner or sample) | state |
|---|---|---|---|---|---|
| centre | vco | cal.f_centre_mhz | 153.45 to 156.55 MHz | | not built: no cal bench |
| tune_up, tune_down | vco | cal.tune_up_pct, cal.tune_down_pct | at least 10 % | before trim 11.10 to 12.20 % (sweep, run top-s3) | not built: no cal bench |
| linearity | vco | cal.lin_err_pct | at most 0.5 % | before trim 0.07 to 0.34 % at LAM 8 (sweep, run top-s3) | not built: no cal bench |
| supply_current | vco | cal.idd_ua | at most 400 uA | 374.5 at FC 8, ff_hot (sweep, run top-s3) | not built: no cal bench |
| mc_linearity | vco | cal.lin_ok, 40 samples | mean at least 0.95 | | not built: no cal bench |
| area | vco | vco.area_um2 | at most 15000 um2 | about 18,200 um2: the devices at 40 % of the drawn area and the plan's routing line (`merloom size`) | not built: no layout |
| va_model | vco | vamodel.max_err_pct | at most 0.5 % | | not built: no Verilog-A view |
| startup | vco | pwrup.t_start_us | at most 3 us | 1.861 (ff_hot, FC 15) | met on the schematic; layout to come |
| out_running | vco | out.running | at least 1 | 1 at seven corners and seven points (run top-o3) | met on the schematic; layout to come |
| out_running_samples | vco | out.running, 40 samples at tt and at ff_cold | at least 1 | 1 in all 80 (run top-o3) | met on the schematic; layout to come |
| linearity_stretch, jitter | vco | cal.lin_err_pct, jit.period_jitter_ps | 0.2 %, 1 ps | | stretch, not built |
| quad_transfer | quad | quad.x_err_pts | at most 1.0 point | 0.614 (extracted) | met |
| lambda_mismatch | quad | sigma/mean of quad.lambda_code8, 40 samples | at most 0.03 | 0.0153 | met |
| q5_headroom | quad | quad.q5_vsd_min_v | at least 0.1 V | 0.356 | met |
| tail_headroom | quad | quad.tail_v_min_v | at least 0.2 V | 0.260 | met |
| ctl_odd, ctl_odd_samples | ctl | ctl.odd_err_pct | at most 0.05 % | 0.0215, 0.0329 (40 samples) | met on the schematic |
| ctl_phase_margin | ctl | ctl.pm_deg | at least 45 deg | 52.1 | met on the schematic |
| fc_step, fc_step_samples | fc_trim | fc.step_max_pct | at most 1.7 % | 1.692, 1.684 (40 samples) | met on the schematic |
| fc_range | fc_trim | fc.range | at least 1.234 | 1.2756 | met on the schematic |
| bias_iref_low, bias_iref_high | bias | bias.iref_ua | 1.3 to 5.0 uA | 1.695 to 3.912 | met on the schematic |
| startup_bias, bias_start | bias | bias.started, bias.t_start_us | 1, at most 2 us | 1, 1.349 | met on the schematic |
| buffer_duty_low, buffer_duty_high | outbuf | buffer.duty_min_pct, buffer.duty_max_pct | 45 to 55 % | 50.11 to 52.65 | met on the schematic |
| ring_lambda_low, ring_lambda_high | ring | ring.lambda_opt | 0.5208 to 0.7917 | 0.6537 to 0.6620 | met on the schematic |
| ring_fc0 | ring | ring.f_fc0_mhz | at most 156.55 MHz | 163.13 | not met, stretch, in signoff/pending |
| ring_fc15 | ring | ring.f_fc15_mhz | at least 153.45 MHz | 146.75 | not met, stretch, in signoff/pending |

On the top schematic the centre trim does not reach the window at ff_hot and ff_cold (f at FC 0 is
157.9 and 159.2 MHz, run top-s3), and the block's current, area and tuning miss the plan's budgets
(doc/vco.md, section "What misses its line").

What is not built or not met yet is listed, one row each, in signoff/pending, and CI prints it. A
`signoff run` writes its verdict, figures and checks to build/signoff/NAME/report.json, and the tables
of every row at every corner to spec/table.md and spec/values.csv. `signoff sim` writes the same files
for one bench. `make test` took 2338 s in run ci-29b (`.ci/run` on a clean clone of commit 5c4cde0,
pinned to two cores of an otherwise quiet machine). The vco run takes most of it: its spec check took
1381 s, with bench out's 49 corner points and 80 sample points, and its fault check 657 s, with the
block's power-up bench again under the start-up fault.

The gallery cells and their figures are in doc/primitives.md.
