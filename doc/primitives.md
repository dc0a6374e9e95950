# Primitive gallery

The cells that signoff/primitives.toml judges. Each is drawn by merloom's Rust code (`merloom build`)
and is DRC- and LVS-clean alone.

Run 9 was `signoff run signoff/primitives.toml -j 4` on branch i10 at commit 84099e1 (all twelve cells, with
the translinear cell as quad, 7 min 39 s wall on 8 cores). It gave SIGNOFF PASS, with lock, drc, lvs and pex
passing on 12 of 12 cells, spec on 5 of 5 rows (the quad bench at 7 corners and 40 samples at tt on the
extracted cell), goals on 2 of 2 and faults on 7 of 7. Run F0, `signoff run signoff/primitives.toml -j 2` on
branch i17-faults at commit a76b10d, gave SIGNOFF PASS with the same counts and the same twelve areas. Every
area below is theirs.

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
| quad | TranslinearCell | the block's translinear cell: Q4A, Q4B 4 units, Q5A 3 units and LAM groups of 1, 2, 4, 8 steps, Q5B 6 units, unit sg13_lv_pmos w 16 um, l 1 um, ng 1; a lambda step is 8 unit fingers in series; in one n-well on S4 with n+ and p+ rings; LAM switches and inverters in their own rings; an rppd lift of 12 bars w 0.5 um, l 24 um from VDD to S4 (design note "Translinear cell") | VDD VSS G4A G4B S4 S5 D5A D5B LAM0..LAM3 | 4621 | pass | pass | pass |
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

Every look-up by net name goes through a hash set or map. `DeviceRow` keeps a set beside each list of
track nets and finds a net's track in a map, `Cell::validate` checks ports and pins against sets, and the
LEF writer groups the pins by net once. Before commit b209046 each of them searched a list once for every
column, port or pin, so the work grew as the square of the units.

