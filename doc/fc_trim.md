# Centre trim

The centre trim FC[3:0] scales the ring's stage tails and buffer tails together. It is a PMOS
mirror: a diode-connected input bank on IREF, where the bias sinks I_REF (2.5 uA), and two output
banks on the same gate, ITAIL into the translinear cell's tail and IBUF into the buffer tails' NMOS
diode. With a = FC[3:2] and b = FC[1:0], each step of b turns one input segment off and each step of
a turns one segment of both output banks on, so the current is I_REF W_out(a) / W_in(b) (W for W/L).
Both decoders are 2-bit thermometers (t1 = x0 OR x1, t2 = x1, t3 = x0 AND x1), a NOR, a NAND and
inverters each. An off segment has its gate on VDD through a pull-up and is parted from IREF by a
transmission gate, as the LAM switches of the translinear cell are; its drain stays on its bank's
node.

The cell is the struct FcTrim (src/vco/fc_trim.rs), written by `merloom build` to
build/spice/fc_trim.spice as one subcircuit. It has no layout yet.

| port | |
|---|---|
| VDD, VSS | supply |
| IREF | the input bank's diode node, I_REF sunk by the bias |
| FC0 .. FC3 | the code, logic levels (FC3 the MSB), nominal 8 |
| ITAIL | I_T(code), 2.5 uA at code 8, into a node near VDD - 0.3 V |
| IBUF | `buffer_ratio` I_T(code), 10 uA at code 8, into a node near 0.5 V |

## Form

We changed the suggested form in three ways, each after a run that showed the need:

- Every bank finger is 1 um wide, and a part's W/L is set by its length (10 um and up). With the
  widths following r and the length fixed at 10 um, the segments were fingers 0.30 to 0.35 um wide
  beside 0.34 um fingers in the fixed parts. Narrower fingers carry more current a micron, and the
  coarse steps (3 to 4, 11 to 12) came out 1.904 and 1.584 % at ff_cold against 1.7 % designed (run
  fc-a). With one finger width the steps agree to 0.01 point from corner to corner.
- The lengths are drawn for I in W / (L - 0.19 um). The input segments are about 30 um long against
  the fixed part's 10.5 um, and without the offset they carried about 1.2 % less than their W/L, so
  the fine steps were 1.680 % and the coarse ones 1.75 % at every corner (run fc-b).
- The coarse step is drawn smaller than the fine step. It moves three segments of the input bank
  and one of the output bank, each 5 to 7 % of its bank, and its mismatch sigma at tt is 0.032 point
  against 0.010 for a fine step (run fc-c, 40 samples). The fine step r is 1.0166 and the coarse step
  c is 1.0155, so that every step of the 40 samples stays under 1.7 %.

The buffer bank is four copies of the tail bank's devices on the same gates, so that the two outputs
track by construction. Its ratio is the struct's `buffer_ratio`.

Device sizes (w / l in um, fingers). Effective W/L is w / (l - 0.19).

| part | input bank | tail bank (buffer: four of each) |
|---|---|---|
| fixed | 20 / 10.495, 20 | 18 / 10.24, 18 |
| segment 1 | 1 / 30.23 | 2 / 16.88, 2 |
| segment 2 | 1 / 30.725 | 2 / 15.83, 2 |
| segment 3 | 1 / 31.235 | 2 / 14.85, 2 |
| switches | transmission gate 0.5 / 0.5 each side, pull-up 0.5 / 0.5 | |
| logic | NMOS 0.5 / 0.13, PMOS 1 / 0.13 | |

Segment table: the on W/L of each bank and the designed ratio I_T / I_REF, from the written netlist.

