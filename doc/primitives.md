# Primitive gallery

The cells that signoff/primitives.toml judges. Each is drawn by merloom's Rust code (`merloom build`),
DRC- and LVS-clean alone.

Run 9: `signoff run signoff/primitives.toml -j 4` on branch i10 at commit 84099e1 (all twelve cells, with
the translinear cell as quad, 7 min 39 s wall on 8 cores). Verdict: SIGNOFF PASS; lock, drc, lvs, pex (12 of
12 cells), spec (5 of 5 rows, the quad bench at 7 corners and 40 samples at tt on the extracted cell), goals
(2 of 2) and faults (7 of 7) pass. Every area below is run 9's.

Earlier runs, named where their figures first appeared:

| run | command and views | verdict |
|---|---|---|
| run 1 | `signoff run signoff/primitives.toml`, commit 603349a, first six cells | OPEN (quad_transfer had no bench); the quad was 228.64 um2 before its ties became rings |
| run 3 | the same, issue-4 commit, eight cells | OPEN (quad_transfer), faults 5 of 5 |
| run M1 | `make test` on branch issue5-mirror, nine cells | OPEN (quad_transfer) |
| run C1 | `signoff run signoff/primitives.toml -j 2 -v` on branch issue5-ccpair, ten cells | OPEN (quad_transfer) |
| run rppd-1 | `make test` on branch issue5-rppd, nine cells, pinned to 2 cores | OPEN (quad_transfer) |
| run 6 | `signoff run signoff/primitives.toml`, the merged views of issue 5, twelve cells | PASS, faults 6 of 6 |
| run 7 | `signoff run signoff/primitives.toml -j 3` on branch i9-ccpair | PASS, faults 7 of 7 |
| run rppd-2 | `--only drc,lvs` and `--only lvs` on views edited for a probe (EXTBlock deleted from the GDS; schematic taps exchanged; one segment at l 6 um), each restored by `make views` (section "Resistor string") | no sign-off |

| cell | generator | devices | ports | area (um2, run 9) | drc | lvs | pex |
|---|---|---|---|---|---|---|---|
| mos_n | TiedMos | sg13_lv_nmos w 4 um, l 0.5 um, ng 4 | D G S VSS | 16.684 | pass | pass | pass |
| mos_p | TiedMos | sg13_lv_pmos w 4 um, l 0.5 um, ng 4 | D G S NW | 20.024 | pass | pass | pass |
| mos_n_min | TiedMos | sg13_lv_nmos w 0.15 um, l 0.13 um, ng 1 (kit minimum) | D G S VSS | 3.241 | pass | pass | pass |
| mos_p_min | TiedMos | sg13_lv_pmos w 0.15 um, l 0.13 um, ng 1 (kit minimum) | D G S NW | 5.5056 | pass | pass | pass |
| array_n | UnitArray | 8 units sg13_lv_nmos w 1 um, l 0.5 um + 2 dummies; gates and sources strapped | G S D0..D7 VSS | 134.47 | pass | pass | pass |
| quad | TranslinearCell | the block's translinear cell: Q4A, Q4B 4 units, Q5A 3 units and LAM groups of 1, 2, 4, 8 steps, Q5B 6 units, unit sg13_lv_pmos w 16 um, l 1 um, ng 1; a lambda step is 8 unit fingers in series; in one n-well on S4 with n+ and p+ rings; LAM switches and inverters in their own rings; an rppd lift of 12 bars w 0.5 um, l 24 um from VDD to S4 (doc/translinear.md) | VDD VSS G4A G4B S4 S5 D5A D5B LAM0..LAM3 | 4621 | pass | pass | pass |
| guard_p | GuardedPair | 2 x sg13_lv_nmos w 2 um, l 0.5 um, ng 2, common source, in a p+ ring | G1 G2 S D1 D2 VSS | 39.997 | pass | pass | pass |
| guard_n | GuardedPair | 2 x sg13_lv_pmos w 2 um, l 0.5 um, ng 2, common source, in an n+ ring in their n-well | G1 G2 S D1 D2 NW | 45.486 | pass | pass | pass |
| mirror_p | Mirror | m : n = 1 : 4, unit sg13_lv_pmos w 2 um, l 1 um, ng 2; order B B A B B; 2 dummies; n+ ring in the well, p+ ring outside it; no cascode | IN OUT S NW VSS | 207.56 | pass | pass | pass |
| ccpair_n | CcPair, Abba | A and B each 2 units of sg13_lv_nmos w 2 um, l 0.5 um, ng 2; DUM A B B A DUM in one row; p+ ring | GA GB S DA DB VSS | 112.15 | pass | pass | pass |
| ccpair_n_cross | CcPair, Cross | the same units; A B over B A, a dummy at each row end; both rows in one p+ ring; rows joined on Metal3 | GA GB S DA DB VSS | 142.75 | pass | pass | pass |
| rppd_string | RppdString | 8 x rppd w 1 um, l 5 um in series, taps at every junction, a dummy bar at each end, in a p+ ring | A T1..T7 B VSS | 128.15 | pass | pass | pass |

