# LU.b and wide-metal space

`make check-rules` measures two of the kit's rules on every drawn cell, beside the kit's own DRC deck
("merloom: architecture", section 4). The measure (python/merloom/rules.py) reads each build/gds/CELL.gds
that `make views` writes, prints the worst LU.b distance and the closest wide-metal space of each cell
with its place, and exits non-zero on a violation or on anything it cannot read. The cells are those of
`[library] cells` in signoff/primitives.toml, and any other CELL.gds in the folder.

## Layers

Layer numbers are read by name from the kit's KLayout layer properties
($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp). The stream map beside it (sg13g2.map) names
only the metals, the vias and COMP, so it cannot give Activ, pSD or NWell. A layer that the measure needs
and the file does not name stops the run. A shape in a cell on a layer and datatype that the file does not
name fails that cell.

| name | GDS on this kit | used for |
|---|---|---|
| Activ.drawing | 1/0 | N+ area and tie |
| pSD.drawing | 14/0 | p+ implant |
| nSD.block | 7/21 | no n+ implant |
| NWell.drawing | 31/0 | n-well |
| PWell.block | 46/21 | no p-well |
| Cont.drawing | 6/0 | a tie is contacted |
| Metal1.drawing to Metal5.drawing | 8/0, 10/0, 30/0, 50/0, 67/0 | wide-metal space |
| TopMetal2.drawing | 134/0 | wide-metal space |

## LU.b

Every part of an N+ area outside an n-well must lie within 20 um of a contacted substrate tie. The two
regions follow the derivations of the kit's deck (nactiv, pwell, ptap and nact_fet), read for their
meaning:

| region | derivation |
|---|---|
| N+ area | Activ not under pSD or nSD.block, outside NWell and PWell.block |
| substrate tie | Activ under pSD, outside NWell and PWell.block, counted by merged polygon and only where a Cont overlaps it |

The figure is the greatest Euclidean distance, over every point of the N+ area, to the nearest tie. We
find it as the least whole radius r, in nm, for which the ties grown by a disk of radius r cover the
whole N+ area. A bisection runs from 0 to the diagonal of the box around the N+ area and the ties. Each
step grows the ties by sweeping a polygon disk along each of their edges and subtracts the result from
the N+ area. Both are exact integer operations in KLayout. The polygon has its vertices on the circle,
truncated toward the centre, and a multiple of 8 sides, so that it lies inside the circle, falls short
of it by less than 1.7 nm and is exact along both axes.

The resolution follows from that. The figure is never below the exact distance and at most 3 nm above
it. A cell fails when the figure exceeds 20.000 um, so a cell less than 3 nm inside the limit can fail,
and a cell past it cannot pass.

