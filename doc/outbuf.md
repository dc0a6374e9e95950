# Output buffer

The output buffer turns the ring's differential output into a CMOS clock on OUT. An NMOS pair
feeds two PMOS diodes. Each diode is copied twice, so that O is pulled up by INN's current and
pulled down by INP's current through an NMOS mirror, and OB is the same with the sides swapped. O
and OB swing close to both rails whatever the input common mode, because they are driven by
currents. Each drives one inverter, and a weak cross-coupled pair between the two inverters'
outputs pulls their edges together. That takes out the extra delay of the mirrored path, which
alone put the duty cycle at 57 to 62 % at ff_hot with the least swing (prototype runs with O only).
Two more inverters drive OUT, and OB's side has one as a matching load.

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

Seven corners, schematic (run buffer-1, `signoff sim signoff/vco.toml buffer --schematic -j 2`):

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

## Weak points

- The supply current is 40 to 98 uA, most of it in the four PMOS copies and the inverters' crowbar
  current at ff_hot. The block's budget is 400 uA; a smaller tail was not tried.
- The tail current comes from a bench source, not from the bias cell, in this bench.
- Mismatch was not simulated. An offset at the pair shifts the duty cycle most at the least swing.