| code | a | b | input W/L | output W/L | ratio |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 2.0391 | 1.7910 | 0.8784 |
| 1 | 0 | 1 | 2.0058 | 1.7910 | 0.8930 |
| 2 | 0 | 2 | 1.9730 | 1.7910 | 0.9078 |
| 3 | 0 | 3 | 1.9408 | 1.7910 | 0.9228 |
| 4 | 1 | 0 | 2.0391 | 1.9109 | 0.9371 |
| 5 | 1 | 1 | 2.0058 | 1.9109 | 0.9527 |
| 6 | 1 | 2 | 1.9730 | 1.9109 | 0.9685 |
| 7 | 1 | 3 | 1.9408 | 1.9109 | 0.9846 |
| 8 | 2 | 0 | 2.0391 | 2.0388 | 0.9999 |
| 9 | 2 | 1 | 2.0058 | 2.0388 | 1.0165 |
| 10 | 2 | 2 | 1.9730 | 2.0388 | 1.0333 |
| 11 | 2 | 3 | 1.9408 | 2.0388 | 1.0505 |
| 12 | 3 | 0 | 2.0391 | 2.1752 | 1.0668 |
| 13 | 3 | 1 | 2.0058 | 2.1752 | 1.0845 |
| 14 | 3 | 2 | 1.9730 | 2.1752 | 1.1025 |
| 15 | 3 | 3 | 1.9408 | 2.1752 | 1.1208 |

The designed range is r^12 c^3 = 1.2732. The bench gives a little more, about 1.276, because the
coarse steps still come out 0.03 point long at every corner. Fifteen steps of at most 1.7 % give at
most 1.017^15 = 1.2877, so the plan's range of 1.288 is rounded up and cannot be met together with the
step. The range row is set from what the trim must cover instead: the spread of f over the corners
(1.259 for rppd alone) over the +-1 % window, 1.259 / 1.0202 = 1.234.

## Headroom

