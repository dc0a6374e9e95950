# Ring oscillator

The ring has four differential interpolating stages. Each stage sums an early pair, driven by the
previous stage, and a late pair, driven through an extra buffer, into one load. The half period is
N (t_d + x t_b), so t_min = N t_d and t_int = N t_b (eqn. 2 of "Interpolating ring VCO with V-to-f
linearity compensation"). The design point is I_EE = 10 uA a stage and 155 MHz at x = 0.40 at tt,
with t_min = 2 t_int (lambda = 2/3, eqn. 11).

## Circuit

The loads are triode PMOS devices (w 1 um, l 0.5 um) whose gate BP comes from a replica inside the
ring. The replica is one more load device in series with a PMOS diode (w 8 um, l 0.25 um) from its
drain to BP, fed by a copy of IBUF. The diode keeps the replica deep in triode, and a load carrying
the tail current drops about the replica's VSD (about 0.16 V at tt). The outputs therefore sit
close to VDD, which leaves the stage tails at least 0.42 V at ss_cold.

A diode load beside a cross-coupled pair was tried first. With a swing large enough for eqn. 2 to
hold (0.5 V), the common mode sits one VSG below VDD and the tails had 0.08 to 0.11 V at ss_cold
at the sizes that reach 155 MHz. The ctl budget asks for 0.15 to 0.2 V there. With a small cross
ratio the swing fell to 0.2 V, and 1/f was no longer linear in x (3.9 % worst residual), because
the interpolation became one of phase rather than of delay.

Each buffer is one NMOS pair with a tail mirrored from the IBUF diode (w 4 um, l 2 um, 1 : 1) and
the same triode loads. IBUF = 10 uA, so each buffer carries 10 uA and the replica 10 uA.

Every output node carries an NMOS in inversion for oxide capacitance and an NMOS held off (gate,
source and body on VSS) for junction capacitance. The buffers' nodes carry smaller ones, and their
size sets t_int.

Ports of ring:

| port | |
|---|---|
| VDD, VSS | supply |
| TE1 .. TE4 | early pairs' common sources; a sink of (1 - x) I_EE each |
| TL1 .. TL4 | late pairs' common sources; a sink of x I_EE each |
| IBUF | current in, 10 uA; sets the buffer tails and the replica |
| OUTP, OUTN | last stage's outputs |

The subcircuits are ring_stage, ring_buf and ring, from the Ring struct (src/vco/ring.rs). They are
written to build/spice/ring.spice. The ring holds 80 transistors.

Device sizes (w / l in um, one finger each):

| part | device | size |
|---|---|---|
| stage | early and late pairs | 2 / 0.13 |
| | triode loads | 1 / 0.5 |
| | oxide capacitor | 2.6 / 0.8 |
| | junction capacitor (off) | 10 / 0.13 |
| buffer | pair | 1 / 0.13 |
| | tail | 4 / 2 |
| | triode loads | 1 / 0.5 |
| | oxide capacitor | 0.6 / 0.8 |
| | junction capacitor (off) | 2.4 / 0.13 |
| bias | IBUF diode and replica sink | 4 / 2 |
| | replica diode | 8 / 0.25 |

The control path's replica stages (NMOS pairs w 8 um, l 0.25 um, PMOS diode loads) do not match
this ring. The pairs here are w 2 um, l 0.13 um, and the outputs sit at 1.12 V at tt (operating
point, x = 0.40), not one VSG below VDD. The replicas must be redrawn to the ring's pairs and
common mode before the ctl margins mean anything for the stage tails.

## Bench

benches/ring.sp drives the tails from bench current sources of fixed value (parameter iee) and IBUF
from one more (parameter ibuf). The FC trim is emulated until fc_trim joins, by scaling every tail
source and IBUF by 1.017^(code - 8). Each point starts from its own operating point: the sources
are altered and tran runs without uic, with a kick of about 1 fC into OUTP at 0.1 ns. reltol is
1e-4 and the step at most 20 ps. The deck prints the first 19 rising crossings of OUTP - OUTN,
the supply current averaged over the window and the least tail voltages of stage 1.

python/merloom/ring_fit.py takes f from the 8 periods after the 10th, refuses a step longer than
T/200 and a point that has not settled to 0.01 % before the window, and fits a least-squares line
of 1/(2f) against the five x (eqn. 2). It prints t_min_ns, t_int_ns, lambda_opt, fit_err_pct,
f at each x, f_fc0_mhz, f_fc8_mhz and f_fc15_mhz at x = 0.40, settle_periods, idd_ua and
tail_min_v.

## Results

Runs: ring-0 is `ngspice -b` of benches/ring.sp with the tt models (17 crossings, before the
window moved); ring-1 is `signoff sim signoff/vco.toml ring --schematic -j 2` with the window after
the 8th period; ring-2 is the same command on the committed bench.

Run ring-2: `signoff sim signoff/vco.toml ring --schematic -j 2`, schematic, seven corners, fixed
bench currents.

| corner | t_min (ns) | t_int (ns) | lambda_opt | fit residual (%) | f at x = 0.40 (MHz) | f, FC 0 / 15 (MHz) | settling (periods) | supply (uA) | least tail (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.677 | 1.321 | 0.670 | 0.22 | 155.78 | 145.49 / 165.31 | 5 | 114.7 | 0.613 |
| ss_hot | 3.128 | 1.578 | 0.665 | 0.21 | 132.82 | 123.88 / 140.93 | 5 | 112.2 | 0.489 |
| ss_cold | 2.582 | 1.237 | 0.676 | 0.18 | 162.69 | 151.90 / 172.65 | 4 | 110.7 | 0.418 |
| ff_hot | 2.816 | 1.474 | 0.656 | 0.49 | 146.34 | 136.83 / 155.21 | 8 | 118.9 | 0.822 |
| ff_cold | 2.330 | 1.129 | 0.674 | 0.27 | 179.54 | 168.28 / 190.01 | 6 | 118.1 | 0.747 |
| sf | 2.630 | 1.277 | 0.673 | 0.17 | 159.04 | 148.49 / 168.80 | 4 | 114.2 | 0.588 |
| fs | 2.715 | 1.350 | 0.668 | 0.24 | 153.40 | 143.27 / 162.77 | 5 | 115.3 | 0.635 |

The supply current is the largest of the seven points, at FC code 15, and includes IBUF.

lambda_opt spans 0.656 to 0.676 against the LAM range with a code to spare at each end (0.521 to
0.792), so both lambda rows hold at every corner. f at the nominal code spans 132.8 to 179.5 MHz,
a ratio of 1.352. The FC rows miss at ff_cold (168.3 MHz at code 0) and ss_hot (140.9 MHz at code
15) with fixed currents. Two effects add up there:

- f follows the tail current only as about I^0.5. Over the 16 codes f moves by 1.136 at tt, not
  the 1.288 of the current. The replica's VSD grows with the current, so the swing grows too.
- With fixed currents, temperature moves f by the triode loads' mobility: f falls from ff_cold
  to ff_hot by 1.23 and from ss_cold to ss_hot by 1.22.

The constant-gm bias will raise the current when hot, which works against the second effect. The
first one remains: a replica that holds the swing to a fixed fraction of a reference would make f
follow the current. This is the main open point of the ring.

## Calibration pilot

One frequency point on the schematic (80 transistors, the operating point, the kick and a 200 ns
transient at a 20 ps step) took 7.2 CPU-s at tt: 50.3 CPU-s for the seven points of the bench
(run ring-0, `ngspice -b` of benches/ring.sp with the tt models, build/ringrun). The ring settles
to 0.01 % within 4 to 8 periods (run ring-2), measured from the kick as the first period within
0.01 % of the window's. Single periods after that scatter by up to 1.3e-4 (run ring-1 at fs),
which is the solver's error at reltol 1e-4. It does not reach the 8-period window's average.

A point of the calibration needs 10 settling and 8 window periods, about 120 ns at 155 MHz. Stopped
at the 19th crossing, the ring alone costs about 4.3 CPU-s a point. If the whole block holds
about 4 times the ring's devices, a point would take about 17 CPU-s at the ring's cost per device,
and 16 points a calibration about 280 CPU-s. The 55 calibrations in CI would take about 15,000
CPU-s against the plan's 4,400. These are scaled figures. The block was not simulated.

## Weak points and what was not run

- The FC rows miss at two corners with fixed currents, and f follows the current only as I^0.5.
- The node capacitance split (fF of oxide and of junction on a node) was not measured. The
  capacitor devices were sized for frequency and t_int, and the ratio of 2 : 1 is not shown.
- The second frequency method (a window four times longer) was not run.
- The crossings were not run, and the ring bench is not yet in signoff/crossings.toml.
- `merloom size` does not yet print the measured spread, and no CSV of the runs is written.
- The control path's replica stages do not match this ring.
