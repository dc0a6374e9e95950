# Output buffer

The output buffer turns the ring's differential output into a CMOS clock on OUT. An NMOS pair
feeds two PMOS diodes. Each diode is copied twice, so that O is pulled up by INN's current and
pulled down by INP's current through an NMOS mirror, and OB is the same with the sides swapped. O
and OB swing close to both rails whatever the input common mode, because they are driven by
currents. Each drives one inverter, and a weak cross-coupled pair between the two inverters'
outputs pulls their edges together. That takes out the extra delay of the mirrored path. Two more
inverters drive OUT, and OB's side has one as a matching load.

The pair is NMOS because the ring's common mode is one PMOS VSG below VDD (0.52 V at ss_cold to
0.93 V at ff_hot in the bench), where a PMOS pair has no tail headroom. The tail is biased from the
bias cell's IBUF2 output (2 uA at tt) through a diode and a 1 : 5 mirror, so the buffer's current
follows the constant-gm reference rather than a self-biased node that would move with the input
common mode.

| port | |
|---|---|
| VDD, VSS | supply |
| INP, INN | the ring's differential output |
| OUT | CMOS clock, high while INP is above INN |
| IBUF2 | takes the bias's IBUF2 current into the tail's diode |

Device sizes (w / l in um, fingers):

| part | size |
|---|---|
| IBUF2 diode | 2 / 1 |
| tail | 5 diode units, 10 / 1, 5 |
| pair | 4 / 0.25, 2 |
| PMOS diodes and their copies | 2 / 0.5 |
| NMOS mirrors | 1 / 0.5 |
| first inverters (N / P) | 0.5 / 1.0 |
| cross-coupled pair (N / P) | 0.3 / 0.6 |
| second inverters (N / P) | 1 / 2 |
| output driver (N / P) | 2.5 / 5 |

Every inverter has l 0.13 um.

## Bench

benches/buffer.sp drives INP and INN with sines around a common mode made by a PMOS diode (w 4 um,
l 1 um, two fingers) at 4 uA, the stand-in for a ring load, and feeds IBUF2 from a 2 uA source. OUT
drives cout. Four cases are run at each corner: 134.85 and 175.15 MHz (155 MHz -+13 %), each with
a differential peak-to-peak swing of 0.15 and 0.4 V. For each case the deck prints every crossing
of 10, 50 and 90 % of VDD, interpolated between the 20 ps time points, and the cell's average
supply current over 40 to 80 ns.

The post script (python/merloom/buffer_duty.py) leaves out the first three rising edges and takes
the duty cycle as the mean of high time over period at 50 % over the full cycles that follow. It
prints the least and the greatest over the cases (duty_min_pct, duty_max_pct), the slowest 10 to
90 % rise and fall (t_rise_ps, t_fall_ps) and the greatest supply current (idd_ua). When OUT makes
fewer than three full cycles after settling in any case it prints toggled = 0 and no duty cycle.

## Results

Seven corners, schematic (run buffer-1, `signoff sim signoff/vco.toml buffer --schematic -j 2`).
Run buffer-2, the same command on the tree of commit a76b10d, repeats it to every printed digit.

| corner | common mode (V) | duty min / max (%) | rise / fall (ps) | supply (uA) |
|---|---|---|---|---|
| tt | 0.709 | 50.42 / 50.94 | 59.6 / 52.4 | 57.3 |
| ss_hot | 0.585 | 50.45 / 51.23 | 84.2 / 76.3 | 48.8 |
| ss_cold | 0.525 | 50.27 / 50.82 | 74.9 / 68.0 | 39.5 |
| ff_hot | 0.928 | 50.63 / 51.89 | 60.8 / 52.7 | 98.4 |
| ff_cold | 0.862 | 50.42 / 50.86 | 46.6 / 41.1 | 72.6 |
| sf | 0.735 | 50.54 / 51.12 | 58.2 / 53.7 | 57.0 |
| fs | 0.685 | 50.31 / 50.78 | 61.3 / 51.9 | 57.2 |

The greatest duty cycle is at 175 MHz with the least swing in every corner. Rise and fall times
are read from 20 ps time points, so they are good to about 20 ps.

| row | figure | bound | worst on the schematic (buffer-1) |
|---|---|---|---|
| buffer_duty_low | buffer.duty_min_pct at every corner | at least 45 % | 50.27 (ss_cold) |
| buffer_duty_high | buffer.duty_max_pct at every corner | at most 55 % | 51.89 (ff_hot) |

## Buffer with O only

Without OB's side and the cross-coupled pair, the mirrored path's delay shows in the duty cycle.
We ran that variant (study run buffer-o1) in the same bench as the cell:

| corner | O only, duty min / max (%, run buffer-o1) | as drawn, duty min / max (%, run buffer-1) |
|---|---|---|
| tt | 51.07 / 54.67 | 50.42 / 50.94 |
| ss_hot | 50.47 / 54.39 | 50.45 / 51.23 |
| ss_cold | 49.87 / 51.97 | 50.27 / 50.82 |
| ff_hot | 52.37 / 59.22 | 50.63 / 51.89 |
| ff_cold | 51.60 / 55.26 | 50.42 / 50.86 |
| sf | 51.47 / 55.30 | 50.54 / 51.12 |
| fs | 50.53 / 53.90 | 50.31 / 50.78 |

With O alone the greatest duty cycle is 59.2 % at ff_hot, over the 55 % of buffer_duty_high, and
55.3 % at ff_cold and sf. At every corner the greatest is at 175.15 MHz with the least swing, as in
the drawn cell, which stays within 51.9 %.

The run is `ngspice -b benches/study/buffer_o_only.sp` in build/study/buffer_o_only/CORNER at each
of the seven corners, made as in the design note "Constant-gm bias", section Results (corner.inc from
the bias bench's run folder), then `python3 python/merloom/buffer_duty.py --log run.log`. The deck
holds a copy of the cell without OB's copies and mirror, its two inverters and the cross-coupled
pair, and must be made again if the cell changes. An earlier figure for this variant came from
prototype runs that are not in the repository and is replaced by run buffer-o1.

## Weak points

- The supply current is 40 to 98 uA, most of it in the four PMOS copies and the inverters' crowbar
  current at ff_hot, against the block's 400 uA. A smaller tail was not tried.
- The tail current comes from a bench source, not from the bias cell, in this bench.
- Mismatch was not simulated. An offset at the pair shifts the duty cycle most at the least swing.