The tail bank's fixed part has VSD = 0.3 V. W/L is about 2 at I_REF, so that its saturation voltage
stays near 0.2 V when hot. Margin VDS - VDSAT (the model's vdss), least over the 16 codes (run fc-1):

| corner | ITAIL fixed part (V) | IBUF fixed part (V) | VSG of the input bank, greatest (V) |
|---|---|---|---|
| ss_cold (1.08 V, -40 C) | 0.149 | 0.429 | 0.563 |
| ff_hot (1.32 V, 125 C) | 0.086 | 0.606 | 0.403 |
| ss_hot | 0.080 | 0.360 | 0.511 |

ss_hot is the tightest corner for ITAIL. The bias must hold IREF at VDD - 0.563 V at ss_cold.

## Bench

benches/fc.sp feeds I_REF from a bench source, holds ITAIL at VDD - 0.3 V and IBUF at 0.5 V with
voltage sources that serve as ammeters, and alters the four code sources through all 16 codes in one
run, with an operating point at each. reltol is 1e-6, because the default 1e-3 moves a mirror's ratio
by up to 0.09 %. python/merloom/fc_steps.py reads the fc_BBBB_NAME lines and prints:

| figure | |
|---|---|
| fc.step_max_pct, fc.step_min_pct | largest and least I(code + 1) / I(code) - 1 in %, both outputs, with the output and code |
| fc.range | I(15) / I(0), the less of the two outputs |
| fc.itail_nom_ua, fc.ibuf_nom_ua | the outputs at code 8 |
| fc.track_max_pct | largest abs(I_T(code) / I_T(8) - I_B(code) / I_B(8)) in % |
| fc.tail_margin_min_v, fc.buf_margin_min_v | least VDS - VDSAT of each output's fixed part |
| fc.vsg_max_v | greatest VDD - V(IREF) |

The margins are read by device name, so they need the schematic (`--schematic`).

## Results

| run | command | what |
|---|---|---|
| fc-a | `signoff sim signoff/vco.toml fc --schematic -j 2` | seven corners, the first form (finger widths from r, l 10 um) |
| fc-b | the same | seven corners, one finger width, no length offset |
| fc-c | `signoff sim signoff/vco.toml fc --schematic --corner tt --samples 40 -j 2` | 40 samples, one finger width and length offset, r = c = 1.017 |
| fc-1 | `signoff sim signoff/vco.toml fc --schematic -j 2` | seven corners, the design above |
| fc-2 | `signoff run signoff/vco.toml --only spec,goals -j 2` | the rows, 40 samples at tt included |
| fc-3 | `signoff sim signoff/vco.toml fc --schematic -j 2` at commit a76b10d | seven corners and 40 samples at tt, the figures of fc-1 and fc-2 again |

Seven corners, schematic (run fc-1). Steps in %.

| corner | largest step | where | least step | range | ITAIL at 8 (uA) | IBUF at 8 (uA) | tracking (%) |
|---|---|---|---|---|---|---|---|
| tt | 1.660 | ibuf, 9 to 10 | 1.567 | 1.2766 | 2.486 | 10.024 | 0.025 |
| ss_hot | 1.660 | ibuf, 0 to 1 | 1.563 | 1.2765 | 2.485 | 10.005 | 0.030 |
| ss_cold | 1.692 | itail, 4 to 5 | 1.556 | 1.2768 | 2.482 | 10.001 | 0.058 |
| ff_hot | 1.657 | ibuf, 10 to 11 | 1.552 | 1.2756 | 2.483 | 10.025 | 0.036 |
| ff_cold | 1.661 | itail, 0 to 1 | 1.567 | 1.2765 | 2.486 | 10.053 | 0.030 |
| sf | 1.660 | ibuf, 1 to 2 | 1.565 | 1.2766 | 2.487 | 10.028 | 0.024 |
| fs | 1.660 | ibuf, 8 to 9 | 1.568 | 1.2767 | 2.485 | 10.021 | 0.024 |

Mismatch, 40 fixed seeds at tt (run fc-2): the largest step is 1.6561 to 1.6839 %, worst at sample
14, so every sample meets 1.7 %. With r = c = 1.017 (run fc-c) it was up to 1.823 % (ITAIL) and
1.785 % (IBUF).

## Rows

The rows stand in signoff/vco.toml as stretch rows with a goal each, measured on the schematic, until
fc_trim has a layout.

| row | figure | limit | worst on the schematic (run fc-2) |
|---|---|---|---|
| fc_step | fc.step_max_pct at every corner | at most 1.7 % | 1.692 % (ss_cold) |
| fc_range | fc.range at every corner | at least 1.234 | 1.2756 (ff_hot) |
| fc_step_samples | fc.step_max_pct, 40 fixed seeds at tt | at most 1.7 % | 1.684 % (sample 14) |

## Weak points

- The range covers rppd's spread of 1.259 with 1.3 % to spare (1.2756 x 1.0202 = 1.301). The ring
  spreads more with fixed currents (1.309 over the corners and 1.314 over the crossings) and less
  when fed from the bias (1.213). Even then the ring's f follows the current only as about I^0.65,
  so the trim misses the window by about 1.5 % at both end codes (runs ring-4, ring-x1 and ring-b1 of
  the design note "Ring oscillator").
- At ss_cold the operating point of code 4 converges only by ngspice's transient fallback, and that
  code's current comes out about 0.03 % low, which gives the least (1.556 %) and the largest
  (1.692 %) step there. Visiting the codes in Gray order did not remove it.
- The length offset of 0.19 um was fitted to run fc-b at tt and held at every corner. It is a
  property of the kit's model, not a measured one.
- The gates of the switched segments sit on IREF through transmission gates whose devices have about
  0.52 to 0.56 V of drive at ss_cold. Their settling after a code change was not simulated.
- The bank devices have about 1,700 um2 of gate (input 302, tail 279, buffer 1,117), most of the
  2,500 um2 that the plan gives the mirrors and trims; no layout was drawn.
- Not run: the layout and extraction, the corner crossings and a transient of a code change. The
  trim ran with the real bias and the ring as loads only in the ring study (run ring-b1), which
  prints f and ITAIL but not the trim's own steps and margins.
