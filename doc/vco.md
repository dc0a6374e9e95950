# VCO top schematic

The block vco joins the five parts that have their own notes: the constant-gm bias (doc/bias.md), the
centre trim fc_trim (doc/fc_trim.md), the control path (doc/ctl.md), the ring (doc/ring.md) and the
output buffer (doc/outbuf.md). It is self-biased. Every current comes from the bias, and no bench source
stays between two parts. The generator is `Vco` in src/vco/top.rs, and `merloom build` writes it to
build/spice/vco.spice with all its subcircuits. The block has no layout yet.

| port | |
|---|---|
| VDD, VSS | supply, 1.2 V nominal |
| VCTL | control voltage, 0.45 to 0.75 V |
| VREF | reference, 0.60 V |
| LAM0 .. LAM3 | lambda code, logic levels, nominal 8 |
| FC0 .. FC3 | centre code, logic levels, nominal 8 |
| OUT | CMOS output into cout (20 fF) |

The calibration picks the LAM and FC codes at the supply and temperature of the moment, and the codes
hold the centre only there. It is run again after the supply changes.

## How the parts join

| net | from | to | at tt |
|---|---|---|---|
| IREF | bias, cascoded NMOS sink | fc_trim's PMOS input diode | 2.5 uA |
| IBIAS | bias, PMOS source | the control path's bias chain and I0 reference | 1 uA |
| IBUF2 | bias, PMOS source | outbuf's NMOS diode | 2 uA |
| ISW | bias, cascoded NMOS sink | the bottom of the ring's R_SW | 7.5 uA |
| S5 | fc_trim's ITAIL | Q5's tail in the translinear cell | 2.5 uA at FC 8 |
| IBUF | fc_trim's IBUF | the ring's buffer tails, replica and swing amplifier | 10 uA at FC 8 |
| TE1 .. TE4, TL1 .. TL4 | the control path's tail mirrors | the ring's early and late pairs | (1 - x) and x of 10 uA |
| RP, RN | the ring's last stage | outbuf's inputs | |

The FC code scales ITAIL and IBUF together. ITAIL is Q5's tail, so the code scales every stage tail
through the tail mirrors (4 units of output for each unit of diode), and the split x stays set by the
translinear cell. I_SW does not follow the code, as the ring's swing loop needs. In the control path's
own bench Q5's tail is a PMOS copy of I0 and replica pairs load the mirrors. In the block Q5's tail is
ITAIL and the ring itself loads the mirrors, so the block uses the cell ctl_core, which is ctl without
those two parts, from the same generator.

The bias's I_SW output is new with the top. It is a cascoded copy of the reference's NMOS diode, six
units of 1.25 uA, beside the IREF sink. The ring's own bench fed 8 uA from an ideal source, so V_SW is
about 6 % lower in the block than in the ring's bench.

