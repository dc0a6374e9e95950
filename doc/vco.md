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
output. With the ring's two-finger pairs in the replicas the least margin is 9.5 mV, at ss_cold (run
top-v2). NCT is a long diode's VGS, which rises less at -40 C and more at 125 C than a cascode's needs,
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
| tt | 1.175 | 1.130 |
| ss_cold | 1.661 | 1.540 |
| ff_hot | 1.821 | 1.861 |

The table gives the time from the start of the 1 us VDD ramp to OUT's 8th cycle (bench pwrup, run
top-v2). The bench has no initial condition and forces no node, and VCTL and VREF ramp with VDD. A cycle
counts once OUT has been above 0.7 VDD, fallen below 0.3 VDD and risen above 0.7 VDD again, so OUT
riding the ramp is no cycle, and the run stops at the 8th. Under startup_removed the block sees no
cycle by 3.2 us at tt and ss_cold, and starts by leakage at ff_hot (1.84 and 1.89 us, run top-uf, on
the block before the output buffer's pre-amplifier). Run top-v2 runs the fault again, and spec:startup
fails under it. The
bias bench's rows still hold with the pull-down: I_REF 1.695 to 3.912 uA, start 0.76 to 1.35 us (run
top-b1).

## Results

Bench sweep measures f against VCTL and the FC code at LAM code 8 (run top-s3). Every point of every
corner oscillates and settles within 6 periods, and f is measured over 4 periods after 10.