## How a row is drawn

| part | how | why |
|---|---|---|
| device | `Mos`: the layers of the kit's SG13_dev PCell for the same (w, l, ng) | the XOR check (`make check-xor`) holds the two equal on 14 cases |
| gate | fingers joined by a poly bar above the Activ, one contact a finger, one Metal1 bar | the bare PCell has no gate contact |
| wiring | each source/drain column runs down on Metal1 to a Metal2 track of its net; each gate runs up to a Metal2 track | one builder (`DeviceRow`) for every row; ports are labelled on their tracks |
| dummies | every terminal on the body net, joined above the device and run down into the tap from the outer column | an off device at each row end; netgen drops it as shorted |
| gate stubs | a slot left of the row's centre takes its stub from the left-hand middle contact, one right of it from the right-hand one | a row placed as a palindrome (ABBA, the quad, the mirror) has mirror-image gate wiring |
| track plan | `DeviceRow::build_planned` takes the track order from a `TrackPlan` (device side first, a net may repeat as a shield) and runs every column and stub across the whole stack, with a via on each track of its own net | two matched nets then cross the same tracks and see the same neighbours (CcPair) |
| body tie | unguarded row (array_n): a tap strip under the tracks; guarded row (quad, guard_p, guard_n): a closed `GuardRing` of the body's tap around the devices | LU.a and LU.b: no device farther than 20 um from a tie; a ring also collects carriers on every side |
| quad substrate | a closed p+ ring outside the n-well, 0.6 um clear of it, labelled VSS | the n-well's junction has a defined substrate on every side |
| ring corners | four sides that overlap at the corners; the side contact rows stop a contact space short of the top and bottom rows | one Activ and one Metal1 loop, DRC-clean at each corner (drc, run 3) |

## Generation cost

A UnitArray is built, validated and written in time linear in its unit count. Every look-up by net
name goes through a hash set or map. `DeviceRow` keeps a set beside each list of track nets and finds
a net's track in a map, `Cell::validate` checks ports and pins against sets, and the LEF writer groups
the pins by net once. Before this, each of them searched a list once for every column, port or pin,
so the time grew as the square of the units.

The drawing did not change. The tests in tests/row_order.rs hold the order of tracks, vias, pins and
devices of a plain array, a strapped array and a row with risers, and they pass on the old code and
the new. `make views` before and after the change gave byte-identical SPICE and LEF for all twelve
cells, and GDS that differ only in the date fields of BGNLIB and BGNSTR. gds21 writes the time of
writing there, so two runs of the same code never give identical GDS bytes. The comparison masked
those fields and nothing else (a scratch script, not committed).

`make bench-generation` runs the cargo example generation_cost in a release build. It builds NMOS
UnitArrays with the gallery array's unit (w 1 um, l 0.5 um, ng 1) at 64, 512 and 4096 units, once with
gates and sources strapped and once without straps. Each array is checked by `Cell::validate` and its
SPICE, GDS and LEF are written into memory. Every line is the fastest of three runs, and nothing is
asserted on time. A cost linear in the units gives a 4096/512 ratio of 8, a quadratic one 64.

| run | command | code |
|---|---|---|
| gen-1 | `cargo run --release --quiet --example generation_cost`, the target's command, in a copy of commit 5a058b6 with the example added | before the change |
| gen-2 | `make bench-generation` | commit c37378d |

Both runs were made one after the other on this machine (AMD EPYC, 8 cores, `nproc` 8) with
CARGO_BUILD_JOBS=2, while other builds kept its load average at 13 to 15. Each cell gives gen-1 / gen-2
in ms.

| straps | units | build | validate | writers | total |
|---|---|---|---|---|---|
| G and S | 64 | 0.36 / 0.20 | 0.04 / 0.03 | 1.56 / 0.81 | 1.96 / 1.04 |
| G and S | 512 | 6.96 / 1.44 | 1.16 / 0.19 | 10.18 / 7.76 | 18.31 / 9.38 |
| G and S | 4096 | 155.38 / 16.60 | 56.12 / 1.72 | 118.95 / 70.87 | 330.45 / 89.19 |
| G and S | ratio 4096/512 | 22.3 / 11.5 | 48.2 / 9.3 | 11.7 / 9.1 | 18.1 / 9.5 |
| none | 64 | 0.52 / 0.27 | 0.15 / 0.05 | 1.15 / 1.05 | 1.82 / 1.37 |
| none | 512 | 18.94 / 2.18 | 7.64 / 0.32 | 15.68 / 8.43 | 42.26 / 10.94 |
| none | 4096 | 1307.91 / 30.20 | 461.29 / 3.10 | 602.19 / 102.92 | 2371.39 / 136.22 |
| none | ratio 4096/512 | 69.1 / 13.8 | 60.4 / 9.6 | 38.4 / 12.2 | 56.1 / 12.4 |

