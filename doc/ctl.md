# Control path

The control path turns VCTL - VREF into the stage tails' x I_EE and (1 - x) I_EE. A flipped
voltage-to-current converter (Q3 of "Interpolating ring VCO with V-to-f linearity compensation",
McNeill) makes the diode currents v I and (1 - v) I, the translinear cell of the quad bench makes x
from v and lambda, and two long NMOS mirrors copy Q5's
drain currents into the tails. The odd part of the error in x cannot be trimmed by lambda, so the
converter must keep it under 0.05 % of centre at every corner.

## Circuit

Node A is held at VCTL and node B at VREF. Each node is held by a loop amplifier that drives an NMOS
sink (Mn) through an NMOS cascode. R joins A and B, and a PMOS source puts I0 into each node, so the
sinks carry I0 - (VCTL - VREF)/R (A) and I0 + (VCTL - VREF)/R (B). A second sink on each Mn's gate,
with its own cascode on the same gate NC, copies that current out of G4A (B's copy) or G4B (A's
copy). Mn and its copy then see the same drain-source voltage at every point.

The loop amplifier is a PMOS pair behind two NMOS source followers, with an NMOS mirror load whose
output is Mn's gate. The followers move the pair's gates one VGS below VCTL, so the pair's tail keeps
its headroom at 1.08 V with VCTL at 0.75 V. A Miller capacitor (cap_cmim, 26 um by 26 um, about
1.0 pF) with a 50 kohm rppd bar runs from each node to its Mn gate.

I0 = VREF / R_x. An NMOS-pair amplifier holds X at VREF through a PMOS source whose gate PI0 also
drives the converter's I0 sources and Q5's tail, with its own Miller capacitor and zero resistor.
R, R_x and the quad's lift are all bars of rppd w 0.5 um, l 24 um (12.47 kohm at tt): 19, 48 and 12
bars. With k = 1 this gives:

- I0 = 0.6 V / 598.7 kohm = 1.002 uA at tt, following R_x at every corner
- I0 R = 0.6 V x 19/48 = 0.2375 V, so v = 0.5 +- 0.316 over +-0.15 V at any corner
- lift = 2 I0 R_L = 0.6 V x 2 x 12/48 = 0.30 V

The bias gates NB, PB and NC come from IBIAS (1 uA). In the block IBIAS will come from the
constant-gm reference; in the bench an ideal source stands in for it. NC is the VGS of a narrow
diode (w 1 um, l 8 um) at 1.3 uA, a few U_T above a cascode's VGS, which puts Mn near 0.2 V.

Q5's tail is 2.5 I0 from PI0 (five fingers of the I0 source's finger). The tail mirrors have one
unit of w 4 um, l 8 um as the diode and four units for each of four stage tails, so I_EE = 10 uA.
Each output sits under its own NMOS cascode (w 4 um, l 0.5 um, two fingers) whose gate NCT is the
VGS of a second narrow diode (w 1 um, l 24 um), fed like NC. The cascode's drain is the ring's stage
tail, so it is small. With w 32 um, l 2 um on NC, as the cascodes first were, the tail nodes' capacitance
bent the block's f against VCTL by about 2 % of centre (design note "VCO top schematic", section "Tail
cascodes"). The smaller cascode has a higher VGS, which NCT makes up. The figures of runs ctl-r3,
ctl-budget2 and ctl-7 in this note are of the former cascodes and of replicas with one-finger pairs.
Run top-v2 of the top's note gives the present ones at the seven corners: odd error at most 0.022 %,
least margin 9.5 mV (ss_cold).

The replica stages stand in for the ring: for each stage an early and a late pair at the ring's size
(two NMOS of w 4 um in two fingers, l 0.13 um each) with gates and drains on CM. Four PMOS loads in
triode (w 1 um, l 0.5 um, gates on VSS) hold CM at about 1.12 V at tt, near the ring's output common mode (1.107 V at
tt, 0.987 V at ss_cold). The pairs' common sources then sit at 0.63 to 0.69 V at tt and move with x
as the ring's do, which is how the stage tails come to follow x ("Design review of the merloom
plan", DR-15).