The drawing did not change. The tests in tests/row_order.rs hold the order of tracks, vias, pins and
devices of a plain array, a strapped array and a row with risers, and `cargo test --test row_order`
passes 3 of 3 both at commit 78e177b, just before the change, and at b209046. In run V1 we built the
views of both commits and compared them with python/merloom/same_views.py. The SPICE, LEF and cell
manifests (gds/*.json) of all twelve cells are byte-identical, and so are the GDS files once the dates in
BGNLIB and BGNSTR are masked ("48 files, 48 same"). gds21 writes the time of writing into those dates, so
two builds never give identical GDS bytes. The script masks those 24 bytes of each record and nothing
else, and fails on a file that one build lacks or on a GDS stream it cannot walk.

### Runs

| run | command | code |
|---|---|---|
| V1 | the copies below, `make views` in each, then `python3 python/merloom/same_views.py /tmp/gen/78e177b/build /tmp/gen/b209046/build` | 78e177b against b209046 |
| gen-3 | `cargo run --release --quiet --example generation_cost` in the copy of 78e177b | before the change |
| gen-4 | the same in the copy of b209046 | the change |
| gen-5 | `make bench-generation` | commit 64ff6e4 |
| gen-6 | `cargo run --release --quiet --example generation_scaling`, three times, then once with `-- 4096 8192 16384 32768` | commit 64ff6e4 |
| gen-7 | generation_scaling three times in a copy of b746bb5 | the change's source (b746bb5 moves only two fault patches) |
| gen-8 | `valgrind --tool=cachegrind --cache-sim=no build/target/release/examples/generation_scaling N`, one N a run | 64ff6e4, and 78e177b at 512 and 4096 |
| gen-9 | `perf record -F 2999` of generation_scaling at 4096 and at 32768, read by `perf report --stdio --no-children --sort symbol` | commit 64ff6e4 |

Each copy is the commit's tree with the example added, since neither example existed then:

```
for c in 78e177b b209046 b746bb5; do
  mkdir -p /tmp/gen/$c/examples && git archive $c | tar -x -C /tmp/gen/$c
  cp examples/generation_cost.rs examples/generation_scaling.rs /tmp/gen/$c/examples/
done
```

Every run used this machine (8 cores) with CARGO_BUILD_JOBS=2, while the jobs of other branches kept its
load average between 4 and 12.

### Before and after the change

generation_cost builds NMOS UnitArrays with the gallery array's unit (w 1 um, l 0.5 um, ng 1) at 64, 512
and 4096 units, once with gates and sources strapped and once without. Each array is checked by
`Cell::validate`, and its SPICE, GDS and LEF are written into memory. Every line is the fastest of three,
and nothing is asserted on time. A cost linear in the units gives a 4096/512 ratio of 8, a quadratic one 64.

| straps | units | gen-3, before (ms) | gen-4, change (ms) | gen-5, 64ff6e4 (ms) |
|---|---|---|---|---|
| G and S | 64 | 1.04 | 0.85 | 1.23 |
| G and S | 512 | 11.03 | 6.64 | 27.29 |
| G and S | 4096 | 245.63 | 79.90 | 139.56 |
| G and S | ratio 4096/512 | 22.3 | 12.0 | 5.1 |
| none | 64 | 1.60 | 1.25 | 1.27 |
| none | 512 | 34.13 | 9.84 | 10.95 |
| none | 4096 | 1491.56 | 120.51 | 112.29 |
| none | ratio 4096/512 | 43.7 | 12.2 | 10.3 |

The unstrapped 4096-unit array, by stage:

| stage | gen-3 (ms) | gen-4 (ms) | gen-5 (ms) |
|---|---|---|---|
| build | 772.51 | 27.98 | 29.04 |
| validate | 316.43 | 2.99 | 2.79 |
| writers | 402.62 | 89.54 | 80.47 |

The strapped 512-unit line of gen-5 spent 25.15 ms in its writers, against 7.80 and 5.12 ms in gen-3 and
gen-4. We take that for load on the machine, and it gives gen-5 its strapped ratio of 5.1.

### Scaling past 4096 units

generation_scaling builds the unstrapped array alone, times build, validate, SPICE, GDS and LEF apart and
prints the GDS size. It takes unit counts as arguments (default 4096 and 32768).

Wall-clock ratios did not settle on this machine. For 8 times the units (32768/4096) the total took 14.8,
12.6 and 26.6 times as long in the three default runs of gen-6 and 23.5 times in its four-count run, and
8.4, 10.3 and 10.8 times in gen-7. Single stages moved more, and the build's ratio ranged from 7.2 to 52.3.

The instruction counts of gen-8 do not depend on the load:

| units | instructions, 64ff6e4 | ratio to half the units | instructions, 78e177b |
|---|---|---|---|
| 512 | 0.305e9 | | 0.997e9 |
| 4096 | 2.412e9 | 7.92 to 512 | 45.58e9 (45.7 to 512) |
| 8192 | 4.809e9 | 1.99 | |
| 16384 | 9.601e9 | 2.00 | |
| 32768 | 19.181e9 | 2.00 | |

Each count covers three builds and writes of one array and the start of the process. Since the change,
the work doubles with the units, so the excess in wall time lies in how long each instruction takes and
not in extra work. The GDS of the unstrapped array is 9.6 MB at 4096 units and 77 MB at 32768 units.

In gen-9 no function took more than 15 % of the samples. At 4096 units memmove led with 12.1 %, then
`Write::write_all` (6.6 %) and gds21's `GdsWriter::write_record` (5.0 %). At 32768 units the kernel's page
allocation (`post_alloc_hook`, 14.9 %) led, then memmove (8.4 %) and the SipHash hasher (4.7 %). We did not
measure cache misses, so the share of memory traffic and of the other jobs in the excess is not known.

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

Growth: segments map to bars in one function (`RppdString::bars`). An unequal string, such as the centre
trim's taps in equal ratio steps ("merloom: architecture", section 2, "Centre trim FC[3:0]"), can give each
segment its own count of equal bars there. The array stays a row of equal bars and only the straps move.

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

The gallery's quad is the block's translinear cell (`TranslinearCell`, design note "Translinear cell").
Its core row holds, left to right, a dummy, the quad's 17 units in the palindrome of `common_centroid_row`
(Q4A 4, Q5A 3, Q5B 6, Q4B 4, so Q5A's odd unit takes the centre), the four LAM groups as chains of unit
fingers, and a dummy.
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

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. The copy is rebuilt
and one check is run, either a signoff check on one cell or one of the project's own make targets. All
seven were caught in run F0, whose fault logs give the last column.

| fault | patch | build, then check | run F0 |
|---|---|---|---|
| quad_substrate_tie_removed | the p+ substrate tie of every PMOS row with a substrate net not drawn, its VSS pin left in place | `make views`, drc:quad | drc fails with Pin.e on quad (1) and mirror_p (1) and V1.c1 on quad (3, the VSS routes' Via1 on Metal1 that is gone) |
| quad_well_tie_removed | every row's body tie not drawn, its Metal1 under the label kept | `make views`, lvs:quad | lvs fails on 10 of 12 cells, the quad with 22 PMOS bodies of S4 and 12 of VDD on wells of their own |
| rppd_extblock_removed | the resistor string drawn without EXTBlock (111/0) | `make views`, lvs:rppd_string | lvs fails on rppd_string (rppd 0 in the layout, 8 in the schematic) and on quad (its lift) |
| guard_removed | the translinear cell's core drawn with tap strips in place of its two rings | `make views`, `make check-guard` | "quad ntap FAIL" and "quad ptap FAIL" (gate outside the ring) |
| guard_broken | every ring's left side 0.5 um short of its top side | `make views`, `make check-guard` | "ring open" on all 8 rings |
| xor_shift | every source/drain contact of the drawn MOS moved 5 nm right | `make bare`, `make check-xor` | 14 of 14 cases differ on Cont only, n_min by 0.003200 um2 |
| ccpair_port_order | the ABBA pair's row routed in port order again (S, DA, DB, no shield) | `make views`, `make check-pairs` | "FAIL ccpair_n DA:DB", 5.444 against 3.915 fF, 28.08 % |

A fault's run shows only its own check. To see what else each patch breaks, runs F1 to F7 applied it to a
clone of commit a76b10d, ran `make views bare` and then `signoff run signoff/primitives.toml --only drc,lvs
-j 2`.

| run | fault | drc | lvs |
|---|---|---|---|
| F1 | xor_shift | fails on 11 of 12 cells (Cnt.c, Cnt.h, M1.c and M1.c1 on every cell with a MOS, Cnt.f on 9), rppd_string passes | passes |
| F2 | guard_removed | passes | passes |
| F3 | guard_broken | fails on the 7 ringed cells (Cnt.g, Cnt.h, M1.c and M1.c1 at the gap, where contacts are left without Activ or Metal1, and Cnt.c on quad and mirror_p) | passes |
| F4 | ccpair_port_order | passes | passes |
| F5 | quad_well_tie_removed | fails on 10 of 12 cells (LU.a on the PMOS cells, the quad among them, and LU.b on the NMOS cells) | fails on 10 of 12 cells, as in F0 |
| F6 | rppd_extblock_removed | passes | fails on rppd_string and quad, as in F0 |
| F7 | quad_substrate_tie_removed | fails as in F0 | fails on quad (port VSS lacks 8 NMOS bodies and 4 NMOS sources or drains) |

The XOR fault runs on the bare `Mos` cells of `make bare`, which signoff's drc does not see. Run F8 ran the
kit's deck on the bare n_2u_1u with and without the patch, from the repository root of each build:

```
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/bare/n_2u_1u.gds \
  --topcell=n_2u_1u --run_dir=/tmp/drc_n_2u_1u --mp=1
```

With the patch the deck reports 6 Cnt.c, 6 Cnt.f, 12 Cnt.h, 12 M1.c and 12 M1.c1 markers on the cell's 12
contacts. Without it there are none of these. Both runs also report LU.b and the density rules, because a
bare device has no tie and no fill. The contacts of a column already sit at the least Activ enclosure
(Cnt.c, 0.07 um) on the right of the last column, at the least space to the gate (Cnt.f, 0.11 um) on the
right of the first, and Metal1 covers them with no margin, so any shift breaks DRC. The fault only has to
fail the XOR check.

The substrate-tie fault is caught by drc. Run F7 shows that lvs now catches it too on the quad, because
the NMOS switches' ring reaches the VSS port only through the core's substrate ring. On mirror_p, whose
VSS carries no device, lvs still cannot see the loss. Row P-1 of "Design review" (section "The project's
own findings") still says that the quad's VSS carries no device and that the fault fails drc only through
Pin.e. The guard check is a second catch, since without the core's p+ ring it prints "quad ptap FAIL"
(fault guard_removed takes both rings away).

## Drawing checks

These are the project's own checks of the drawing ("merloom: architecture", section 4). They are KLayout
Python and read the kit's files at check time only. Run 4 was `make check` on the views of the issue-4
commit (2026-12-24). Run F9 was `make check` on branch i17-faults at commit 64ff6e4.

| check | what it holds | cases | results |
|---|---|---|---|
| xor (python/merloom/xor.py) | the bare `Mos` cell equals the kit's SG13_dev nmos or pmos PCell, made with the same w, l, ng strings, on Activ, GatPoly, Cont, Metal1, pSD and NWell | 14 (tests/cases/mos_xor.csv): N and P; minimum w and l; ng 2 and 4; l 5 um; w 1 um over 3 fingers and 1.01 um over 2; the quad and array units | 14 of 14 zero on every layer (run 4, run F9) |
| guard (python/merloom/guard.py) | for each cell of signoff/guarded.txt, each listed tap is one closed Activ loop with its implant, Cont and Metal1 along it, and its hole holds every gate | quad (ntap, ptap), guard_p (ptap), guard_n (ntap), mirror_p (ntap, ptap) since run M1, ccpair_n (ptap) and ccpair_n_cross (ptap) since issue 5 | 4 of 4 rings (run 4), 6 of 6 (run M1 and the ccpair branch's `make test`), 8 of 8 (run F9) |
| pairs (python/merloom/pair_symmetry.py) | for each cell and net pair of signoff/matched_pairs.txt, the wire capacitance of each net in the netlist that signoff's pex writes (every capacitor on the net, to any other net or VSS), and \|C1 - C2\| over the larger; fails above 5 % | ccpair_n and ccpair_n_cross, DA:DB and GA:GB | 4 of 4 pairs pass, worst 1.94 % (run 7, run F9) |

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
