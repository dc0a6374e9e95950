Design review
=============

This is the project's one review table. It holds every finding of the reviews of the merloom plan and of
the project's own work, each with its failing case, its severity, the fix or the reason for none, the test
or run that covers it, and its state.

A finding stays open until the test or run that covers it exists and passes on the design as it is now.
A closed row therefore names runs of today's cells. Where a row's run belonged to a former design (the
plain quad before the translinear cell, the control path before its replicas and cascoded tails), the
row was run again at commit a76b10d (runs 10 to 13, ctl-7, fc-3, gen-3 and rules-3). A state of
"partly" names the part that exists.

.. list-table:: Severity
   :header-rows: 1
   :widths: 12 88

   * - severity
     - meaning
   * - high
     - A row of the specification fails, the CI misses its 60 minutes, or a check passes what it should
       fail.
   * - medium
     - A figure's margin or a check's catch is weak, or a bench or tool cannot work as planned.
   * - low
     - Documentation, cost or cosmetic.

The plan's design review
------------------------

These are the findings of "Design review of the merloom plan", made before any work. Their failing cases
come from the plan's equations in Python and from small ngspice runs of single devices and quads on the
kit models. No ring, extraction or CI run was made for them. The plan was changed as each fix says, and
no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 26 12

   * - no.
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - DR-1
     - The tuning rows had zero margin. v = 0.25 to 0.75 gives exactly +-10.00 % at lambda = 2/3, and one
       lambda step away (0.66) tune_up is 9.96 %. The paper's 0.63 gives 9.80 %.
     - high
     - The design targets +-12.5 % at tt, and v = 0.5 +- 0.32 gives +-12.8 %. The lambda = 1 error grows to
       about 1.7 % with it.
     - cargo test ``tuning_is_exactly_ten_pct_at_quarter_span_and_12_8_at_design_span`` (10.00 % and
       12.80 %). Run 2b, with the trim that the translinear cell draws, gives tune_up and tune_down of 11.17
       and 13.42 % at LAM code 0 (lambda 0.500), 12.80 and 12.80 % at the nominal code 8 (0.6667), and 13.80
       and 12.16 % at code 15 (0.8125). Run 2, with the plan's first trim, gave 11.45 and 13.34 % at code 0
       (0.524). The tune rows at 7 corners (vco:spec:tune_up, vco:spec:tune_down) are open.
     - partly: the sizing is done, the corner rows are open
   * - DR-2
     - Fig. 3 of "Interpolating ring VCO with V-to-f linearity compensation" does not cancel n in bulk
       MOS. With the diodes driven at their sources, Q5 at its gates and one body, x/(1 - x) = lambda
       (v/(1 - v))^(1/n), which is 3 to 6 points off at n = 1.2 to 1.4 (limit 1.0).
     - high
     - The gate-coupled form: joined diode sources, Q5's gates on the Q4 gates, one body. PMOS in one
       n-well gave 0.66 to 0.83 points in the review's runs.
     - The translinear cell (design note "Translinear cell") is the gate-coupled quad with every Q4 and
       Q5 device in one n-well on S4 (cargo test
       ``quad_devices_share_the_well_on_s4_and_switches_sit_on_the_rails``). It passes LVS (run 10).
       Row quad_transfer on bench quad gives 0.175 to 0.623 points over the seven corners on the
       schematic (run T1b) and 0.176 to 0.614 points on the extracted cell (runs 9 and 10), worst at
       ff_hot, against the limit of 1.0.
     - closed
   * - DR-3
     - The control gain followed the constant-gm bias. I' R_D moves 1.86 times from -40 C to 125 C. Sized
       at 125 C, lin_err is 0.91 % at -40 C, of odd order and so untrimmable. Sized at -40 C, tune is 5.5 %
       at 125 C.
     - high
     - Q3's tail comes from k VREF / R_x with R_x matched to R_D, so the v span is a resistor ratio. FC
       stays off this tail.
     - cal bench at ss_hot and ss_cold. The I0 reference (I0 = VREF / R_x, R_x of R's bar) is built in
       cell ctl, and bench ctl prints the v span: 0.564 to 0.615 at the seven corners (runs ctl-r3 and
       ctl-7), against 0.632 by the resistor ratio. The spread comes from the converter's loop gain
       (design note "Control path", section "Weak points"), not from I0 R. The sizing report prints only
       the planned span, from the resistor ratio, not the measured span at each corner.
     - partly: the I0 reference exists; the cal bench and a measured span in the sizing report are open
   * - DR-4
     - The FC trim could not hold +-1 %. A 2 % step leaves 1.00 % of residual, and binary segments on a
       base give 2.35 % at code 0. rppd alone spans 1.259 in f.
     - high
     - Equal-percent steps of at most 1.7 % (range 1.288), thermometer-decoded or from resistor taps. The
       load's conductance tracks the bias gm, and gate capacitance narrows the spread.
     - cargo test ``centre_trim_table`` (16 codes in 1.7 % equal-percent steps, range 1.288). Run 2 prints
       the range against the spread of rppd alone (1.259), an estimate until the schematic measures the
       seven-corner spread. Cell fc_trim (design note "Centre trim") is a PMOS mirror of switched banks,
       code 4a + b: rows fc_step (largest step 1.657 to 1.692 % at the seven corners), fc_range (1.2756 to
       1.2768) and fc_step_samples (1.6561 to 1.6839 % over 40 samples at tt), met on the schematic and
       gated by their goals (runs fc-1, fc-2, repeated by fc-3). The ring's f follows the current only as
       about I^0.65, so the trim does not yet cover the ring's spread (P-9). The centre row at 7 corners and
       the [[goal]] that keeps the picked FC code off both end codes are open.
     - partly: the trim cell is built and meets its rows on the schematic; the corner rows are open
   * - DR-5
     - The Verilog-A model had no code inputs. A build that picks FC one code away moves f by about 1.7 %,
       so max_err exceeds 0.5 % even with a correct model.
     - high
     - The model takes LAM and FC and is fitted over a code grid on the extracted tt netlist. The bench
       applies the codes that its own run picked.
     - va_model row
     - open: comes with the Verilog-A view and its vamodel bench after the extracted VCO, not built yet
   * - DR-6
     - The jitter bench could not read gm on the extracted netlist. Devices are renumbered there
       (``@m[gm]`` needs ``--schematic``), and the DC point of an oscillator is its metastable state.
     - medium
     - Noise sources between preserved net names, sized from the schematic's gm averaged over one
       noiseless period.
     - jitter row (stretch), and a hand calculation for one stage
     - open: comes with the jitter bench after the calibrated VCO, not built yet
   * - DR-7
     - Start-up was never tested. The calibration started from an initial condition, so a beta
       multiplier stuck at zero current passed every row.
     - high
     - A startup row (1 us VDD ramp, no .ic, FC 0 and 15, at tt, ss_cold and ff_hot). The calibration
       forces no bias node.
     - startup row, and fault startup_removed, which must fail it. The bias cell (design note "Constant-gm
       bias") has a start-up latch that carries no current once the reference runs. Bench bias ramps VDD
       from 0 in 1 us with no initial condition: rows startup_bias (the reference reached 90 % and stayed)
       and bias_start (at most 1 us after the ramp) at every corner, start 0.60 to 1.23 us from the ramp's
       start with the cascoded mirror (run bias-1, repeated by bias-2), and at the ten crossings (run
       bias-x). Fault startup_removed leaves the start-up out and fails startup_bias at ss_cold and ff_cold,
       where I_REF is 0.14 and 15 nA at 3 us (run bias-fault, and the fault check of the vco run).
     - partly: the bias starts at every corner and the fault is caught; the locked startup row on the
       whole VCO (FC 0 and 15, OUT's 8th cycle) comes with the top schematic
   * - DR-8
     - The calibration had no behaviour at a trim-range end. With lambda = 1 the curvature is -1.01 % at
       all 16 codes, so its sign never changes. A crash would be no catch, and a silent code would hide a
       real out-of-range corner.
     - high
     - Keep the end code with the least absolute curvature (or the least distance of f from 155 MHz),
       print every figure and exit 0. Exit non-zero only when a simulation or measure fails.
     - pytest of cal with the curvature all negative and all positive, f(mid) below and above the FC
       range, and a missing measure, which must fail. Fault lambda_one fails spec:linearity on its figure.
     - open: comes with the calibration routine and the cal bench, not built yet
   * - DR-9
     - CI missed 60 minutes on 2 cores. 62 calibrations of 25 windows at 4 to 8 CPU-s each take 6,200 to
       12,400 CPU-s, which is 78 to 129 min on 2 cores.
     - high
     - cal at most 80 CPU-s a sample (16 windows, interpolated curvature, a computed FC code, one PWL
       transient to try). Faults of the calibration logic are command faults. The CI budget is 60 min on
       2 cores. DR-12 found that this cal budget does not close.
     - benchmark of cal CPU-s per sample, and a benchmark of the whole CI pinned to 2 cores
     - open: comes with the calibration routine and its benchmark, not built yet
   * - DR-10
     - 0.05 % frequency accuracy was too loose. One lambda code moves the curvature by 0.074 %, so 0.05 %
       a point puts the search 1 to 2 codes off and the bench's own error near the 0.2 % stretch.
     - medium
     - An error budget of 0.01 % (reltol at most 1e-4, step T/200, crossing interpolation). lambda is
       picked from the interpolated zero of the curvature.
     - second-method frequency check to 0.01 % on the extracted netlist. The ring bench measures f over 8
       periods after 10 settling periods with crossing interpolation, reltol 1e-4 and a step of at most
       T/200 (design note "Ring oscillator", section Bench). A window four times longer gave the same f
       to 0.0001 % at tt, 0.0007 % at ff_hot and 0.0000 % at ss_cold, on the schematic (run ring-w).
     - partly: met on the ring's schematic; the extracted netlist and the cal bench are open
   * - DR-11
     - Fig. 3 of McNeill's paper had no headroom at 1.08 V. Q3 driving the diodes from the rail leaves
       Q5 -0.08 to +0.10 V across drain and source, and a PMOS Q3 needs 1.27 V.
     - high
     - Q3 is folded through mirrors and the diodes' joined source is lifted off the rail. Q5's tail keeps
       at least 0.2 V and Q5 at least 0.1 V at ss_cold.
     - Bench quad at every corner, with rows q5_headroom and tail_headroom and their [[goal]]s. On the
       translinear cell with its own rppd lift, at levels 0.9 to 1.1 of its bias and LAM codes 0, 8 and 15
       (run T1b of the design note "Translinear cell", schematic), Q5's source-drain voltage is at least
       0.356 V (ss_cold, limit 0.1 V) and the tail's at least 0.2595 V (ss_hot, limit 0.2 V). Runs 9
       and 10 give the same two figures on the extracted cell. The converter's own margins are followed
       under R3-3, and the real drain loads come with the VCO schematic.
     - partly: the quad's headroom holds on its real lift (schematic and extracted). The whole chain
       waits for the VCO schematic (merloom:vco:schematic).

Lesser findings of the plan's design review
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 24 26 12

   * - finding and failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - The least-squares figure was misstated. Over v = 0.25 to 0.75 at lambda = 1 it is 0.62 %, not
       0.49 %.
     - low
     - The plan gives 0.62 % against the end line's 1.01 %. The 0.49 % holds over the narrower span that
       gives exactly +-10 %.
     - pytest ``test_least_squares_reading_is_0_62_pct_against_1_01_end_line`` (0.617 % against
       1.010 %), passed in run 12
     - closed
   * - A search on the curvature's sign alone can stop one code off.
     - medium
     - Keep the better of the two codes beside the sign change. The interpolated zero of DR-10 later
       replaced this.
     - cal pytest
     - open: comes with the calibration routine, not built yet
   * - LVS and extraction on IHP are Magic and netgen inside signoff, not the kit's KLayout LVS deck.
     - low
     - The plan names Magic and netgen inside signoff.
     - Every gallery cell passes signoff's lvs and pex, 12 of 12 with the translinear cell as quad (run
       10).
     - closed
   * - A lone MOS fails LU.b.
     - medium
     - The gallery MOS carries a tie, and the XOR compares the bare Mos cell.
     - ``Mos`` draws the bare device and ``TiedMos`` adds the tie and a gate contact. Gallery cells mos_n,
       mos_p, mos_n_min and mos_p_min pass drc with their tie (run 10). ``make check-xor`` compares the
       bare cell with the kit's PCell on 14 cases, zero on every layer (run 11), and fault xor_shift is
       caught (run 10).
     - closed
   * - The machine's default PDK is sky130A. With it the kit's .spiceinit loads no OSDI model and every
       IHP deck fails.
     - medium
     - Every make target and .ci/run export PDK=ihp-sg13g2.
     - the Makefile and .ci/run, which export PDK=ihp-sg13g2
     - closed
   * - The planned cal_worst fault was a thin catch (0.51 to 0.61 % against 0.5 %).
     - medium
     - Replaced by cal_fc_sense, a command fault on recorded f(V) tables.
     - fault cal_fc_sense
     - open: comes with the calibration routine, not built yet
   * - The area budget summed to exactly 0.015 mm2.
     - medium
     - 3,000 um2 is held in reserve.
     - area row
     - open: comes with the VCO layout, not built yet
   * - Power was estimated at 100 to 250 uA (4 stages of 8 + 16 uA at 20 fF and 0.4 V swing, the
       translinear cell, bias and buffer, 4.5 uA into cout).
     - low
     - None needed. The estimate sits under the row's 400 uA.
     - supply_current row
     - open: comes with the VCO schematic and the cal bench, not built yet

The second turn
---------------

The control path was redesigned after the second review's case (R2-1) and the project's study of it.
DR-12 to R3-5 are the findings of "Design review of the merloom plan", section "Review of the revised
control path (second turn)". DR-12 to DR-15 come from four short DC decks of single devices and one
numpy check, with no converter, quad or ring simulated. R3-1 to R3-5 come from the landed primitives and
the quad bench as built, with kit Monte Carlo runs on one quad and extraction of the pairs. R3-6 to
R3-8 are findings of the project's own work in the same round, and R3-9 comes from the translinear
cell's bench runs and a study of single devices.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 26 12

   * - no.
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - DR-12
     - The calibration's CPU budget did not close. 16 windows of 13 periods at T/200 already cost 83 CPU-s.
       The converter's loop settles with C_M / gm_OTA = 17 to 67 ns, and 0.01 % in f needs 6 to 8 time
       constants after each of about 15 steps. That is 190 to 490 CPU-s a sample, and 10,000 to 27,000
       CPU-s for the 55 calibrations in CI.
     - high
     - Each point starts from its own DC operating point in one session, one ring node is kicked, and only
       the ring's settling is waited for. The budget is set from a measured pilot before the cal bench,
       and the CI sum is redone from it.
     - the pilot run, recorded in the docs; a benchmark of cal CPU-s per sample; a benchmark of the whole
       CI pinned to 2 cores. Pilot (design note "Ring oscillator", section "Calibration pilot", run
       ring-p): one frequency point of the ring's schematic (91 transistors, operating point, kick, 18
       periods) costs 16.5 CPU-s at tt, and the ring settles to 0.01 % in 5 to 9 periods (run ring-4).
       Scaled to the block's device count, the 55 calibrations in CI come to about 35,000 CPU-s against
       the plan's 4,400, so the budget does not close as planned.
     - open: the cal budget must be set again from this pilot (fewer points a calibration, or fewer
       calibrations in CI); the calibration routine is not built yet
   * - DR-13
     - A diode cannot hold the lift. A PMOS diode at 0.30 V at tt gives 0.395 V at ss_cold, where the
       diode nodes fall to about 0.24 V and the copies leave saturation. It gives 0.154 V at ff_hot, where
       Q5's tail has 0.15 V, below 0.2 V.
     - high
     - The lift is an rppd R_L matched to R_x and carries the fixed sum 2 I0, so it is
       2 k VREF R_L / R_x at every corner.
     - The quad and ctl benches print the lift, the least V(G4A, G4B) and the tail headroom at every
       corner. The translinear cell's lift is 12 rppd bars, 148 kohm at tt. Its bench draws I0 from an
       rppd reference, so the lift is 0.270 to 0.333 V over levels 0.9 to 1.1 at all seven corners, the
       least V(G4A, G4B) is 0.345 V (ss_cold) and the tail keeps at least 0.2595 V at ss_hot (run T1b,
       schematic, and runs 9 and 10, extracted). Bench ctl on the control path as it is now (replica
       stages and cascoded tails, R_L of 12 bars against R_x of 48, schematic, run ctl-7): lift 0.297
       to 0.304 V, least diode node 0.378 V (ss_cold), Q5's tail at least 0.288 V (ss_hot).
     - closed on the schematic for the quad and for the control path, and on the extracted quad. The
       ctl layout comes later.
   * - DR-14
     - The FC range fails at the corner crossings. ff transistors with wcs passives at -40 C put f at 0.858
       of tt, so code 15 gives 150.9 MHz, and ss with bcs at 125 C gives 1.146. The spread of 1.336
       exceeds the 1.314 that the trim and the window can take.
     - high
     - The ring's node capacitance is made neutral to the corners (gate against junction about 2 : 1, no
       MIM in the ring), so the spread is rppd's 1.259. The sizing report prints the corner and crossing
       spread against the range.
     - ring bench at the corners and at the crossings (outside CI), and the centre row. With fixed bench
       currents, f at the nominal FC code spans 1.309 over the seven corners (run ring-4) and 1.314 over
       the ten crossings (run ring-x1), against the drawn trim's 1.276; the trim cannot reach the window
       at ff_cold and ss_hot, and at three crossings. The ring's node is oxide-heavy (39.3 fF of oxide
       against 3.8 fF of junction on a stage node at tt), not 2 : 1: an off NMOS adds more gate overlap
       than junction, and the kit's diode model has no process corner (design note "Ring oscillator",
       section "Node capacitance"). merloom size prints both spreads from the ring's corner table
       (doc/ring_corners.csv). Fed from the bias and the trim, the spread at the nominal code is 1.213
       over the seven corners (study run ring-b1).
     - open: rows ring_fc0 and ring_fc15 miss (P-9), listed under merloom:vco:centre_trim and
       merloom:corners:crossings
   * - DR-15
     - The stage tails follow x. The pairs' common sources differ by n U_T ln((1 - x)/x), +65 to -38 mV. A
       tail at l 1 um turns x/(1 - x) into (x/(1 - x))^p with p from 0.96 (tt) to 0.90 (ss_hot). That
       leaves 0.05 to 0.13 % of centre after the best lambda, up to 2.6 times the odd budget.
     - medium
     - Long or cascoded tails, with the term counted in the odd budget. The ctl bench loads its mirrors
       with replica stage pairs.
     - ctl bench at every corner. Bench ctl loads the tail mirrors with replica stage pairs whose common
       sources move with x. Once the replicas took the ring's real pairs (w 2 um, l 0.13 um) and common
       mode (1.12 V at tt), the plain long mirrors gave 0.045 % at tt and 10 of 40 samples over 0.05 %
       (run ctl-r1), because their outputs sat 0.3 V above their diodes. Each output now has an NMOS
       cascode on NC: odd error 0.002 to 0.020 % at the seven corners, 0.0004 to 0.0279 % over 40
       samples at tt (run ctl-r3), 0.0022 to 0.027 % at the ten crossings (run ctl-r4)
     - partly: met on the schematic, where the goals on rows ctl_odd and ctl_odd_samples gate CI;
       binding on the extracted netlist once ctl is laid out
   * - R3-1
     - The quad's units were too small for mismatch. With the kit's PMOS mismatch and 2 um2 units,
       sigma(lambda)/lambda is 6.5 % at tt and 8.4 % at ss_cold over 100 samples. 48 % (tt) and 62 %
       (ss_cold) of the quads miss 1.0 point, the worst by 4.6 and 5.8. 3 sigma of lambda (0.169) exceeds
       the lower side of the LAM range (0.138).
     - high
     - Units sized for sigma(lambda)/lambda of at most 3 %, about 8 times the gate area. Large fixed units
       carry the matching, and the LAM steps are series chains of the same unit (R3-9).
     - a samples row on lambda at v = 0.5 and the nominal code 8 (statistic sigma/mean) on one quad: row
       lambda_mismatch. The translinear cell's units (16 um2 each, 4 a diode) give 1.38 % at tt and 1.78 %
       at ss_cold over 40 samples on the schematic, against 1.57 % and 2.03 % from the Pelgrom estimate
       with W/L-equivalent areas (runs T2b and T3b of the design note "Translinear cell"). On the
       extracted cell the row reads 1.53 % at tt (runs 9 and 10).
     - closed
   * - R3-2
     - The quad bench could not see mismatch or fail on headroom. Nine quads sit in one deck, so a
       sample's figure is the worst of nine (30 of 30 samples fail, median 2.26 points). tail_headroom
       follows the ideal 0.30 V source (0.297 to 0.299 V at every corner). G4A and G4B are not printed,
       and they sit at 0.317 V at ss_cold.
     - high
     - One quad stepped by alter, v over 0.18 to 0.82, the least V(G4A, G4B) printed, and the headroom
       measured across the real lift.
     - the quad bench's rows. The bench holds one translinear cell, stepped over 96 operating points at
       LAM codes 0, 8 and 15 and the other codes at v = 0.5. It prints the least V(G4A, G4B) and the lift
       and tail voltages across the cell's rppd lift, and reads the drawn lambda through the series chains
       (design note "Translinear cell", section Bench). Run T1b: quad_transfer 0.175 to 0.623 points over
       the seven corners, least V(G4A, G4B) 0.345 V (ss_cold). Runs 9 and 10, extracted: quad_transfer
       0.176 to 0.614 points.
     - closed
   * - R3-3
     - The 1.08 V chain had no margin as planned. A one-diode lift leaves G4A at 0.155 V at ss_cold, and
       the boosted follower needs its gate at 1.06 V.
     - high
     - The flipped converter ("merloom: architecture", section 2), the rppd lift, and the ss_cold voltage
       budget written before the schematic. The n-well on S4 gives 49 mV more.
     - the ctl bench's margins at every corner, and the budget table of the design note "Control path",
       section "Voltage budget" (run ctl-budget). The least drain-source margin over the three codes and
       nine points is 0.011 V (ss_cold, the early tail mirror) to 0.045 V (tt) at the seven corners (runs
       ctl-1 and ctl-3); at the crossing ss_bcs_cold_lo that output is 13 mV inside triode (run ctl-x2) with
       the odd error still 0.0028 %. With the cascoded tails and the ring's common mode the least margin is
       14 mV at the seven corners (early mirror output, ss_cold, runs ctl-r3 and ctl-7), and that output is
       1 mV inside triode at ss_bcs_cold_lo (run ctl-r4, odd error 0.0045 %).
     - partly: the budget and the schematic exist and every device has margin at the seven corners;
       the layout is open
   * - R3-4
     - The common-centroid pair's routing is asymmetric. Extracted ccpair_n has DA 5.45 fF against DB
       3.92 fF, and DA-S 2.61 fF against DB-S 0.39 fF. The tracks are stacked in port order, and every
       gate stub sits on the right-hand middle contact.
     - medium
     - Both patterns route the drains on tracks S, DA, DB, S from the devices outwards, every column and
       gate stub runs across the whole stack, and gate stubs and dummy ties are mirrored about the row's
       centre. The cross draws its top row with the A-for-B image of those tracks, so it is its own mirror
       image with A and B exchanged (design note "Primitive gallery", section "Routing symmetry").
     - ``make check-pairs`` (python/merloom/pair_symmetry.py, at most 5 % of the larger). Runs 8 and 11:
       ccpair_n DA:DB 0.18 % and GA:GB 1.94 %, ccpair_n_cross 0.01 % and 0.00 %, against 28.04 %,
       4.37 %, 25.20 % and 15.32 % in run 6b. Fault ccpair_port_order (port order again) prints "FAIL
       ccpair_n DA:DB" (run 10). Cargo tests ``abba_is_its_own_mirror_image`` and
       ``cross_mirrors_a_onto_b_about_its_middle`` (run 12).
     - closed
   * - R3-5
     - The mirror's ratio was characterised at one point. It is 4.081 at OUT 0.2 V, 3.940 at 0.8 V and
       3.704 at 1.0 V, against 4.006 at 0.6 V. The kit's mismatch gives a sigma of about 1.5 %, against
       the 0.14 % reported from the one point.
     - medium
     - The study sweeps OUT over the compliance range at tt, ss_cold and ff_hot, and draws 40 fixed-seed
       mismatch samples at tt. The gallery comment now states only what the runs show. The unit is left
       as it is. It does not reach a sigma of 0.5 %, which would need about 16 um2 of gate a unit.
     - Study decks benches/study/mirror_p_sweep.sp and mirror_p_samples.sp (study "The mirror_p ratio
       against OUT and mismatch", at commit c14106e, whose mirror_p netlist is the same as today's).
       The ratio is within 1 % of 4 only for OUT 0.45 to 0.70 V at tt, 0.30 to 0.55 V at ss_cold and 0.70
       to 0.90 V at ff_hot. Sigma/mean 1.56 % at tt (40 samples), against 1.45 % from Pelgrom's law with
       the kit's coefficients.
     - closed: characterised, the unit's limits written down
   * - R3-6
     - Generation cost. The time to draw a UnitArray grows about as the square of its unit count. From
       512 to 4096 units, 8 times the units take 33 times as long. Linear searches over net names in
       the row builder, in ``Cell::validate`` and in the LEF writer cause it.
     - low
     - Every look-up by net name goes through a hash set or map. The drawn views did not change
       (tests/row_order.rs holds the order of tracks, vias, pins and devices).
     - ``make bench-generation`` (design note "Primitive gallery", section "Generation cost"). Runs gen-1
       (before) and gen-2 (after), 4096 units without straps: 2371 ms and 136 ms, a 4096/512 ratio of
       56.1 and 12.4. Run gen-3 on today's row builder gives 132 ms and 11.4. The ratio stays above 8, a
       scratch profile found no function above 12 %, and this is not traced further.
     - closed
   * - R3-7
     - The project's own measure of two kit rules was missing. "merloom: architecture", section 4 (rules),
       asks for LU.b and the wide-metal space to be measured on every drawn cell beside the kit's deck.
     - medium
     - python/merloom/rules.py, run by ``make check`` on every cell of signoff/primitives.toml, with layer
       numbers read from the kit's layer properties (design note "LU.b and wide-metal space").
     - Run rules-3 on today's cells: 12 cells, 0 fail, worst LU.b 7.080 um (array_n), the translinear
       cell 3.790 um from its NMOS switches, no cell with a wide line. The drawn cases of
       tests/py/test_rules.py carry the wide-metal rules (run 12). Hand calculation of guard_p's
       2.660 um in the same note, section "Hand calculation: guard_p".
     - closed
   * - R3-8
     - The kit's LU.b deck, read as text (not run), flags an N+ polygon only when no part of it lies within
       the grown ties, and it counts a tie without a contact. An N+ strip whose near edge is 18.01 um from
       the tie and whose far edge is 20.01 um away passes it as a whole.
     - medium
     - None in the kit, which is left as it is. The project's own measure takes the farthest point of the
       N+ area and counts only contacted ties.
     - pytest ``test_tie_just_inside_and_just_past_20_um`` (20.01 um fails in rules.py); the kit's deck
       was not run on that case
     - observed, the kit is left as it is
   * - R3-9
     - The LAM segments' narrow fingers moved lambda off its drawn ratio. In weak inversion a 2 um finger
       carries 17 to 34 % more current per um than a 16 um one (study run S0). With segments of 2 um
       fingers, lambda at the nominal code 7 was 0.682 to 0.699 against the drawn 2/3, and quad_transfer
       failed at ff_hot (1.068 points) and ff_cold (1.149 points) on the schematic (run T1 of the design
       note "Translinear cell", earlier version).
     - high
     - Every Q5 device is one unit finger (w 16 um, l 1 um). A lambda step is 8 units in series, and the
       groups are chains of 8, 4 and 2 units and two chains of 2, every chain at least two devices.
       lambda(code) = (24 + code) / 48, with the nominal code 8 at exactly 2/3.
     - the quad bench's rows (quad_transfer, lambda_mismatch on quad.lambda_code8) and cargo test
       ``sizing_report_lambda_is_the_drawn_lambda`` (the sizing report's lambda at every code equals the
       drawn netlist's W/L ratio). Run T1b: lambda at code 8 is 0.6628 to 0.6771, quad_transfer 0.175 to
       0.623 points (worst at ff_hot), and every step lies between 0.0198 and 0.0221 (bound 0.025). Runs
       9 and 10, extracted: lambda at code 8 0.6627 to 0.6769, steps 0.0198 to 0.0221.
     - closed

The third turn
--------------

R4-1 to R4-5 are the findings of "Design review of the merloom plan", section "Review of the top-level
budgets (third turn)". They were recomputed from the parts' recorded runs and four short decks, with
no block simulated. The runs named here are in the design note "VCO top schematic", section "Runs".

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 26 12

   * - no.
     - finding and failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - R4-1
     - The calibration's CI sum did not close on two cores. 55 calibrations at 75 to 120 CPU-s, today's
       1,900 CPU-s and pwrup's 720 make 6,745 to 9,220 of 7,200, and the extracted block holds about 546
       devices, not 329.
     - high
     - 12 points a calibration, 1 settling and 3 window periods, counted on the extracted devices and
       the resets. The top schematic's sweep point costs about 47 CPU-s (8 settling and 4 window
       periods from a kick, 120 ns at 20 ps, run top-s1), so chained points are needed.
     - ``make bench-cal`` on the extracted count; whole CI timed on two cores
     - open: the calibration is not built
   * - R4-2
     - One proposed centre-trim fix widens the spread. With V_SW fixed from VREF, f at code 8 spans 126 to
       195 MHz over the corners, past the 1.314 that the trim can cover.
     - high
     - That candidate is struck. V_SW stays I_SW R_SW with I_SW from the bias, and the bias now has the
       I_SW output.
     - the sweep bench's f at FC 0 and 15 at every corner (run top-s3) and at the crossings (run top-x3)
     - open: on the top, f at FC 0 is 157.9 and 159.2 MHz at ff_hot and ff_cold, above the window
   * - R4-3
     - The chained point would run at the deck's VCTL. ngspice's reset discards earlier alters, so every
       chained point would run at the default VCTL and codes.
     - high
     - VCTL, the code levels and the .ic values are parameters set by alterparam before reset, and the
       bench checks them after each reset. The sweep bench runs each point from its own operating point
       with alter and no reset, and prints each point's VCTL and codes, which its post script checks.
     - the cal bench's own check and a two-point test deck
     - open: the calibration is not built
   * - R4-4
     - The tuning margin is about half a point. The ring's own lambda with the converter's span gives
       tune 10.54 to 10.93 %, and a lambda = 1 error of only 2.2 to 2.4 times the row.
     - medium
     - The buffers' node capacitors are sized for t_int = t_min / 2 at tt, and the sizing report prints
       tune at the picked lambda with a goal of at least 11.5 %.
     - the sweep bench's tune figures at every corner: 11.10 to 12.20 % before trim at LAM 8 (run
       top-s3)
     - open
   * - R4-5
     - The supply budget was misadded and the buffer's line fails. Summed at ff_hot with the picked code
       the block was about 340 uA, the buffer about 118 uA against a 50 uA line.
     - medium
     - Budget restated (ring, bias and trim 210 uA, control path 25, buffer 60, 105 in reserve). The
       sizing report sums the block's parts from its own run.
     - the parts bench's ammeters at every corner (run top-p2), printed by ``merloom size``: the block
       draws 141.7 to 349.8 uA at FC 8, the buffer 40.9 to 101.9 uA and the ring, bias and trim up to
       229.2 uA, both over their lines
     - partly: the per-part currents are measured; the buffer's resize is open

