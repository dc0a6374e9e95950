# Output buffer

The output buffer turns the ring's differential output into a CMOS clock on OUT. The ring's outputs
sit close to VDD, 0.054 to 0.143 V below it (bench out, run top-o3), because its loads are triode PMOS
devices that drop only the swing. A pair with PMOS diode loads has no room there, so the buffer has
two stages.

The pre-amplifier is an NMOS pair (w 2 um, l 0.5 um) with a tail of 10 uA and a load of four rppd bars
(about 50 kohm at tt) on each side. At balance each load carries 5 uA and drops about 0.25 V, and
the pair's gain, gm R, comes to about 7 at tt for the pair in weak inversion (5 uA over n U_T, times
50 kohm). The drop is the bias's current times rppd, as the ring's V_SW is, so it follows the corners
as V_SW does.
The pair is narrow, because its drain now swings and its gate-drain capacitance loads the ring's last
stage through the Miller effect.

The current-mode stage takes the pre-amplifier's drains, A2 in place of INP and A1 in place of INN. Its
NMOS pair feeds two PMOS diodes. Each diode is copied twice, so that O is pulled up by one side's
current and pulled down by the other side's through an NMOS mirror, and OB is the same with the sides
swapped. With the pre-amplifier's gain the pair steers most of its tail even at the ring's least
swing, so O and OB swing from rail to rail. Each drives one inverter, and a weak cross-coupled pair between the two
inverters' outputs pulls their edges together. That takes out the extra delay of the mirrored path. Two
more inverters drive OUT, and OB's side has one as a matching load.

Both tails are biased from the bias cell's IBUF2 output (2 uA at tt) through one diode, each with a
1 : 5 mirror, so the buffer's current follows the constant-gm reference.

| port | |
|---|---|
| VDD, VSS | supply |
| INP, INN | the ring's differential output |
| OUT | CMOS clock, high while INP is above INN |
| IBUF2 | takes the bias's IBUF2 current into the tails' diode |

Device sizes (w / l in um, fingers):

| part | size |
|---|---|
| IBUF2 diode | 2 / 1 |
| pre-amplifier tail | 5 diode units, 10 / 1, 5 |
| pre-amplifier pair | 2 / 0.5 |
| pre-amplifier loads | 4 rppd bars of 0.5 / 24 in series, a dummy bar at each end |
| current-mode tail | 5 diode units, 10 / 1, 5 |
| current-mode pair | 4 / 0.25, 2 |
| PMOS diodes and their copies | 2 / 0.5 |
| NMOS mirrors | 1 / 0.5 |
| first inverters (N / P) | 0.5 / 1.0 |
| cross-coupled pair (N / P) | 0.3 / 0.6 |
| second inverters (N / P) | 1 / 2 |
| output driver (N / P) | 2.5 / 5 |

Every inverter has l 0.13 um.

## Bench

benches/buffer.sp drives INP and INN with sines whose common mode sits a fixed drop below VDD, and
feeds IBUF2 from a 2 uA source. OUT drives cout. The drops, 0.05 and 0.15 V, and the differential
peak-to-peak swings, 0.08 and 0.52 V, bracket what the ring gives in bench out over every corner, the
control window, the code ends and the mismatch samples (run top-o3: 0.054 to 0.143 V below VDD, and a
differential peak of 0.058 to 0.252 V). Eight cases are run at each corner: 134.85 and 175.15 MHz (155 MHz -+13 %), each
swing and each drop. For each case the deck prints every crossing of 10, 50 and 90 % of VDD,
interpolated between the 20 ps time points, and the cell's average supply current over 40 to 80 ns.

The post script (python/merloom/buffer_duty.py) leaves out the first three rising edges and takes
the duty cycle as the mean of high time over period at 50 % over the full cycles that follow. It
prints the least and the greatest over the cases (duty_min_pct, duty_max_pct), the slowest 10 to
90 % rise and fall (t_rise_ps, t_fall_ps) and the greatest supply current (idd_ua). When OUT makes
fewer than three full cycles after settling in any case it prints toggled = 0 and no duty cycle.

## Results

Seven corners, schematic (run buffer-4, `signoff sim signoff/vco.toml buffer --schematic`):

