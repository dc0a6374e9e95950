# Translinear cell

The translinear cell is the gate-coupled quad of Fig. 3 of "Interpolating ring VCO with V-to-f linearity
compensation", with a lambda trim and its own lift. It is drawn by `TranslinearCell` (src/prim/translinear.rs)
and built as the gallery cell quad by `translinear_cell()` in src/gallery.rs.

The diodes Q4A and Q4B take the converter's two currents, 2 v I0 and 2 (1 - v) I0, and share the source S4.
The output pair Q5A and Q5B has its gates on the diodes' gates and its sources on the tail node S5. It
splits the tail current into x and 1 - x, with x = lambda v / (1 + (lambda - 1) v) (the paper's
eqn. 8). All quad devices sit in one n-well tied to S4, so the loop cancels the slope factor n
("merloom: architecture", section 2, Translinear cell). At the nominal bias (I0 = 1 uA, diode sum 2 uA, tail 2.5 uA) every unit
of Q4 and Q5 runs at the same current density at v = 0.5 and the nominal code, in weak inversion
(gm/Id 29.8 /V at tt). LAM[3:0] sets lambda, and an rppd string from VDD to S4 makes the lift.

| port | function |
| --- | --- |
| VDD, VSS | supply, substrate |
| G4A, G4B | diode nodes: the converter's outputs sink 2 v I0 and 2 (1 - v) I0 here |
| S4 | the diodes' joined source and the quad's n-well, on the lift |
| S5 | Q5's joined source: the tail current goes in here |
| D5A, D5B | Q5A's and Q5B's drains: x and 1 - x of the tail |
| LAM0 to LAM3 | lambda code, logic levels (0 V or VDD), LAM0 the least step |

Every quad device is built from one unit, an sg13_lv_pmos of w 16 um, l 1 um and ng 1 (one 16 um
finger, W/L 16, 16 um2 of gate). There is no device of any other finger width or length in Q4 or Q5.

| part | devices | W/L | gate area |
| --- | --- | --- | --- |
| Q4A, Q4B | 4 units each, gate and drain on G4A (G4B), source on S4 | 64 each | 64 um2 each |
| Q5A, fixed | 3 units, gates on G4A | 48 | 48 um2 |
| group LAM0 | one chain of 8 units in series, 1 step | 2 | 128 um2 |
| group LAM1 | one chain of 4 units in series, 2 steps | 4 | 64 um2 |
| group LAM2 | one chain of 2 units in series, 4 steps | 8 | 32 um2 |
| group LAM3 | two chains of 2 units in series, side by side, 8 steps | 16 | 64 um2 |
| Q5B | 6 units, gates on G4B | 96 | 96 um2 |
| dummies | one unit at each end of the core row, every terminal on S4 | | |
| switches | for each group a transmission gate from G4A (NMOS and PMOS, w 0.5 um, l 0.5 um), a pull-up to VDD (PMOS w 0.5 um, l 0.5 um) and an inverter for its LAM bit | | |
| lift | 12 rppd bars in series, w 0.5 um, l 24 um | | |

Each chain runs from S5 to D5A with all its gates on the group's gate SG0 to SG3.

## Unit size from mismatch

The units are sized for mismatch ("Design review of the merloom plan", R3-1). The target is
sigma(lambda)/lambda of at most 3 % at tt and at ss_cold. A threshold error dVT in any one of the four
devices moves lambda by gm/Id times dVT, so with independent devices

```
sigma(lambda) / lambda = A_VT sqrt(1/A_Q4A + 1/A_Q4B + 1/A_Q5A + 1/A_Q5B) x gm/Id
```

where gm/Id = 1 / (n U_T) in weak inversion. The kit's PMOS coefficient is A_VT = 2.2 mV um
(sg13g2_lv_pmos_delvto_mm in sg13g2_moslv_mismatch.lib, the file that the mos_*_mismatch sections of
cornerMOSlv.lib load).

At the nominal code 8 Q5A is its 3 units and group LAM3. We count each device's area as its W/L times
1 um2, the area of one device of l 1 um with the same W/L. Q5A then has 48 + 16 = 64 um2, and the root is
sqrt(3/64 + 1/96) = 0.2394 /um, so A_VT times it is 0.527 mV. The beta term (A_beta 0.33 % um) adds less
than 0.01 % in quadrature and is left out.

