# Review table

Each finding of the plan's design review ("Design review of the merloom plan", the table and the
lesser findings), of later reviews, and of the project's own work: its failing case, the test or
run that covers it, and its state. A finding is open until the test or run that covers it exists
and passes; "partly" names what exists.

## Findings of the plan's design review

| # | finding | failing case | test or run that covers it | state |
|---|---|---|---|---|
| DR-1 | the tuning rows had zero margin | v = 0.25 to 0.75 gives exactly +-10.00 % at lambda = 2/3; one lambda step gives 9.96 % | cargo test `tuning_is_exactly_ten_pct_at_quarter_span_and_12_8_at_design_span` (10.00 % and 12.80 %); run 2: at v = 0.5 +- 0.32 the sizing report gives tune_up / tune_down 11.45 / 13.34 % at LAM code 0 (lambda 0.524), 12.76 / 12.82 % at the nominal code 7 (0.662), 13.84 / 12.13 % at code 15 (0.820). The tune rows at 7 corners (vco:spec:tune_up, tune_down) are open | partly: sizing done; corner rows open |
| DR-2 | Fig. 3 in bulk MOS does not cancel n | diodes driven at their sources, Q5 at its gates: x/(1-x) = lambda (v/(1-v))^(1/n), 3 to 6 points off | the quad is drawn gate-coupled, PMOS in one n-well: cargo test `quad_devices_share_one_body_and_are_gate_coupled`; LVS of cell quad; bench quad on the extracted quad (run 5): x_err_pts 0.12 to 0.31 points at the 7 corners, limit 1.0, worst at ss_cold | closed |
| DR-3 | the control gain followed the constant-gm bias | I' R_D moves 1.86 times from -40 C to 125 C; lin_err 0.91 % at -40 C | cal bench at ss_hot and ss_cold; sizing report prints the v span at every corner | open: not built yet |
| DR-4 | the FC trim could not hold +-1 % | a 2 % step leaves 1.00 % residual; binary segments give 2.35 % at code 0 | cargo test `centre_trim_table` (16 codes in 1.7 % equal-percent steps, range 1.288); run 2 prints the range against the rppd-alone spread 1.259, an estimate until the schematic measures the seven-corner spread. The centre row at 7 corners and the FC-code [[goal]] are open | partly: trim table done; corner rows open |
| DR-5 | the Verilog-A model had no code inputs | FC one code away moves f by about 1.7 % | va_model row | open: not built yet |
| DR-6 | the jitter bench could not read gm on the extracted netlist | devices are renumbered after extraction | jitter stretch row; a hand calculation for one stage | open: not built yet |
| DR-7 | start-up was never tested | a beta multiplier stuck at zero passes every row started from an initial condition | startup row; fault startup_removed | open: not built yet |
| DR-8 | the calibration had no behaviour at a trim-range end | lambda = 1: curvature -1.01 % at all 16 codes, no sign change | pytest of cal at both range ends and a missing measure; lambda_one fails spec:linearity | open: not built yet |
| DR-9 | CI missed 60 minutes on 2 cores | 62 calibrations of 25 windows: 78 to 129 min on 2 cores | benchmark of cal CPU-s per sample; whole-CI benchmark pinned to 2 cores | open: not built yet |
| DR-10 | 0.05 % frequency accuracy was too loose | one lambda code moves curvature by 0.074 % | second-method frequency check to 0.01 % on the extracted netlist | open: not built yet |
| DR-11 | Fig. 3 had no headroom at 1.08 V | Q3 from the rail leaves Q5 -0.08 to +0.10 V across drain and source | bench quad at every corner and at both ends of the FC current range (run 5): Q5 source-drain at least 0.439 V (ss_cold, limit 0.1 V), tail at least 0.297 V (ss_hot, limit 0.2 V), rows q5_headroom and tail_headroom with their [[goal]]s. The bench holds S4 0.30 V below VDD with an ideal source; the lift circuit and the real drain loads come with the VCO schematic | partly: the quad's headroom is shown with an ideal lift; the VCO's lift open (merloom:vco:schematic) |

## Lesser findings of the plan's design review

| finding | test or run that covers it | state |
|---|---|---|
| the least-squares figure was misstated (0.62 %, not 0.49 %) | pytest `test_least_squares_reading_is_0_62_pct_against_1_01_end_line` (0.617 % against 1.010 %) | closed |
| a search on the curvature's sign alone can stop one code off | cal pytest | open: not built yet |
| LVS and extraction on IHP are Magic and netgen inside signoff | every gallery cell passes signoff's lvs and pex (run 1 below; run 3 on all 8 cells) | closed |
| a lone MOS fails LU.b: the gallery MOS carries a tie, the XOR compares the bare Mos cell | gallery cells mos_n, mos_p, mos_n_min, mos_p_min pass drc with their tie (run 3); `Mos` draws the bare device, `TiedMos` adds tie and gate contact; `make check-xor` compares the bare cell with the kit's PCell on 14 cases, zero on every layer (run 4); fault xor_shift caught (run 3) | closed |
| the machine's default PDK is sky130A | the Makefile and .ci/run export PDK=ihp-sg13g2 | closed |
| cal_worst was a thin catch; replaced by cal_fc_sense | fault cal_fc_sense | open: not built yet |
| the area budget summed to exactly 0.015 mm2 | area row | open: not built yet |
| power estimate 100 to 250 uA | supply_current row | open: not built yet |