A bare mirror output does not work with these replicas. Its drain sits at the common source, about
0.3 V above the diode, and the long device's current then depends on that offset by an amount that
changes with the current. With the plain mirrors the odd error was 0.045 % of centre at tt (run
ctl-r1) and reached 0.063 % over the 40 samples. In a study with the tails held by fixed sources
the odd error at tt was 0.006 % with the outputs at 0.2 or 0.3 V, 0.022 % at 0.45 V and 0.039 % at
0.64 V (run ctl-s1). The cascode brings the outputs down to the diode's level.

Ports of ctl:

| port | |
|---|---|
| VDD, VSS | supply |
| VCTL, VREF | control and reference voltage |
| IBIAS | bias current in, 1 uA |
| LAM0 .. LAM3 | lambda code, logic levels |
| CM | the replicas' common mode |
| DL, DE | the late and the early pairs' drains |

ctl_open has the same devices with the amplifiers' FB inputs (SA, SB) apart from A and B, which are
ports too, so that a bench can break both loops. Both tops come from one ControlPath struct
(src/vco/control.rs) and are written to build/spice/ctl.spice with their subcircuits. No cell holds
an ideal element, and no own subcircuit takes m=.

Device sizes (w / l in um, fingers):

| part | device | size |
|---|---|---|
| converter | I0 source | 8 / 4, 2 |
| | Mn and its copy | 1.5 / 4 |
| | cascodes | 10 / 2 |
| loop amplifier | followers and their sinks | 2 / 2 |
| | PMOS pair | 8 / 4 |
| | NMOS load | 8 / 4 |
| | PMOS tail | 2 / 4 |
| I0 reference | NMOS pair | 4 / 4 |
| | PMOS load | 2 / 4 |
| | source | 8 / 4, 2 |
| bias | NB diode and PB feed | 4 / 2 |
| | PMOS diode and NC feed | 4 / 4 |
| | NC diode | 1 / 8 |
| | NCT diode and its feed | 1 / 24, 4 / 4 |
| Q5's tail | | 20 / 4, 5 |
| tail mirror | unit | 4 / 8 |
| | output cascode | 4 / 0.5, 2 |
| replica stage | pair half | 4 / 0.13, 2 |
| | load, four | 1 / 0.5 |

## Voltage budget

The stacks below are those of the built schematic at the two ends of the control window, nominal
LAM code (run ctl-budget). The D5A and stage-tail rows are from the same deck on the cascoded mirrors
and matched replicas (run ctl-budget2). The stacks that did not fit in the first prototype runs were changed
before the generators were written:

- The I0 reference first used an NMOS follower into R_x under a PMOS diode. At ss_cold the diode's
  VSG (0.54 V) left the follower no drain-source voltage and X sat at 0.540 V instead of 0.600 V. It
  is now a PMOS common-source stage with Miller compensation, which has 0.48 V across it.
- The I0 sources had a PMOS cascode. With A at 0.75 V, 1.08 V and 125 C the two devices needed
  0.32 V of the 0.33 V there, and the cascode sat 0.08 V inside triode. The source is now one long
  PMOS. Its output conductance moves I0A by 0.9 % over the window at tt and 1.5 % at ss_cold
  (run ctl-budget), which adds an even term.
- The tail mirrors were wide-swing cascode mirrors. At ff_hot the diode's VGS at the lowest input
  current (0.13 V) left the input cascode 15 mV, and the early and late inputs did not match. The
  input side now has no cascode, and only the outputs are cascoded. The outputs have the room
  (the ring's least tail is 0.41 V at ss_cold). A wide-swing mirror with a narrower unit (w 1 um,
  l 8 or 16 um) raised D5A enough to put Q5A in triode (run ctl-s1), so it was not taken up again.