| corner | diode gm/Id (run T1b) | n (U_T 25.9 mV at 27 C, 20.1 mV at -40 C) | estimate | sampled, 40 samples | 95 % interval of the sampled figure |
| --- | --- | --- | --- | --- | --- |
| tt | 29.79 /V | 1.30 | 1.57 % | 1.38 % (run T2b) | 1.13 to 1.77 % |
| ss_cold | 38.57 /V | 1.29 | 2.03 % | 1.78 % (run T3b) | 1.45 to 2.28 % |

The W/L count is the cautious one. LAM3 has 64 um2 of real gate, and a chain of devices in series
matches like one device of their total area, since in weak inversion its current follows the mean of
their thresholds. Weighted by its share of the current, Q5A then counts as 78.8 um2, and the estimate
falls to 1.53 % at tt and 1.98 % at ss_cold. The samples sit about 10 % below that at both corners,
inside their intervals (40 samples give the sampled sigma a spread of about 11 %).

Both corners meet 3 %, and the upper end of the interval at ss_cold (2.28 %) does too. 3 sigma of
lambda at ss_cold is 0.035, against a LAM range of 0.167 below and 0.146 above the nominal code.

## LAM trim

One lambda step is 1/48 of Q5B, a W/L of 2. The fixed part of Q5A is 24 steps, and the groups add 1, 2,
4 and 8 steps, so by the drawn devices

```
lambda(code) = (24 + code) / 48
```

from 0.500 at code 0 to 0.8125 at code 15, in steps of 0.0208. Code 8 gives exactly 2/3, the lambda of
McNeill's eqn. 11, and is the nominal code. Every step must be positive and at most 0.025. The sizing report
(`make size`) takes the trim from the cell's struct (`TranslinearCell::lambda_trim`), and the cargo test
`sizing_report_lambda_is_the_drawn_lambda` holds the report's lambda at every code equal to the W/L ratio
of the drawn netlist.

A group is on when its LAM bit is high, and its transmission gate then joins the group's gate to G4A. When
the bit is low the pull-up holds the gate on VDD, 0.26 to 0.34 V above S5, so the group is off with its
gate beyond its source. No DC current flows through a switch, so an on group's gate sits exactly on G4A.

### Why chains of unit fingers

A step of W/L 2 could be one narrow device or one long device. Neither carries the unit's current per
W/L in weak inversion. Study run S0 biased single sg13_lv_pmos devices at VSG 0.3 V and VSD 0.6 V in
ngspice at tt, ff -40 C, ss -40 C and ff 125 C, and compared each device's current per W/L with that of
the 16 um / 1 um unit. Its decks were scratch decks and are not in the repository.

| device | current per W/L, over the unit's (run S0) |
| --- | --- |
| 2 um finger, l 1 um | 1.17 to 1.34 |
| 4 um finger, l 1 um | 1.10 to 1.20 |
| 8 um finger, l 1 um | 1.06 to 1.13 |
| one device w 16 um, l 8 um | 1.37 to 1.55 |
| 8 units in series | 0.981 (tt), 0.967 (ff -40 C), 0.991 (ss -40 C), 0.977 (ff 125 C) |

The narrow-width effect put the earlier cell's lambda 2 to 5 % high (see Earlier version). Eight
unit fingers in series keep the unit's own finger and length and carry 0.967 to 0.991 of its current
per W/L. Every Q5
device is therefore one unit, and a group of k steps is 8/k units in series, or two chains of two
where k is 8.

Every chain has at least two devices. A chain carries a little less per W/L than the unit, and a lone
device does not. With LAM3 drawn as one lone unit, it carried its full share while the smaller groups
lost theirs, and the step from code 7 to 8 (LAM0 to LAM2 off, LAM3 on) was the largest, 0.0254 at
ff_cold (bench quad on the schematic before commit 16eaef0), over the bound of 0.025. As two chains of
two it is 0.0210 there (run T1b).

### Measured trim

The table gives lambda = x / (1 - x) at v = 0.5 and the nominal level (run T1b, schematic). The drawn
column is (24 + code) / 48, and the sizing report's LAM table (`make size`) prints the same values.

