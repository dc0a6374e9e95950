# Constant-gm bias

The bias is a beta multiplier whose gm-defining pair is PMOS, like the ring's loads. The diode P1
and the wide device P2 (four times P1) carry equal currents set by a cascoded NMOS mirror, and R_B
sits between VDD and P2's source. P1 then has gm = c / R_B, with c = 2 (1 - 1/sqrt(4)) = 1.0 in
strong inversion and ln 4 = 1.39 in weak inversion, and a single reference unit at the same current
density has a fifth of that gm, because P1 is five units. The ring's f follows 1 / (R_B C) when its
loads run at that density. P2's body is on its own source, so it needs a well of its own.

## Circuit

| parameter (ConstantGm) | value |
|---|---|
| unit PMOS | w 2 um, l 1 um |
| current per unit at tt (design) | 0.5 uA |
| P1 / P2 | 5 / 20 units |
| R_B | 2 rppd bars of w 0.5 um, l 24 um, 24.7 kohm at tt with the heads |
| NMOS mirror N1, N2 and the IREF sink | 2 units of w 2 um, l 4 um each |
| NMOS cascodes NC1, NC2 and NCREF | 2 units of w 2 um, l 2 um each |
| IBIAS / IBUF2 sources | 2 / 4 PMOS units on PG |
| ISW sink | 6 NMOS units on NG under 6 cascode units on NC |

R_B uses the control path's bar, so R_B, R_x and the lift all follow the same sheet resistance.

N1 and its cascode NC1 are stacked diodes under P2 (nodes NG and NC). N2 sits under P1 through
NC2, and the IREF sink NREF through NCREF, both cascodes with their gates on NC. The cascodes hold
the drains of N1, N2 and NREF at the same voltage (NG, D2 and DREF in the voltage budget below), so
the two branches and I_REF agree at any supply.

| port | |
|---|---|
| VDD, VSS | supply |
| IREF | sinks I_REF, 2.5 uA at tt, from the FC trim's PMOS diode |
| IBIAS | sources 1 uA at tt into the control path's NMOS diode |
| IBUF2 | sources 2 uA at tt into the output buffer's NMOS diode |
| ISW | sinks I_SW, 7.5 uA at tt, from the bottom of the ring's R_SW |

