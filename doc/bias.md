# Constant-gm bias

The bias is a beta multiplier whose gm-defining pair is PMOS, like the ring's loads. The diode P1
and the wide device P2 (four times P1) carry equal currents set by an NMOS mirror, and R_B sits
between VDD and P2's source, so a PMOS unit at the reference's current density has gm = c / R_B
with c = 2 (1 - 1/sqrt(4)) = 1.0 in strong inversion and ln 4 = 1.39 in weak inversion. The ring's
f then follows 1 / (R_B C) when its loads run at that density. P2's body is on its own source, so
it needs a well of its own.

## Circuit

| parameter (ConstantGm) | value |
|---|---|
| unit PMOS | w 2 um, l 1 um |
| current per unit at tt (design) | 0.5 uA |
| P1 / P2 | 5 / 20 units |
| R_B | 3 rppd bars of w 0.5 um, l 24 um, 37.6 kohm at tt with the heads |
| NMOS mirror N1, N2 and the IREF sink | 2 units of w 2 um, l 2 um each |
| IBIAS / IBUF2 sources | 2 / 4 PMOS units on PG |

R_B uses the control path's bar, so R_B, R_x and the lift all follow the same sheet resistance.

| port | |
|---|---|
| VDD, VSS | supply |
| IREF | sinks I_REF, 2.5 uA at tt, from the FC trim's PMOS diode |
| IBIAS | sources 1 uA at tt into the control path's NMOS diode |
| IBUF2 | sources 2 uA at tt into the output buffer's NMOS diode |

The start-up has a node RUN, pulled up by a PMOS copy of P1 (five units on PG) and held low by a
long NMOS (w 0.15 um, l 20 um) whose gate is KICK. An inverter makes KICK from RUN. While KICK is
high, a long NMOS (w 0.15 um, l 40 um) passes current from PG into NG, which turns on both diodes
at once. When the copy's current beats the hold, RUN rises, KICK falls, and the hold and the kick
turn off. RUN then sits at VDD with no load and KICK at VSS, so the start-up carries no current.
A gate capacitor from RUN to VSS and one from KICK to VDD (w 2 um, l 2 um each) make the latch
power up with KICK high on a rising supply. Without them it powered up in the running state and
the reference stayed at 4 nA at ss_cold (prototype runs). The kick is weaker than the hold, so the
kick alone cannot flip the latch while the supply is too low for the reference to hold itself.

## Design window of I_REF

I_REF follows R_B and the device law. With T in kelvin, I is proportional to T / R_B in weak
inversion (n U_T ln 4 / R_B) and to T^1.5 / R_B^2 in strong inversion (mobility as T^-1.5). rppd
is 286 ohm/sq at wcs and 234 ohm/sq at bcs against 260 at tt, with +2 % at 125 C and -1 % at -40 C.
The ratio to tt at each corner:

| corner | R_B / R_B(tt) | weak inversion | strong inversion |
|---|---|---|---|
| tt, sf, fs | 1.000 | 1.000 | 1.000 |
| ss_hot | 1.122 | 1.182 | 1.214 |
| ss_cold | 1.089 | 0.713 | 0.577 |
| ff_hot | 0.918 | 1.445 | 1.813 |
| ff_cold | 0.891 | 0.872 | 0.862 |

The unit runs in moderate inversion (I R_B is 72 mV at tt, between the weak-inversion 47 mV and
the strong-inversion value), so I_REF should lie between the two laws. Their envelope is 0.577 to
1.813 of the 2.5 uA design value, 1.44 to 4.53 uA. Neither law holds the process corners' mobility
and slope factor, so 10 % is added on each side. The window is 1.3 to 5.0 uA, and the rows
bias_iref_low and bias_iref_high hold I_REF to it.

The window in current is not the window in f. The ring's f follows gm / C, and gm at the
reference's density is c / R_B, so the bias passes on only R_B's spread: 1.259 from ss_hot to
ff_cold. Of the FC trim's 1.288 this leaves 1.288 / 1.259 = 1.023 to the ring, for the spread of
its capacitance and for any change of c with the inversion level over the corners. c was not
measured in this work (no gm run was made); it can move between 1.0 and 1.39 in principle, so a
measured gm R_B at the seven corners is needed before the ring's share is counted as held.

## Voltage budget at ss_cold

Node voltages at the DC point (run bias-nodes, 1.08 V, -40 C):

| stack | drop | V |
|---|---|---|
| P1 branch | VSG of P1 | 0.454 |
| | VDS of N2 (PG) | 0.626 |
| P2 branch | I R_B | 0.050 |
| | VSD of P2 | 0.689 |
| | VGS of N1 (NG) | 0.341 |
| IREF | the trim stand-in's node | 0.626 |

The reference's own stack (VSG of P1 plus VGS of N1) is 0.80 V of the 1.08 V, which leaves 0.28 V,
more than the 0.15 V that the plan's estimate of 0.93 V left.

## Bench