## Cases of the second review of the plan

Cases filed from a second reading of the plan and the specification. Each was run as the shortest
simulation that shows it.

| # | case | failing case | test or run that covers it | state |
|---|---|---|---|---|
| R2-1 | a plain degenerated pair cannot give Q3 gm R_D >= 10 and the tuning span together | at v = 0.5 +- 0.32 over +-0.15 V: gm R_D 4.49, gms R_D 5.10, odd end-line error 0.26 % of centre at tt 27 C; 0.21 to 0.34 % over ss -40 C and 125 C. lambda trims curvature, not this odd error. A boosted follower gives 0.013 to 0.028 % at tt and ss 125 C, but the simple form runs out of headroom at ss -40 C, 1.08 V (1.21 %) | study runs P1 to P5 and B1 to B4 (doc/study/q3_degenerated_pair.md, decks benches/study/); the rule is in the description of merloom:vco:schematic in signoff/pending; the cal bench's linearity row at 7 corners will cover the built Q3 | the case holds; not built yet, listed |

## Findings of the project's own work

| # | finding | failing case | test or run that covers it | state |
|---|---|---|---|---|
| P-1 | the quad's substrate tie is invisible to LVS | the quad is PMOS only, so VSS carries no device on either side; a quad drawn without its p+ tie matches in LVS | fault quad_substrate_tie_removed fails drc only through Pin.e (the VSS pin left with no Metal1 under it). Since the tie became a ring, the guard check prints "quad ptap FAIL" without it (fault guard_removed, run 3). No fault removes the p+ ring alone and keeps the n+ ring | partly: two catches, neither planted for the p+ ring alone |
| P-2 | a missing well tie must fail | quad drawn without its n+ well tie | fault quad_well_tie_removed fails lvs:quad (the PMOS bodies on a net of their own) and drc (LU.a) | closed |
| P-3 | the kit's number reader drops text after the scale letter | PCell w "2q" reads as 2 m, "2uu" as 2 um | xor refuses both before the PCell is made (pytest test_bad_pcell_parameters_fail) | closed |
| P-4 | a resistor string without EXTBlock passes the kit's DRC deck | rppd_string with 111/0 left out: drc clean; Magic sees no rppd ("rppd: 0 in the layout, 8 in the schematic") | fault rppd_extblock_removed fails lvs:rppd_string (run 6) | closed |
| P-5 | the cross pair's ring is not planted out by any fault | ccpair_n_cross is drawn by `build_untied` and an outer ring, so quad_well_tie_removed leaves its ring in place | the guard check holds its ptap ring (signoff/guarded.txt, run of `make check`: 8 rings pass); no fault removes it | partly: checked, not planted; listed |
| P-6 | two odd unit counts have no common centroid in one row | mirror 1 : 3 or 1 : 1 | cargo test `two_odd_counts_are_off_by_the_least_that_one_row_allows` (offset (m + n) / 2mn slot pitches, the least of every order up to 10 units); the CcPair refuses odd counts | closed: by design, documented |
| P-7 | the kit's rppd model comes out 0.56 % below its symbol's formula | 8 x w 1 um, l 5 um: 10 836.7 ohm simulated against 10 898 ohm from the formula at 260 ohm/sq | hand check in doc/primitives.md, "Resistor string": the model adds its 6 nm width offset twice; w + 12 nm in the formula gives the simulated value | observed; the kit is left as it is |

## Runs named above

| run | command | result |
|---|---|---|
| run 1 | `signoff run signoff/primitives.toml` on commit 603349a's views | see doc/primitives.md |
| run 3 | `signoff run signoff/primitives.toml` on the issue-4 commit's views | SIGNOFF OPEN: lock, drc, lvs, pex 8 of 8, faults 5 of 5; open: quad_transfer (doc/primitives.md) |
| run 4 | `make check` on the issue-4 commit's views | xor 14 of 14 cases zero; guard 4 of 4 rings pass (doc/primitives.md) |
| run 5 | `signoff run signoff/primitives.toml -j 4 --only spec,goals,lock`, extracted quad, 7 corners | quad_transfer 0.309 points worst (ss_cold); q5_headroom 0.439 V; tail_headroom 0.297 V (doc/primitives.md) |
| run 6 | `signoff run signoff/primitives.toml`, merged issue-5 views, 12 cells | SIGNOFF PASS: drc, lvs, pex 12 of 12, spec 4 of 4, goals 2 of 2, faults 6 of 6 (doc/primitives.md) |
| run 2 | `merloom size` (`make size`), design inputs t_min 2.6882 ns, t_int 1.3441 ns, v = 0.5 +- 0.32 | lambda 0.6667 (eqn. 11); 155.00 MHz at v = 0.5; nominal LAM code 7 (lambda 0.662, 0.027 % of centre); 0.01 of lambda error: 0.061 % over the design span, 0.037 % over v = 0.25..0.75 |