| corner | duty min / max (%) | rise / fall (ps) | supply, most (uA) |
|---|---|---|---|
| tt | 50.31 / 50.70 | 58.7 / 52.0 | 68.4 |
| ss_hot | 50.32 / 51.07 | 83.7 / 76.0 | 62.2 |
| ss_cold | 50.11 / 50.44 | 73.6 / 67.6 | 52.9 |
| ff_hot | 50.48 / 52.65 | 66.3 / 56.5 | 129.8 |
| ff_cold | 50.33 / 50.63 | 45.7 / 40.7 | 79.9 |
| sf | 50.38 / 50.86 | 56.9 / 53.0 | 67.5 |
| fs | 50.23 / 50.58 | 60.6 / 51.6 | 69.5 |

The least duty cycle is at 134.85 MHz with the greatest swing, and the greatest at 175.15 MHz with
the least swing, at every corner. The supply current is greatest with the least swing, where O and OB
slew slowly through the first inverters' threshold. In the block, where the ring swings more at
ff_hot, the buffer draws 101.9 uA there (design note "VCO top schematic", bench parts). Rise and fall
times are read from 20 ps time points, so they are good to about 20 ps.

| row | figure | bound | worst on the schematic (buffer-4) |
|---|---|---|---|
| buffer_duty_low | buffer.duty_min_pct at every corner | at least 45 % | 50.11 (ss_cold) |
| buffer_duty_high | buffer.duty_max_pct at every corner | at most 55 % | 52.65 (ff_hot) |

## Buffer with O only

Without OB's side and the cross-coupled pair, the mirrored path's delay shows in the duty cycle.
We ran that variant (study run buffer-o3) in the same bench as the cell:

| corner | O only, duty min / max (%, run buffer-o3) | as drawn, duty min / max (%, run buffer-4) |
|---|---|---|
| tt | 50.05 / 52.71 | 50.31 / 50.70 |
| ss_hot | 49.65 / 53.53 | 50.32 / 51.07 |
| ss_cold | 49.05 / 50.51 | 50.11 / 50.44 |
| ff_hot | 51.06 / 63.65 | 50.48 / 52.65 |
| ff_cold | 50.51 / 52.82 | 50.33 / 50.63 |
| sf | 50.25 / 53.20 | 50.38 / 50.86 |
| fs | 49.87 / 52.29 | 50.23 / 50.58 |

With O alone the greatest duty cycle is 63.6 % at ff_hot, at 175.15 MHz with the least swing, over
the 55 % of buffer_duty_high. The drawn cell stays within 52.7 % there.

The run is `ngspice -b benches/study/buffer_o_only.sp` in build/study/buffer_o_only/CORNER at each
of the seven corners, with corner.inc cut from run buffer-4's deck of the corner as the design note
"Constant-gm bias" shows in section Results, then `python3 python/merloom/buffer_duty.py --log
run.log`. The deck holds a copy of the cell without OB's copies and mirror, its two inverters and the
cross-coupled pair, and must be made again if the cell changes.

## Mismatch

On the block, OUT follows the ring in every one of 40 fixed-seed samples at tt and at ff_cold with
VCTL at 0.45 V (row out_running_samples, run top-o3). The buffer's own bench with the same seeds
(run buffer-m2, `signoff sim signoff/vco.toml buffer --schematic --corner tt,ff_cold --samples 40`)
toggles in every sample and case, but its duty cycle spreads:

| corner | duty_min_pct over the samples (%) | duty_max_pct over the samples (%) | supply, most (uA) |
|---|---|---|---|
| tt | 30.6 to 53.6 | 47.4 to 73.3 | 64.7 to 74.2 |
| ff_cold | 34.5 to 53.5 | 47.5 to 68.9 | 74.2 to 87.7 |

The spread comes from the pre-amplifier pair's offset and from the current-mode stage, whose copies
and mirrors set how fast O and OB slew up against down. The two were not run apart. No row holds the
duty cycle under mismatch, because the counter counts rising edges only.

## Weak points

- The supply current is 40.9 to 101.9 uA in the block at VCTL 0.60 V (design note "VCO top
  schematic", run top-p2), against the plan's 60 uA line, and up to 129.8 uA in this bench with the
  least swing at ff_hot.
- The pre-amplifier's rppd loads add 144 um2 of rppd, so the buffer's area estimate (451 um2 at 40 %
  devices) is over its 300 um2 budget.
- The duty cycle under mismatch spreads to 30.6 to 73.3 % over the cases (above).
- The tails' current comes from a bench source, not from the bias cell, in this bench.