The gen-2 ratios of 9 to 14 are above 8, but the excess is not a square term. A scratch program (not
committed) timed the unstrapped array at 4096 and 32768 units on commit b746bb5, whose source is the
same. For 8 times the units, build, validate, SPICE, GDS and LEF took 9.8, 10.0, 7.5, 7.5 and 8.2 times
as long. A perf profile of the same 4096-unit array, run the same way, showed no function above 12 % of
the samples, with memmove and gds21's record writer on top. The likely causes of the excess are the working set (the
unstrapped 4096-unit GDS alone is 9.6 MB) and the load on the machine.

## Resistor string (RppdString)

`RppdString { segments, w, l }` (src/prim/rppd_string.rs): `segments` rppd bars of body w by l in series,
joined by Metal1 at alternating ends, a tap port at every junction (A, T1 .. T(n-1), B), a dummy bar at
each end with both heads on VSS, and a closed p+ ring (VSS) around the array. The gallery cell
rppd_string has 8 segments of w 1 um, l 5 um (`gallery_rppd_string`).

| part | how | why |
|---|---|---|
| body | PolyRes (128/0) w by l; HeatRes (52/0) over it | the layers of the kit's rppd PCell (rppd_code.py), read, not copied |
| head | GatPoly 0.43 um past each body end; one row of 0.16 um square Cont 0.20 um from the SalBlock edge; Metal1 0.07 um past the row | Rppd.c asks exactly 0.20 um from SalBlock to Cont; square contacts instead of a contact bar (below) |
| markers | one SalBlock over all bodies (0.2 um past their sides, ends on the body ends); one pSD and one EXTBlock rectangle over bodies and heads, 0.2 um past the sides and 0.18 um past the heads | Sal.c, Rppd.b, Rppd.d; one rectangle leaves no notch between bars |
| meander | straight bars 0.4 um apart; A on the first bar's top head, then straps at the bottom, top, bottom ... | no bent resistor, so LVS takes each bar's l as drawn |
| dummies | a bar of the same size at each end, both heads run sideways on Metal1 into the ring | each active bar sees the same neighbour on both sides; the dummy sits on a defined net |
| ports | A on the first bar's free head, each Tn on its strap, B on the last bar's free head, VSS on the ring's bottom side; all on Metal1 | inside the ring a user reaches them through Via1 and Metal2 |
| substrate | closed p+ ring 0.6 um outside the pSD and EXTBlock, labelled VSS; every bar's third terminal is VSS | EXTB.c (0.31 um to an unrelated pSD); the bodies sit over the p substrate, as the PCell's default (PWB No) draws them |

SPICE, one line a bar, in the kit's form (xschem symbol rppd.sym, ngspice `.subckt rppd 1 2 bn`):
`XR1 A T1 VSS rppd w=1u l=5u b=0 m=1`, then XR2 on T1 T2 through XR8 on T7 B; XDUM_L and XDUM_R on
VSS VSS VSS. Magic extracts `rppd l=5u w=1u` for each bar; netgen drops the two shorted dummies and
matches the 8 segments node by node (run rppd-1: "10 devices and 10 ports match").

Growth: segments map to bars in one function (`RppdString::bars`). An unequal string, such as the
centre trim's taps in equal ratio steps (architecture, section 2, 'Centre trim FC[3:0]'), can give each
segment its own count of equal bars there; the array stays a row of equal bars and only the straps move.

### EXTBlock and 'bar 0'

signoff's help (`signoff help drawn`) says that on IHP Magic writes rppd and rhigh without EXTBlock
(111/0), and that its resistors need 'bar 0' (CntB.h1). What that means for a GDS that merloom writes:

| question | finding | where seen |
|---|---|---|
| does merloom's GDS need EXTBlock? | yes, 111/0 over bodies and heads. Magic reads a body as rppd only where PolyRes or GatPoly lies under EXTBlock, SalBlock and pSD, without nSD (layer pres); the deck's Rppd.d asks 0.18 um of EXTBlock around the resistor's poly | ihp-sg13g2-cifin.tech (layer pres); sg13g2_maximal.drc (Rppd.d) |
| what if it is missing? | drc passes, lvs fails: "the resistor at (0.5,2.5) has no EXTBlock (111/0), so it is no device ... rppd: 0 in the layout, 8 in the schematic" | run rppd-2 below: the gallery GDS with 111/0 deleted, `signoff run --only drc,lvs` |
| why does the help speak of Magic? | the note is for layouts drawn in Magic (.mag): Magic's GDS output leaves EXTBlock out. merloom writes the GDS itself, so it draws EXTBlock as the kit's PCell does | signoff help drawn |
| what is 'bar 0'? | a parameter of Magic's resistor generator: square contacts instead of a contact bar (ContBar). A bar needs 0.05 um of Metal1 on every side (CntB.h1), which that generator's bar lacks. merloom draws square contacts only, which need Metal1 0.05 um past two opposite sides (M1.c1) | sg13g2_tech_default.json (CntB_h1 0.05); feol/5_15_contbar.drc |