benches/bias.sp holds two copies of the cell, each loaded by stand-ins: a PMOS diode of five
reference units on IREF (the FC trim's diode), an NMOS diode of w 4 um, l 2 um on IBIAS (the control
path's) and one of w 2 um, l 1 um on IBUF2 (the buffer's), each through an ammeter. The first copy
sits on a DC supply, and a nodeset on PG and NG takes its operating point to the running state. It
gives iref_ua, ibias_ua, ibuf_ua and idd_ua (the cell and its loads). The second copy sits on a
ramp from 0 to VDD in 1 us with no initial condition, and its I_REF is printed at every time point
of a 3 us transient. The transient uses Gear integration because with the trapezoidal rule the
ammeter current rang by 6 % from step to step at ss_cold.

The post script (python/merloom/bias_start.py) takes 90 % of the DC copy's I_REF as the level and
prints t_start_us, the interpolated time after which the ramp copy's I_REF stays at or above it,
measured from the ramp's start. It prints started = 1 with it, or started = 0 and no time when
I_REF is below the level at the end of the run. A garbled sample line, a missing DC current or
fewer than two samples fail the run.

## Results

| run | command |
|---|---|
| bias-1 | `signoff sim signoff/vco.toml bias --schematic -j 2` |
| bias-nodes | the ss_cold, tt and ff_hot decks of bias-1 with a print of the node voltages after op, `ngspice -b` |
| bias-x | `signoff sim signoff/crossings.toml bias --schematic -j 2` |
| bias-fault | `signoff sim signoff/vco.toml bias --schematic -j 2` on a copy of the tree with tests/faults/startup_removed.patch applied and `make views` |

Seven corners, schematic (run bias-1):

| corner | I_REF (uA) | IBIAS (uA) | IBUF2 (uA) | supply with loads (uA) | start (us) |
|---|---|---|---|---|---|
| tt | 2.475 | 1.028 | 2.050 | 9.97 | 0.849 |
| ss_hot | 2.583 | 1.061 | 2.116 | 10.50 | 0.835 |
| ss_cold | 1.482 | 0.609 | 1.214 | 6.03 | 1.028 |
| ff_hot | 3.889 | 1.628 | 3.248 | 15.68 | 0.792 |
| ff_cold | 2.569 | 1.088 | 2.170 | 10.27 | 0.853 |
| sf | 2.463 | 1.025 | 2.043 | 9.93 | 0.847 |
| fs | 2.483 | 1.030 | 2.054 | 10.00 | 0.851 |

I_REF lies inside the window at every corner, closest to its lower end at ss_cold (1.48 against
1.3 uA). ss_hot (1.044 of tt) and ff_cold (1.038) lie outside the two laws' bracket for their own
corner, though inside the window, so the laws alone do not predict the process corners. The
reference reaches 90 % by 0.79 to 1.03 us from the ramp's start, at most 0.03 us after the ramp
ends.

At the ten crossings (run bias-x) I_REF is 1.77 to 3.56 uA and the start 0.79 to 1.03 us. The
supply moves I_REF: 1.48 uA at ss_cold with 1.08 V and 1.80 uA at ss_cold_hi with 1.32 V.

## Fault startup_removed

The patch leaves the start-up out of the netlist. The reference then leaves its zero-current state
by leakage alone, because P2 at VSG = 0 still passes four times P1's off current into the loop. At
tt and ff_hot that is fast enough to start within the ramp (0.95 and 0.79 us, run bias-fault). At
ss_cold I_REF is 2.3 nA at 3 us, the post script prints started = 0, and the goal on bias_started
fails; bias_start has no value there. In a prototype run with the same core and 4 us the reference
left the zero state by itself at 3.95 us at ss_cold, so the catch rests on the bench's 3 us.

## Rows

| row | figure | bound | worst on the schematic (bias-1) |
|---|---|---|---|
| bias_iref_low | bias.iref_ua at every corner | at least 1.3 uA | 1.482 (ss_cold) |
| bias_iref_high | bias.iref_ua at every corner | at most 5.0 uA | 3.889 (ff_hot) |
| bias_started | bias.started at every corner | at least 1 | 1 |
| bias_start | bias.t_start_us at every corner | at most 2.0 us | 1.028 (ss_cold) |

Each is a stretch row of cell bias with a goal on its schematic figure until the cell has a layout.

## Weak points

- The NMOS mirror's devices are at l 2 um in weak inversion with unequal drains: N1 at 0.28 V, N2
  and the IREF sink at 0.80 V at tt. P1's branch then carries 2.47 uA and P2's 1.93 uA (from I R_B
  at tt, run bias-nodes), so the effective ratio is not 4, and the supply moves I_REF by 22 %
  between 1.08 V and 1.32 V at ss transistors (run bias-x). Longer NMOS or a cascode on N2 and the
  sink would fix both; this was not tried.
- gm R_B of the unit was not measured, so the ring's 2.3 % share is not yet checked.
- Mismatch was not simulated.
- The bench's DC copy relies on a nodeset on PG and NG to find the running state.