The start-up has a node RUN, pulled up by a PMOS copy of P1 (five units on PG) and held low by a
long NMOS (w 0.15 um, l 20 um) whose gate is KICK. An inverter makes KICK from RUN. While KICK is
high, a long NMOS (w 0.15 um, l 40 um) passes current from PG into NG, which turns on N1 and through
the mirror P1. When the copy's current beats the hold, RUN rises, KICK falls, and the hold and the
kick turn off. RUN then sits at VDD with no load and KICK at VSS, so the start-up carries no
current. A gate capacitor from RUN to VSS and one from KICK to VDD (w 2 um, l 2 um each) make the
latch power up with KICK high on a rising supply. The kick is weaker than the hold, so the kick
alone cannot flip the latch while the supply is too low for the reference to hold itself. A third long
NMOS (w 0.5 um, l 1 um) on KICK holds IREF low during the start. IREF is the FC trim's gate line, about
10 pF of bank gates, which I_REF alone would slew for microseconds in the block (design note "VCO top
schematic", section "Start-up").

The kick goes into NG, not into NC at the top of the stack. Into NC its gate drive falls as NC
rises towards two VGS (0.76 V at ss_cold when running, run bias-nodes), and the start is slower.
With the kick moved to NC and the cell otherwise as drawn (study run bias-k1), the reference still
starts at every corner, but later, and at ss_cold close to the row's 2.0 us:

| start from the ramp's start (us) | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| kick into NG, as drawn (run bias-1) | 0.948 | 1.029 | 1.230 | 0.600 | 0.823 | 0.962 | 0.937 |
| kick into NC (run bias-k1) | 1.080 | 1.100 | 1.841 | 0.602 | 0.952 | 1.120 | 1.042 |

This note used to quote a failed start into NC with a unit of w 4 um, l 2 um. The netlist and deck
of that run are not in the repository, so its figure is taken out and run bias-k1 stands in its
place.

### Earlier form

The earlier form had no cascodes, three R_B bars and the mirror at l 2 um. We ran it again from a
copy of its netlist (study run bias-p1):

| earlier form (run bias-p1) | tt, 1.2 V | ss_cold, 1.08 V | ss_cold, 1.32 V |
|---|---|---|---|
| N1's drain, NG (V) | 0.281 | 0.341 | 0.344 |
| N2's and the sink's drains (V) | 0.803 | 0.626 | 0.859 |
| P1's branch over P2's | 1.27 | 1.19 | 1.31 |
| I_REF (uA) | 2.474 | 1.482 | 1.804 |

The unequal drains put P1's branch 19 to 31 % above P2's, and I_REF rose by 22 % from 1.08 V to
1.32 V at ss_cold. The cascoded form moves it by at most 2.8 % (run bias-x).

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

The unit runs in moderate inversion (I R_B is 62.5 mV at tt, above the weak-inversion 47 mV), so
I_REF should lie between the two laws. Their envelope is 0.577 to 1.813 of the 2.5 uA design value,
1.44 to 4.53 uA. Neither law holds the process corners' mobility and slope factor, so 10 % is added
on each side. The window is 1.3 to 5.0 uA, and the rows bias_iref_low and bias_iref_high hold I_REF
to it. The derivation does not depend on the mirror's form, so the window is unchanged.

The window in current is not the window in f. The ring's f follows gm / C, and gm at the
reference's density is c / R_B, so the bias passes on R_B's spread and the change of c over the
corners. The measured gm of P1 spreads 1.256 over the seven corners (42.40 uS at ss_hot to
53.25 uS at ff_cold, run bias-1), close to the bars' own 1.254 (27.62 to 22.03 kohm), because c is
nearly the same at those two corners. Of the FC trim's 1.288 this leaves 1.288 / 1.256 = 1.026 to
the ring, for the spread of its capacitance.

## Voltage budget at ss_cold

Node voltages at the DC point (run bias-nodes, 1.08 V, -40 C):

| stack | drop | V |
|---|---|---|
| P1 branch | VSG of P1 | 0.459 |
| | VDS of NC2 | 0.260 |
| | VDS of N2 (D2) | 0.361 |
| P2 branch | I R_B | 0.046 |
| | VSD of P2 | 0.275 |
| | VGS of NC1 | 0.394 |
| | VGS of N1 (NG) | 0.365 |
| IREF | VDS of NCREF | 0.260 |
| | VDS of NREF (DREF) | 0.361 |

The fixed part of P2's stack (I R_B and the two NMOS diodes) is 0.805 V of the 1.08 V, which
leaves P2 0.275 V, enough in moderate inversion. The plan's estimate was 0.93 V for the whole stack.
The cascodes' VDS is set by P1's VSG and the trim's diode, 0.26 V here with the bench's stand-in.

## Bench

benches/bias.sp holds two copies of the cell, each loaded by stand-ins: a PMOS diode of five
reference units on IREF (the FC trim's diode), an NMOS diode of w 4 um, l 2 um on IBIAS (the control
path's) and one of w 2 um, l 1 um on IBUF2 (the buffer's), each through an ammeter. The first copy
sits on a DC supply, and a nodeset on PG and NC takes its operating point to the running state. It
gives iref_ua, ibias_ua, ibuf_ua and idd_ua (the cell and its loads). The second copy sits on a
ramp from 0 to VDD in 1 us with no initial condition, and its I_REF is printed at every time point
of a 3 us transient. The transient uses Gear integration because with the trapezoidal rule the
ammeter current rang by 6 % from step to step at ss_cold.

gm and R_B are measured by differences, so the bench needs no device parameter and can run on an
extracted netlist. A copy of P1 (five units, drain and gate on PG's voltage through a controlled
source) has its VSG stepped by -1, 0 and +1 mV in a DC sweep, and gm is the central difference of
its current. A copy of the two bars sits at R_B's own terminal voltages, and R_B is its voltage
over its current. The probes have a supply of their own and are solved with reltol 1e-6. The copy's
current at the unstepped bias is P1's branch current (p1_ua) and the bar copy's current is P2's, so
the bench also shows the two branch currents. The probes repeat the unit's and the bar's sizes, so
they must be changed with the struct.

The post script (python/merloom/bias_start.py) prints gm_rb, gm_us, rb_kohm and p1_ua from the
probes. It takes 90 % of the DC copy's I_REF as the level and prints t_start_us, the interpolated
time after which the ramp copy's I_REF stays at or above it, measured from the ramp's start. It
prints started = 1 with it, or started = 0 and no time when I_REF is below the level at the end of
the run. A garbled sample or probe line, a missing DC current or probe, gm probe steps other than
-s, 0 and +s, a copy whose current does not rise with VSG, no current through the bar copy, or fewer
than two samples fail the run.

## Results

| run | command |
|---|---|
| bias-1 | `signoff sim signoff/vco.toml bias --schematic -j 2` |
| bias-nodes | the ss_cold, ss_hot, ff_hot and ff_cold decks of bias-1 with a print of the node voltages after op, `ngspice -b` |
| bias-x | `signoff sim signoff/crossings.toml bias --schematic -j 2` |
| bias-mc | `signoff sim signoff/vco.toml bias --schematic --samples 40 --corner tt -j 2` |
| bias-opgm | the tt deck of bias-x with a print of @n.xdc.xp1.nsg13_lv_pmos[gm] after op, `ngspice -b` |
| bias-study | a netlist of the reference with ammeters in both branches and the bench's probes, seven corners and the four off-supply crossings, DC only, `ngspice -b` |
| bias-fault | `signoff sim signoff/vco.toml bias --schematic -j 2` on a copy of the tree with tests/faults/startup_removed.patch applied and `make views` |
| bias-2 | bias-1's command again on the tree of commit a76b10d; it repeats bias-1 to every printed digit |
| bias-k1 | `ngspice -b benches/study/bias_kick_nc.sp` at the seven corners, then `python3 python/merloom/bias_start.py --log run.log` (study, not in CI) |
| bias-p1 | `ngspice -b benches/study/bias_plain_mirror.sp` at tt and ss_cold (study, not in CI) |

The study decks read their corner lines from corner.inc in the run folder. For each corner, after
run bias-2:

```
mkdir -p build/study/DECK/CORNER && cd build/study/DECK/CORNER
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
sed '/^\.include cells\.spice/,$d' ../../../signoff/vco.sim.bias/spec/bias/CORNER/run.sp > corner.inc
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../../../benches/study/DECK.sp > run.log
```

Deck bias_kick_nc.sp holds a copy of the cell with the kick's source on NC, and bias_plain_mirror.sp
a copy of the earlier form as merloom wrote it at commit e1999fa, with an ammeter in each branch.
Both copies must be made again if the cell changes.

Seven corners, schematic (run bias-1). The branch ratio is p1_ua over the bar copy's current.

| corner | I_REF (uA) | IBIAS (uA) | IBUF2 (uA) | supply with loads (uA) | start (us) | P1 / P2 branch | gm R_B |
|---|---|---|---|---|---|---|---|
| tt | 2.540 | 1.055 | 2.103 | 10.78 | 0.948 | 1.0014 | 1.1712 |
| ss_hot | 2.972 | 1.221 | 2.433 | 12.57 | 1.029 | 1.0000 | 1.1709 |
| ss_cold | 1.695 | 0.697 | 1.388 | 7.17 | 1.230 | 0.9983 | 1.1536 |
| ff_hot | 3.892 | 1.629 | 3.250 | 16.57 | 0.600 | 1.0036 | 1.1819 |
| ff_cold | 2.292 | 0.971 | 1.936 | 9.78 | 0.823 | 1.0031 | 1.1727 |
| sf | 2.530 | 1.053 | 2.099 | 10.74 | 0.962 | 1.0012 | 1.1722 |
| fs | 2.548 | 1.057 | 2.107 | 10.81 | 0.937 | 1.0016 | 1.1705 |

I_REF lies inside the window at every corner, closest to its lower end at ss_cold (1.69 against
1.3 uA). The two branches agree within 0.4 %. The reference reaches 90 % by 0.60 to 1.23 us from
the ramp's start.

gm R_B of P1 is 1.154 to 1.182, a spread of 1.0245 over the seven corners. At tt it is 1.171
against 1.0 and 1.39 for the two limits, as expected in moderate inversion. @m[gm] of P1 at tt
gives 47.506 uS against 47.505 uS from the difference (run bias-opgm). One reference unit has a
fifth of P1's gm, so its gm R_B is 0.234 at tt. The current per unit (p1_ua / 5) is 0.508 uA at tt,
0.339 uA at ss_cold and 0.778 uA at ff_hot, and the ring's loads must run at that density (in uA
per unit of w 2 um, l 1 um) to share c.