| corner | f at 0.45 V | f at 0.60 V, FC 8 | f at 0.75 V | FC 0 | FC 15 | end-line error (%) | tune up / down (%) | supply, most (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 176.1 | 157.8 | 139.3 | 144.4 | 170.8 | 0.15 | 11.60 / 11.71 | 237.5 |
| ss_hot | 160.0 | 144.0 | 127.4 | 132.3 | 154.1 | 0.30 | 11.10 / 11.54 | 255.7 |
| ss_cold | 161.0 | 144.3 | 126.7 | 132.0 | 156.1 | 0.34 | 11.59 / 12.20 | 152.4 |
| ff_hot | 192.1 | 172.4 | 153.2 | 157.9 | 186.6 | 0.14 | 11.41 / 11.14 | 374.5 |
| ff_cold | 194.9 | 173.9 | 152.8 | 159.2 | 188.1 | 0.07 | 12.11 / 12.12 | 239.7 |
| sf | 178.7 | 160.3 | 141.5 | 146.8 | 173.5 | 0.25 | 11.44 / 11.76 | 235.1 |
| fs | 174.4 | 156.2 | 138.0 | 143.0 | 169.1 | 0.11 | 11.64 / 11.64 | 239.7 |

Frequencies are in MHz. The end-line error and the tune figures are before trim. f falls as VCTL rises,
because x, the late pairs' share, rises with VCTL. The tune figures follow the specification's
definitions.

Supply current by part at VCTL 0.60 V and the nominal codes (bench parts, run top-p2), in uA:

| corner | bias | trim | control path | ring | output buffer | block |
|---|---|---|---|---|---|---|
| tt | 8.2 | 15.2 | 12.9 | 121.2 | 63.4 | 221.0 |
| ss_hot | 9.6 | 17.8 | 13.2 | 138.3 | 59.0 | 238.0 |
| ss_cold | 5.5 | 10.2 | 9.2 | 76.0 | 40.9 | 141.7 |
| ff_hot | 12.7 | 23.6 | 18.7 | 192.9 | 101.9 | 349.8 |
| ff_cold | 7.5 | 13.8 | 13.4 | 113.7 | 75.1 | 223.5 |
| sf | 8.2 | 15.2 | 12.8 | 119.7 | 62.9 | 218.8 |
| fs | 8.3 | 15.3 | 13.0 | 122.6 | 63.9 | 223.1 |

`merloom size` prints these against the plan's current budget, and the device area of each sub-block
against its area budget. doc/vco_currents.csv holds the table. It is generated from run top-p2 by
python/merloom/vco_currents.py. Runs top-p2, top-s3 and top-v2 ran on the same netlist.

## Crossings

The short form of bench sweep (`--at short=1`: VCTL 0.45, 0.60 and 0.75 V at FC 8, and FC 0 and 15 at
0.60 V) ran at the ten crossings of signoff/crossings.toml and at tt (run top-x3). Its end-line error
is the curvature at the middle point alone.

| crossing | FC 8 | FC 0 | FC 15 | curvature (%) | tune up / down (%) | supply, most (uA) |
|---|---|---|---|---|---|---|
| ss_cold_hi | 152.9 | 140.0 | 165.4 | 0.22 | 11.70 / 12.14 | 173.8 |
| ff_hot_lo | 166.2 | 152.4 | 178.3 | 0.07 | 11.19 / 11.33 | 344.5 |
| ss_bcs_cold_lo | 168.2 | 153.8 | 182.1 | 0.46 | 11.28 / 12.19 | 192.3 |
| ss_bcs_cold_hi | 178.1 | 163.0 | 192.8 | 0.41 | 11.31 / 12.13 | 217.8 |
| ss_bcs_hot_lo | no figure | | | | | |
| ss_bcs_hot_hi | 175.1 | 160.2 | 189.4 | 0.14 | 11.11 / 11.40 | 349.5 |
| ff_wcs_cold_lo | 141.8 | 129.9 | 153.3 | 0.10 | 12.50 / 12.30 | 169.4 |
| ff_wcs_cold_hi | 149.9 | 137.4 | 162.0 | 0.21 | 12.66 / 12.23 | 193.5 |
| ff_wcs_hot_lo | 142.8 | 130.8 | 154.3 | 0.10 | 11.43 / 11.22 | 276.3 |
| ff_wcs_hot_hi | 148.7 | 136.3 | 160.7 | 0.17 | 11.43 / 11.09 | 303.7 |

Frequencies are in MHz. At ss_bcs_hot_lo the period settles only after 11 periods, one more than the
bench waits, so the crossing has no figure, and it is listed. FC 0 is above the window at
ss_bcs_cold_hi and ss_bcs_hot_hi, as at ff_hot and ff_cold, and FC 15 is 0.1 MHz below it at
ff_wcs_cold_lo.

## OUT against the ring

Bench out checks that OUT makes one rising edge for every rising zero crossing of the ring's RP - RN.
Each point starts from its own operating point with the kick of bench sweep, waits 20 ns, and then
counts both over four of the ring's periods, from a falling crossing of RP - RN to the falling crossing
after the fourth rising one. The step is at most 100 ps. A crossing counts once RP - RN has been 2 mV beyond zero the other way.
The points are VCTL 0.45, 0.60 and 0.75 V at the nominal codes, and VCTL 0.45 V at LAM 0 and 15 and at
FC 0 and 15, where the ring runs fastest and swings least. out.running is 1 only where the ring made
its four periods and OUT rose exactly as often at every point. The bench also prints how far the
ring's outputs sit below VDD and their differential peak, which the output buffer's bench brackets.

| row | where | bound | on the schematic (run top-o3) |
|---|---|---|---|
| out_running | the seven corners, seven points each | out.running at least 1 | 1 at every corner and point |
| out_running_samples | 40 fixed-seed samples at tt and at ff_cold, VCTL 0.45 V, nominal codes | out.running at least 1 | 1 in all 80 samples |

Both rows bind on the block, which has no layout yet, so they stand in signoff/pending, and a goal
holds each on the schematic. Over the corners the ring's outputs sit 0.054 (ss_cold) to 0.143 V
(ff_hot) below VDD, with a differential peak of 0.076 (ss_cold) to 0.252 V (ff_hot). In the samples
the least peak is 0.111 V at tt and 0.058 V at ff_cold.

`make bench-out` gives the bench's cost at tt: 58 CPU-s for the seven points and 10 CPU-s for the one
point of a sample (run bo-2). Seven corners of seven points and 80 sample points therefore take about
1,200 CPU-s of the vco run in CI.

## What misses its line

- Centre trim: f at FC 0 is 157.9 MHz at ff_hot and 159.2 MHz at ff_cold, above 156.55 MHz, so those
  corners cannot reach the window, nor can the crossings ss_bcs_cold_hi and ss_bcs_hot_hi. f at FC 15
  is 154.1 and 156.1 MHz at ss_hot and ss_cold, and 153.3 MHz at the crossing ff_wcs_cold_lo, 0.1 MHz
  below the window.
- Supply current: 349.8 uA at ff_hot at FC 8 (the budget asks 300 uA at the code nearest 155 MHz). The
  output buffer takes 40.9 to 101.9 uA against its 60 uA line, and the ring, bias and trim take 229 uA
  at ff_hot against 210.
- Area: 4,512 um2 of gate, 1,704 um2 of rppd and 2,028 um2 of cap_cmim. At 40 % devices that is
  15,541 um2 before the top's routing, against the sub-blocks' 10,300 um2. The control path (7,600
  against 3,000), the FC trim (4,267 against 1,500) and the output buffer (451 against 300) are over.
- Tuning: 11.1 to 12.2 % before trim at LAM 8, which meets the row's 10 % but not at every corner the
  11.5 % that the plan's review asks at the picked lambda (R4-4).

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
| top-v2 | `signoff run signoff/vco.toml -j 5`, with the output buffer's pre-amplifier and the ring's two-finger pairs | every row, goal and fault of the configuration; benches out and pwrup |
| top-s3 | `signoff sim signoff/vco.toml sweep --schematic -j 3`, the same netlist | seven corners |
| top-p2 | `signoff sim signoff/vco.toml parts --schematic -j 7`, the same netlist | seven corners |
| top-x3 | `signoff sim signoff/crossings.toml sweep --schematic --at short=1 -j 5`, the same netlist | ten crossings and tt |
| top-o3 | `signoff sim signoff/vco.toml out --schematic -j 8`, the same netlist, bench out with 20 ns of settling and four periods | both rows of bench out |
| bo-2 | `taskset -c 4 make bench-out` | 58.33 and 10.27 CPU-s of user time |
