# Primitive gallery

The cells that signoff/primitives.toml judges. Each is drawn by merloom's Rust code (`merloom build`),
DRC- and LVS-clean alone.

Run 1: `signoff run signoff/primitives.toml` from `make test` in `.ci/run`, on a fresh clone of commit
603349a (2026-12-24). Verdict: SIGNOFF OPEN; lock, drc, lvs, pex and faults pass; the one open item is
primitives:spec:quad_transfer (no quad bench yet).

| cell | generator | devices | ports | area (um2, run 1) | drc | lvs | pex |
|---|---|---|---|---|---|---|---|
| mos_n | TiedMos | sg13_lv_nmos w 4 um, l 0.5 um, ng 4 | D G S VSS | 16.684 | pass | pass | pass |
| mos_p | TiedMos | sg13_lv_pmos w 4 um, l 0.5 um, ng 4 | D G S NW | 20.024 | pass | pass | pass |
| mos_n_min | TiedMos | sg13_lv_nmos w 0.15 um, l 0.13 um, ng 1 (kit minimum) | D G S VSS | 3.241 | pass | pass | pass |
| mos_p_min | TiedMos | sg13_lv_pmos w 0.15 um, l 0.13 um, ng 1 (kit minimum) | D G S NW | 5.5056 | pass | pass | pass |
| array_n | UnitArray | 8 units sg13_lv_nmos w 1 um, l 0.5 um + 2 dummies; gates and sources strapped | G S D0..D7 VSS | 134.47 | pass | pass | pass |
| quad | Quad | a : b = 2 : 3, diodes 2 units each, unit sg13_lv_pmos w 4 um, l 0.5 um, ng 2; 2 dummies | G4A G4B S4 S5 D5A D5B NW VSS | 228.64 | pass | pass | pass |

## How a row is drawn

| part | how | why |
|---|---|---|
| device | `Mos`: the layers of the kit's SG13_dev PCell for the same (w, l, ng) | the XOR check (merloom:primitive:mos_xor, pending) holds the two equal |
| gate | fingers joined by a poly bar above the Activ, one contact a finger, one Metal1 bar | the bare PCell has no gate contact |
| wiring | each source/drain column runs down on Metal1 to a Metal2 track of its net; each gate runs up to a Metal2 track | one builder (`DeviceRow`) for every row; ports are labelled on their tracks |
| dummies | every terminal on the body net, joined above the device and run down into the tap | an off device at each row end; netgen drops it as shorted |
| body tie | a tap strip under the tracks (p+ for NMOS, n+ in the well for PMOS) | LU.a and LU.b: no device farther than 20 um from a tie |
| quad substrate | a p+ strip under the n-well, labelled VSS | the n-well's junction has a defined substrate |

## Quad placement

Left to right: DUM Q4A Q5A Q5B Q4B Q5B Q4B Q5B Q5A Q4A DUM. The order is a palindrome, so every device's
centroid is the row's centre; Q5B's odd unit takes the centre (`common_centroid_row`, cargo test
`centroid_row_is_a_palindrome_with_the_odd_count_in_the_centre`). lambda = a / b = 2/3 is a property
of the unit counts (cargo test `quad_netlist_has_its_unit_counts`).

## Faults

| fault | patch | must fail | run 1 |
|---|---|---|---|
| quad_substrate_tie_removed | the quad's p+ substrate tie not drawn; its VSS pin left in place | drc:quad (Pin.e) | caught |
| quad_well_tie_removed | every row's body tie not drawn (its Metal1 kept) | lvs:quad | caught |

The substrate-tie fault is caught only through the orphaned pin: the quad's VSS carries no device, so
LVS cannot see a missing p+ tie (docs/review.md, P-1).