At the ten crossings (run bias-x) I_REF is 1.74 to 3.90 uA, the start 0.60 to 1.23 us, the branches
agree within 0.5 %, and gm R_B is 1.129 to 1.204. The supply moves I_REF by at most 2.8 %:

| corner pair | I_REF at 1.08 V (uA) | I_REF at 1.32 V (uA) | change |
|---|---|---|---|
| ss, wcs, -40 C | 1.695 (ss_cold) | 1.736 (ss_cold_hi) | +2.4 % |
| ss, bcs, -40 C | 2.187 | 2.248 | +2.8 % |
| ss, bcs, 125 C | 3.828 | 3.897 | +1.8 % |
| ff, bcs, 125 C | 3.845 (ff_hot_lo) | 3.892 (ff_hot) | +1.2 % |
| ff, wcs, -40 C | 1.740 | 1.770 | +1.7 % |
| ff, wcs, 125 C | 2.989 | 3.022 | +1.1 % |

Over 40 fixed-seed mismatch samples at tt (run bias-mc) I_REF has a mean of 2.535 uA and a sigma
of 0.079 uA, sigma/mean 3.1 %, from 2.37 to 2.67 uA. gm_rb in those runs is no measure of the
cell, because the probes are bench devices with mismatch of their own.

## Unit size and inversion level

