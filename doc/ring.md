# Ring oscillator

The ring has four differential interpolating stages. Each stage sums an early pair, driven by the
previous stage, and a late pair, driven through an extra buffer, into one load. The half period is
N (t_d + x t_b), so t_min = N t_d and t_int = N t_b (eqn. 2 of "Interpolating ring VCO with V-to-f
linearity compensation", McNeill). The design point is I_EE = 10 uA a stage and 155 MHz at x = 0.40
at tt, with t_min = 2 t_int (lambda = 2/3, eqn. 11 of the same paper).

## Circuit

The loads are triode PMOS devices whose gate BP is set by a swing loop. R_SW, three rppd bars in
series (w 0.5 um, l 24 um, 37.4 kohm at tt), runs from VDD to the port ISW, out of which the bias
sinks I_SW. ISW therefore sits V_SW = I_SW R_SW below VDD, and I_SW does not follow the FC code. A
replica load, carrying a copy of IBUF, is held at the same voltage by an amplifier that drives BP.
Every load then drops V_SW when it carries the FC-scaled current, so the loads look like
R = V_SW / I and f follows I_EE / (I_SW R_SW C). In the block I_EE and I_SW both come from the
constant-gm bias, so f follows 1 / (R_SW C) and the FC code's current ratio.

The amplifier is the control path's loop amplifier (LoopAmp) at the ring's own sizes: a PMOS pair
behind two NMOS source followers, which shift ISW and the replica node RX down one VGS, with an
NMOS mirror load. Its output reaches down to about 0.1 V, which the loads need at ss_hot. The
amplifier's sinks and its tail diode are fed from the IBUF diode. A PMOS of 50 um2 on BP sets the
loop's dominant pole and takes the kicks that the loads' gates pick up from the outputs.

With I_SW = 8 uA, V_SW is 0.296 V at tt and 0.322 V at ss_cold (run ring-s1, below). A larger
swing (0.37 V with 1 um loads) was tried first. Its loads sit closer to saturation, and f followed the
current less (see below).

Each buffer is one NMOS pair with a tail mirrored from the IBUF diode (w 4 um, l 2 um, 1 : 1) and
the same triode loads. IBUF = 10 uA, so each buffer carries 10 uA and the replica 10 uA.

Every output node carries an NMOS in inversion for oxide capacitance and an NMOS held off (gate,
source and body on VSS) for junction capacitance. The buffers' nodes carry smaller ones, and their
size sets t_int.

The stage pairs have two fingers of w 2 um. At the cold corners with VCTL at 0.45 V the ring swings
least, and there the pairs' offset decides whether the ring keeps running and whether its outputs
stay close enough together for the output buffer. With one finger the block stopped in 6 of 40
fixed-seed samples at ff_cold. With two, the differential peak there is 0.086 V on the nominal block
and at least 0.058 V in every sample (bench out, design note "VCO top schematic"). The stage's oxide
and junction capacitors are smaller by the pairs' added capacitance.

Ports of ring:

| port | |
|---|---|
| VDD, VSS | supply |
| TE1 .. TE4 | early pairs' common sources; a sink of (1 - x) I_EE each |
| TL1 .. TL4 | late pairs' common sources; a sink of x I_EE each |
| IBUF | current in, 10 uA; sets the buffer tails, the replica and the amplifier |
| ISW | bottom of R_SW; a sink of I_SW (8 uA), which does not follow the FC code |
| OUTP, OUTN | last stage's outputs |

The subcircuits are ring_stage, ring_buf, ring_amp, ring_rsw and ring, from the Ring struct
(src/vco/ring.rs). They are written to build/spice/ring.spice. The ring holds 91 transistors and
5 rppd bars (3 segments and 2 dummies).

Device sizes (w / l in um, one finger unless given):

| part | device | size |
|---|---|---|
| stage | early and late pairs | 4 / 0.13, 2 |
| | triode loads | 0.7 / 0.5 |
| | oxide capacitor | 2.4 / 0.8 |
| | junction capacitor (off) | 6 / 0.13 |
| buffer | pair | 1 / 0.13 |
| | tail | 4 / 2 |
| | triode loads | 0.7 / 0.5 |
| | oxide capacitor | 0.6 / 0.8 |
| | junction capacitor (off) | 2 / 0.13 |
| swing loop | IBUF diode and replica sink (NMOS) | 4 / 2 |
| | replica load (PMOS) | 0.7 / 0.5 |
| | R_SW (rppd, 3 bars and 2 dummies) | 0.5 / 24 |
| | amplifier followers (NMOS) | 2 / 0.5 |
| | follower sinks and tail diode feed (NMOS, 5 uA each) | 2 / 2 |
| | amplifier pair (PMOS) | 4 / 1 |
| | amplifier mirror (NMOS) | 2 / 4 |
| | amplifier tail and its diode (PMOS) | 2 / 1 |
| | BP capacitor (PMOS) | 10 / 5 |

## Bench

benches/ring.sp drives the tails from bench current sources of fixed value (parameter iee), IBUF
from one more (parameter ibuf) and ISW from a sink of 8 uA (parameter isw). The FC trim is emulated by
scaling every tail source and IBUF, but not I_SW, by 1.017^(code - 8). Each
point starts from its own operating point: the sources are altered and tran runs without uic, with
a kick of about 1 fC into OUTP at 0.1 ns. reltol is 1e-4 and the step at most 20 ps. The deck
prints the first 19 rising crossings of OUTP - OUTN, the supply current averaged over the window
and the least tail voltages of stage 1.

python/merloom/ring_fit.py takes f from the 8 periods after the 10th, refuses a step longer than
T/200 and a point that has not settled to 0.01 % before the window, and fits a least-squares line
of 1/(2f) against the five x (McNeill, eqn. 2). It prints t_min_ns, t_int_ns, lambda_opt, fit_err_pct,
f at each x, f_fc0_mhz, f_fc8_mhz and f_fc15_mhz at x = 0.40, settle_periods, idd_ua and
tail_min_v.

python/merloom/ring_corners.py writes the corner table doc/ring_corners.csv from the post logs of
a run, and `merloom size` prints the measured spread from it (below).

## Results

Run ring-5: `signoff sim signoff/vco.toml ring --schematic -j 3` with the two-finger pairs,
schematic, seven corners, fixed bench currents.

| corner | t_min (ns) | t_int (ns) | lambda_opt | fit residual (%) | f at x = 0.40 (MHz) | f, FC 0 / 15 (MHz) | f15 / f0 | settling (periods) | supply (uA) | least tail (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.647 | 1.354 | 0.661 | 0.19 | 156.53 | 143.30 / 169.36 | 1.182 | 6 | 144.9 | 0.633 |
| ss_hot | 3.042 | 1.562 | 0.661 | 0.21 | 136.07 | 124.38 / 146.75 | 1.180 | 6 | 141.6 | 0.513 |
| ss_cold | 2.531 | 1.328 | 0.656 | 0.11 | 163.17 | 150.35 / 175.40 | 1.167 | 5 | 138.7 | 0.434 |
| ff_hot | 2.664 | 1.411 | 0.654 | 0.37 | 154.40 | 140.29 / 168.18 | 1.199 | 7 | 150.1 | 0.853 |
| ff_cold | 2.332 | 1.191 | 0.662 | 0.11 | 177.83 | 163.13 / 192.06 | 1.177 | 5 | 149.5 | 0.765 |
| sf | 2.611 | 1.334 | 0.662 | 0.16 | 158.76 | 145.38 / 171.72 | 1.181 | 6 | 144.0 | 0.607 |
| fs | 2.671 | 1.365 | 0.662 | 0.20 | 155.14 | 141.99 / 167.89 | 1.182 | 6 | 145.7 | 0.656 |

The supply current is the largest of the seven points, at FC code 15, and includes IBUF and I_SW.
`signoff run signoff/vco.toml -j 5` on the same netlist (run top-v2 of the design note "VCO top
schematic") printed the same extremes of lambda_opt and of f at the FC ends.

Both lambda rows hold at every corner: lambda_opt spans 0.654 to 0.662 against 0.521 to 0.792.
The FC rows miss at two corners. f at code 0 is 163.1 MHz at ff_cold (at most 156.55) and f at
code 15 is 146.7 MHz at ss_hot (at least 153.45). f at the nominal code spans 136.1 to 177.8 MHz,
a ratio of 1.307, against the drawn trim's 1.276. The end codes span only 1.167 to 1.199 of the
current's 1.288, and the trim with the +-1 % window can take a spread of about 1.02 times that.

Runs ring-s1, ring-w, ring-op, ring-b1 and ring-p in the sections below were made on the ring with
one-finger pairs (w 2 um, stage capacitors 2.7 / 0.8 and 8 / 0.13 um) and were not repeated after the
pairs were doubled.

## Why f does not follow the current

With the swing fixed, f still moves only as about I^0.65 over the codes. The cause is the load's
shape, not the loop. We replaced the triode loads with ideal resistors of 0.35 V / I (run ring-e6
below), and f15 / f0 became 1.268. With the PMOS loads, a load near saturation carries I_EE only at
the very end of the swing, so the outputs swing only 0.15 to 0.19 V of the 0.30 to 0.37 V, and f is
set by the loads' conductance in the middle of the swing. That conductance grows more slowly than
the current, because the overdrive is small: BP must stay above about 0.1 V at ss_hot with 1.08 V,
and the loads cannot go deep into triode at this swing. A smaller swing does not help, because the
pairs then no longer steer fully.

What was tried, at tt with x = 0.40 and the FC end codes, each an `ngspice -b` of a two-point deck
(codes 0 and 15) on a variant of the netlist, with the tt corner's model lines. The decks are not
committed.

| run | change | f15 / f0 |
|---|---|---|
| ring-e1 | loads 1 / 0.5, V_SW 0.37 V | 1.157 |
| ring-e2 | loads 0.5 / 0.5, V_SW 0.35, 0.30, 0.25 and 0.20 V | 1.174, 1.187, 1.194, 1.156 |
| ring-e3 | loads 0.3 / 0.13 (lower threshold), V_SW 0.30 V | 1.188 |
| ring-e4 | a PMOS diode (0.5 / 0.5) beside each load and the replica, V_SW 0.35 V | 1.176 |
| ring-e5 | loads 0.5 / 0.5, V_SW 0.30 V, node capacitance doubled | 1.188 |
| ring-e6 | ideal resistors 0.35 V / I instead of the loads | 1.268 |

The three changes tried on the FC rows, each over the seven corners:

- Swing held by the loop instead of the diode replica (run ring-3, `signoff sim signoff/vco.toml
  ring --schematic -j 2` at commit 98d10d2, loads 0.5 / 0.5): f15 / f0 at tt rose from 1.136 with
  the diode replica (run ring-2, the same command at commit 490ea74) to 1.187. The spread at the
  nominal code was 128.0 (ss_hot) to 175.9 MHz (ff_cold), 1.374.
- Wider loads (0.7 / 0.5) and a stronger amplifier mirror (run ring-4). At ss_hot in ring-3 BP sat
  at 0.10 to 0.16 V, the amplifier's mirror left saturation, and the replica dropped 27 to 84 mV
  more than V_SW. With the wider loads BP stays above 0.18 V, the error is 4 to 14 mV, f15 / f0 at
  ss_hot rose from 1.119 to 1.175 and the spread fell to 1.309.
- Swing and load shape at tt (runs ring-e1 to ring-e5 above): no load of the PMOS kind reached more
  than 1.194.

The spread itself is rppd's 1.259 (R_SW sets the swing) times the loop's error (-14 mV at ss_hot,
+5 mV at ff_cold, about 1.03 together) and the loads' shape. The FC rows need f15 / f0 near 1.26 at
every corner, which a load linear over the swing would give. We see two ways: a load that stays
in deep triode (a larger overdrive, which the 1.08 V supply does not leave for a PMOS with its
gate above VSS), or a wider current range of the FC trim (about 1.48 against the drawn 1.276, at f
following I^0.64), which belongs to fc_trim.

## Swing loop

The loop error (RX - ISW at the operating point, over FC codes 0, 8 and 15) is at most 1.5 mV at tt,
-4 to -14 mV at ss_hot and +4 to +7 mV at the ff corners (run ring-s1):

| corner | V_SW (V) | RX - ISW, codes 0 / 8 / 15 (mV) | BP, codes 0 / 8 / 15 (V) |
|---|---|---|---|
| tt | 0.296 | 1.5 / 0.3 / -1.0 | 0.414 / 0.382 / 0.350 |
| ss_hot | 0.331 | -4.3 / -7.4 / -13.9 | 0.252 / 0.216 / 0.182 |
| ss_cold | 0.322 | -4.3 / -5.5 / -6.7 | 0.275 / 0.249 / 0.225 |
| ff_hot | 0.272 | 7.1 / 5.6 / 4.1 | 0.566 / 0.522 / 0.479 |
| ff_cold | 0.264 | 6.3 / 5.4 / 4.5 | 0.588 / 0.559 / 0.530 |
| sf | 0.296 | 1.8 / 0.6 / -0.7 | 0.446 / 0.414 / 0.383 |
| fs | 0.296 | 1.3 / 0.0 / -1.2 | 0.385 / 0.353 / 0.321 |

Run ring-s1 is `ngspice -b benches/study/ring_swing.sp` in build/study/ring_swing/CORNER at the seven
corners, with the bench's fixed currents at x = 0.40, corner.inc made as in the design note
"Constant-gm bias", section Results. It solves the operating point only.

BP after the kick (run ring-w, below): at tt BP sits at 381.6 mV at the operating point. Within
10 ns of the kick it moves by +0.06 and -0.26 mV, and from 10 ns to 330 ns it stays between 381.35
and 381.55 mV, below the operating point and without overshoot. At ff_hot (522.1 mV) it moves by
+0.06 and -0.07 mV and then stays between 522.00 and 522.06 mV. The largest move is 0.09 % of
V_SW. After 10 ns BP never rises above its operating point at either corner, so it settles without
ringing. Only the extremes of the waveform were measured, and the phase margin was not run.

Output levels of the last stage (OUTP over the 32-period window of run ring-w, x = 0.40, code 8),
for matching the control path's replica stages. The outputs swing only about half of V_SW (see
above). The least early tail voltage over the window is 0.619 V at tt and 0.421 V at ss_cold.

| corner | pairs (w / l) | output high (V) | output low (V) | common mode (V) | swing, single-ended (V) |
|---|---|---|---|---|---|
| tt | 2 / 0.13 | 1.188 | 1.023 | 1.107 | 0.165 |
| ss_cold | 2 / 0.13 | 1.073 | 0.897 | 0.987 | 0.176 |

## Node capacitance

The split was taken from the devices' own capacitances at the operating point on the schematic
(run ring-op: ngspice -b of an operating-point deck with the corner's model lines, code 8). Oxide is
the intrinsic gate capacitance and both overlaps of every gate on the node, and the drain overlaps
of every drain on it. Junction is every drain junction on the node. Node N1P is stage 1's OUTP and
node B2P is buffer 2's OUTP.

| node | corner | oxide (fF) | junction (fF) | total (fF) | total against tt |
|---|---|---|---|---|---|
| stage, N1P | tt | 39.3 | 3.8 | 43.2 | |
| | ss_hot | 37.3 (-5.2 %) | 4.3 (+14.0 %) | 41.7 | -3.5 % |
| | ff_cold | 41.3 (+4.8 %) | 3.4 (-11.2 %) | 44.6 | +3.4 % |
| buffer, B2P | tt | 11.0 | 1.2 | 12.2 | |
| | ss_hot | 10.5 (-4.9 %) | 1.3 (+14.1 %) | 11.8 | -3.0 % |
| | ff_cold | 11.6 (+4.7 %) | 1.0 (-11.1 %) | 12.6 | +3.2 % |

The node is not neutral: oxide outweighs junction about 10 : 1, not 2 : 1. The off NMOS meant for
junction capacitance brings more overlap than junction (4.25 fF of overlap against 2.36 fF of
junction at 8 um), so a wider one cannot reach 2 : 1. A junction of its own (an n+ diode to the
substrate) would, but the kit's diode model has no process corner, so the junctions would then move
with temperature only. This stays open. Note that the gate-heavy node narrows the corner spread
(total -3.5 % at ss_hot, +3.4 % at ff_cold). A neutral node would widen the 1.309 of run ring-4 to
about 1.40, a scaled figure that was not simulated.

## Frequency measurement

The 8-period window was compared once with a window four times longer (32 periods after the 10th,
run ring-w) at x = 0.40, code 8. At tt the two gave 156.539 and 156.539 MHz, a difference of
-0.0001 %. At ff_hot they gave 156.178 and 156.177 MHz (+0.0007 %), and at ss_cold 160.826 MHz
both. Every difference is within 0.01 %. This was run on the schematic, not
on the extracted netlist.

Run ring-w: `ngspice -b` of a 330 ns transient deck (x = 0.40, code 8, one kick, 43 rising
crossings) with the header lines of the tt, ff_hot and ss_cold runs of ring-4. The deck is not
committed.

## Crossings

Run ring-x2: `signoff sim signoff/crossings.toml ring --schematic -j 5` on the netlist of run ring-5,
fixed bench currents. The run's own tt point repeats ring-5 exactly and is left out of the table.

| crossing | f at x = 0.40, code 8 (MHz) | f, FC 0 / 15 (MHz) | lambda_opt | fit residual (%) | least tail (V) | trim reaches the window |
|---|---|---|---|---|---|---|
| ss_cold_hi | 171.37 | 158.14 / 184.01 | 0.657 | 0.10 | 0.660 | no |
| ff_hot_lo | 148.04 | 134.49 / 161.17 | 0.655 | 0.33 | 0.630 | yes |
| ss_bcs_cold_lo | 173.29 | 158.81 / 187.29 | 0.662 | 0.08 | 0.439 | no |
| ss_bcs_cold_hi | 182.10 | 167.00 / 196.73 | 0.663 | 0.07 | 0.667 | no |
| ss_bcs_hot_lo | 147.45 | 134.48 / 158.27 | 0.665 | 0.20 | 0.522 | yes |
| ss_bcs_hot_hi | 154.87 | 140.45 / 168.92 | 0.665 | 0.23 | 0.749 | yes |
| ff_wcs_cold_lo | 159.44 | 147.00 / 171.32 | 0.655 | 0.12 | 0.537 | yes |
| ff_wcs_cold_hi | 167.32 | 154.46 / 179.61 | 0.657 | 0.13 | 0.758 | yes |
| ff_wcs_hot_lo | 135.87 | 124.23 / 147.15 | 0.653 | 0.32 | 0.620 | no |
| ff_wcs_hot_hi | 141.29 | 129.27 / 152.98 | 0.654 | 0.36 | 0.842 | no |

lambda_opt spans 0.653 to 0.665, inside the LAM range with a code to spare at every crossing. f at
the nominal code spans 135.9 to 182.1 MHz (1.340), wider than the corners' 1.307, and the trim misses
the window at five crossings, the failure that "Design review of the merloom plan" found there
(DR-14). f also moves with the supply. From 1.08 V to 1.32 V it rises by 4.0 % (ff_wcs_hot) to
5.1 % (ss_bcs_cold) between crossings that differ only in the supply, although V_SW is held to VDD.
The cause was not run down.

`merloom size` prints these spreads from doc/ring_corners.csv, which holds runs ring-5 and ring-x2
and names the command that wrote it on its first line.

## Ring on the bias

The ring bench holds the tail currents fixed at every corner. In the block they come from the
constant-gm bias through the FC trim, and I_SW from the bias too, so the study deck
benches/study/ring_bias.sp feeds the ring from the cells bias and fc_trim. Four times ITAIL, split
by x, stands in for the translinear cell and the tail mirrors (CCCS on ITAIL's ammeter), and I_SW is
eight times IBIAS, because the bias had no I_SW output then. The bias's own I_SW output, which the
block now uses, sits on a source of its own in the deck. The deck prints the ring bench's lines,
so python/merloom/ring_fit.py reads its output.

Run ring-b1: `ngspice -b benches/study/ring_bias.sp` in build/study/ring_bias/CORNER, with the
corner lines of run ring-4 in corner.inc, schematic, x = 0.40 for the FC codes.

| corner | ITAIL at code 8 (uA) | f at code 8 (MHz) | f, FC 0 / 15 (MHz) | f15 / f0 | lambda_opt | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 2.523 | 156.35 | 144.13 / 168.21 | 1.167 | 0.695 | 160.3 |
| ss_hot | 2.948 | 141.85 | 131.26 / 151.12 | 1.151 | 0.687 | 182.1 |
| ss_cold | 1.681 | 142.12 | 130.81 / 153.04 | 1.170 | 0.702 | 103.8 |
| ff_hot | 3.855 | 171.39 | 158.31 / 184.08 | 1.163 | 0.684 | 248.8 |
| ff_cold | 2.278 | 172.01 | 158.70 / 184.92 | 1.165 | 0.697 | 150.1 |
| sf | 2.514 | 157.79 | 145.49 / 169.70 | 1.166 | 0.697 | 158.8 |
| fs | 2.530 | 155.49 | 143.30 / 167.32 | 1.167 | 0.696 | 161.6 |

With the bias the spread of f at the nominal code falls from 1.309 to 1.213, because the bias puts
more current in at the slow hot corner. The trim still moves f by only 1.151 to 1.170, so it misses
the window by about 1.5 % at both ends: 158.7 MHz at code 0 (ff_cold, at most 156.55) and 151.1 MHz
at code 15 (ss_hot, at least 153.45). A ring whose f followed its current (f15 / f0 = 1.276) would
cover the 1.213 with room. The load law (finding P-9 of the project's "Design review") is therefore
the part to fix, and the FC steps must stay at 1.7 % of current, which is what row fc_step holds.

The supply current includes the bias, the trim and the stand-ins' currents into the ring. It
reaches 249 uA at ff_hot, where the bias gives 1.53 times its tt current. The deck and its runs
are a study: CI does not run them.

## Calibration pilot

The ring bench at tt (run ring-p: `ngspice -b` of the tt deck of ring-4, seven points, 91
transistors, each point a 200 ns transient at a 20 ps step from its own operating point) took
115.3 s of user CPU and 58.8 s of wall time: 16.5 CPU-s a point. ngspice ran on two threads here
although OMP_NUM_THREADS was 1, so the CPU time is the figure to budget. The earlier ring took
7.2 CPU-s a point. The ring settles to 0.01 % within 5 to 9 periods (run ring-4), measured from the
kick as the first period within 0.01 % of the window's.

A point of the calibration needs 10 settling and 8 window periods, about 120 ns at 155 MHz. Stopped
at the 19th crossing, the ring alone would cost about 9.9 CPU-s a point. If the whole block holds
about 4 times the ring's devices, a point would take about 40 CPU-s at the ring's cost per device,
and 16 points a calibration about 630 CPU-s. The 55 calibrations in CI would take about 35,000
CPU-s against the plan's 4,400. These are scaled figures. The block was not simulated.

## Weak points and what was not run

- The FC rows miss at ss_hot and ff_cold with fixed currents, and f follows the current only as
  about I^0.65 (f15 / f0 1.167 to 1.199 against 1.288).
- The ring swings least at the cold corners with VCTL at 0.45 V: 0.076 V differential peak at
  ss_cold and 0.080 V at ff_cold over the code ends, and 0.058 V in the worst of 40 samples at
  ff_cold (bench out, run top-o3). Its gain there was not measured apart from the swing.
- The swing loop's error reaches -14 mV at ss_hot. Its phase margin was not run, only the BP
  transient after the kick.
- The node capacitance is gate-heavy (10 : 1), not neutral.
- The frequency methods were compared on the schematic only.
- The trim misses the window at three of the ten crossings, and f moves by 4 to 5 % with the supply
  at the crossings.
- The ring bench's I_SW is a fixed source. With the constant-gm bias I_EE / I_SW is fixed instead,
  which only the study run ring-b1 covers (spread 1.213 at the nominal code, seven corners). The
  ring on the bias was not run at the crossings.
- The control path's replica stages take this ring's pairs and common mode, but their common mode is
  held by triode loads, not by this swing loop (design note "Control path", section Circuit).