- Mn's gate is the amplifier's output. A wider Mn (w 2 um, and w 3 um and 6 um at l 4 um in later
  trials) puts the amplifier's output load in triode at ff_hot. At w 1.5 um, l 4 um, with the load
  at w 8 um, the gate sits at 0.18 V or more there.

Node voltages (V), VCTL = 0.45 / 0.75:

| stack | node or drop | ss_cold, 1.08 V, -40 C | ff_hot, 1.32 V, 125 C |
|---|---|---|---|
| I0 into A | VDD - A (I0 source) | 0.623 / 0.327 | 0.841 / 0.549 |
| | A | 0.457 / 0.753 | 0.479 / 0.771 |
| | A - MA (cascode) | 0.282 / 0.535 | 0.175 / 0.397 |
| | MA (Mn) | 0.175 / 0.218 | 0.304 / 0.374 |
| lift and copy | VDD - S4 (lift) | 0.300 / 0.297 | 0.303 / 0.301 |
| | G4A | 0.415 / 0.381 | 0.906 / 0.846 |
| | G4B | 0.378 / 0.419 | 0.845 / 0.908 |
| | G4A - KB (copy cascode) | 0.205 / 0.208 | 0.529 / 0.529 |
| | KB (copy) | 0.210 / 0.173 | 0.377 / 0.317 |
| Q5 | VDD - S5 (Q5's tail) | 0.303 / 0.295 | 0.309 / 0.299 |
| | S5 - D5A (Q5A) | 0.483 / 0.407 | 0.869 / 0.744 |
| | D5A (mirror diode) | 0.292 / 0.377 | 0.139 / 0.275 |
| stage tails | CM | 1.020 | 1.240 |
| | TL1 (late tail) | 0.500 / 0.451 | 0.905 / 0.840 |
| | TE1 (early tail) | 0.445 / 0.482 | 0.832 / 0.879 |
| | D1 of the late mirror (under its cascode) | 0.207 / 0.162 | 0.364 / 0.295 |
| | D1 of the early mirror | 0.157 / 0.190 | 0.286 / 0.337 |
| | NC (tail cascodes' gate) | 0.479 | 0.437 |
| amplifier of A | VDD - T (PMOS tail) | 0.496 / 0.240 | 0.749 / 0.496 |
| | T - GA (pair, VCTL side) | 0.156 / 0.497 | 0.257 / 0.648 |
| | FI (follower sink) | 0.131 / 0.391 | 0.297 / 0.554 |
| | GA (load output) | 0.428 / 0.343 | 0.314 / 0.176 |
| I0 reference | X | 0.600 | 0.600 |
| | VDD - X (source) | 0.480 | 0.720 |

Margins: the least of VDS - VDSAT (the model's vdss) over the three codes and nine points, from the
bench's own print (run ctl-r3). Diode-connected devices, the replica stages and the LAM switches are
left out. Q5, the mirror outputs and their cascodes are represented by one unit or stage each.

| device | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mn (A / B) | 0.045 / 0.049 | 0.030 / 0.034 | 0.069 / 0.075 |
| copies | 0.049 | 0.028 | 0.081 |
| Mn cascodes (A / B) | 0.119 / 0.221 | 0.191 / 0.303 | 0.022 / 0.109 |
| copy cascodes | 0.246 | 0.114 | 0.377 |
| I0 sources (A / B) | 0.304 / 0.449 | 0.211 / 0.358 | 0.370 / 0.513 |
| follower sinks (A side) | 0.086 | 0.039 | 0.141 |
| amplifier tails (A / B) | 0.179 / 0.307 | 0.091 / 0.219 | 0.269 / 0.395 |
| amplifier pair, VCTL side | 0.088 | 0.060 | 0.100 |
| amplifier load outputs | 0.159 | 0.256 | 0.028 |
| I0 reference source | 0.458 | 0.365 | 0.542 |
| Q5's tail | 0.148 | 0.174 | 0.113 |
| Q5A, Q5B units | 0.459 / 0.443 | 0.319 / 0.305 | 0.595 / 0.574 |
| late / early tail mirror outputs | 0.040 / 0.027 | 0.024 / 0.014 | 0.064 / 0.046 |
| late / early tail cascodes | 0.305 / 0.304 | 0.195 / 0.193 | 0.391 / 0.390 |

The tightest places are the early tail's mirror output at ss_cold (14 mV, at code 0 and VCTL 0.45 V,
where it carries the most current), the Mn cascode at ff_hot (22 mV) and the amplifier's output load
at ff_hot (28 mV). The cascodes themselves have 0.19 V or more. A cascode of lower VGS would give the
outputs more room at the cost of odd error and of the cascode's own margin at ss_hot (see Results).

## Bench

benches/ctl.sp sweeps VCTL over 9 equal points from vctl_lo to vctl_hi with a DC sweep at LAM codes
0, 8 and 15, and reads x = I(DL) / (I(DL) + I(DE)) from ammeters that return the pairs' drains to CM.
python/merloom/ctl_linearity.py (the post script) turns each x into f by McNeill's eqn. 2 at the
design point (t_int / t_min = 1/2, eqn. 11 of the same paper at lambda = 2/3), takes the end line
through the first and last point, and prints in % of f at the middle point:

- odd_err_pct: the largest |e(V) - e(-V)| / 2 at code 8 (row ctl_odd below)
- lin_err_pct: the largest |e| at code 8
- the same two at codes 0 and 15 (suffix _lam0, _lam15)

It also prints v_span (v from x by the paper's eqn. 8 inverted at lambda(8) = 2/3), margin_min_v
with the device, code and point, the lift's least and greatest value, the least of G4A and G4B, the
least voltage across Q5's tail, and idd_ua, the path's supply current (replica loads and the bias
current included).

The AC part runs on ctl_open at the nominal code at VCTL 0.45, 0.60 and 0.75 V. Each FB input is tied
to its node through 1e9 H and driven through 1e9 F, both loops at once, in phase (common mode) and in
opposition (differential). The loop gain is T = -(v(A) +- v(B)) / (v(SA) +- v(SB)). pm_deg is the
least of 180 + phase(T) at |T| = 1 over the six runs (row ctl_phase_margin below), and loop_gain_min_db the
least |T| at 100 Hz.

## Results

Runs:

| run | command | what |
|---|---|---|
| ctl-1 | `signoff sim signoff/vco.toml ctl --schematic --samples 0 -j 3` | seven corners, with the earlier translinear cell (2 um segments, nominal code 7) |
| ctl-2 | `signoff run signoff/vco.toml` | SIGNOFF OPEN; 40 samples at tt, the earlier cell |
| ctl-3 | `signoff sim signoff/vco.toml ctl --schematic --samples 0 -j 4` on main after the merge of the redrawn translinear cell | seven corners, nominal code 8 in the DC and the AC parts |
| ctl-4 | `signoff sim signoff/vco.toml ctl --schematic --samples 40 --corner tt -j 4`, the same tree | 40 samples at tt |
| ctl-5 | `signoff run signoff/vco.toml --only spec,goals -j 2`, the same tree with the rows in signoff/vco.toml | rows and goals |
| ctl-g1 | `signoff sim signoff/vco.toml ctl --schematic -j 2` with the amplifier load at l 8 um, not kept | seven corners |
| ctl-x | `signoff sim signoff/crossings.toml ctl --schematic` | ten corner crossings, outside CI, the earlier cell |
| ctl-x2 | `signoff sim signoff/crossings.toml ctl --schematic -j 4` on main with the redrawn cell | the same crossings |
| ctl-r1 | `signoff sim signoff/vco.toml ctl --schematic --corner tt -j 1` on commit 139ad66 (replicas at the ring's pairs, plain tail mirrors) | tt and 40 samples at tt |
| ctl-r2 | `signoff sim signoff/vco.toml ctl --schematic -j 2` with the mirror unit at w 8 um, l 16 um, not kept | seven corners |
| ctl-s1 | a DC study of code 8 in ngspice, the converter and the translinear cell as built, the mirrors and the tails varied (the script was not kept in the tree) | fixed tail voltages, cascode sizes, wide-swing mirrors |
| ctl-r3 | `signoff sim signoff/vco.toml ctl --schematic -j 2`, with the output cascodes | seven corners and 40 samples at tt |
| ctl-r4 | `signoff sim signoff/crossings.toml ctl --schematic -j 2`, the same tree | ten corner crossings |
| ctl-7 | `signoff sim signoff/vco.toml ctl --schematic --samples 0 -j 2` at commit a76b10d | seven corners, the figures of ctl-r3 again |
| ctl-budget | `ngspice -b benches/study/ctl_budget.sp`, ss_cold and ff_hot | node voltages |
| ctl-budget2 | the same deck on the tree of run ctl-r3 | D5A, the stage tails and the mirrors' drains |
| ctl-step | `ngspice -b benches/study/ctl_step.sp`, tt, ss_cold, ff_hot | settling |

Seven corners, schematic, with the replicas at the ring's pairs and the cascoded tail mirrors
(run ctl-r3). Errors in % of centre.

| corner | odd, code 8 | total, code 8 | odd, code 0 / 15 | total, code 0 / 15 | v span | least margin (V) | phase margin (deg) | loop gain (dB) | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.009 | 0.033 | 0.042 / 0.018 | 0.882 / 0.712 | 0.603 | 0.027 | 57.3 | 29.9 | 53.8 |
| ss_hot | 0.013 | 0.015 | 0.045 / 0.020 | 0.869 / 0.652 | 0.582 | 0.025 | 56.1 | 26.0 | 50.0 |
| ss_cold | 0.005 | 0.018 | 0.042 / 0.012 | 0.951 / 0.703 | 0.615 | 0.014 | 63.7 | 33.0 | 47.4 |
| ff_hot | 0.020 | 0.032 | 0.008 / 0.013 | 0.849 / 0.614 | 0.564 | 0.022 | 52.1 | 24.8 | 61.4 |
| ff_cold | 0.002 | 0.031 | 0.030 / 0.006 | 0.889 / 0.723 | 0.613 | 0.026 | 57.1 | 32.5 | 58.7 |
| sf | 0.003 | 0.016 | 0.036 / 0.011 | 0.900 / 0.700 | 0.603 | 0.026 | 56.6 | 29.0 | 53.5 |
| fs | 0.013 | 0.042 | 0.045 / 0.022 | 0.870 / 0.715 | 0.602 | 0.027 | 58.0 | 30.2 | 54.1 |

The odd error at code 8 is 0.002 to 0.020 %, worst at ff_hot. At tt it fell from 0.045 % with the
plain mirrors (run ctl-r1) to 0.009 %. The mirror unit at w 8 um, l 16 um without cascodes gave 0.016
to 0.044 %, worst at ff_cold (run ctl-r2). At tt the v span rose from 0.589 to 0.603 and the supply
current fell from 58.4 to 53.8 uA (runs ctl-r1 and ctl-r3), because the outputs no longer sit 0.3 V
above the diode and their ratio is closer to 4. The cascodes take no bias current of their own.

In study ctl-s1 (code 8) the cascode was sized between two limits. A narrower or shorter cascode
(w 8 or 16 um, l 0.5 or 1 um) lowers the outputs' drains and the odd error at tt, but leaves the
outputs 10 mV or less at ss_cold. A wider one (w 48 or 64 um, l 2 um) raises the outputs' margin
and the odd error, and leaves the cascode 8 to 25 mV at ss_hot. The converter's phase margin and
loop gain are those of run ctl-3, since the mirrors are outside both loops.

Before the replicas changed, with the translinear cell as it is drawn now (run ctl-3), the odd error
at code 8 was 0.002 to 0.033 % (ff_cold worst) and the phase margin 52.1 to 63.6 degrees.

On the tree as it is now (run ctl-7) the lift is 0.297 to 0.304 V at every corner, the least diode
node 0.378 V (ss_cold), and Q5's tail has at least 0.288 V (ss_hot, limit 0.2 V). The total error at
the nominal code is 0.015 to 0.042 % (runs ctl-r3 and ctl-7), against 0.10 to 0.26 % with the earlier
translinear cell (run ctl-1), because code 8 gives lambda 2/3 to within 0.6 % where the earlier
cell's code 7 gave 0.682 to 0.699. The odd error is the converter's and hardly moved.

At the end codes the figures include the translinear law's own odd part. With an ideal converter,
the paper's eqns. 8 and 2 over v = 0.5 +- 0.32 give 0.039 % at code 0 (lambda 0.500), 0.019 % at
code 15 (0.8125) and none at code 8. The row is judged at the nominal code, near which the
calibration's pick lies.

Mismatch, 40 fixed seeds at tt (run ctl-r3): odd error 0.0004 to 0.0279 % of centre, worst at sample
25, against the row's 0.05 %. With the plain mirrors and the matched replicas it was 0.026 to 0.063 %,
with 10 samples over the bound (run ctl-r1). With the earlier replicas it was 0.0061 to 0.0436 % (run
ctl-4).

Crossings (run ctl-r4, the same deck at ss and ff transistors with the other passive corner, and at
the crossed supplies): odd error 0.0022 to 0.027 % (worst ff_wcs_hot_hi), phase margin 51.9 to 62.6
degrees (worst ss_bcs_hot_hi). The least margin is -1 mV at ss_bcs_cold_lo, the early tail's mirror
output at VCTL 0.45 V, code 0, and 7.6 mV at ss_bcs_hot_lo. Before the replicas changed, run ctl-x2
gave 0.0028 to 0.040 % and 51.9 to 62.6 degrees, with that output 13 mV inside triode.

The I0 reference settles after a 10 mV step of VREF with 0.46 mV of overshoot at tt (run ctl-step),
and node A reaches its final value to 0.1 mV within about 1 us of a 10 mV step of VCTL.

## Rows

The three rows stand in signoff/vco.toml on cell ctl. Until ctl has a layout, a binding row would
fail for want of one, and the locked open-items list takes no new row. Each row is therefore written
as a stretch row, which signoff measures on the schematic, and a [[goal]] on its schematic figure
holds it to the row's bound, so a miss fails the run. Once ctl is laid out the rows become binding
on the extracted netlist and the goals are removed.

| row | figure | limit | worst on the schematic |
|---|---|---|---|
| ctl_odd | ctl.odd_err_pct at every corner | at most 0.05 % of centre | 0.0196 % (ff_hot, run ctl-r3) |
| ctl_phase_margin | ctl.pm_deg at every corner | at least 45 degrees | 52.1 degrees (ff_hot, run ctl-r3) |
| ctl_odd_samples | ctl.odd_err_pct, 40 fixed seeds at tt | at most 0.05 % of centre | 0.0279 % (sample 25, run ctl-r3) |

Run ctl-r3 printed the three rows as met on the schematic. Run ctl-6, `signoff run signoff/vco.toml
--only spec,goals -j 3` on the merged tree, gave the same figures (0.0196 %, 52.1 degrees, 0.0279 %)
and passed every goal of the file.

## Hand checks

Odd error at tt against the weak-inversion model of the study "Can a plain degenerated pair serve as
Q3?", section "Hand calculation beside the simulation". With loop
amplifier gain A (FB to OUT) and Mn in weak inversion, the node errors are (n U_T / A) ln(I_Mn), and

    (VCTL - VREF) / (n U_T / A) = ln(v / (1 - v)) + 2 G (v - 0.5),   G = A gm_Mn R

which is the study's model with the loop's effective gms R = G. From the devices at tt (VCTL = VREF):
the pair's gm 7.36 uS against the load's and the pair's gds 0.234 + 0.017 uS gives A = 29.4 at the
output, the follower passes 0.861 of FB, gm_Mn = 13.28 uS at 1.013 uA, and R = 237 kohm, so
G = 29.4 x 0.861 x 13.28 uS x 237 kohm = 79.7. The model, solved at 9 equal steps over the bench's
v span (0.210 to 0.807) and converted at 0.4 % of centre per point of v, gives 0.018 % of centre. The
measured differential loop gain (29.9 dB, 31.3) gives G = 2 T = 62.6 and 0.0225 %. The bench gives
0.0244 % (run ctl-1). The model is within 30 % of the bench, which is close enough to catch a
factor of 2; it also says that the odd error falls as 1 / G, so the loop gain is the lever.

Phase margin against gm / C at tt. The common-mode loop's unity-gain frequency is the loop
amplifier's transconductance into the Miller capacitor, gm a_f / (2 pi C): 7.05 uS x 0.861 /
(2 pi x 1.014 pF) = 0.95 MHz, against 0.999 MHz in the bench. In differential mode Mn's stage gain
gm_Mn R / 2 = 1.6 is not large, and the Miller capacitor passes only A2 / (1 + A2) of it: 0.95 x
1.6 / 2.6 = 0.58 MHz, against 0.50 to 0.57 MHz. No estimate of the phase at the unity-gain
frequency was made.

## Weak points

- The loop gain is low: 25 to 33 dB in differential mode. The amplifier's NMOS load has a gm / gds of
  about 40 at l 4 um (l 8 um gave 2 dB more and cost 25 degrees of phase margin), and Mn cannot be
  wider without putting the load in triode at ff_hot. The low gain shrinks the v span to 0.564 to
  0.615 (run ctl-r3) against the design's 0.632, which leaves less tuning margin (about +-11.1 % at ff_hot if
  nothing else moves), and it sets the odd error. The longer load was tried again on the redrawn
  translinear cell (run ctl-g1, `signoff sim signoff/vco.toml ctl --schematic -j 2` with the load at
  w 8 um, l 8 um): loop gain 27.1 to 34.8 dB, odd error 0.0039 to 0.0356 % (worse at tt, 0.0286 %,
  and at ff_cold) and phase margin down to 46.3 degrees at ff_hot. The load stays at l 4 um.
- At ff_hot the nodes sit 20 to 29 mV above VCTL and VREF (a common offset of the amplifiers, whose
  load diode sits at 58 mV). It cancels in A - B but shows in the span above.
- The early tail mirror's output has 14 mV at ss_cold (run ctl-r3). Its drain is one cascode VGS
  below NC, so the margin follows NC's diode and the cascode against the mirror's VDSAT.
- The tail cascodes' gate NCT is a long diode's VGS, which rises less at -40 C and more at 125 C than
  the cascodes need, so the mirror outputs keep 9.5 mV at ss_cold (run top-v2 of the top's note). A
  gate that follows the mirror diode's voltage would win that back.
- The replicas' CM is held by triode loads, not by the ring's swing loop. At ss_cold it is 1.020 V
  against the ring's 0.987 V (run ctl-budget2), so the cascodes there have about 33 mV less in the
  ring than in the bench. They keep 0.19 V at that corner (run ctl-r3).
- At the crossing ss_bcs_cold_lo the early mirror output is 1 mV inside triode at code 0, VCTL
  0.45 V (run ctl-r4, against 13 mV in run ctl-x2); the odd error there is 0.0045 %.
- IBIAS comes from an ideal source. The path was not run on the constant-gm reference's IBIAS.
- The phase margin is measured on ctl_open, a schematic-only top. After extraction the loops cannot
  be broken this way unless the layout labels SA and SB. The margins are read from the devices'
  own vds and vdss, which need the schematic's device names; the extracted netlist renumbers them.
- Not run: the layout and extraction, noise, transient settling at ss_hot and the crossings, and the
  I0 reference's own loop gain (only its step response).
