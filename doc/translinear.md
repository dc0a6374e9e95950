# Translinear cell

The translinear cell is the gate-coupled quad of Fig. 3 of "Interpolating ring VCO with V-to-f linearity
compensation", with a lambda trim and its own lift. It is drawn by `TranslinearCell` (src/prim/translinear.rs)
and built as the gallery cell quad by `translinear_cell()` in src/gallery.rs.

The diodes Q4A and Q4B take the converter's two currents, 2 v I0 and 2 (1 - v) I0, and share the source S4.
The output pair Q5A and Q5B has its gates on the diodes' gates and its sources on the tail node S5. It
splits the tail current into x and 1 - x, with x = lambda v / (1 + (lambda - 1) v) (eqn. 8). All quad
devices sit in one n-well tied to S4, so the loop cancels the slope factor n ("merloom: architecture",
section 2, Translinear cell). At the nominal bias (I0 = 1 uA, diode sum 2 uA, tail 2.5 uA) every unit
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

| part | devices (sg13_lv_pmos unless stated) | area |
| --- | --- | --- |
| Q4A, Q4B | 4 units each, unit w 16 um, l 1 um, ng 2 | 64 um2 each |
| Q5A, fixed | 3 units and one 2 um segment, gates on G4A | 50 um2 |
| Q5A, switched | groups of 1, 2, 4 and 8 segments (w 2 um, l 1 um a segment, one finger each) | 2 um2 a segment |
| Q5B | 6 units, gates on G4B | 96 um2 |
| switches | for each group a transmission gate from G4A (NMOS and PMOS, w 0.5 um, l 0.5 um), a pull-up to VDD (PMOS w 0.5 um, l 0.5 um) and an inverter for its LAM bit | |
| lift | 12 rppd bars in series, w 0.5 um, l 24 um | |

## Unit size from mismatch

The units are sized for mismatch ("Design review of the merloom plan", R3-1). The target is
sigma(lambda)/lambda of at most 3 % at tt and at ss_cold. A threshold error dVT in any one of the four
devices moves lambda by gm/Id times dVT, so with independent devices

```
sigma(lambda) / lambda = A_VT sqrt(1/A_Q4A + 1/A_Q4B + 1/A_Q5A + 1/A_Q5B) x gm/Id
```

where gm/Id = 1 / (n U_T) in weak inversion. The kit's PMOS coefficient is A_VT = 2.2 mV um
(sg13g2_lv_pmos_delvto_mm in sg13g2_moslv_mismatch.lib, the file that the mos_*_mismatch sections of
cornerMOSlv.lib load). At the nominal code Q5A has 50 + 7 x 2 = 64 um2, so the root is
sqrt(3/64 + 1/96) = 0.2394 /um and A_VT times it is 0.527 mV. The beta term (A_beta 0.33 % um) is
0.08 %, which adds less than 0.01 % in quadrature, and is left out below.

| corner | diode gm/Id (run T1) | n (U_T 25.9 mV at 27 C, 20.1 mV at -40 C) | estimate | sampled, 40 samples | 95 % interval of the sampled figure |
| --- | --- | --- | --- | --- | --- |
| tt | 29.84 /V | 1.30 | 1.57 % | 1.57 % (run T2) | 1.29 to 2.02 % |
| ss_cold | 38.64 /V | 1.29 | 2.03 % | 2.02 % (run T3) | 1.66 to 2.60 % |

The bench takes gm/Id from the diodes' VSG at 0.99 and 1.01 of the nominal current. The model's own
gm/Id of Q4A (run T5) is 29.78 /V at tt and 38.58 /V at ss_cold. The estimate and the samples agree to
within 1 %, far inside the samples' interval. Both corners meet 3 %, and the upper end of the interval
at ss_cold (2.60 %) does too. 3 sigma of lambda at ss_cold is 0.042, against a LAM range of 0.146 below
and 0.167 above the nominal code.

## LAM trim