### Sheet resistance and hand check

| quantity | value | source |
|---|---|---|
| R_sheet at tt | 260 ohm/sq | cornerRES.lib, section res_typ (rsh_rppd); the PCell's rppdG2_rspec |
| R_sheet at the corners | 234 (bcs) to 286 (wcs) ohm/sq | cornerRES.lib |
| end resistance | 35 ohm um / w a head, 70 ohm a bar at w 1 um | resistors_mod.lib (rzspec 35e-6 ohm m) |
| width offset | the subcircuit passes weff = w + 6 nm and r3_cmc adds its own xw 6 nm | resistors_mod.lib; the DC op below |

Hand check: A to B of the gallery string at tt, 1 V across, T1..T7 open (ngspice 45, one thread, the
kit's .spiceinit, `.lib cornerRES.lib res_typ`, 27 C).

The deck (not committed; X1 instantiates the netlist named in the table):

    .lib cornerRES.lib res_typ
    .include build/extracted/rppd_string.spice
    .temp 27
    .options tnom=27
    X1 A T1 T2 T3 T4 T5 T6 T7 B 0 rppd_string
    VA A 0 1
    VB B 0 0
    .control
    set num_threads=1
    op
    print 1/(-i(VA)) v(T4)
    .endc

| netlist | R(A, B) | against |
|---|---|---|
| segments R_sheet l / w = 8 x 260 x 5 / 1 | 10 400 ohm | the bare sheet figure |
| the xschem symbol's expression: 8 x (260 x 5 / 1.006 + 70) | 10 898 ohm | what `segment_ohms_typ` returns (1362.2 ohm a segment) |
| ngspice DC op on the extracted netlist (`signoff extract signoff/primitives.toml rppd_string`) | 10 836.7 ohm | 8 x (260 x 5 / 1.012 + 70) = 10 836.7 ohm |
| ngspice DC op on the schematic netlist (build/spice/rppd_string.spice) | 10 836.7 ohm | the same; V(T4) = 0.500 V |

The simulated string is 0.56 % below the symbol's figure and 4.2 % above the bare sheet figure. The
0.56 % is the width offset counted twice (a single rppd of w 2 um and 0.5 um gave 681.15 and 2679.2 ohm
against 681.12 and 2679.1 ohm by w + 12 nm). A segment is 1354.6 ohm in simulation.

LVS probes (run rppd-2, views restored by `make views` after each): the schematic with T1 and T2
exchanged in XR1 .. XR3 fails lvs ("devices wired differently"); XR1 at l 6 um fails lvs ("XR1 is rppd
W=1 L=6 in the schematic and W=1 L=5 in the layout"). So lvs holds the tap order and each bar's size.

## Quad placement

The gallery's quad is the block's translinear cell (`TranslinearCell`, doc/translinear.md). Its core row
holds, left to right, a dummy, the quad's 17 units in the palindrome of `common_centroid_row` (Q4A 4, Q5A 3,
Q5B 6, Q4B 4, so Q5A's odd unit takes the centre), the four LAM groups as chains of unit fingers, and a dummy.
The plain `Quad` primitive (no trim, no lift) stays in the library, and its tests in tests/views.rs keep its
unit counts and gate coupling.

## Mirror

`Mirror { unit, m, n, cascode }` (src/prim/mirror.rs) is one guarded `DeviceRow`, as the quad is.

| part | nets | why |
|---|---|---|
| reference (A) | m units, gate and drain on IN, source on S | the diode: a slot whose gate net is its drain net; DeviceRow runs its drain columns up into the gate bar, unchanged |
| output (B) | n units, gate on IN, drain on OUT, source on S | I(OUT) / I(IN) = n / m (`Mirror::ratio`) |
| dummies | DUM_L, DUM_R, every terminal on the body | an off device at each row end |
| body | NW (PMOS) or VSS (NMOS), a closed ring of the body's tap | as the quad |
| substrate | VSS, a p+ ring outside a PMOS row's well | as the quad |
| ports | IN OUT S [VCASC] NW VSS (PMOS); IN OUT S [VCASC] VSS (NMOS) | S is not tied to the body inside the cell |

Order (`mirror_order`). Each half of the row holds m / 2 A and n / 2 B units; the smaller count is spread
evenly among the larger (its unit k at index floor((2k + 1) t / 2c) of a half of t units). The second half
is the first reversed. The odd units go in the centre: one odd count puts its unit there, two put A B there.

| m : n | order (left to right, dummies not shown) | centroids |
|---|---|---|
| 1 : 4 (mirror_p) | B B A B B | equal |
| 2 : 4 | B A B B A B | equal |
| 1 : 2 | B A B | equal |
| 4 : 4 | B A B A A B A B | equal |
| 2 : 8 | B B A B B B B A B B | equal |
| 4 : 1 | A A B A A | equal |
| 1 : 1 | A B | (m + n) / 2mn = 1 slot pitch apart |
| 1 : 3 | B A B B | 2/3 pitch apart |

Cargo tests in src/prim/mirror.rs: `patterns_are_the_documented_ones` (the table),
`centroids_are_equal_when_the_counts_allow` (8 ratios, with and without cascode),
`two_odd_counts_are_off_by_the_least_that_one_row_allows` (8 ratios of two odd counts; a search of every
order of up to 10 units finds none closer than (m + n) / 2mn), `a_side_of_zero_units_is_an_error`,
`netlist_has_the_units_with_the_unit_size` (m + n units, or 2 (m + n) with cascode, plus 2 dummies, each
w 2u, l 1u, ng 2), `the_diode_has_gate_and_drain_on_one_net_and_outputs_follow_its_gate`.

Cascode (`cascode: true`): each main unit is followed in the row by a cascode unit of the same size, so the
reference has m cascode units and the output n, and both run at one current density. The main units'
drains are IN_MID and OUT_MID; the cascodes' gates are on the port VCASC; the reference's main gates stay
on IN, the cascode's drain (the wide-swing cascode mirror). VCASC is a port, not self-biased: its best value
puts the main units just above saturation, which depends on the current and supply of the user; a
self-biased gate needs a bias branch or a resistor that the row does not hold. The cascode needed no change
to DeviceRow: IN gets a gate track and a drain track, which the row's riser joins. It is not in the gallery.
A scratch run (2026-12-24, not committed: mirror_p_casc, 1 : 4 PMOS, and mirror_n_casc, 2 : 3 NMOS, added
to the cell list for one `signoff run signoff/primitives.toml --only drc,lvs,pex -j 2`) gave drc pass, lvs
pass ("12 devices and 6 ports match", "12 devices and 5 ports match"), pex pass, areas 455.57 um2 and
329.93 um2; the guard check passed their rings. No cascode bench was run.

Ratio and mismatch. Two study decks, not signoff benches, run the schematic netlist
build/spice/mirror_p.spice with an ideal 5 uA out of IN, S and NW on VDD. The sweep deck steps OUT from 0 V
to VDD in 50 mV at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 125 C). The samples deck
draws 40 mismatch samples (seeds 1 to 40) at tt, OUT 0.6 V. How the kit draws mismatch, the window
definitions and the Pelgrom estimate are in "Study: the mirror_p ratio against OUT and mismatch".

| OUT (V), sweep deck | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.0 | 4.1064 | 4.0886 | 4.1264 |
| 0.2 | 4.0807 | 4.0552 | 4.1067 |
| 0.4 | 4.0486 | 4.0121 | 4.0828 |
| 0.6 | 4.0055 | 3.9508 | 4.0520 |
| 0.8 | 3.9376 | 3.8363 | 4.0075 |
| 1.0 | 3.7038 (past the compliance edge) | | 3.9146 |
| compliance edge (OUT = VDD - vdss) | 0.980 V | 0.891 V | 1.060 V |
| ratio 4 at OUT | 0.620 V | 0.446 V | 0.824 V |
| within 1 % of 4 | OUT 0.45 to 0.70 V | 0.30 to 0.55 V | 0.70 to 0.90 V |

| samples deck (tt, OUT 0.6 V, 40 seeds) | value |
|---|---|
| mean | 4.0103 |
| sigma | 0.0626 |
| sigma / mean | 1.56 % (95 % interval 1.28 to 2.01 %) |
| min, max | 3.8897, 4.1353 |
| Pelgrom estimate (A_VT 2.2 mV um, A_beta 0.33 % um, 2 um2, gm/Id 8.00 /V) | 1.42 % |

The ratio is 4 where the output's VSD equals the diode's VSG, and moves by about 7 % per volt of OUT from
there, so no OUT keeps it within 1 % at all three corners. The 0.14 % at OUT 0.6 V of the earlier check is
this systematic error at one point. The unit does not reach a mismatch sigma of 0.5 %. By the Pelgrom
estimate that needs about 16 um2 of gate a unit, 8 times the present 2 um2.

Commands (from the repository root, after `make views`; 0.9 s and 1.7 s):

```
REPO=$PWD
mkdir -p /tmp/mirror_study && cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/mirror_study/
cd /tmp/mirror_study
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
  ngspice -b $REPO/benches/study/mirror_p_sweep.sp > mirror_p_sweep.log 2>&1
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
  ngspice -b $REPO/benches/study/mirror_p_samples.sp > mirror_p_samples.log 2>&1
```

## Common-centroid pair (CcPair)

`CcPair { a, b, pattern }` (src/prim/cc_pair.rs). Each of `a` and `b` is a `PairDevice { unit, units }`: a
device given whole, as its unit Mos and its unit count. The struct then reads as the designer writes the pair
("A = 2 x unit"), and matching is a checked property: a and b must be equal.

| input | result | cargo test |
|---|---|---|
| a unit count of 0 on either side | error "needs at least one unit" | `bad_pairs_are_clear_errors` |
| a and b differ in unit count, w, l, ng or kind | error naming both devices ("A is 2 x nmos w 2u l 0.5u ng 2, B is 4 x nmos ...") | `bad_pairs_are_clear_errors` |
| an odd unit count | error "a common centroid needs an even count" | `bad_pairs_are_clear_errors` |

| pattern | placement (units a device = n) | rows |
|---|---|---|
| Abba | DUM A B B A DUM; n = 4: DUM A B A B B A B A DUM (the palindrome of `common_centroid_row`) | one `DeviceRow` with `guard`: the row's own ring |
| Cross | top row DUM A B DUM over bottom row DUM B A DUM; n = 4: A B A B over B A B A | two `DeviceRow`s drawn untied, one ring around both |

Nets: joined source S, drains DA and DB, gates GA and GB, the body (VSS for NMOS, NW for PMOS). A PMOS pair
also has VSS, a p+ ring outside the n-well, as the quad has.

How the cross is drawn:

| part | how | why |
|---|---|---|
| rows | the bottom row as `DeviceRow` draws it; the top row mirrored in y above it, so the gate tracks of both rows face each other 0.3 um apart | the rows' outer edges are where each row's tie would be, so one ring's bottom and top sides take those places |
| ring | one `GuardRing` of the body's tap, 0.6 um clear of the rows' Activ at the sides, its bottom and top sides on the rows' untied tie Metal1 | dummies of both rows run into it; guard check (`make check`) passes it |
| joins | one Metal3 vertical a net with a Via2 on each of its two Metal2 tracks, left to right DA GA S GB DB, centred on the array | each A net mirrors its B net about S, as the cross mirrors A onto B |
| ports | on the bottom row's Metal2 tracks; the body on the ring's bottom side | every port labelled on metal in the top cell |

### Routing symmetry

Both patterns route the drains on four Metal2 tracks below the devices, in the order S, DA, DB, S from
the devices outwards, and the gates on GA, GB above them. Every source and drain column runs down across
all four tracks and every gate stub up across both, so each drain crosses the source twice and the other
drain once, and sits between the source and the other drain. The cross draws its top row with the tracks
of the A-for-B image (S, DB, DA, S and GB, GA), so the cell mirrored about the middle between its rows
is the same cell with A and B exchanged. Only the Metal3 joins break that image, and each of them
crosses the same tracks as its partner.

The earlier drawing stacked the tracks in port order (S, DA, DB) and put every gate stub on the
right-hand middle contact. DB's columns then crossed DA's track, DA sat beside S while DB did not, and
the extracted drains differed by 28 %, too much for the ring's stage pairs at 155 MHz.

Extracted wire capacitance (Magic, capacitance only, as signoff's pex writes it), summed over every
capacitor on the net. Mismatch is |C1 - C2| over the larger of the two.

| cell | net pair | port order (run 6b) | symmetric (run 7) |
|---|---|---|---|
| ccpair_n | DA, DB | 5.454 and 3.924 fF, 28.04 % | 5.915 and 5.926 fF, 0.18 % |
| ccpair_n | GA, GB | 4.292 and 4.488 fF, 4.37 % | 4.441 and 4.529 fF, 1.94 % |
| ccpair_n_cross | DA, DB | 8.156 and 6.100 fF, 25.20 % | 8.598 and 8.597 fF, 0.01 % |
| ccpair_n_cross | GA, GB | 6.175 and 5.229 fF, 15.32 % | 7.263 and 7.263 fF, 0.00 % |

Run 6b is `make test` on commit 5a058b6, whose gallery views are run 6's. Run 7 is `signoff run
signoff/primitives.toml -j 3` on branch i9-ccpair, SIGNOFF PASS with faults 7 of 7. The symmetric
drains carry about 0.5 fF more each, mostly as source coupling (DA-S and DB-S 3.07 fF each in run 7,
against 2.61 and 0.39 fF before).

The gates of ccpair_n keep 1.94 %. GA lies nearer the devices' gate bars and GB nearer the ring's top
side, and no net of the pair is free to shield them. This is inside the 5 % of the check.

Hand check of the figure: the port-order netlist of run 6b lists DA against DB 2.27227 fF, against GA
0.17838 fF, against GB 0.00299 fF, against S 2.60569 fF and against VSS 0.39438 fF, 5.45371 fF in all.
The check prints 5.454 fF. DB's five capacitors sum to 3.92439 fF, so the mismatch is 1.52932 / 5.45371 =
28.04 %, against 38.97 % if it were taken over the smaller value.

`DeviceRow::build_untied` (src/prim/row.rs) draws a row without its body tie: only the tie's Metal1 where a
strip would be, with the body port labelled on it. It ignores `guard` and `substrate`. `build` is unchanged.

| test | what it shows |
|---|---|
| cargo `both_centroids_coincide_in_each_pattern` | from the drawn cell (each unit's channel centre, Activ under GatPoly), A's and B's centroids are equal in x and y, exactly in nm; NMOS and PMOS, Abba and Cross, n = 2 and 4 |
| cargo `patterns_are_abba_and_the_cross` | the unit orders of the table above |
| cargo `netlist_carries_the_unit_and_its_counts` | n lines XA_, n lines XB_, 2 (Abba) or 4 (Cross) XDUM_; every device w 2u, l 0.5u, ng 2, m 1; A on DA GA S, B on DB GB S, dummies all on the body |
| cargo `cross_is_one_ring_around_both_rows` | pSD only on the ring's four sides (no row strip); 5 Metal3 joins and 10 Via2 |
| cargo `abba_is_its_own_mirror_image` | every drawn rectangle of an ABBA pair has its mirror image about the cell's centre line; NMOS and PMOS, n = 2 and 4 |
| cargo `cross_mirrors_a_onto_b_about_its_middle` | the cross mirrored about the middle between its rows is the same set of rectangles, Metal3 and Via2 left out, and the image of each A unit's place is a B unit's |
| cargo `drain_tracks_sit_between_the_source_and_a_source_shield`, `a_plan_that_misses_or_adds_a_net_is_refused` | the track plans, and a plan that leaves out a net or names one the row does not route is an error |

Run 6, a scratch run not kept in the gallery: `signoff run signoff/primitives.toml --only drc,lvs,pex -j 2` with
three more cells added for the run (ccpair_p: Abba in PMOS; ccpair_p_cross: Cross in PMOS; ccpair_n_cross4: Cross
in NMOS with 4 units a device). drc, lvs and pex passed on all three (lvs: 6, 8 and 12 devices; areas 160.23,
187.14 and 185.55 um2), and the guard check passed their rings (ntap and ptap for the PMOS cells). They are not
in signoff/primitives.toml, so no committed run holds them.

## Faults

| fault | patch | must fail | run 9 |
|---|---|---|---|
| quad_substrate_tie_removed | every row's p+ substrate tie not drawn; the VSS pins left in place | drc:quad | caught (V1.c1: the VSS routes' Via1 stand on Metal1 that is gone) |
| quad_well_tie_removed | every row's body tie not drawn (its Metal1 kept) | lvs:quad | caught (the core's and the PMOS switches' bodies on nets of their own) |
| guard_removed | the translinear cell's core drawn with tap strips in place of its two rings | `make check-guard`, printing "quad ntap FAIL" | caught |
| guard_broken | every ring's left side 0.5 um short of its top side | `make check-guard`, printing "ring open" | caught |
| xor_shift | every source/drain contact of the drawn MOS moved 5 nm right | `make check-xor`, printing "n_min (Cont 0.003200 um2)" | caught |
| rppd_extblock_removed | the resistor string drawn without EXTBlock (111/0); the kit's DRC deck passes without it | lvs:rppd_string (Magic sees no rppd) | caught |
| ccpair_port_order | the ABBA pair's row routed in port order again (S, DA, DB, no shield) | `make check-pairs`, printing "FAIL ccpair_n DA:DB" (28.08 % in run 7) | caught |

The substrate-tie fault is caught by DRC alone: the cell's VSS carries only dummies and ring sides, so LVS
cannot see a missing p+ tie (doc/design_review.rst, P-1). The guard check is a second catch: without its p+
ring the core prints "quad ptap FAIL" (fault guard_removed, which takes both of the core's rings away).

## Drawing checks (use case 2)

Run 4: `make check` on the views of the issue-4 commit (2026-12-24). Both checks are KLayout Python and
read the kit's files at check time only.

| check | what it holds | cases | run 4 |
|---|---|---|---|
| xor (python/merloom/xor.py) | the bare `Mos` cell equals the kit's SG13_dev nmos or pmos PCell, made with the same w, l, ng strings, on Activ, GatPoly, Cont, Metal1, pSD and NWell | 14 (tests/cases/mos_xor.csv): N and P; minimum w and l; ng 2 and 4; l 5 um; w 1 um over 3 fingers and 1.01 um over 2; the quad and array units | 14 of 14 zero on every layer |
| guard (python/merloom/guard.py) | for each cell of signoff/guarded.txt, each listed tap is one closed Activ loop with its implant, Cont and Metal1 along it, and its hole holds every gate | quad (ntap, ptap), guard_p (ptap), guard_n (ntap); mirror_p (ntap, ptap) since run M1 | 4 of 4 rings pass (run 4); 6 of 6 (run M1) |
| guard (python/merloom/guard.py) | for each cell of signoff/guarded.txt, each listed tap is one closed Activ loop with its implant, Cont and Metal1 along it, and its hole holds every gate | quad (ntap, ptap), guard_p (ptap), guard_n (ntap); from issue 5 also ccpair_n (ptap), ccpair_n_cross (ptap) | 4 of 4 rings pass; `make check` in the ccpair branch's `make test`: 6 of 6 |

| pairs (python/merloom/pair_symmetry.py) | for each cell and net pair of signoff/matched_pairs.txt, the wire capacitance of each net in the netlist that signoff's pex writes (every capacitor on the net, to any other net or VSS), and \|C1 - C2\| over the larger; fails above 5 % | ccpair_n and ccpair_n_cross, DA:DB and GA:GB | 4 of 4 pairs pass, worst 1.94 % (run 7) |

`make check-pairs` first runs `signoff run signoff/primitives.toml --only pex` so that it reads netlists
of the views just built.

The PCell of the XOR is made in memory and never written to a view. Its parameters are refused before it
is made when a name is unknown, a value is not a number with at most one of the kit's scale letters
(the kit's reader drops the rest, so "2q" would read as 2 m), ng is not a whole number of at least 1, or a
finger falls below the PCell's Wmin or Lmin.

| test (tests/py) | what it shows |
|---|---|
| test_xor.py: a contact row moved one grid step | non-zero area on Cont only; for n_min 0.0032 um2 = 2 contacts x 2 x 0.005 um x 0.16 um, the hand calculation |
| test_xor.py: two hand-made rectangles | the XOR area equals its hand calculation |
| test_xor.py: empty, missing and garbled GDS; unknown or garbled PCell parameters | each fails with its message |
| test_pair_symmetry.py: netlists written in Magic's form | a capacitor counts for both its nets; 5.01 % fails and 4.99 % passes; DA or DB the larger fails alike; of two cells the worse is named in either order; '+' continuations and scale letters are read; a garbled value, a resistor line, an unknown line, no .subckt, a missing net, a net with no capacitance, a missing or unreadable netlist and a garbled pair list each fail |
| test_guard.py: rings built in klayout.db | a closed ring passes; a 5 nm gap, a missing side, a gate outside, no Cont each fail; a missing cell and a garbled GDS fail |

## Quad transfer bench (row quad_transfer, DR-2 and DR-11)

The gallery cell quad is now the block's translinear cell, with its LAM segments and its rppd lift. Its
bench steps one cell by alter over v, current level and LAM code, and the bench, its rows and its
results are in the design note "Translinear cell" (sections Bench and Results).

The figures below belong to the former quad (a : b = 2 : 3, unit sg13_lv_pmos w 4 um, l 0.5 um) and its
former bench, which held nine quads in one deck with ideal sinks (I = 500 nA), an ideal tail of 1.25 I and
S4 held 0.30 V below VDD by an ideal source. They are kept as the record of runs 5 and 6.

Run 5: `signoff run signoff/primitives.toml -j 4 --only spec,goals,lock` on the extracted quad of that
bench's commit (2026-12-24). Verdict PARTIAL (drc, lvs, pex and faults left out by --only), with spec 4 of 4
and goals 2 of 2 passing. Run 6 (the full run above) gave the same figures to 6 digits.

| corner | quad_transfer (points, limit at most 1.0) | q5_headroom (V, at least 0.1) | tail_headroom (V, at least 0.2) |
|---|---|---|---|
| tt | 0.121 | 0.649 | 0.298 |
| ss_hot | 0.192 | 0.559 | 0.297 |
| ss_cold | 0.309 | 0.439 | 0.298 |
| ff_hot | 0.266 | 0.886 | 0.298 |
| ff_cold | 0.243 | 0.767 | 0.299 |
| sf | 0.122 | 0.626 | 0.298 |
| fs | 0.121 | 0.671 | 0.298 |

The former bench's nominal current was picked on the schematic (`signoff sim signoff/primitives.toml quad
--schematic` at the seven corners), worst corner in brackets:

| I (nominal) | worst x_err_pts |
|---|---|
| 200 nA | 0.70 (ff_hot: 1.2 to 1.6 % of the tail leaks into the drains at 125 C) |
| 300 nA | 0.44 (ff_hot) |
| 400 nA | 0.33 (ff_hot) |
| 500 nA | 0.31 (ss_cold) |
| 1 uA | 0.56 (ss_cold: the units leave weak inversion) |
| 2 uA | 0.93 (ss_cold) |

Its tail headroom followed the ideal 0.30 V source, and it saw no mismatch, since a sample's figure was
the worst of nine quads ("Design review of the merloom plan", R3-2).