vco_meter is vco with one supply port for each part (VDD_BIAS, VDD_TRIM, VDD_CTL, VDD_RING,
VDD_OUTBUF), written by the same code. A Rust test holds its devices and nets to vco's except the
supplies. Bench parts puts an ammeter on each. A part's current is what enters its own supply pin, so
the stage tails and I_SW count in the ring (they flow from the ring's loads and R_SW), ITAIL, IBUF and
I_REF in the trim, and IBIAS and IBUF2 in the bias.

## Tail cascodes

The first joined block bent f against VCTL far more than the parts' benches promised: 1.68 to 2.17 % of
centre of end-line error at the nominal codes (run top-s1), where the control path's own bench gives
0.03 % for x through McNeill's eqn. 2 and the ring's fit is within 0.15 %. The DC split x in the block
was right (0.143, 0.266, 0.402, 0.556 and 0.731 at VCTL 0.45 to 0.75 V, run top-dc). The cause is the
capacitance on the ring's tail nodes. The tail mirrors' cascodes were w 32 um, l 2 um, and their drains
are the stage tails, so during each switching event the pairs draw charge from that node rather than
from the mirror, and the interpolation weight is no longer x. The ring's own bench with 40 fF added on
each tail node turns its f against x from convex to concave, with a fit error of 1.11 % instead of
0.15 % (run ring-c1).

A smaller cascode needs a higher gate, because VGS rises as w shrinks and as l falls below 1 um (reverse
short-channel effect), and the converter's cascodes cannot share the raised gate. The tail cascodes
therefore sit on a gate of their own, NCT, the VGS of a second narrow diode (w 1 um, l 24 um) fed like
NC. Five sizes were tried (runs c1 to c5, each in a copy of the tree with the gallery's sizes changed,
not committed):

| run | tail cascode (w / l, fingers) | gate | end-line error tt / ss_cold / ff_hot (% of centre) | least margin (mV) | ctl_odd worst (%) |
|---|---|---|---|---|---|
| top-s1 (margin and ctl_odd from run ctl-r3 of the control path's note) | 32 / 2 um, 4 | NC | 1.91 / 1.92 / 1.68 | 14 | 0.020 |
| c1 | 8 / 0.5 um, 4 | NC | 0.39 at tt | -60, mirror outputs in triode | 0.165 |
| c2 | 16 / 1 um, 2 | NCT, l 12 um | 1.12 / 1.22 / 0.90 | 22 | 0.017 |
| c3 | 8 / 0.75 um, 1 | NCT, l 16 um | 0.71 / 0.84 / 0.59 | 22 | 0.019 |
| c4 | 8 / 0.5 um, 4 | NCT, l 20 um | 0.47 / 0.58 / 0.40 | 13 | 0.019 |
| c5 | 4 / 0.5 um, 2 | NCT, l 24 um | 0.27 / 0.36 / 0.21 | 8.5 | 0.022 |

The block keeps c5. The error is the curvature before trim, at LAM code 8, and the calibration trims
most of it with the LAM code. The price is margin: the early tail's mirror output at ss_cold keeps
8.5 mV and the tail cascode at ss_hot 10 mV (run c5, ctl bench), against 14 mV for the old mirror
output. NCT is a long diode's VGS, which rises less at -40 C and more at 125 C than a cascode's needs,
so the two ends pull apart. A gate that follows the mirror diode's own voltage would win that margin
back.

## Start-up

The first power-up run missed the startup row at ss_cold, with no cycle by 3.2 us (run top-u0), and took
2.47 us at tt. The bias itself had started by 1.3 us. The FC trim's gate line IREF carries the banks'
gates, of order 10 pF for 1,700 um2 of gate, and I_REF alone (1.7 uA at ss_cold) slews it for
microseconds. IBUF and the tails stay low meanwhile, the swing loop cannot pull BP down, and the ring's
outputs sit near 0.09 V until about 2.5 us. The bias's start-up now also holds IREF low through a long
NMOS (w 0.5 um, l 1 um) while KICK is high, so the trim starts fully on and settles from below once the
reference runs. The fault startup_removed removes it with the rest of the start-up.

| corner | FC 0 (us) | FC 15 (us) |
|---|---|---|
| tt | 1.194 | 1.140 |
| ss_cold | 1.714 | 1.559 |
| ff_hot | 1.853 | 1.903 |

The table gives the time from the start of the 1 us VDD ramp to OUT's 8th cycle (bench pwrup, run
top-u1). The bench has no initial condition and forces no node, and VCTL and VREF ramp with VDD. A cycle
counts once OUT has been above 0.7 VDD, fallen below 0.3 VDD and risen above 0.7 VDD again, so OUT
riding the ramp is no cycle, and the run stops at the 8th. Under startup_removed the block sees no
cycle by 3.2 us at tt and ss_cold, and starts by leakage at ff_hot (1.84 and 1.89 us, run top-uf). The
bias bench's rows still hold with the pull-down: I_REF 1.695 to 3.912 uA, start 0.76 to 1.35 us (run
top-b1).

## Results

Bench sweep measures f against VCTL and the FC code at LAM code 8 (run top-s2). Every point of every
corner oscillates and settles within 7 periods, and f is measured over 4 periods after 8. The bench now
waits 10 periods, after the crossings below.