The place is taken from what the ties grown by one nm less leave of the N+ area, a sliver at the
farthest points. Of its corners and edge midpoints, the one farthest from the ties (exact point-to-edge
distance) is printed, so a farthest edge is named by its midpoint. The place is an N+ point, so its
exact distance to the ties is at most the true greatest distance, which is at most the printed figure.
In every gallery cell of run rules-1 below the two are equal, so those figures are exact (a one-off call
of `distance_to` on that run's views, not part of `make check-rules`). The translinear cell's figure of
run rules-3 was not checked in this way.

A cell without N+ area prints `no N+ active outside NWell` and has no LU.b figure. An N+ area without a
contacted tie fails.

The kit's deck, by its text, grows the ties 40 times by 0.5 um with octagon sizing and flags an N+
polygon only when no part of it touches the grown ties, and it counts a tie without a contact. An N+
polygon with one end inside 20 um therefore passes there as a whole. The 20.01 um case of the tests (an
N+ strip 2 um long whose near edge is 18.01 um from the tie) is such a polygon. We have not run the kit's
deck on it.

## Wide-metal space

The rules and their values are the kit's, typed once in `WIDE_RULES`:

| kit rule | layers | line wider than (um) | parallel run above (um) | space at least (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 | 1 | 0.22 |
| M1.f | Metal1 | 10 | 10 | 0.6 |
| Mn.e | Metal2 to Metal5 | 0.39 | 1 | 0.24 |
| Mn.f | Metal2 to Metal5 | 10 | 10 | 0.6 |
| TM2.bR | TopMetal2 | 5 | 50 | 5 |

For each rule and layer:

- The wide part is the merged metal sized down by half the width and up again. It keeps exactly the
  parts wider than the width, and a line of exactly the width vanishes.
- Spaces are found by KLayout's separation check from the whole metal to the wide part, with projection
  metrics, out to twice the limit. A pair counts only when its projected length, the overlap of the two
  facing edges, is at least the run plus 1 nm. That overlap is the parallel run.
- Corners that face each other diagonally have no overlap and are not measured. They belong to the
  ordinary space rules, which this check does not measure.
- A run is counted edge pair by edge pair, as in the kit's deck. A neighbour whose facing side steps into
  pieces of 1 um or less each is not measured, however long the pieces are together.

The cell's figure is the space closest to its limit (least space minus limit) over all rules, so 0.604 um
beside a 10.01 um Metal1 line (limit 0.6 um) is reported ahead of 0.25 um beside a 0.4 um Metal2 line
(limit 0.24 um). A cell without a wide line prints `no wide line`. A wide line without a neighbour within
twice the limit over the run prints `wide line on LAYER, no neighbour within twice the limit`. Neither is
a figure or a verdict. The kit's TM2.bR leaves TopMetal2 under the inductor marker out, which we do not,
because merloom draws no inductor.

## Output

| line | meaning |
|---|---|
| `CELL LU.b D um at (X, Y) um (limit 20 um) PASS` or `FAIL` | the LU.b figure and its place |
| `CELL LU.b no N+ active outside NWell` | nothing to measure |
| `CELL LU.b FAIL: no contacted substrate tie (N+ at (X, Y) um)` | N+ area, no tie |
| `CELL wide-metal S um on LAYER at (X, Y) um (RULE, limit L um) PASS` or `FAIL` | the space closest to its limit |
| `CELL wide-metal no wide line` | no line on any layer wider than its rule |
| `CELL FAIL: REASON` | the cell cannot be read (missing, not GDS, wrong top cell, unnamed layer) |
| `rules: N cells, K fail; worst LU.b ...; closest wide-metal space ...` | the worst cell of each figure |

| exit status | when |
|---|---|
| 0 | every cell measured, no violation |
| 1 | a violation, or a cell that cannot be read |
| 2 | the run cannot start: the layer file or the cell list is missing, garbled or short of a layer |

## Gallery figures

Run rules-3: `make check` at commit a76b10d, with the translinear cell as quad. Verdict: 12 cells, 0
fail. Run rules-2 (`make check` on main at commit 6645eb2, after the common-centroid pair was redrawn
with four drain tracks, design note "Primitive gallery", section "Routing symmetry") gave the same
figures but for the earlier quad, which was PMOS only. Run rules-1 (`make check-rules` on branch
i9-rules at commit 6bd6107, before the redraw) differed from rules-2 only in ccpair_n (2.785 um at
(2.500, 0.305)) and ccpair_n_cross (3.480 um at (3.720, 1.000)).

| cell (run rules-3) | worst LU.b (um) | at (um) | wide-metal space |
|---|---|---|---|
| mos_n | 2.880 | (0.000, 1.000) | no wide line |
| mos_p | no N+ area | | no wide line |
| mos_n_min | 2.105 | (0.000, 0.300) | no wide line |
| mos_p_min | no N+ area | | no wide line |
| array_n | 7.080 | (0.000, 1.000) | no wide line |
| quad | 3.790 | (2.275, 48.140) | no wide line |
| guard_p | 2.660 | (2.060, 0.305) | no wide line |
| guard_n | no N+ area | | no wide line |
| mirror_p | no N+ area | | no wide line |
| ccpair_n | 3.085 | (2.500, 0.005) | no wide line |
| ccpair_n_cross | 4.080 | (4.019, 1.000) | no wide line |
| rppd_string | no N+ area | | no wide line |

No gallery cell has a Metal1 line wider than 0.3 um or a Metal2 or Metal3 line wider than 0.39 um, and
none draws Metal4, Metal5 or TopMetal2. Every wide-metal figure of the project so far comes from the
drawn cases of tests/py/test_rules.py, which put a width, a run and a space 10 nm to either side of each
threshold and limit.

## Hand calculation: guard_p

The drawn coordinates of build/gds/guard_p.gds (the views of runs rules-1 to rules-3), in um:

| shape | x | y |
|---|---|---|
| N+ area, left pair device | 0 to 2.06 | 0 to 1.00 |
| N+ area, right pair device | 2.50 to 4.56 | 0 to 1.00 |
| p+ ring Activ, outside | -0.90 to 5.46 | -2.78 to 3.39 |
| p+ ring Activ, hole | -0.60 to 5.16 | -2.48 to 3.09 |

pSD covers the ring alone, 0.03 um past each of its edges, the cell has no NWell, and the ring holds 68
contacts. Inside the hole, the distance from a point to the ring is that to the nearest side,
min(x + 0.60, 5.16 - x, y + 2.48, 3.09 - y). On the left device x + 0.60 is greatest at its right edge,
x = 2.06, where it is 2.66 um, and 5.16 - 2.06 = 3.10 um is larger. The two vertical terms stay at or
above 2.66 um for y from 0.18 to 0.43 um. The farthest points are therefore the segment x = 2.06 um,
y = 0.18 to 0.43 um, at 2.66 um, and the right device mirrors it at x = 2.50 um.

| source | LU.b (um) | place (um) |
|---|---|---|
| hand calculation | 2.660 | x = 2.06, y = 0.18 to 0.43 |
| runs rules-1 to rules-3 | 2.660 | (2.060, 0.305), the midpoint of that segment |

The farthest point is not a corner of the N+ area. Over the corners alone the worst is 2.48 um at
(2.06, 0), where the bottom side is nearest, and measured to the ring's outside edge (x = -0.90) the
figure would be 2.96 um. The pytest `test_gallery_guard_p_matches_the_hand_calculation` holds the printed
line to this figure.

## What was run

`make check` (run rules-3) and `make pytest` pass at commit a76b10d. The kit's DRC deck was not run on
the drawn cases of the tests.