The second review's case
------------------------

"Cases from a second review of the plan" filed cases against the plan and the specification, each run
as the shortest simulation that shows it. One case held.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 26 12

   * - no.
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
     - state
   * - R2-1
     - A plain degenerated pair cannot give Q3 gm R_D of at least 10 and the tuning span together. At
       v = 0.5 +- 0.32 over +-0.15 V it gives gm R_D 4.49, gms R_D 5.10 and an odd end-line error of
       0.26 % of centre at tt 27 C, and 0.21 to 0.34 % over ss at -40 C and 125 C. lambda trims
       curvature, not this odd error. A boosted follower gives 0.013 to 0.028 % at tt and ss 125 C, but
       its simple form runs out of headroom at ss -40 C and 1.08 V (1.21 %).
     - high
     - Local feedback to an effective gms R_D of at least 10 at every corner, with its headroom budgeted
       at 1.08 V and -40 C first. The rule stands in merloom:vco:schematic in signoff/pending. The plan's
       form is now the flipped converter ("merloom: architecture", section 2).
     - Study runs P1 to P5 and B1 to B4 show the case (study "Can a plain degenerated pair serve as
       Q3?", decks in benches/study/). The flipped converter is built (cell ctl). Bench ctl gives an odd
       error of 0.002 to 0.020 % of centre at the seven corners, phase margin 52.1 to 63.7 degrees with
       both loops broken, and 0.0004 to 0.0279 % over 40 samples at tt (run ctl-r3, with the ring's
       replicas and cascoded tails, and run ctl-7 at the corners). The loop's effective gms R is 62.6 to
       79.7 at tt (design note "Control path", section "Hand checks"). The cal bench's linearity row at
       7 corners will cover the whole VCO.
     - partly: rows ctl_odd, ctl_phase_margin and ctl_odd_samples are met on the schematic and gated by
       their goals (run ctl-6 of the design note "Control path", section Rows). They bind after ctl's
       layout, and the linearity row is open.

R2-1: a plain degenerated pair cannot serve as Q3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the plan as it then stood, Q3 was a source-degenerated input pair that turns VCTL - VREF (+-0.15 V)
into the fraction v = 0.5 +- 0.32 ("merloom: architecture", section 2, the v span).

- The span fixes I' R_D near 0.3 V, and a pair device in weak inversion has at most I'/(2 n U_T) of gm.
  gm R_D therefore stays near 4.5, far from the 10 that the plan asks for.
- The result is an odd (S-shaped) error. The lambda trim sets curvature, which is an even error, so it
  cannot take this one out.
- Runs P1 to P5 (DC, kit models, ideal tails and R_D) give gm R_D 4.49 and an odd end-line error of
  0.26 % of centre at tt 27 C, and 0.21 to 0.34 % at ss 125 C and ss -40 C.
- A boosted source follower brings the error to 0.013 to 0.028 % (runs B1 to B3). In its simple form it
  has no headroom at ss -40 C and 1.08 V. The Q3 gate must rise to 0.020 V below VDD, and the error grows
  to 1.21 % (run B4).

The case holds. Q3 is now the flipped converter of "merloom: architecture", section 2, with its
headroom budgeted at 1.08 V and -40 C first (design note "Control path", section "Voltage budget"). Its
loop's effective gms R is about 63 to 80 at tt, and bench ctl gives 0.002 to 0.020 % of centre of odd
error at the seven corners on the schematic (runs ctl-r3 and ctl-7), against 0.26 % for the plain pair.
The study "Can a plain degenerated pair serve as Q3?" holds its decks and commands, and the design
note "Control path" the converter's design and runs.

The project's own findings
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 26 12

   * - no.
     - finding and failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - P-1
     - The quad's substrate tie was invisible to LVS. The plain quad was PMOS only, so VSS carried no
       device, and a quad drawn without its p+ tie matched in LVS.
     - medium
     - The tie is a closed p+ ring that the guard check holds. The translinear cell now has NMOS LAM
       switches whose bodies and sources reach VSS only through that ring, so LVS sees the loss as well.
     - Fault quad_substrate_tie_removed fails drc on the quad through Pin.e and V1.c1, and Pin.e on
       mirror_p (runs F0 and 10). Applied with lvs as well, it fails lvs:quad, where port VSS lacks 8
       NMOS bodies and 4 sources or drains (run F7 of the primitives note). Fault guard_removed makes the
       guard check print "quad ntap FAIL" and "quad ptap FAIL" (runs 10 and 13). No fault removes the p+
       ring alone and keeps the n+ ring.
     - partly: three catches, none planted for the p+ ring alone
   * - P-2
     - A missing well tie must fail. The case is the quad drawn without its n+ well tie.
     - medium
     - None needed. LVS and DRC both see it.
     - Fault quad_well_tie_removed fails lvs:quad on the translinear cell: the wells lose S4 and VDD, and
       22 and 12 PMOS bodies sit on nets of their own (run 10). The fault's own run stops at lvs. Applied
       with drc as well, it fails LU.a on the PMOS cells, the quad among them (run F5 of the primitives
       note).
     - closed
   * - P-3
     - The kit's number reader drops the text after the scale letter. A PCell w of "2q" reads as 2 m, and
       "2uu" as 2 um.
     - medium
     - The xor check refuses both before the PCell is made.
     - pytest ``test_bad_pcell_parameters_fail`` (run 12)
     - closed
   * - P-4
     - A resistor string without EXTBlock passes the kit's DRC deck. rppd_string with 111/0 left out is
       drc-clean, and Magic sees no rppd ("rppd: 0 in the layout, 8 in the schematic").
     - high
     - RppdString draws EXTBlock, and a fault plants its absence.
     - Fault rppd_extblock_removed fails lvs:rppd_string, "rppd: 0 in the layout, 8 in the schematic"
       (run 10).
     - closed
   * - P-5
     - The cross pair's ring is not planted out by any fault. ccpair_n_cross is drawn by
       ``build_untied`` and an outer ring, so quad_well_tie_removed leaves its ring in place.
     - medium
     - No fault is planted. The guard check holds the ring.
     - The guard check holds its ptap ring (signoff/guarded.txt, ``make check``: 8 rings pass in run 11).
       No fault removes it.
     - partly: checked, not planted, and listed here
   * - P-6
     - Two odd unit counts have no common centroid in one row (mirror 1 : 3 or 1 : 1).
     - low
     - None is possible in one row. The mirror places such a pair as close as one row allows, and the
       CcPair refuses odd counts.
     - cargo test ``two_odd_counts_are_off_by_the_least_that_one_row_allows`` (an offset of (m + n) / 2mn
       slot pitches, the least of every order of up to 10 units), run 12
     - closed: by design, documented
   * - P-7
     - The kit's rppd model comes out 0.56 % below its symbol's formula. For 8 bars of w 1 um and l 5 um,
       10 836.7 ohm is simulated against 10 898 ohm from the formula at 260 ohm/sq.
     - low
     - None. The model adds its 6 nm width offset twice, and w + 12 nm in the formula gives the simulated
       value. The kit is left as it is.
     - hand check in the design note "Primitive gallery", section "Sheet resistance and hand check"
     - observed, the kit is left as it is
   * - P-8
     - The plan's FC range of 1.288 cannot be met with steps of at most 1.7 %: 1.017^15 = 1.2877. With the
       steps held under 1.7 % through mismatch (1.0166 fine, 1.0155 coarse), the range is 1.2756.
     - low
     - The range row (fc_range) asks for what the trim must cover: the corners' spread of f, 1.259 for
       rppd alone, over the +-1 % window, 1.259 / 1.0202 = 1.234. The ring's goals on f at the end
       codes judge the coverage itself.
     - row fc_range and its goal (run fc-2, repeated by fc-3); the ring's rows on f at FC codes 0 and
       15. Fed from the bias and the trim, the ring misses the window by about 1.5 % at both end codes
       (study run ring-b1), because f follows the current only as about I^0.65 (P-9).
     - closed for the cell's range. The coverage stays open under P-9.
   * - P-9
     - The ring's f follows its tail current only as about I^0.65, so the tail-current trim moves f by
       1.163 to 1.194 over its 16 codes instead of the current's 1.276. The PMOS loads sit near saturation
       over the swing, and their mid-swing conductance grows more slowly than the current. With ideal
       resistors of 0.35 V / I in their place f15 / f0 is 1.268 (run ring-e6).
     - high
     - Three attempts, each over the seven corners: a diode replica (run ring-2, 1.136 at tt), the swing
       held to I_SW R_SW by a loop (ring-3, 1.187), wider loads and a stronger loop (ring-4, 1.177, spread
       1.309); load and swing variants at tt (ring-e1 to ring-e5) reached at most 1.194. A load whose
       conductance is linear in the current is still to be found (a resistor load trimmed by taps, or a
       diode load at the bias's current density with a current trim of twice the range). Fed from
       the bias and the trim (study run ring-b1), the spread at the nominal code is 1.213 rather than
       1.309, and the trim still misses the window by about 1.5 % at both ends.
     - rows ring_fc0 and ring_fc15 (stretch, printed in every vco run); merloom size
     - open: listed under merloom:vco:centre_trim with the best figures
   * - P-10
     - The 2 : 1 split of gate against junction capacitance that DR-14 asks for cannot be drawn with an
       NMOS held off: its gate overlap (4.25 fF) exceeds its junction (2.36 fF). A separate junction diode
       would serve, but the kit's diode model has no process corner.
     - medium
     - None yet. The split is measured and written down (design note "Ring oscillator", section "Node
       capacitance").
     - the ring bench's corner runs
     - open, with DR-14
   * - P-11
     - The quad bench's operating point failed for some mismatch samples at ss_cold. Ideal sources and a
       cold start sent every point through gmin stepping, and when that and source stepping failed
       ngspice fell back to a transient. Seeds 7138 and 7149 did not simulate (code 12, level 1.0, v 0.5
       and code 8, level 1.0, v 0.58), 2 of 60 in seeds 7101 to 7160 and 4 of seeds 7161 to 7260. Seed
       7104 passed on a point from the fallback, with lambda_code13 0.76366 against 0.76161.
     - medium
     - benches/quad.sp starts S4 and S5 at VDD - VREF / 2, the lift's design value at every corner, and
       python/merloom/quad_transfer.py refuses a log in which the fallback ran.
     - cases quad_7138 and quad_7149 of tests/cases/review_draw.csv (``python3
       benches/study/review_draw.py cases``, run rd-1); 0 of 160 new seeds fail (runs rd-3 and rd-4b);
       pytest ``test_a_point_from_the_transient_fallback_fails``. The runs are in the study "Survivors of
       a random mismatch draw".
     - closed
   * - P-12
     - The FC step's margin under mismatch at tt is thin. ITAIL's coarse steps sit 3.14 to 3.71 sigma
       from 1.7 %. Seed 7568 gives 1.704 % at ITAIL's step from code 3 to 4 (1 of 400 new seeds), where
       normal fits expect 0.6 in 400 and 0.06 in 40. The first tail segment against the tail's fixed part
       holds 81 % of that step's variance.
     - medium
     - None yet. The trim's segments are resized with the block's area budget.
     - case fc_7568 of tests/cases/review_draw.csv (a listed miss), row fc_step_samples, runs rd-8 and
       rd-10
     - open: merloom:mc:review_draw
   * - P-13
     - The fc bench's code 4 at ss_cold comes from ngspice's transient fallback. That point is about
       0.03 % low and gives the corner's largest step (1.692 %) and its least. With a nodeset on IREF
       every code converges directly and the largest step is 1.66052 % (run rd-11, a trial).
     - medium
     - None yet. A start in benches/fc.sp and the same refusal in python/merloom/fc_steps.py as in the
       quad bench would serve. Other benches were not checked for the fallback.
     - none yet
     - open
   * - P-14
     - Capacitance on the ring's tail nodes bends f against VCTL. On the first top schematic the
       end-line error before trim was 1.68 to 2.17 % of centre at LAM 8 (run top-s1), with the DC split x
       as designed. The tail mirrors' cascodes (w 32 um, l 2 um) put their drains on the stage tails.
       The ring's bench with 40 fF on each tail node gives a fit error of 1.11 % against 0.15 % (run
       ring-c1).
     - high
     - Tail cascodes of w 4 um, l 0.5 um on a gate of their own (NCT, a narrow diode of l 24 um), after
       four other sizes (runs c1 to c4): 0.21 to 0.43 % before trim at the seven corners (run top-s2),
       ctl_odd at most 0.022 % (run c5). The mirror outputs keep 8.5 mV at ss_cold and the cascodes
       10 mV at ss_hot.
     - the sweep bench at the seven corners; the ctl bench's margins
     - partly: the margins are thin; a gate that follows the mirror diode is not built
   * - P-15
     - The block did not start in 3 us at ss_cold. The FC trim's gate line holds about 10 pF of bank
       gates, which I_REF slews for microseconds, so the ring's tails and the swing loop stay off. No
       cycle by 3.2 us at ss_cold and 2.47 us at tt (run top-u0).
     - high
     - The bias's start-up holds IREF low while KICK is high, so the trim starts fully on. 1.14 to
       1.90 us at tt, ss_cold and ff_hot, FC 0 and 15 (run top-u1).
     - the locked startup row on the top schematic, its goal, and fault startup_removed_block (no cycle
       at tt and ss_cold, run top-uf)
     - closed on the schematic
   * - P-16
     - OUT stuck while the ring ran: fs at VCTL 0.45 V, mismatch samples at tt and ff_cold.
     - high
     - A pre-amplifier in the buffer, and two-finger ring pairs.
     - rows out_running, out_running_samples (run top-o3)
     - closed on the schematic

Runs named in the table
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - run
     - command and views
     - result
   * - run 1
     - ``signoff run signoff/primitives.toml`` on the views of commit 603349a, first six cells
     - OPEN (quad_transfer had no bench), see the design note "Primitive gallery"
   * - run 2
     - ``merloom size`` (``make size``) with the design inputs t_min 2.6882 ns, t_int 1.3441 ns and
       v = 0.5 +- 0.32
     - lambda 0.6667 (eqn. 11 of McNeill's paper) and 155.00 MHz at v = 0.5. The nominal LAM code is 7
       (lambda 0.662, 0.027 % of centre). 0.01 of lambda error costs 0.061 % over the design span and
       0.037 % over v = 0.25 to 0.75.
   * - run 2b
     - ``merloom size`` at commit 84099e1, the same inputs, with the lambda trim taken from the
       translinear cell's drawn devices
     - the nominal LAM code is 8 (lambda 0.6667 exactly); codes 0 to 15 span 0.500 to 0.8125 in steps of
       1/48
   * - run 3
     - ``signoff run signoff/primitives.toml`` on the views of the issue-4 commit, eight cells
     - SIGNOFF OPEN. lock, drc, lvs, pex (8 of 8) and faults (5 of 5) pass, and quad_transfer is open
       (design note "Primitive gallery").
   * - run 4
     - ``make check`` on the views of the issue-4 commit
     - xor 14 of 14 cases zero, guard 4 of 4 rings pass (design note "Primitive gallery")
   * - run 5
     - ``signoff run signoff/primitives.toml -j 4 --only spec,goals,lock`` on the extracted quad, 7
       corners
     - quad_transfer 0.309 points at worst (ss_cold), q5_headroom 0.439 V, tail_headroom 0.297 V
       (design note "Primitive gallery")
   * - run 6
     - ``signoff run signoff/primitives.toml`` on the merged views of issue 5, 12 cells
     - SIGNOFF PASS. drc, lvs and pex 12 of 12, spec 4 of 4, goals 2 of 2, faults 6 of 6
       (design note "Primitive gallery")
   * - run 6b
     - ``make test`` on commit 5a058b6, whose gallery views are run 6's
     - SIGNOFF PASS as run 6. Its extracted ccpair_n and ccpair_n_cross give the port-order figures of R3-4.
   * - run 7
     - ``signoff run signoff/primitives.toml -j 3`` on branch i9-ccpair (the redrawn pair)
     - SIGNOFF PASS. drc, lvs and pex 12 of 12, spec 4 of 4, goals 2 of 2, faults 7 of 7
   * - run 8
     - ``make test`` on main at commit b251089, after the four branches of this round were merged
     - cargo test 48 + 3 + 9, pytest 202, ``make check`` (xor 14, guard 8, rules 12 cells, pairs 4), SIGNOFF
       PASS on primitives (faults 7 of 7; quad_transfer 0.309 points worst, ss_cold), SIGNOFF OPEN on vco,
       91 s
   * - run 9
     - ``signoff run signoff/primitives.toml -j 4`` on branch i10 at commit 84099e1, with the translinear
       cell as quad
     - SIGNOFF PASS. drc, lvs and pex 12 of 12, spec 5 of 5 on the extracted cells (quad_transfer 0.614
       points at worst, ff_hot; lambda_mismatch 1.53 % at tt over 40 samples), goals 2 of 2, faults 7 of 7
       (design notes "Translinear cell" and "Primitive gallery")
   * - run 10
     - ``signoff run signoff/primitives.toml -j 2`` at commit a76b10d, after ``make``
     - SIGNOFF PASS. drc, lvs and pex 12 of 12, spec 5 of 5 on the extracted cells (quad_transfer 0.176
       to 0.614 points, worst ff_hot; lambda_mismatch 1.53 % at tt over 40 samples; q5_headroom
       0.356 V; tail_headroom 0.2595 V), goals 2 of 2, faults 7 of 7. The quad figures repeat run 9.
   * - run 11
     - ``make check`` at commit a76b10d, after run 10
     - xor 14 of 14 cases zero, guard 8 of 8 rings pass, rules 12 cells with 0 fail (run rules-3), pairs
       4 of 4 under 5 %
   * - run 12
     - ``make cargo-test pytest`` at commit a76b10d
     - cargo test 87 + 3 + 9 passed, pytest 381 passed
   * - run 13
     - the guard check (``python -m merloom.guard --list signoff/guarded.txt``) on a copy of commit
       a76b10d with tests/faults/guard_removed.patch applied and the views rebuilt
     - "quad ntap FAIL" and "quad ptap FAIL", the other 6 rings pass
   * - rules-1, rules-2, rules-3
     - ``make check-rules`` on branch i9-rules (rules-1), ``make check`` on main after the merge (rules-2)
       and at commit a76b10d (rules-3, part of run 11)
     - 12 cells, 0 fail (design note "LU.b and wide-metal space")
   * - gen-1, gen-2, gen-3
     - the cargo example generation_cost before (gen-1) and after (gen-2) the look-up change, and
       ``make bench-generation`` at commit a76b10d with CARGO_BUILD_JOBS=2 (gen-3)
     - design note "Primitive gallery", section "Generation cost"
   * - ctl-1
     - ``signoff sim signoff/vco.toml ctl --schematic --samples 0 -j 3``, the seven corners, with the
       earlier translinear cell (2 um segments, nominal code 7)
     - odd error 0.0003 to 0.032 %, phase margin 52.2 to 63.8 degrees (design note "Control path")
   * - ctl-2
     - ``signoff run signoff/vco.toml``
     - SIGNOFF OPEN; the three ctl rows met on the schematic, 40 samples 0.010 to 0.0445 %
   * - ctl-3
     - ``signoff sim signoff/vco.toml ctl --schematic --samples 0 -j 4`` on main with the redrawn
       translinear cell (nominal code 8)
     - odd error 0.002 to 0.033 %, phase margin 52.1 to 63.6 degrees (design note "Control path")
   * - ctl-4
     - ``signoff sim signoff/vco.toml ctl --schematic --samples 40 --corner tt -j 4``, the same tree
     - odd error 0.0061 to 0.0436 % over 40 samples
   * - ctl-x
     - ``signoff sim signoff/crossings.toml ctl --schematic``, ten crossings, outside CI, the earlier
       translinear cell
     - odd error at most 0.039 %, phase margin at least 52.0 degrees (design note "Control path")
   * - ctl-x2
     - ``signoff sim signoff/crossings.toml ctl --schematic -j 4`` on main with the redrawn translinear
       cell, outside CI
     - odd error 0.0028 to 0.040 %, phase margin 51.9 to 62.6 degrees (design note "Control path")
   * - ctl-5
     - ``signoff run signoff/vco.toml --only spec,goals -j 2`` with the three ctl rows and their goals in
       signoff/vco.toml
     - goals 3 of 3 passed: odd error at most 0.0331 %, phase margin at least 52.1 degrees, 40 samples at
       most 0.0436 %
   * - ctl-6
     - ``signoff run signoff/vco.toml --only spec,goals -j 3`` on main with the replicas and cascoded
       tails
     - the ctl rows at 0.0196 %, 52.1 degrees and 0.0279 %, every goal of the file passed
   * - ctl-7
     - ``signoff sim signoff/vco.toml ctl --schematic --samples 0 -j 2`` at commit a76b10d
     - odd error 0.002 to 0.020 %, phase margin 52.1 to 63.7 degrees, v span 0.564 to 0.615, lift 0.297
       to 0.304 V, least diode node 0.378 V, Q5's tail at least 0.288 V, as run ctl-r3
   * - ctl-g1
     - ``signoff sim signoff/vco.toml ctl --schematic -j 2`` with the loop amplifier's load at l 8 um
     - loop gain 27.1 to 34.8 dB, odd error up to 0.0356 %, phase margin down to 46.3 degrees; not kept
   * - fc-1
     - ``signoff sim signoff/vco.toml fc --schematic -j 2`` on branch i1x-fc, seven corners
     - largest step 1.657 to 1.692 %, range 1.2756 to 1.2768 (design note "Centre trim")
   * - fc-2
     - ``signoff run signoff/vco.toml --only spec,goals -j 2`` on branch i1x-fc, 40 samples at tt included
     - largest step over the samples 1.6561 to 1.6839 %
   * - fc-3
     - ``signoff sim signoff/vco.toml fc --schematic -j 2`` at commit a76b10d, seven corners and 40
       samples at tt
     - the figures of fc-1 and fc-2 again
   * - bias-1, bias-2, bias-x, bias-fault
     - ``signoff sim signoff/vco.toml bias --schematic -j 2`` (bias-1, and bias-2 at commit a76b10d),
       ``signoff sim signoff/crossings.toml bias --schematic -j 2`` (bias-x), and bias-1's command on a
       copy with tests/faults/startup_removed.patch applied (bias-fault)
     - start 0.60 to 1.23 us at the corners and crossings; no start by 3 us at ss_cold and ff_cold
       under the fault (design note "Constant-gm bias")
   * - ctl-r1 to ctl-r4
     - ``signoff sim signoff/vco.toml ctl --schematic`` with the replicas at the ring's pairs and common
       mode: plain mirrors at tt (ctl-r1), mirror unit w 8 um, l 16 um (ctl-r2), cascoded tails at the
       seven corners and 40 samples (ctl-r3); ``signoff sim signoff/crossings.toml ctl --schematic``
       (ctl-r4, outside CI)
     - 0.045 % at tt; up to 0.044 %; 0.002 to 0.020 % and 0.0279 % over the samples; 0.0022 to
       0.027 % at the crossings (design note "Control path")
   * - ring-2, ring-3, ring-4
     - ``signoff sim signoff/vco.toml ring --schematic -j 2`` on the ring with a diode replica (ring-2,
       commit 490ea74), with the swing loop (ring-3, commit 98d10d2) and with wider loads (ring-4, commit
       b944bd7)
     - f at the nominal FC code spans 1.352, 1.374 and 1.309 over the seven corners; lambda_opt 0.656 to
       0.699 (design note "Ring oscillator")
   * - ring-x1
     - ``signoff sim signoff/crossings.toml ring --schematic -j 2``, ten crossings, outside CI
     - spread 1.314; the trim misses the window at three crossings
   * - ring-w, ring-p, ring-e1 to ring-e6
     - ``ngspice -b`` decks on the ring's tt netlist (not committed): the 32-period window, the pilot, the
       load variants
     - design note "Ring oscillator"
   * - ring-b1
     - ``ngspice -b benches/study/ring_bias.sp`` at the seven corners: the ring fed by the bias and the
       FC trim (a study, not in CI)
     - spread 1.213 at the nominal code; f at code 0 up to 158.7 MHz, at code 15 down to 151.1 MHz
   * - ctl-budget, ctl-step
     - ``ngspice -b`` on benches/study/ctl_budget.sp and ctl_step.sp
     - node voltages at ss_cold and ff_hot; settling (design note "Control path")
   * - runs P1 to P5, B1 to B4
     - ``ngspice -b`` on benches/study/q3_degenerated_pair.sp (P1 to P5) and
       benches/study/q3_boosted_follower.sp (B1 to B4), DC with the kit's models, ideal tails and R_D
     - the figures of R2-1 (study "Can a plain degenerated pair serve as Q3?")
   * - runs T1 to T4
     - the quad bench on the earlier translinear cell (2 um segments, nominal code 7), branch i10-bench at
       commit 358ab3e. ``signoff sim signoff/primitives.toml quad --schematic`` at the seven corners (T1)
       and with 40 samples at tt and ss_cold (T2, T3), and ngspice on the n-well variant at ss_cold (T4)
     - lambda at code 7 0.682 to 0.699, quad_transfer 1.068 (ff_hot) and 1.149 points (ff_cold), design
       note "Translinear cell", section Earlier version
   * - run T1b
     - ``signoff sim signoff/primitives.toml quad --schematic --samples 0 -j 3 --out /tmp/i10-doc/corners``
       on branch i10-doc at commit 84099e1, after ``make views``
     - quad_transfer 0.175 to 0.623 points (worst ff_hot), lambda at code 8 0.6628 to 0.6771, every LAM
       step 0.0198 to 0.0221, q5_headroom 0.356 V, tail_headroom 0.2595 V (design note "Translinear
       cell", section Results)
   * - runs T2b, T3b
     - ``signoff sim signoff/primitives.toml quad --schematic --samples 40 --corner tt -j 3`` (T2b) and the
       same with ``--corner ss_cold`` (T3b), as T1b
     - sigma/mean of lambda at code 8 is 0.0138 (tt) and 0.0178 (ss_cold). Row lambda_mismatch is met at
       both.
   * - run T4b
     - ``ngspice -b`` on T1b's ss_cold deck with the cell's netlist and with a copy whose quad bodies and
       dummies are on VDD, the post script on each log
     - V(G4A) at the nominal point 0.3909 V on S4 against 0.3407 V on VDD, least V(G4A, G4B) 0.3452 V
       against 0.2905 V
   * - study run S0
     - ngspice DC decks of single sg13_lv_pmos devices at VSG 0.3 V and VSD 0.6 V, at tt, ff -40 C,
       ss -40 C and ff 125 C (scratch decks, not committed)
     - current per W/L over the 16 um / 1 um unit: 2 um finger 1.17 to 1.34, 16 um / 8 um device 1.37 to
       1.55, 8 units in series 0.967 to 0.991
   * - top-dc, top-s1, top-s2, top-s3, top-p1, top-p2, top-u0, top-u1, top-uf, top-b1, top-x1 to top-x3,
       top-v2, top-o3, ring-c1, c1 to c5
     - the top schematic's runs, listed with their commands in the design note "VCO top schematic",
       section "Runs"
     - as the rows above give them