| corner | f at 0.45 V | f at 0.60 V, FC 8 | f at 0.75 V | FC 0 | FC 15 | end-line error (%) | tune up / down (%) | supply, most (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 172.9 | 157.3 | 141.0 | 144.4 | 169.8 | 0.27 | 9.94 / 10.36 | 241.7 |
| ss_hot | 157.3 | 143.8 | 129.0 | 132.3 | 153.8 | 0.43 | 9.44 / 10.30 | 251.0 |
| ss_cold | 157.2 | 142.7 | 127.4 | 131.1 | 154.0 | 0.36 | 10.12 / 10.72 | 151.8 |
| ff_hot | 188.7 | 172.2 | 155.0 | 158.0 | 186.0 | 0.21 | 9.60 / 9.97 | 381.1 |
| ff_cold | 191.4 | 173.6 | 155.2 | 159.6 | 187.3 | 0.33 | 10.24 / 10.62 | 308.4 |
| sf | 175.2 | 159.6 | 143.0 | 146.5 | 172.3 | 0.34 | 9.80 / 10.41 | 231.7 |
| fs | 171.5 | 155.9 | 139.9 | 143.1 | 168.3 | 0.24 | 9.97 / 10.29 | 270.8 |

Frequencies are in MHz. The end-line error and the tune figures are before trim. f falls as VCTL rises,
because x, the late pairs' share, rises with VCTL. The tune figures follow the specification's
definitions. Run top-s2 ran on the netlist before the start-up's pull-down of IREF, which is off once
the reference runs.

Supply current by part at VCTL 0.60 V and the nominal codes (bench parts, run top-p1), in uA:

| corner | bias | trim | control path | ring | output buffer | block |
|---|---|---|---|---|---|---|
| tt | 8.2 | 15.2 | 12.9 | 121.2 | 69.4 | 227.0 |
| ss_hot | 9.6 | 17.8 | 13.2 | 138.3 | 55.4 | 234.3 |
| ss_cold | 5.5 | 10.2 | 9.2 | 76.0 | 41.1 | 141.9 |
| ff_hot | 12.7 | 23.4 | 18.7 | 192.3 | 111.6 | 358.7 |
| ff_cold | 7.5 | 13.8 | 13.4 | 113.7 | 116.5 | 264.9 |
| sf | 8.2 | 15.2 | 12.8 | 119.7 | 60.4 | 216.3 |
| fs | 8.3 | 15.3 | 13.0 | 122.6 | 98.1 | 257.3 |

`merloom size` prints these against the plan's current budget, and the device area of each sub-block
against its area budget. doc/vco_currents.csv holds the table. It is generated from run top-p1 by
python/merloom/vco_currents.py. Run top-p1 ran on the same netlist as top-s2.

## Crossings

The short form of bench sweep (`--at short=1`: VCTL 0.45, 0.60 and 0.75 V at FC 8, and FC 0 and 15 at
0.60 V) ran at the ten crossings of signoff/crossings.toml and at tt (run top-x1, 8 settling periods).
Its end-line error is the curvature at the middle point alone.

| crossing | FC 8 | FC 0 | FC 15 | curvature (%) | tune up / down (%) | supply, most (uA) |
|---|---|---|---|---|---|---|
| ss_cold_hi | 151.5 | 139.3 | 163.3 | 0.29 | 10.09 / 10.67 | 187.1 |
| ff_hot_lo | 167.9 | 154.1 | 180.1 | 0.51 | 9.12 / 10.14 | 343.1 |
| ss_bcs_cold_lo | 165.1 | 151.5 | 178.3 | 0.47 | 9.68 / 10.62 | 189.4 |
| ss_bcs_cold_hi | 175.0 | 160.7 | 188.8 | 0.46 | 9.64 / 10.55 | 221.3 |
| ss_bcs_hot_lo | no figure | | | | | |
| ss_bcs_hot_hi | 173.5 | 159.0 | 187.3 | 0.37 | 9.36 / 10.10 | 345.4 |
| ff_wcs_cold_lo | 142.4 | 130.9 | 153.5 | 0.02 | 10.81 / 10.85 | 203.4 |
| ff_wcs_cold_hi | 151.0 | 138.9 | 162.6 | 0.02 | 10.74 / 10.77 | 301.9 |
| ff_wcs_hot_lo | 143.7 | 131.8 | 155.2 | 0.14 | 9.83 / 10.10 | 278.1 |
| ff_wcs_hot_hi | 149.6 | 137.4 | 161.5 | 0.06 | 9.85 / 9.98 | 314.4 |

Frequencies are in MHz. At ff_wcs_cold_hi the period settled only after 9 periods in run top-x1, so the
bench now waits 10, and run top-x2 gave the row above. At ss_bcs_hot_lo the period still drifts by
about 100 ppm a period after 10 periods (run top-x2): a slow mode, with a time constant of about 3
periods, follows the kick there. The crossing has no figure, and it is listed. FC 0 is above the window
at ss_bcs_cold_hi and ss_bcs_hot_hi, as at ff_hot and ff_cold.

## What misses its line

- Centre trim: f at FC 0 is 158.0 MHz at ff_hot and 159.6 MHz at ff_cold, above 156.55 MHz, so those
  corners cannot reach the window, nor can the crossings ss_bcs_cold_hi and ss_bcs_hot_hi. f at FC 15 is 153.8 and 154.0 MHz at ss_hot and ss_cold, inside it
  with no code to spare.
- Supply current: 358.7 uA at ff_hot at FC 8 (the budget asks 300 uA at the code nearest 155 MHz). The
  output buffer takes 41 to 117 uA against its 60 uA line, and the ring, bias and trim take 228 uA at
  ff_hot against 210.
- Area: 4,500 um2 of gate, 1,560 um2 of rppd and 2,028 um2 of cap_cmim. At 40 % devices that is
  15,149 um2 before the top's routing, against the sub-blocks' 10,300 um2. The control path (7,600
  against 3,000) and the FC trim (4,267 against 1,500) are over.
- Tuning: 9.4 to 10.7 % before trim at LAM 8, short of the 11.5 % that the plan's review asks at the
  picked lambda (R4-4).

These stand in signoff/pending, and they are closed before any layout.

## Runs

| run | command | what |
|---|---|---|
| top-dc | `ngspice -b` on a copy of run top-s1's tt deck with an operating point at five VCTL (not committed) | x from the tail cascodes' drain currents |
| top-s1 | `signoff sim signoff/vco.toml sweep --schematic -j 4`, first top, tail cascodes 32 / 2 um on NC | seven corners |
| ring-c1 | `ngspice -b` on the ring bench's tt deck with 40 fF from each tail node to VSS, and without (not committed) | fit error 1.11 % against 0.15 % |
| c1 to c5 | `signoff sim signoff/vco.toml sweep --schematic --corner tt,ss_cold,ff_hot` and `signoff sim signoff/vco.toml ctl --schematic --samples 0`, each in a copy with the sizes of the table | tail cascode sizes |
| top-s2 | `signoff sim signoff/vco.toml sweep --schematic -j 4` | seven corners, the tail cascodes of c5 |
| top-p1 | `signoff sim signoff/vco.toml parts --schematic` | seven corners |
| top-u0 | `signoff sim signoff/vco.toml pwrup --schematic -j 2`, before the pull-down of IREF | no cycle by 3.2 us at ss_cold |
| top-u1 | the same with the pull-down | 1.14 to 1.90 us |
| top-uf | the same on a copy with tests/faults/startup_removed.patch applied | no cycle at tt and ss_cold |
| top-b1 | `signoff sim signoff/vco.toml bias --schematic -j 2` with the pull-down | the bias rows hold |
| top-x1 | `signoff sim signoff/crossings.toml sweep --schematic --at short=1 -j 4`, 8 settling periods | ten crossings and tt |
| top-x2 | the same with 10 settling periods, `--corner ff_wcs_cold_hi,ss_bcs_hot_lo` | the two crossings that did not settle |