| code | drawn and sizing report | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 0.5000 | 0.5005 | 0.5072 | 0.5008 | 0.5096 | 0.5006 | 0.5006 | 0.5005 |
| 1 | 0.5208 | 0.5209 | 0.5287 | 0.5210 | 0.5309 | 0.5205 | 0.5210 | 0.5209 |
| 2 | 0.5417 | 0.5415 | 0.5493 | 0.5414 | 0.5514 | 0.5407 | 0.5415 | 0.5414 |
| 3 | 0.5625 | 0.5619 | 0.5709 | 0.5617 | 0.5729 | 0.5606 | 0.5619 | 0.5618 |
| 4 | 0.5833 | 0.5828 | 0.5910 | 0.5826 | 0.5932 | 0.5816 | 0.5829 | 0.5827 |
| 5 | 0.6042 | 0.6032 | 0.6127 | 0.6029 | 0.6147 | 0.6015 | 0.6033 | 0.6031 |
| 6 | 0.6250 | 0.6238 | 0.6332 | 0.6233 | 0.6352 | 0.6218 | 0.6239 | 0.6237 |
| 7 | 0.6458 | 0.6442 | 0.6550 | 0.6436 | 0.6568 | 0.6417 | 0.6443 | 0.6441 |
| 8 | 0.6667 | 0.6652 | 0.6750 | 0.6645 | 0.6771 | 0.6628 | 0.6653 | 0.6651 |
| 9 | 0.6875 | 0.6856 | 0.6968 | 0.6848 | 0.6987 | 0.6827 | 0.6857 | 0.6855 |
| 10 | 0.7083 | 0.7062 | 0.7173 | 0.7053 | 0.7192 | 0.7030 | 0.7064 | 0.7061 |
| 11 | 0.7292 | 0.7266 | 0.7392 | 0.7256 | 0.7409 | 0.7230 | 0.7268 | 0.7265 |
| 12 | 0.7500 | 0.7476 | 0.7590 | 0.7465 | 0.7610 | 0.7440 | 0.7478 | 0.7474 |
| 13 | 0.7708 | 0.7681 | 0.7810 | 0.7668 | 0.7828 | 0.7640 | 0.7682 | 0.7679 |
| 14 | 0.7917 | 0.7887 | 0.8014 | 0.7873 | 0.8032 | 0.7843 | 0.7889 | 0.7885 |
| 15 | 0.8125 | 0.8091 | 0.8235 | 0.8077 | 0.8251 | 0.8043 | 0.8093 | 0.8089 |
| mean step, code 0 to 15 | 0.0208 | 0.0206 | 0.0211 | 0.0205 | 0.0210 | 0.0202 | 0.0206 | 0.0206 |
| largest step (codes) | 0.0208 | 0.0210 (11 to 12) | 0.0221 (14 to 15) | 0.0209 (11 to 12) | 0.0219 (14 to 15) | 0.0211 (11 to 12) | 0.0210 (11 to 12) | 0.0209 (11 to 12) |
| least step (codes) | 0.0208 | 0.0204 (0 to 1) | 0.0198 (11 to 12) | 0.0203 (0 to 1) | 0.0201 (11 to 12) | 0.0199 (0 to 1) | 0.0204 (0 to 1) | 0.0204 (0 to 1) |

The table is monotonic at every corner. The largest step is 0.0221 (ss_hot, code 14 to 15), under
0.025, and the least is 0.0198 (ss_hot, code 11 to 12).

At the 27 C and -40 C corners lambda at code 8 is 0.6628 to 0.6653, 0.2 to 0.6 % under 2/3. The shortfall
grows with the number of chain steps that are on. Over code 0, the groups on at code 15 carry 0.972
(ff_cold) to 0.988 (sf) of their drawn share, and LAM0, the chain of eight, 0.955 to 0.979, near the
0.967 to 0.991 of study run S0. The least step at these corners is the one that turns LAM0 on (code 0
to 1).

At the two 125 C corners lambda reads 1.2 to 1.9 % above drawn at every code (0.6750 at ss_hot and 0.6771
at ff_hot for code 8), and the steps that turn LAM0 on are the largest. There lambda also falls with the
level (code 8 at ss_hot: 0.6765 at level 0.9, 0.6738 at 1.1), as a current that does not scale with the
bias would make it. We take this to be junction leakage in the well on S4, of which Q5A, with its 18
chain devices beside its 3 units, takes more into D5A than Q5B does. It was not measured apart.

Elsewhere lambda hardly moves with the current level. At code 8 it differs by at most 0.00014 between
the levels 0.9 and 1.1 at the 27 C and -40 C corners, and by at most 0.0019 at ff_hot (figures
lambda_code8_level090 and lambda_code8_level110 of run T1b).

Code 8 is the code nearest 2/3 at every corner but ff_hot, where code 7 (0.6568) is 0.0005 nearer. The
calibration picks its code from the measured curvature in any case.