The A side has 3 units (48 um of width) and one always-on 2 um segment fixed, plus four groups of 1,
2, 4 and 8 segments. The B side has 48 segments' worth (96 um). By the drawn widths lambda(code) =
(25 + code) / 48, from 0.521 at code 0 to 0.833 at code 15, in steps of 0.0208. Code 7 gives 2/3, the
lambda of eqn. 11, and is the nominal code.

A group is on when its LAM bit is high: its transmission gate joins the group's gate to G4A. When the bit
is low the pull-up holds the gate on VDD, 0.26 to 0.34 V above S5, so the group is off with its gate
beyond its source. No DC current flows through a switch, so an on group's gate sits exactly on G4A.

The trim table below is lambda = x / (1 - x) at v = 0.5 and the nominal level (run T1, schematic). The
sizing report's column is the LAM table that `make size` printed at commit 358ab3e. That report still
uses 26 fixed and 50 B units with 1.4 % of leak in each off segment, not the cell's widths, so its
column differs from the drawn one. Its table will follow the struct.

| code | sizing report | drawn | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 0.5242 | 0.5208 | 0.5236 | 0.5270 | 0.5234 | 0.5292 | 0.5253 | 0.5242 | 0.5233 |
| 1 | 0.5439 | 0.5417 | 0.5468 | 0.5494 | 0.5460 | 0.5529 | 0.5501 | 0.5479 | 0.5461 |
| 2 | 0.5636 | 0.5625 | 0.5699 | 0.5719 | 0.5687 | 0.5767 | 0.5749 | 0.5716 | 0.5689 |
| 3 | 0.5834 | 0.5833 | 0.5930 | 0.5943 | 0.5913 | 0.6005 | 0.5997 | 0.5953 | 0.5918 |
| 4 | 0.6031 | 0.6042 | 0.6162 | 0.6168 | 0.6140 | 0.6243 | 0.6245 | 0.6189 | 0.6146 |
| 5 | 0.6228 | 0.6250 | 0.6393 | 0.6392 | 0.6367 | 0.6481 | 0.6493 | 0.6426 | 0.6374 |
| 6 | 0.6425 | 0.6458 | 0.6625 | 0.6617 | 0.6593 | 0.6719 | 0.6742 | 0.6663 | 0.6602 |
| 7 | 0.6622 | 0.6667 | 0.6856 | 0.6841 | 0.6820 | 0.6957 | 0.6990 | 0.6900 | 0.6831 |
| 8 | 0.6820 | 0.6875 | 0.7088 | 0.7066 | 0.7046 | 0.7196 | 0.7239 | 0.7138 | 0.7059 |
| 9 | 0.7017 | 0.7083 | 0.7319 | 0.7290 | 0.7273 | 0.7434 | 0.7487 | 0.7375 | 0.7287 |
| 10 | 0.7214 | 0.7292 | 0.7551 | 0.7515 | 0.7499 | 0.7672 | 0.7736 | 0.7612 | 0.7516 |
| 11 | 0.7411 | 0.7500 | 0.7783 | 0.7739 | 0.7726 | 0.7911 | 0.7984 | 0.7849 | 0.7744 |
| 12 | 0.7608 | 0.7708 | 0.8014 | 0.7964 | 0.7953 | 0.8149 | 0.8233 | 0.8086 | 0.7972 |
| 13 | 0.7806 | 0.7917 | 0.8246 | 0.8189 | 0.8179 | 0.8388 | 0.8482 | 0.8323 | 0.8201 |
| 14 | 0.8003 | 0.8125 | 0.8477 | 0.8413 | 0.8406 | 0.8626 | 0.8730 | 0.8560 | 0.8429 |
| 15 | 0.8200 | 0.8333 | 0.8709 | 0.8638 | 0.8632 | 0.8865 | 0.8979 | 0.8798 | 0.8657 |
| step, code 0 to 15 | 0.0197 | 0.0208 | 0.0232 | 0.0225 | 0.0227 | 0.0238 | 0.0248 | 0.0237 | 0.0228 |