A unit deeper in weak inversion was tried in run bias-study, with the cascoded mirror of this note
and R_B chosen for I_REF near 2.5 uA at tt.

| unit (w / l, um) | R_B | gm R_B at tt | seven-corner spread | P1 + P2 gate area (um2) |
|---|---|---|---|---|
| 2 / 1 (kept) | 2 bars of l 24 um | 1.171 | 1.0245 | 50 |
| 3 / 1.5 | 2 bars of l 24 um | 1.169 | 1.019 | 112 |
| 4 / 2 | 2 bars of l 24 um | 1.167 | 1.016 | 200 |
| 8 / 2 (half the density) | 3 bars of l 14 um | 1.221 | 1.013 | 400 |

The spread follows the length more than the inversion level. gm R_B rises with the supply (1.154
at ss_cold against 1.173 at ss_cold_hi, runs bias-1 and bias-x), because P2's drain moves with VDD while P1's
sits at its own VSG, and a longer P2 feels that less. We kept the unit of w 2 um, l 1 um. Its spread
is inside the 3 % target, and the larger units put 4 to 8 times the gate capacitance on PG, which
slows the start. With the unit of w 4 um, l 2 um the bench (bias-1's command on that design) gave
1.94 us at ss_cold against the row's 2.0 us.

## Fault startup_removed

The patch leaves the start-up out of the netlist. The reference then leaves its zero-current state
by leakage alone. At ss_cold and ff_cold I_REF is still below 90 % at 3 us (0.14 nA and 15 nA), the
post script prints started = 0, and row startup_bias fails there (its schematic item, which the
fault check judges, and the goal on it). At tt, sf and fs the
reference starts at 2.45 to 2.60 us, past bias_start's 2.0 us, and at ss_hot and ff_hot within the
row (1.24 and 0.58 us, run bias-fault).

## Rows

| row | figure | bound | worst on the schematic (bias-1) |
|---|---|---|---|
| bias_iref_low | bias.iref_ua at every corner | at least 1.3 uA | 1.695 (ss_cold) |
| bias_iref_high | bias.iref_ua at every corner | at most 5.0 uA | 3.892 (ff_hot) |
| startup_bias | bias.started at every corner | at least 1 | 1 |
| bias_start | bias.t_start_us at every corner | at most 2.0 us | 1.230 (ss_cold) |

Each is a stretch row of cell bias with a goal on its schematic figure until the cell has a layout,
except startup_bias. That row binds now, so that the fault can fail its schematic item, and its
layout item waits under the locked startup rows; the goal on its schematic figure gates it
meanwhile.
bias.gm_rb is printed and holds no row.

## Weak points

- The unit is in moderate inversion, so c is 1.17 and not ln 4. The ring's loads must match the
  unit's current density, not only its gm, to share c at every corner.
- The IREF stand-in is five reference units. The FC trim's input bank has W/L near 2 and sits at a
  higher VSG, which takes from NCREF's 0.26 V at ss_cold. The bias ran with the trim itself only in
  the ring study (run ring-b1 of the design note "Ring oscillator", section "Ring on the bias"),
  where ITAIL at code 8 came within 1 % of bias-1's I_REF at every corner. NCREF's margin was not
  printed there.
- The gm and R_B probes are schematic devices at the cell's node voltages. On an extracted netlist
  they give the kit model's gm and R_B at the extracted bias, not the drawn devices' own.
- I_REF's mismatch (3.1 % sigma at tt) passes on to the ring's current, and the FC trim has to take
  it as part of its range.
- The bench's DC copy relies on a nodeset on PG and NC to find the running state.