## Lift

S4 sits on a string of 12 rppd bars (w 0.5 um, l 24 um) from VDD, 148 kohm at tt by the kit's sheet
resistance (260 ohm/sq over an effective width of 0.506 um). The diodes' fixed sum 2 I0 flows through
it, so the lift is 0.30 V at the nominal sum. Behind the converter I0 = k VREF / R_x, with R_x an rppd of
the same kind and width, and the lift 2 k VREF R_L / R_x is a resistor ratio at every corner ("merloom:
architecture", section 2, Lift).

A diode lift does not hold, which is why the lift is a resistor ("Design review of the merloom plan",
DR-13). A PMOS diode sized for 0.30 V at tt gives 0.395 V at ss_cold, where the diode nodes fall to about
0.24 V and the converter's copies leave saturation, and 0.154 V at ff_hot, where Q5's tail keeps only
0.15 V, below its 0.2 V. With the resistor the bench measures a lift of 0.270 to 0.333 V over its three
levels at all seven corners (0.300 V times the level, as the ratio gives) and a tail voltage of at least
0.2595 V (ss_hot, run T1b).

At 125 C the lift reads up to 0.9 % above 0.300 V times the level (0.2725 V at level 0.9 and 0.3327 V at
level 1.1, ff_hot). We take this to be the same leakage in the well on S4, which also flows through R_L.

## N-well on S4

The quad's n-well is tied to S4, not to VDD. With the well on S4 the diodes have no body effect, so their
gates sit higher, and the converter's outputs need less room at ss_cold, the corner where the 1.08 V
budget is tightest ("Design review of the merloom plan", R3-3). We compared the two in the bench at
ss_cold (run T4b), running the same deck on the cell's netlist and on a copy of it in which every quad
device's body, and the dummies' terminals, are on VDD.

| ss_cold, schematic (run T4b) | well on S4 (as drawn) | well on VDD |
| --- | --- | --- |
| V(G4A) at code 8, v = 0.5, nominal level | 0.3909 V | 0.3407 V |
| least V(G4A, G4B) over all points (code 0, level 1.1, v = 0.82) | 0.3452 V | 0.2905 V |
| x at code 8, v = 0.5, nominal level | 0.39922 | 0.39912 |
| lambda at code 8 | 0.6645 | 0.6642 |
| x_err_pts | 0.403 | 0.470 |
| least VDD - V(S5) | 0.2623 V | 0.2622 V |

The well on S4 gives the diode nodes 50 mV more at the nominal point and 55 mV more at the worst point,
as the plan's 49 mV foresaw. x at the nominal point moves by 0.01 point. We keep the well on S4.

The bench's diode_gm_id reads 13.74 /V with the well on VDD, against 38.57 /V on S4. It is not the
diodes' gm/Id there, because S4 moves with the level, and the body effect enters the VSG step.

## Bench

Bench quad (benches/quad.sp, post script python/merloom/quad_transfer.py) holds one instance of the
cell and steps it with alter, so that a mismatch sample is one quad. Each point is its own DC operating
point in one ngspice session.

| item | value |
| --- | --- |
| reference | an ideal VREF of 0.6 V across R_x, four strings of the lift's own bars (48 bars, 592 kohm at tt), so I0 = 1.014 uA at tt and the lift stays at VREF / 2 over the resistor corners |
| diode currents | 2 v I0 out of G4A and 2 (1 - v) I0 out of G4B, times the level, by current-controlled sources on I(R_x), each through a 0 V ammeter |
| tail | 2.5 I0 times the level into S5, through a 0 V ammeter |
| LAM | each bit by a voltage-controlled source, 0 V or VDD |
| drain loads | a diode-connected sg13_lv_nmos (w 2 um, l 1 um) at each of D5A and D5B, through a 0 V ammeter |
| v | 0.18, 0.25, 0.34, 0.42, 0.50, 0.58, 0.66, 0.75, 0.82 |
| level | 0.9, 1.0 and 1.1 of nominal, for the tolerance of VREF and of the converter's copy ratio, which the resistor ratio does not cancel |
| points | v x level at codes 0, 8 and 15 (81), the other 13 codes at v = 0.5 and the nominal level, and code 8 at 0.99 and 1.01 of nominal: 96 |
| tolerance | reltol 1e-6 |
| time | run T1b took 46 s for the seven corners on three jobs, and runs T2b and T3b about 4.5 min each for 41 runs |

The deck prints one table of every point (currents and the voltages of VDD, S4, S5, G4A, G4B, D5A, D5B). The
post script reads it and the schematic netlist, checks that each point's sources carry the v and level
that it names (to 1e-6), and prints:

| figure | meaning |
| --- | --- |
| quad.x_err_pts | 100 max \|x - law(v)\| at code 8 over v = 0.25, 0.50, 0.75 and the three levels, with x = I(D5A) / I(tail) and lambda of code 8 from the drawn devices (row quad_transfer) |
| quad.x_err_span_pts | the same over all nine v |
| quad.lambda_code0 to quad.lambda_code15 | x / (1 - x) at v = 0.5 and the nominal level (code 8: row lambda_mismatch) |
| quad.lambda_code{0,8,15}_level{090,110} | the same at levels 0.9 and 1.1 |
| quad.g4_min_v | least V(G4A) or V(G4B) over all points |
| quad.q5_vsd_min_v | least V(S5) - V(D5A) or V(S5) - V(D5B) (row q5_headroom) |
| quad.lift_min_v, quad.lift_max_v | VDD - V(S4), least and greatest |
| quad.tail_v_min_v, quad.tail_v_max_v | VDD - V(S5), least and greatest (row tail_headroom) |
| quad.diode_gm_id | gm/Id of the diodes, ln(I ratio) over the VSG step between levels 0.99 and 1.01 |
| quad.i0_ua | I0 of the bench reference |

The drawn lambda of each code is the W/L of Q5A's paths from S5 to D5A on G4A, plus that of the groups
whose bit is set, over the W/L of Q5B. A path is one device, or devices in series along nets that
nothing else touches, whose W/L add as resistors do. The script fails unless every Q5 device has the same
l, and fails on a chain from S5 that never reaches D5A or D5B.

We checked the figures at tt, code 8, v = 0.5 and the nominal level (run T1b). I(D5A) = 1.01264 uA of a
2.53498 uA tail gives x = 0.399466 and lambda = 0.399466 / 0.600534 = 0.66519, as the bench prints, and
law(2/3, 0.5) = 0.4, so that point is 0.053 point off. R_x = 0.6 V / 1.01399 uA = 591.7 kohm is 48 bars of
12.33 kohm, which is 260 ohm/sq x 24 um / 0.506 um. The lift is then 2 x 1.01399 uA x 148.0 kohm = 0.300
V, as printed (0.2700 to 0.3300 V over the levels), and V(S5) = 0.89967 V leaves the tail 0.300 V.

## Results

Run T1b, schematic, every corner (the locked corners of the specification):

| corner | I0 (uA) | x_err_pts (row: at most 1.0) | x_err_span_pts | lambda, code 8 | least V(G4A, G4B) (V) | q5_vsd_min_v (V) (row: at least 0.1) | lift (V) | VDD - V(S5) (V) (row: at least 0.2) | diode gm/Id (1/V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.014 | 0.186 | 0.248 | 0.6652 | 0.556 | 0.550 | 0.270 to 0.330 | 0.261 to 0.335 | 29.79 |
| ss_hot | 0.905 | 0.351 | 0.351 | 0.6750 | 0.483 | 0.444 | 0.272 to 0.332 | 0.260 to 0.338 | 22.42 |
| ss_cold | 0.931 | 0.403 | 0.492 | 0.6645 | 0.345 | 0.356 | 0.270 to 0.330 | 0.262 to 0.333 | 38.57 |
| ff_hot | 1.104 | 0.623 | 0.730 | 0.6771 | 0.810 | 0.759 | 0.272 to 0.333 | 0.261 to 0.339 | 22.33 |
| ff_cold | 1.135 | 0.299 | 0.299 | 0.6628 | 0.673 | 0.676 | 0.270 to 0.330 | 0.263 to 0.334 | 37.75 |
| sf | 1.014 | 0.175 | 0.237 | 0.6653 | 0.581 | 0.527 | 0.270 to 0.330 | 0.261 to 0.335 | 29.77 |
| fs | 1.014 | 0.196 | 0.259 | 0.6651 | 0.533 | 0.572 | 0.270 to 0.330 | 0.261 to 0.335 | 29.83 |

Rows quad_transfer, q5_headroom and tail_headroom are met at every corner. quad_transfer is worst at
ff_hot (0.623 points, code 8, level 0.9, v = 0.25), where lambda is 0.010 above 2/3. At the two 125 C
corners the worst point is at level 0.9 (v = 0.25 at ff_hot, v = 0.5 at ss_hot), where lambda is highest.
At the other five it is at level 1.1 and v = 0.75 or 0.25, and the lambda offset at v = 0.5 is small
there (0.053 point at tt). The least tail voltage is at level 0.9, code 0, v = 0.82, and the least Q5
source-drain voltage at level 1.1, code 0, v = 0.18, at every corner.

Samples (runs T2b and T3b, 40 seeds, one quad a sample):

| corner | lambda, code 8: mean | sigma | sigma/mean (row lambda_mismatch: at most 0.03) | samples with x_err_pts over 1.0 | worst x_err_pts |
| --- | --- | --- | --- | --- | --- |
| tt | 0.6647 | 0.0092 | 0.0138 | 0 of 40 | 0.904 |
| ss_cold | 0.6639 | 0.0118 | 0.0178 | 4 of 40 | 1.332 |

Row quad_transfer is judged at the corners, not on samples. A sample's x_err_pts uses the drawn lambda,
so it counts the sample's own lambda error, which the LAM code that the calibration picks is meant to
trim.

### On the extracted cell

Run 9 is `signoff run signoff/primitives.toml -j 4` at commit 84099e1, the same bench on the cell that
Magic extracts from the layout (capacitance only, so the DC figures follow the drawn devices). Verdict
SIGNOFF PASS. Run 10, `signoff run signoff/primitives.toml -j 2` at commit a76b10d, also passed and
gave the same x_err_pts, headroom, lift and diode-node figures at every corner, and the same lambda
at codes 0, 8 and 15 and the same least and largest steps. Its other codes were not compared. quad_transfer is 0.614 points at worst (ff_hot), lambda_mismatch 1.53 % at tt over 40
samples, q5_headroom 0.356 V (ss_cold) and tail_headroom 0.2595 V (ss_hot). Its trim table and bench
figures, from each corner's post script:

| code | drawn | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.5000 | 0.5005 | 0.5072 | 0.5008 | 0.5094 | 0.5005 | 0.5005 | 0.5005 |
| 1 | 0.5208 | 0.5209 | 0.5287 | 0.5210 | 0.5308 | 0.5205 | 0.5210 | 0.5209 |
| 2 | 0.5417 | 0.5415 | 0.5493 | 0.5414 | 0.5513 | 0.5407 | 0.5415 | 0.5414 |
| 3 | 0.5625 | 0.5619 | 0.5709 | 0.5617 | 0.5728 | 0.5606 | 0.5620 | 0.5618 |
| 4 | 0.5833 | 0.5828 | 0.5910 | 0.5826 | 0.5931 | 0.5816 | 0.5829 | 0.5827 |
| 5 | 0.6042 | 0.6032 | 0.6127 | 0.6029 | 0.6146 | 0.6015 | 0.6033 | 0.6031 |
| 6 | 0.6250 | 0.6238 | 0.6332 | 0.6233 | 0.6351 | 0.6218 | 0.6239 | 0.6237 |
| 7 | 0.6458 | 0.6442 | 0.6550 | 0.6436 | 0.6567 | 0.6417 | 0.6444 | 0.6441 |
| 8 | 0.6667 | 0.6652 | 0.6750 | 0.6645 | 0.6769 | 0.6627 | 0.6653 | 0.6651 |
| 9 | 0.6875 | 0.6856 | 0.6968 | 0.6848 | 0.6986 | 0.6827 | 0.6858 | 0.6855 |
| 10 | 0.7083 | 0.7062 | 0.7173 | 0.7053 | 0.7190 | 0.7030 | 0.7064 | 0.7061 |
| 11 | 0.7292 | 0.7267 | 0.7392 | 0.7256 | 0.7408 | 0.7230 | 0.7268 | 0.7265 |
| 12 | 0.7500 | 0.7476 | 0.7590 | 0.7465 | 0.7608 | 0.7440 | 0.7478 | 0.7474 |
| 13 | 0.7708 | 0.7681 | 0.7810 | 0.7668 | 0.7827 | 0.7640 | 0.7682 | 0.7679 |
| 14 | 0.7917 | 0.7887 | 0.8014 | 0.7873 | 0.8031 | 0.7843 | 0.7889 | 0.7885 |
| 15 | 0.8125 | 0.8091 | 0.8235 | 0.8077 | 0.8250 | 0.8044 | 0.8093 | 0.8089 |
| least step | 0.0208 | 0.0204 | 0.0198 | 0.0203 | 0.0200 | 0.0199 | 0.0204 | 0.0204 |
| largest step | 0.0208 | 0.0209 | 0.0221 | 0.0209 | 0.0219 | 0.0210 | 0.0210 | 0.0209 |

| corner | x_err_pts | least V(G4A, G4B) (V) | Q5 least VSD (V) | lift (V) | tail least (V) | diode gm/Id (/V) |
|---|---|---|---|---|---|---|
| tt | 0.186 | 0.556 | 0.550 | 0.270 to 0.330 | 0.261 | 29.79 |
| ss_hot | 0.350 | 0.483 | 0.444 | 0.272 to 0.332 | 0.260 | 22.42 |
| ss_cold | 0.403 | 0.345 | 0.356 | 0.270 to 0.330 | 0.262 | 38.57 |
| ff_hot | 0.614 | 0.810 | 0.759 | 0.272 to 0.333 | 0.261 | 22.33 |
| ff_cold | 0.300 | 0.673 | 0.676 | 0.270 to 0.330 | 0.263 | 37.75 |
| sf | 0.176 | 0.581 | 0.527 | 0.270 to 0.330 | 0.261 | 29.77 |
| fs | 0.196 | 0.533 | 0.572 | 0.270 to 0.330 | 0.261 | 29.83 |

The extracted table agrees with the schematic's (run T1b) to within 0.0006 at every code and corner.

## Layout

The cell is drawn by `TranslinearCell::build` from four blocks, each a `DeviceRow` or an `RppdString` of
its own, placed flat in one cell.

| block | contents | ties |
| --- | --- | --- |
| core | a dummy, the 17 quad units in one common-centroid row, the 18 chain devices of the four LAM groups, a dummy | n+ ring on S4 in the core's n-well, p+ ring on VSS outside it |
| PMOS switches | per bit the inverter's PMOS, the pull-up and the transmission gate's PMOS, a dummy at each end | n+ ring on VDD in its own n-well, p+ ring on VSS |
| NMOS switches | per bit the inverter's NMOS and the transmission gate's NMOS, a dummy at each end | p+ ring on VSS |
| lift | 12 rppd bars in series with a dummy bar at each end | p+ ring on VSS |

The LAM groups sit to the right of the common-centroid units, in the order LAM0 to LAM3. The switch rows
stand above the core, whose gate tracks face them, and the lift stands to their right. The blocks are
2 um apart, so the core's well (S4) and the switches' well (VDD) are more than the kit's 1.8 um apart
for wells of different nets.

Nets between blocks run on Metal3 verticals, with a Via2 on each block's Metal2 track of the net, or a
Via1, a Metal2 pad and a Via2 on a Metal1 ring side. These nets are:

- G4A and SG0 to SG3, from the core to both switch rows
- LAM0 to LAM3 and LAMB0 to LAMB3, between the switch rows
- VSS, from the core's p+ ring to both switch rows and to the lift's ring
- S4, from the core's n+ ring to the lift's lower end

VDD leaves the lift's upper end on Metal3, runs across above the switches and drops onto the PMOS
switches' n+ ring. Every vertical has its own x, so a Via2 never sits under another net's Metal3. The
power routes start on the ring sides that the rows label, not on shapes looked up after drawing. A fault
that leaves a ring out then still builds, and fails in DRC or LVS.

The quad's Metal3 verticals cross the core's own tracks, and G4A and the group gates pass over D5A, D5B
and S5 with no via. At DC this coupling does not matter, and the control path settles far slower than the
ring runs.

The inner nodes of a chain take no track. `DeviceRow` joins a net that lies on just two facing columns
of neighbouring slots, and is no port, with a Metal1 bridge just below the devices. The 13 inner nodes of
the LAM chains are joined this way, and the core keeps nine Metal2 tracks (G4A, G4B and SG0 to SG3 above,
S5, D5A and D5B below), which the cargo test `chain_nodes_take_no_track` holds. The cell is DRC-, LVS-
and PEX-clean in runs 9 and 10.

The cell's bounding box is 82.18 um x 56.23 um, 4621 um2 (build/gds/quad.gds after `make views`). The
plan gives the translinear cell with its trim 2500 um2 ("merloom: architecture", section 2, area budget),
so the cell is over its budget by 2121 um2. The core row with its rings is 82.2 um wide and 26.0 um high
(2133 um2), because its 37 devices stand side by side at a pitch of 2.12 um. The switch rows and the
lift above it cover 979 um2 and take only the left 43.4 um of that width, so 1510 um2 of the box is
empty. Most of it is the strip to the right of the lift (38.7 um x 30.3 um, 1173 um2), and the rest lies
beside the NMOS switches and in the gaps between blocks. The core row alone would fit the budget.

## Earlier version

The first version of the cell (branch i10-bench, commit 358ab3e) had units of w 16 um, l 1 um, ng 2, a
fixed 2 um segment on Q5A and groups of 1, 2, 4 and 8 segments of w 2 um, l 1 um, one finger each. Its
drawn lambda was (25 + code) / 48, with the nominal code 7 (2/3). The 2 um segments carry more current
per um than the 8 um fingers of its units, so lambda at code 7 measured 0.682 to 0.699 on the schematic,
and every step was 8 to 19 % larger than drawn (run T1). Row quad_transfer then failed at ff_hot (1.068
points) and ff_cold (1.149 points), and met at the other corners (0.548 to 0.832). Sampled
sigma(lambda)/lambda was 1.57 % at tt and 2.02 % at ss_cold (runs T2 and T3), with 13 of 40 samples over
1.0 point at each. The n-well comparison at ss_cold gave the diode nodes 50 mV more at the nominal
point with the well on S4 (run T4). A copy of that netlist with the units in 2 um fingers gave lambda
0.6670 at code 7 at tt and ff_cold (run T6), which pointed to the finger width. The redesign above
replaced the segments with chains of unit fingers.

## Commands

Runs T1b to T4b were made on branch i10-doc at commit 84099e1 (the tip of i10), after `make views`,
with ngspice 45.

| run | command | what it gives |
| --- | --- | --- |
| T1b | `signoff sim signoff/primitives.toml quad --schematic --samples 0 -j 3 --out /tmp/i10-doc/corners` (46 s wall) | the seven corners |
| T2b | `signoff sim signoff/primitives.toml quad --schematic --samples 40 --corner tt -j 3 --out /tmp/i10-doc/samples_tt` (4 min 11 s) | 40 samples at tt, seeds 1 to 40, mos_tt_mismatch and res_typ_mismatch |
| T3b | the same with `--corner ss_cold --out /tmp/i10-doc/samples_ss_cold` (4 min 32 s) | 40 samples at ss_cold |
| T4b | `ngspice -b` on T1b's ss_cold deck (benches/quad.sp behind mos_ss, res_wcs, -40 C and vdd 1.08), once with build/spice/quad.spice and once with the copy whose quad bodies and dummies are on VDD, each with the kit's .spiceinit beside it, then `python3 python/merloom/quad_transfer.py --schematic NETLIST --log run.log` on each | the n-well comparison. The run on S4 repeats T1b's ss_cold figures to every printed digit |
| S0 | ngspice DC decks of single sg13_lv_pmos devices at VSG 0.3 V, VSD 0.6 V, at tt, ff -40 C, ss -40 C and ff 125 C (scratch, not committed) | current per W/L against the 16 um / 1 um unit |
| | `make size` | the sizing report's LAM table |
| T1 to T6 | the earlier version's runs, on branch i10-bench at commit 358ab3e | the figures of Earlier version |

The sigma intervals use the chi-square distribution with 39 degrees of freedom, and the sample
statistics of runs T2b and T3b were taken from each sample's post.log in Python. Neither step is in the
repository. The sigma/mean that signoff prints for row lambda_mismatch (0.0138 and 0.0178) agrees.

## What was run and what was not

Run: the bench on the schematic at the seven corners, 40 samples at tt and at ss_cold, and the n-well
variant at ss_cold, all on the cell as drawn now. Study run S0 was made on single devices, with scratch
decks.

Not run:
- Samples at any corner but tt and ss_cold.
- The n-well comparison at any corner but ss_cold.
- The leakage at 125 C apart from the rest, in the trim or in the lift.
- The model's own gm/Id of the new unit (run T5 of the earlier version read it for the ng 2 unit).
- The converter. The bench's sources are ideal copies of I0, and its levels stand for the converter's
  tolerances.

ngspice prints the r3_cmc warning "V(i1,c) voltage is greater than specified by vmax" (and the same for
V(i2,c)) for the lift's bars at all seven corners, and "singular matrix" warnings that name nodes of the
lift. signoff does not count them, and we did not trace them further.