The table is monotonic at every corner, but each measured step is 8 to 19 % larger than drawn. A 2 um
segment of one finger carries more current per um of width than the units' 8 um fingers, and the more
so at ff. Lambda at the nominal code is therefore 0.682 to 0.699, not 0.667, and code 6 is the code
nearest 2/3 at every corner (0.659 to 0.674). The calibration picks its code from the measured curvature
and can absorb this, but the row quad_transfer takes lambda from the drawn widths and misses at ff_hot
and ff_cold (see Results).

Lambda hardly moves with the current level: at code 7 it differs by at most 0.0021 between the levels
0.9 and 1.1 (ff_hot), and by less than 0.0002 at tt and ss_cold (figures lambda_code7_level090 and
lambda_code7_level110 of run T1).

## Lift

S4 sits on a string of 12 rppd bars (w 0.5 um, l 24 um) from VDD, 148 kohm at tt by the kit's sheet
resistance (260 ohm/sq over an effective width of 0.506 um). The diodes' fixed sum 2 I0 flows through
it, so the lift is 0.30 V at the nominal sum. Behind the converter I0 = k VREF / R_x, with R_x an rppd of
the same kind and width, and the lift 2 k VREF R_L / R_x is a resistor ratio at every corner ("merloom:
architecture", section 2, Lift).

A diode lift does not hold, which is why the lift is a resistor ("Design review of the merloom plan",
DR-13). A PMOS diode sized for 0.30 V at tt gives 0.395 V at ss_cold, where the diode nodes fall to about
0.24 V and the converter's copies leave saturation, and 0.154 V at ff_hot, where Q5's tail keeps only
0.15 V, below its 0.2 V. With the resistor the bench measures a lift of 0.270 to 0.332 V over its three
levels at all seven corners (0.300 V times the level, as the ratio gives) and a tail voltage of at least
0.260 V.

At 125 C the lift reads up to 0.5 % above 0.300 V times the level (0.3314 V at ss_hot, level 1.1). We
take this to be the leakage of the n-well on S4, which also flows through R_L. It was not measured
apart.

## N-well on S4

The quad's n-well is tied to S4, not to VDD. With the well on S4 the diodes have no body effect, so
their gates sit higher, and the converter's outputs need less room at ss_cold, the corner where the
1.08 V budget is tightest ("Design review of the merloom plan", R3-3). We compared the two in the bench
at ss_cold (run T4): the same deck on the cell's netlist and on a copy of it in which every quad device's
body, and the dummies' terminals, are on VDD.

| ss_cold, schematic (run T4) | well on S4 (as drawn) | well on VDD |
| --- | --- | --- |
| V(G4A) at code 7, v = 0.5, nominal level | 0.3938 V | 0.3439 V |
| least V(G4A, G4B) over all points | 0.3481 V | 0.2938 V |
| x at code 7, v = 0.5, nominal level | 0.40546 | 0.40671 |
| lambda at code 7 | 0.6820 | 0.6855 |
| x_err_pts | 0.548 | 0.684 |
| least VDD - V(S5) | 0.2630 V | 0.2630 V |

The well on S4 gives the diode nodes 50 mV more at the nominal point and 54 mV more at the worst point,
as the plan's 49 mV foresaw. x at the nominal point moves by 0.13 point, more than the plan's 0.05
point, since lambda at code 7 moves too (0.6820 against 0.6855). We did not trace why. We keep the well
on S4.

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
| points | v x level at codes 0, 7 and 15 (81), the other 13 codes at v = 0.5 and the nominal level, and code 7 at 0.99 and 1.01 of nominal: 96 |
| tolerance | reltol 1e-6 |
| time | 13 s a run (one corner or one sample) |

The deck prints one table of every point (currents and the voltages of VDD, S4, S5, G4A, G4B, D5A, D5B). The
post script reads it and the schematic netlist, checks that each point's sources carry the v and level
that it names (to 1e-6), and prints:

| figure | meaning |
| --- | --- |
| quad.x_err_pts | 100 max \|x - law(v)\| at code 7 over v = 0.25, 0.50, 0.75 and the three levels, with x = I(D5A) / I(tail) and lambda of code 7 from the drawn widths (row quad_transfer) |
| quad.x_err_span_pts | the same over all nine v |
| quad.lambda_code0 to quad.lambda_code15 | x / (1 - x) at v = 0.5 and the nominal level (code 7: row lambda_mismatch) |
| quad.lambda_code{0,7,15}_level{090,110} | the same at levels 0.9 and 1.1 |
| quad.g4_min_v | least V(G4A) or V(G4B) over all points |
| quad.q5_vsd_min_v | least V(S5) - V(D5A) or V(S5) - V(D5B) (row q5_headroom) |
| quad.lift_min_v, quad.lift_max_v | VDD - V(S4), least and greatest |
| quad.tail_v_min_v, quad.tail_v_max_v | VDD - V(S5), least and greatest (row tail_headroom) |
| quad.diode_gm_id | gm/Id of the diodes, ln(I ratio) over the VSG step between levels 0.99 and 1.01 |
| quad.i0_ua | I0 of the bench reference |

The drawn lambda of each code is the width of the Q5A devices on G4A plus that of the groups whose bit
is set, over the width of Q5B. The script reads the widths from the netlist and fails unless every Q5
device has the same l.

Hand checks at tt, code 7, v = 0.5, nominal level (run T1): I(D5A) = 1.03111 uA of a 2.53498 uA tail
gives x = 0.406753 and lambda = 0.406753 / 0.593247 = 0.68564, as the bench prints, and law(2/3, 0.5) =
0.4, so that point is 0.675 point off. R_x = 0.6 V / 1.01399 uA = 591.7 kohm is 48 bars of 12.33 kohm,
which is 260 ohm/sq x 24 um / 0.506 um. The lift is then 2 x 1.01399 uA x 147.9 kohm = 0.300 V,
as printed (0.2700 to 0.3300 V over the levels). Run T5, a separate deck with the one operating point,
gives V(G4A) = 0.6098 V and V(S4) = 0.9000 V there, the bench's values to 0.1 mV, so the tail has
1.2 - 0.8993 = 0.301 V at that point.

## Results

Run T1, schematic, every corner (the locked corners of the specification):

| corner | I0 (uA) | x_err_pts (row: at most 1.0) | x_err_span_pts | lambda, code 7 | least V(G4A, G4B) (V) | q5_vsd_min_v (row: at least 0.1 V) | lift (V) | VDD - V(S5) (V) (row: at least 0.2) | diode gm/Id (1/V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.014 | 0.676 | 0.715 | 0.6856 | 0.560 | 0.550 | 0.270 to 0.330 | 0.261 to 0.335 | 29.84 |
| ss_hot | 0.905 | 0.652 | 0.665 | 0.6841 | 0.487 | 0.445 | 0.272 to 0.331 | 0.260 to 0.337 | 22.45 |
| ss_cold | 0.931 | 0.548 | 0.548 | 0.6820 | 0.348 | 0.356 | 0.270 to 0.330 | 0.263 to 0.334 | 38.64 |
| ff_hot | 1.104 | **1.068** | 1.068 | 0.6957 | 0.814 | 0.759 | 0.272 to 0.332 | 0.262 to 0.339 | 22.39 |
| ff_cold | 1.135 | **1.149** | 1.243 | 0.6990 | 0.676 | 0.676 | 0.270 to 0.330 | 0.263 to 0.334 | 37.81 |
| sf | 1.014 | 0.832 | 0.877 | 0.6900 | 0.584 | 0.527 | 0.270 to 0.330 | 0.262 to 0.335 | 29.81 |
| fs | 1.014 | 0.585 | 0.620 | 0.6831 | 0.536 | 0.572 | 0.270 to 0.330 | 0.261 to 0.335 | 29.88 |

The worst x_err_pts lies at v = 0.5 at every corner, as a lambda offset gives. The least tail voltage
is at level 0.9, code 0, v = 0.82, and the least Q5 source-drain voltage at level 1.1, code 0, v = 0.18,
at every corner.

Samples (runs T2 and T3, 40 seeds, one quad a sample):

| corner | lambda, code 7: mean | sigma | sigma/mean (row lambda_mismatch: at most 0.03) | samples with x_err_pts over 1.0 | worst x_err_pts |
| --- | --- | --- | --- | --- | --- |
| tt | 0.6889 | 0.0108 | 0.0157 | 13 of 40 | 1.555 |
| ss_cold | 0.6861 | 0.0139 | 0.0202 | 13 of 40 | 1.663 |

Row quad_transfer misses at ff_hot (1.068) and ff_cold (1.149). The error is the lambda offset of the
narrow segments above, not curvature: the same deck on a copy of the netlist whose units are drawn with
2 um fingers (w 16 um, ng 8, like the segments) gives lambda 0.6670 at code 7 at tt and ff_cold and
x_err_pts of 0.118 (tt), 0.216 (ss_hot), 0.254 (ss_cold), 0.527 (ff_hot), 0.229 (ff_cold), 0.117 (sf)
and 0.118 (fs) (run T6). At ff_hot lambda is still 0.6727 in that variant, for a cause not traced. We
therefore propose to draw the unit with 2 um fingers (w 16 um, ng 8), so that units and
segments share one finger width and their narrow-width effects cancel in lambda. The area and the
mismatch stay as they are. The cell's sizes were not changed here.

## Layout

## Commands

The runs were made on branch i10-bench at commit 358ab3e, after `make views`, with ngspice 45.

| run | command | what it gives |
| --- | --- | --- |
| T1 | `signoff sim signoff/primitives.toml quad --schematic --samples 0 -j 3 --out /tmp/i10-bench/corners2` (27 s wall) | the seven corners |
| T2 | `signoff sim signoff/primitives.toml quad --schematic --samples 40 --corner tt -j 3 --out /tmp/i10-bench/samples2` (2 min 38 s) | 40 samples at tt, seeds 1 to 40, mos_tt_mismatch and res_typ_mismatch |
| T3 | the same with `--corner ss_cold --out /tmp/i10-bench/samples3` (2 min 42 s) | 40 samples at ss_cold |
| T4 | ngspice on benches/quad.sp less its title, behind `.lib cornerMOSlv.lib mos_ss`, `.lib cornerRES.lib res_wcs`, `.temp -40`, `.param vdd=1.08` and the netlist, once with build/spice/quad.spice and once with the copy whose quad bodies are on VDD, then the post script on each log with `--log` | the n-well comparison |
| T5 | the same header at tt and ss_cold, with the bench's circuit and one operating point at code 7, v = 0.5, printing `@n.xdut.xq4a_N.nsg13_lv_pmos[gm]` and `[ids]` for the four Q4A units | the model's gm/Id |
| T6 | as T4 at all seven corners, on a copy of the netlist with `w=16u l=1u ng=8` in place of `w=16u l=1u ng=2` | the 2 um-finger variant |
| | `make size` | the sizing report's LAM table |

The sigma intervals use the chi-square distribution with 39 degrees of freedom, and the sample
statistics of runs T2 and T3 were taken from each sample's post.log in Python. Neither step is in the
repository.

## What was run and what was not

Run: the bench on the schematic at the seven corners, 40 samples at tt and at ss_cold, the n-well
variant at ss_cold, the model's gm/Id at tt and ss_cold, and the 2 um-finger variant at the seven
corners.

Not run:
- The extracted cell. The layout is being made DRC- and LVS-clean apart, and no `signoff run` was made.
- Samples at any corner but tt and ss_cold, and samples of the 2 um-finger variant.
- The n-well comparison at any corner but ss_cold.
- The off segments' leakage apart from the rest, and the source of the extra lift at 125 C.
- The converter: the bench's sources are ideal copies of I0, and its levels stand for the converter's
  tolerances.

ngspice prints the r3_cmc warning "V(i1,c) voltage is greater than specified by vmax" for the lift's bars
at tt and ss_cold (none at ff_hot). signoff does not count it, and we did not trace it further.
