# Study: survivors of a mismatch draw with new seeds

The quad bench finds 96 DC operating points of one translinear quad for each mismatch sample. Every
node of it is set by an ideal current: FIA and FIB draw 2 v I0 and 2 (1 - v) I0 out of the diodes, and
FT drives 2.5 I0 into Q5's tail at S5. The fc bench finds 17 operating points of the centre trim, whose
coarse steps (codes 3 to 4, 7 to 8 and 11 to 12) turn one tail segment on and the three input segments
back on at the same time.

A review drew mismatch samples with seeds that the project had never used, as a score and not as a gate.
It left two kinds of survivor:

- quad at ss_cold: 2 of 60 samples found no operating point (seeds 7138 and 7149, "Transient op failed,
  timestep too small" at code 12, level 1.0, v 0.5 and at code 8, level 1.0, v 0.58).
- fc at tt: 1 of 400 samples has a largest step of 1.704 % against the 1.7 % bound (seed 7568, code 3
  to 4).

We reproduced both at their seeds. The quad's failure lies in the bench, which now starts its operating
points at the lift's design value and refuses a point from ngspice's transient fallback. The fc step is
the mismatch of the coarse step, about 3.1 sigma from the bound at tt. It stays open under
merloom:mc:review_draw for the resizing of issue 19, and fc_trim was not changed.

## Running a chosen seed

signoff runs sample k of a row's fixed draw with `.option seed=k` (k = 1 to 40) and the kit's mismatch
sections (mos_tt_mismatch, res_typ_mismatch and so on). With `signoff sim ... --seed S`, sample k runs
with seed 10000 S + k, as the decks written by `--seed 7138 --samples 2` show (71380001 and 71380002). A
seed such as 7138 cannot be reached that way.

benches/study/review_draw.py therefore takes the deck that signoff writes for sample 1 of the corner
(`signoff sim CONFIG BENCH --schematic --corner C --samples 2`), replaces its seed line and runs ngspice
on it in a folder of its own, with the kit's .spiceinit, PDK=ihp-sg13g2 and one thread. The bench's own
post script then reads the log as signoff would. An "Error:" anywhere in the log, a failed post or a
time-out makes the sample a failed one. The kit draws each instance's mismatch when ngspice reads the
netlist, so the seed alone fixes the sample. Seeds 1 to 40 of the fc bench give the fixed-seed row's
figures (run rd-7, as run fc-2 of the centre trim's note): the largest step is 1.65609 to 1.68391 %,
worst at seed 14.

The script is run from the repository root and writes to build/study/review_draw. It is not part of CI.
pytest holds its own arithmetic and parsing (tests/py/test_review_draw.py).

| command (`python3 benches/study/review_draw.py ...`) | what it does |
|---|---|
| `cases` | runs every case of tests/cases/review_draw.csv and judges it |
| `draw BENCH --corner C --seeds 7101-7160` | runs the bench over the seeds and sums up the failed samples and the solver's routes; for fc also every step's normal fit |
| `draw quad ... --without-nodeset` | the same with the bench's `.nodeset` line left out, which gives the deck of the bench before the fix |
| `parts --seeds 7568` | splits ITAIL's step 3 to 4 into the segments that make it (fc bench) |
| `point --seed S --code C --level L --v V` | one quad point alone, with the solver's route and the node voltages |

## Cases

A case that still fails is a listed miss. The script reports it as MISS and exits 0, and it reports
the case as an error once it passes, so that the miss is cleared.

| case | bench, corner | seed | point | the draw saw | expected | run rd-1 |
|---|---|---|---|---|---|---|
| quad_7138 | quad, ss_cold | 7138 | code 12, level 1.0, v 0.5 | Transient op failed, timestep too small | every point simulates | PASS |
| quad_7149 | quad, ss_cold | 7149 | code 8, level 1.0, v 0.58 | Transient op failed, timestep too small | every point simulates | PASS |
| fc_7568 | fc, tt | 7568 | ITAIL, code 3 to 4 | step 1.704 % | fc.step_max_pct at most 1.7 | MISS (1.70421 %) |

## Quad bench

### What fails

From a cold start Newton's method converges at almost no point of the bench. Without the new start,
all 5,760 points of seeds 7101 to 7160 went on to ngspice's gmin stepping (run rd-2). Where that fails
too, ngspice tries source stepping and then its transient fallback. Three of the 60 samples got that
far. The fallback failed at seeds 7138 and 7149 and "finished successfully" at seed 7104 (code 13,
level 1.0, v 0.5).

Every log of that run holds 541 to 2,420 warnings from the lift's rppd bars (XLR1 to XLR12) that
V(i,c) exceeds vmax, which the r3_cmc model sets to 9.9e9 V, and 5 to 31 singular matrices at the lift
taps. The iteration thus throws the lift past 9.9e9 V on its way. S5 and S4 are the nodes that the
tail source drives while Q5 is still off, and starting those two at their design value removes the
singular matrices and the failures (below). Which excursion ends without a solution varies from sample
to sample and from point to point.

### It is the bench, not the circuit

The points have ordinary solutions (run rd-5):

- Seed 7138 fails at code 12, v 0.5 when that point runs alone too, and converges at v 0.49 and 0.51
  (x 0.415767 and 0.435299). Started at the lift's design value it converges at v 0.5 to x 0.425506,
  between the two.
- Seed 7149's point converges when it runs alone without the start, at x 0.471978, and to the same x
  with it. It failed only in sequence, after the 41 points before it.
- Each of these solutions loses only 2.6 to 3.6 ppm of the tail current before Q5's drains.

Nothing in the circuit holds two states here. The LAM switches are static CMOS on fixed bit levels, and
the off segments' series nodes sit at 1.044 to 1.064 V, above S5's 0.778 V, on leakage alone (seed
7138, code 12). At v 0.49 they come out the same to 0.1 uV with and without the start.

### Fix

benches/quad.sp starts S4 and S5 at VDD - VREF / 2, the lift's design value at every corner, with a
`.nodeset`. A nodeset only sets where the solver starts. The post (python/merloom/quad_transfer.py)
now also fails a log in which the transient fallback ran, for the reason given below.

| run | command | samples | fail | transient fallback | points through gmin stepping |
|---|---|---|---|---|---|
| rd-2 | `draw quad --corner ss_cold --seeds 7101-7160 --without-nodeset --show lambda_code8` | 60 | 3 (7104, 7138, 7149) | 3 | 5,760 of 5,760 |
| rd-3 | `draw quad --corner ss_cold --seeds 7101-7160 --show lambda_code8` | 60 | 0 | 0 | 3,072 of 5,760 |
| rd-4a | `draw quad --corner ss_cold --seeds 7161-7260 --without-nodeset --show lambda_code8` | 100 | 4 (7207, 7216, 7226, 7257) | 4 | 9,600 of 9,600 |
| rd-4b | `draw quad --corner ss_cold --seeds 7161-7260 --show lambda_code8` | 100 | 0 | 0 | 5,146 of 9,600 |
| rd-6p | `signoff sim signoff/primitives.toml quad --schematic -j 2` on the bench and post of commit a76b10d | 47 | 0 | 0 | 4,430 of 4,512 |
| rd-6 | the same on commit 113c0c4 | 47 | 0 | 0 | 1,637 of 4,512 |

In rd-4a, seed 7226 found no point (code 0, level 1.0, v 0.5) and the other three ended on the
fallback. The singular matrices are gone with the start, and the vmax warnings fall to 25 to 245 a run
(rd-3).

Runs rd-6p and rd-6 cover the seven corners and the 40 fixed samples at tt. The four rows come out the
same (quad_transfer 0.62306 and 0.62303 points at ff_hot, lambda_mismatch 0.0138129, q5_headroom
0.35603 V, tail_headroom 0.25954 V). No lambda figure moves by more than 1e-7, x_err_pts by 5.1e-5
points (ss_cold) and diode_gm_id by 6e-5 /V (sample 9). The bench takes 2 min 24 s against 4 min 9 s
(wall, two cores).

The issue does not name its seeds. With the bench and post of commit a76b10d, seeds 7101 to 7160 give
its ss_cold figures exactly (run rd-0, made before the fix with the first version of the script): 7138
and 7149 fail, and sigma(lambda)/lambda is 2.03 % over the other 58. With 7104 refused it is 2.05 %
over 57 (rd-2), and with the start 2.01 % over all 60 (rd-3).

### The transient fallback gives no DC solution

ngspice's last resort runs a transient of a fixed length and keeps its final state as the operating
point, with no DC iteration after it. At seed 7104 the point so found (code 13, level 1.0, v 0.5) has I0 and the tail
current 0.24 % below the neighbouring points, 818 ppm more current at Q5's drains than in the tail,
and x 0.432996 against 0.432337 when it is solved (rd-5). lambda_code13 reads 0.76366 against 0.76161,
and the sample passed. The bench's source checks cannot see this, because every source follows I0.
quad_transfer.py now refuses such a log, and test_quad_transfer.py holds that.

### What remains

- About half the points still go through gmin stepping (3,072 of 5,760 in rd-3). A point from gmin
  stepping can be slightly off. At seed 7159, code 14, v 0.5 it gives x 0.441462 with 102 ppm more
  current at Q5's drains than in the tail, where the direct solution gives 0.441399 at -5.7 ppm (rd-5).
  That is 2e-4 in lambda, 1 % of a LAM step. The differences between rd-6p and rd-6 above are of this
  kind.
- At 125 C more current reaches Q5's drains than the tail gives. (I(VAMA) + I(VAMB)) / I(VAMT) - 1 is
  0.42 to 0.73 % at ss_hot and 0.68 to 1.03 % at ff_hot over every point (rd-6), against -51 to +60 ppm
  at the other corners. The current enters the drains from elsewhere, presumably as junction leakage
  from the n-well, and x carries it. We did not study it further, and a current check in the post is
  not possible while it stands.
- Only ss_cold was drawn with new seeds (160 samples), and only the schematic was run.

## fc bench

### The step of seed 7568

The coarse step 3 to 4 of ITAIL can be written as (1 + q_T) / (1 + q_1 + q_2 + q_3) times the
tracking of the two fixed parts between the codes. q_T is the first tail segment's current over the tail bank's fixed part
at code 4, and q_1 to q_3 are the input segments' currents over the input bank's fixed part. Without
mismatch the step is 1.58491 %. The script splits a sample's difference from it into these parts,
and the rest is what the form leaves out (run rd-9, `parts --seeds 7568,7597,7271,7279`, points of the
step):

| seed | step (%) | tail segment 1 | input 1 | input 2 | input 3 | tracking | rest | delvto of XTL_S1 (mV) |
|---|---|---|---|---|---|---|---|---|
| 7568 | 1.70421 | +0.0816 | -0.0018 | +0.0149 | +0.0276 | -0.0029 | -0.0001 | -1.128 |
| 7597 | 1.69707 | +0.0840 | +0.0103 | +0.0070 | +0.0240 | -0.0137 | +0.0006 | -0.706 |
| 7271 | 1.69342 | +0.1120 | +0.0042 | -0.0025 | +0.0022 | -0.0073 | -0.0001 | -1.419 |
| 7279 | 1.69240 | +0.0748 | +0.0112 | +0.0116 | +0.0151 | -0.0053 | 0.0000 | -0.601 |

At seed 7568 two thirds of the excess comes from q_T, and there from the tail bank's first segment
XTL_S1 (w 2 um, l 16.88 um, two fingers). Its delvto is -1.13 mV, which is -3.0 sigma by the kit's
2.2 mV um (sg13g2_lv_pmos_delvto_mm) over its 33.8 um2, while the fixed part's is -0.05 mV. Input
segments 2 and 3 add most of the rest. Their delvto of +0.47 and +0.58 mV (+1.2 and +1.5 sigma) makes
them carry less of I_REF at code 4.

### How far the design sits from the bound

Seeds 7201 to 7600 (run rd-8, `draw fc --corner tt --seeds 7201-7600 --show step_max_pct --top 8`)
give one sample over 1.7 %, seed 7568. The next are 7368 (1.69999 %, ITAIL 7 to 8), 7597 (1.69707 %) and
7561 (1.69438 %), so this set holds 3 samples, not the issue's 4, between 1.694 and 1.699 % and is not
the draw itself. The largest step of a sample has a mean of 1.66873 % and a sigma of 0.0080.

| step | mean (%) | sigma (points) | sigma to 1.7 % | P(step > 1.7 %) |
|---|---|---|---|---|
| ITAIL 3 to 4 | 1.5867 | 0.0361 | 3.14 | 8.4e-4 |
| ITAIL 7 to 8 | 1.5829 | 0.0351 | 3.33 | 4.3e-4 |
| ITAIL 11 to 12 | 1.5784 | 0.0328 | 3.71 | 1.0e-4 |
| IBUF coarse steps | 1.569 to 1.571 | 0.022 to 0.023 | 5.5 to 5.8 | below 2e-8 |
| every fine step | 1.658 to 1.661 | 0.009 to 0.010 | 4.3 to 4.4 | 4e-6 to 8e-6 |

From these normal fits 0.61 samples in 400 are expected over 1.7 %, and one was found. In 40 samples
0.06 are expected (0.03 by the fits of the 40 fixed seeds themselves), and the fixed seeds give at most
1.68391 % (rd-7). Each sample at tt thus has about 0.15 % odds of a step past the bound, and ITAIL's
coarse steps carry nearly all of it.

Over the 400 samples (run rd-10, `parts --seeds 7201-7600`) the step 3 to 4 has a sigma of 0.0361
points. The first tail segment against the tail's fixed part gives 0.0326 of it (81 % of the
variance), each input segment 0.0093 to 0.0095, the tracking 0.0049 and the rest 0.0003. The buffer's
coarse steps are smaller in sigma because the buffer bank holds four copies of each tail device on the
same gates. A resizing for issue 19 would therefore start with the tail bank's segments against its
fixed part. We did not resize fc_trim.

## Weak points

- The fc bench takes code 4 at ss_cold from the transient fallback too, and fc_steps.py does not refuse
  it. Its largest step at ss_cold (1.69178 %, ITAIL 4 to 5) and least (1.55604 %, 3 to 4) come from
  that point. With `.nodeset v(iref)={vdd - 0.55}` added before the control block of the deck that
  `signoff sim signoff/vco.toml fc --schematic --corner ss_cold --samples 0` writes, every code
  converges without gmin stepping, and fc_steps.py gives 1.66052 % and 1.57327 % (run rd-11).
  benches/fc.sp was left as it is.
- The fc bench echoes its currents with six digits, so a step is good to about 0.0005 point.
- The quad points that still go through gmin stepping can be off by about 1e-4 in x, and nothing in
  the post catches that.
- Not run: mismatch draws of the fc bench at other corners, new seeds of the quad at tt (the issue's
  1.71 % over 100 seeds), the control path's draw, and any extracted netlist.

## Runs

| run | command | result |
|---|---|---|
| rd-0 | `python3 benches/study/review_draw.py --out build/study/rd_pre draw quad --corner ss_cold --seeds 7101-7160 --show x_err_pts lambda_code8`, first version of the script, bench and post of commit a76b10d | 2 of 60 fail (7138, 7149), 7104 passes from the fallback, lambda_code8 0.660908 +- 0.01342 |
| rd-1 | `python3 benches/study/review_draw.py cases` | quad_7138 and quad_7149 PASS, fc_7568 MISS at 1.70421 % |
| rd-2 | `draw quad --corner ss_cold --seeds 7101-7160 --without-nodeset --show lambda_code8` | 3 of 60 fail, lambda_code8 0.660926 +- 0.01354 |
| rd-3 | `draw quad --corner ss_cold --seeds 7101-7160 --show lambda_code8` | 0 of 60 fail, lambda_code8 0.660659 +- 0.01329 |
| rd-4a, rd-4b | `draw quad --corner ss_cold --seeds 7161-7260 --show lambda_code8`, with `--without-nodeset` and without it | 4 and 0 of 100 fail |
| rd-5 | `point --seed S --code C --level 1.0 --v V`, with and without `--without-nodeset`, for 7138 (code 12, v 0.49, 0.5, 0.51), 7149 (code 8, v 0.58), 7159 (code 14, v 0.5) and 7104 (code 13, v 0.5), and for 7138 at v 0.5 and 0.49 with `--nodes 'q5a_lam[01]'` | as above |
| rd-6p, rd-6 | `signoff sim signoff/primitives.toml quad --schematic -j 2` on commits a76b10d and 113c0c4 | every row the same, see above |
| rd-7 | `draw fc --corner tt --seeds 1-40 --show step_max_pct` | largest step 1.65609 to 1.68391 % (seed 14) |
| rd-8 | `draw fc --corner tt --seeds 7201-7600 --show step_max_pct --top 8` | 1 of 400 over 1.7 % (7568, 1.70421 %), 0.61 expected |
| rd-9 | `parts --seeds 7568,7597,7271,7279` | the table above |
| rd-10 | `parts --seeds 7201-7600` | step sigma 0.0361 points, 0.0326 of it from the first tail segment |
| rd-11 | the fc ss_cold deck with `.nodeset v(iref)={vdd - 0.55}`, `ngspice -b` beside the kit's .spiceinit, then `python3 python/merloom/fc_steps.py --log run.log` | no fallback, largest step 1.66052 % |

Runs rd-1 to rd-10 were made with the script as committed with this note, or with a version that
differs only in how the point command prints. Commands without a path run
`python3 benches/study/review_draw.py`.
