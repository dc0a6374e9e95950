# Study: the mirror_p ratio against OUT and mismatch

The gallery mirror mirror_p is a plain 1 : 4 PMOS mirror (`Mirror`, no cascode): one diode unit and four
output units of sg13_lv_pmos w 2 um, l 1 um, ng 2, placed B B A B B between two dummies. Its ratio
I(OUT) / I(IN) is 4 by the unit counts. We measure how far the ratio moves over the output's compliance
range at three corners, and how much the kit's mismatch spreads it. A study, not a signed-off bench: DC
runs of the schematic netlist with ideal sources.

## Verdict

- The ratio is 4 only where the output's VSD equals the diode's VSG: at OUT 0.620 V at tt, 0.446 V at
  ss_cold and 0.824 V at ff_hot. Near that point it falls by 6.9 to 7.9 % per volt of OUT.
- It stays within 1 % of 4 for OUT 0.45 to 0.70 V at tt, 0.30 to 0.55 V at ss_cold and 0.70 to 0.90 V at
  ff_hot. No OUT holds 1 % at all three corners.
- Over the whole compliance range it spans +2.66 to -4.51 % at tt, +2.21 to -5.57 % at ss_cold and
  +3.16 to -3.62 % at ff_hot.
- The kit's mismatch gives sigma/mean 1.56 % at tt over 40 samples (95 % interval 1.28 to 2.01 %). The
  0.14 % of the earlier one-point check was the systematic error at OUT 0.6 V, not a spread.
- Pelgrom's law with the kit's coefficients gives 1.42 % (1.45 % with the kit's w and l draws). The
  samples are 1.10 times that, and the estimate lies inside the samples' interval.
- The unit does not reach a sigma of 0.5 %. By the same estimate that needs about 16 um2 of gate a unit,
  8 times the 2 um2 of the gallery unit. The geometry was not changed in this study.

## Bench

| item | sweep (deck mirror_p_sweep.sp) | samples (deck mirror_p_samples.sp) |
| --- | --- | --- |
| netlist | build/spice/mirror_p.spice from `make views` (schematic) | the same |
| supplies | S and NW on VDD through a 0 V ammeter, VSS on 0 V | the same, VDD 1.2 V |
| input | ideal 5 uA out of IN (diode drain and gate) | the same |
| output | OUT held by an ideal source, 0 V to VDD in 50 mV steps | OUT 0.6 V |
| models | `.lib cornerMOSlv.lib mos_tt`; ss and ff by alterparam of the kit's mos_ss and mos_ff pmos values | `.lib cornerMOSlv.lib mos_tt_mismatch` |
| corners | tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 125 C) | tt only |
| samples | none | 40, seeds 1 to 40, then seed 1 again |
| tolerances | reltol 1e-6, vntol 1e-9, abstol 1e-15 | the same |

The default reltol of 1e-3 moved the ratio by up to 0.09 % (0.0036 in one sample, 0.0032 at ff_hot,
OUT 0.95 V). At 1e-6 the sweep gives the same ratios to 5 digits as at 1e-8. A sweep deck with `.lib
mos_ss` and `.lib mos_ff` in place of the alterparam corners gave the same ratios to 5 digits.

Definitions:
- Error: ratio / 4 - 1.
- Compliance range: OUT from 0 V up to VDD - vdss, where vdss is the model's own saturation voltage of an
  output unit (PSP operating-point value). vdss varies by less than 0.1 mV over a sweep.
- Window: within 1 % of 4 (3.96 to 4.04). This keeps the systematic error below one sigma of mismatch
  (1.56 %), so inside the window the spread of the ratio, not OUT, sets the error. The 0.5 % window is
  listed beside it because 0.5 % is the sigma for which the unit area is estimated below.
- A range is given in whole 50 mV steps. The deck reports a window that is not one run of steps as such.

## How the kit expresses mismatch

The `mos_*_mismatch` sections of cornerMOSlv.lib (tt, ss, ff, sf, fs) hold the same corner values as the
plain sections and include two more files. sg13g2_moslv_mismatch.lib holds the coefficients,
sg13g2_moslv_mod_mismatch.lib the sg13_lv_pmos and sg13_lv_nmos subcircuits, whose PSP instance takes:

| instance parameter | expression | pmos coefficient | nmos coefficient |
| --- | --- | --- | --- |
| delvto | agauss(0, delvto_mm / sqrt(m l w 1e12), 1) | 0.0022 V um (A_VT 2.2 mV um) | 0.0039 |
| factuo | agauss(1, factuo_mm / sqrt(m l w 1e12), 1) | 0.0033 um (A_beta 0.33 % um) | 0.005 |
| w | agauss(w, dw_mm, 1) | 4 nm, not scaled by area | 4 nm |
| l | agauss(l, dl_mm, 1) | 2 nm, not scaled by area | 2 nm |

Every draw is gated by the instance parameter mm_ok (default 1), which the netlist does not set. The
mismatch sections draw no process (global) spread: that is in the `mos_tt_stat` section, which was not
used.

ngspice evaluates the agauss calls when it reads the netlist and expands each subcircuit instance, so
every instance gets its own draw. The seed is set with `setseed N` in the control block before the netlist
is read again with `mc_source`. Without a seed the draws change from run to run. A probe deck with
`.option seed=5` gave the same draws in two runs; the samples deck uses setseed, because it must change
the seed between reads. mirror_p.spice writes each unit as its own instance with m=1, so the five active
units draw apart.

The samples deck reads back each active unit's delvto, factuo, w and l (`@n.xm.xref_0.nsg13_lv_pmos[delvto]`
and so on) and checks the draws:

| figure (samples deck, 200 draws: 5 units x 40 samples) | kit, for w 2 um, l 1 um | sampled |
| --- | --- | --- |
| sigma of delvto | 2.2 mV um / sqrt(2 um2) = 1.556 mV | 1.615 mV |
| sigma of factuo | 0.33 % um / sqrt(2 um2) = 0.233 % | 0.235 % |
| sigma of w | 4 nm | 4.04 nm |
| sigma of l | 2 nm | 2.04 nm |

| independence check (samples deck) | result |
| --- | --- |
| units of one sample with equal delvto or factuo (10 pairs, 40 samples) | 0 |
| mean correlation of delvto over the 10 unit pairs | -0.034 (spread about 0.05) |
| pairs of samples with an equal ratio or an equal diode delvto (780 pairs each) | 0 |
| seed 1 read again: largest difference in the ratio and the five delvto | 0 |
| deck's verdict | "independence: holds" |

The checks can fail. With `mos_tt` in place of `mos_tt_mismatch` the deck reports 800 equal draws, 1560 equal
figures and no correlation. With another seed for the repeat, its ratio differs by 0.091. Neither variant is
committed.

## Results: sweep (deck mirror_p_sweep.sp)

| corner | VDD (V) | diode VSG (V) | diode gm/Id (1/V) | output vdss (V) | compliance: OUT up to (V) | ratio 4 at OUT (V) | within 1 % (OUT, V) | within 0.5 % (OUT, V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C | 1.20 | 0.579 | 8.00 | 0.220 | 0.980 | 0.620 | 0.45 to 0.70 | 0.55 to 0.65 |
| ss_cold, -40 C | 1.08 | 0.633 | 9.14 | 0.189 | 0.891 | 0.446 | 0.30 to 0.55 | 0.40 to 0.50 |
| ff_hot, 125 C | 1.32 | 0.494 | 6.84 | 0.260 | 1.060 | 0.824 | 0.70 to 0.90 | 0.80 to 0.85 |

"Ratio 4 at OUT" is interpolated linearly between the two steps around it. It lies within 2 mV of VDD minus
the diode's VSG at each corner.

Ratio against OUT, every second step of the sweep. A star marks a step past the compliance range.

| OUT (V) | tt | error | ss_cold | error | ff_hot | error |
| --- | --- | --- | --- | --- | --- | --- |
| 0.0 | 4.1064 | +2.66 % | 4.0886 | +2.21 % | 4.1264 | +3.16 % |
| 0.1 | 4.0942 | +2.35 % | 4.0728 | +1.82 % | 4.1170 | +2.92 % |
| 0.2 | 4.0807 | +2.02 % | 4.0552 | +1.38 % | 4.1067 | +2.67 % |
| 0.3 | 4.0656 | +1.64 % | 4.0352 | +0.88 % | 4.0954 | +2.39 % |
| 0.4 | 4.0486 | +1.21 % | 4.0121 | +0.30 % | 4.0828 | +2.07 % |
| 0.5 | 4.0289 | +0.72 % | 3.9847 | -0.38 % | 4.0685 | +1.71 % |
| 0.6 | 4.0055 | +0.14 % | 3.9508 | -1.23 % | 4.0520 | +1.30 % |
| 0.7 | 3.9765 | -0.59 % | 3.9057 | -2.36 % | 4.0322 | +0.81 % |
| 0.8 | 3.9376 | -1.56 % | 3.8363 | -4.09 % | 4.0075 | +0.19 % |
| 0.9 | 3.8758 | -3.11 % | 3.6596 * | -8.51 % | 3.9735 | -0.66 % |
| 1.0 | 3.7038 * | -7.41 % | | | 3.9146 | -2.13 % |
| 1.1 | | | | | 3.7294 * | -6.77 % |

Last step inside the compliance range: 3.8196 (-4.51 %) at 0.95 V (tt), 3.7772 (-5.57 %) at 0.85 V (ss_cold),
3.8551 (-3.62 %) at 1.05 V (ff_hot).

What the numbers mean:
- The diode sits at VSD = VSG, so the ratio is 4 where the output does too, and the finite output
  resistance of the l 1 um units moves it from there: 6.9 % per volt at tt (OUT 0.55 to 0.70 V), 6.9 % at
  ss_cold (0.35 to 0.55 V), 7.9 % at ff_hot (0.75 to 0.90 V).
- The model's vdss marks where the output leaves saturation, but the ratio bends well before it. At tt
  with 80 mV above vdss (OUT 0.9 V) the error is already -3.11 %.
- The 1 % band sits around VDD - VSG, which moves from 0.45 V at ss_cold to 0.83 V at ff_hot, so the
  three bands share no OUT. A load that holds OUT at one voltage over the corners sees the ratio
  move as the table shows.

## Results: samples (deck mirror_p_samples.sp)

| figure (tt, 27 C, VDD 1.2 V, IIN 5 uA, OUT 0.6 V, 40 samples) | value |
| --- | --- |
| mean | 4.0103 |
| sigma | 0.0626 |
| sigma / mean | 1.56 % |
| min | 3.8897 |
| max | 4.1353 |
| 95 % interval of sigma / mean (chi-square, 39 degrees of freedom) | 1.28 to 2.01 % |
| diode gm/Id, mean of the samples | 8.00 /V |

The mean lies 0.12 % above the nominal 4.0055, inside the 0.25 % standard error of a mean of 40
samples.

## Pelgrom estimate beside the samples

For a 1 : 4 mirror the diode's current error enters the ratio whole and the four outputs' errors are
averaged, so the ratio's variance is (1 + 1/4) times a unit's. A unit's relative current error is gm/Id
times its threshold error plus its beta error:

```
sigma(ratio)/ratio = sqrt(1 + 1/4) x sqrt((gm/Id x A_VT)^2 + A_beta^2) / sqrt(W L)
```

With the kit's pmos coefficients, W L = 2 um2 and gm/Id = 8.00 /V (diode at 5 uA, tt, sweep deck):

| term | value |
| --- | --- |
| threshold: 8.00 /V x 2.2 mV um / sqrt(2 um2) | 1.244 % |
| beta (factuo): 0.33 % um / sqrt(2 um2) | 0.233 % |
| a unit, both terms | 1.266 % |
| ratio: 1.118 x 1.266 % | 1.415 % |
| ratio with the w and l draws added (4 nm / 2 um and 2 nm / 1 um in beta, 0.2 % each) | 1.450 % |
| ratio with the sampled draw sigmas (1.615 mV, 0.235 %, 4.04 nm, 2.04 nm) | 1.503 % |
| sampled (samples deck) | 1.562 % |

The samples are 1.10 times the estimate with the kit's coefficients, and 1.04 times the estimate with the
draws that the 40 samples actually took. A factor of 2 either way would fall far outside the samples'
interval (1.28 to 2.01 %).

Unit area for a sigma of 0.5 %, at the same W/L and current (so the same gm/Id), with the two area terms:

```
W L = 1.25 x ((1.760 % um)^2 + (0.33 % um)^2) / (0.5 %)^2 = 1.25 x 3.207 / 0.25 = 16.0 um2
```

That is 8.0 times the gallery unit, for example w 5.7 um, l 2.8 um. At that size the w and l draws
raise the sigma by about 2.5 % (0.51 % in place of 0.50 %). The same estimate at the other corners'
gm/Id, not sampled, gives 1.61 % at ss_cold (9.14 /V) and 1.22 % at ff_hot (6.84 /V) for the present
unit.

## Commands

The runs above were made on branch i9-mirror at commit c14106e, in /tmp/i9-mirror/final, with ngspice 45:

```
make views
REPO=$PWD
mkdir -p /tmp/mirror_study && cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/mirror_study/
cd /tmp/mirror_study
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
  ngspice -b $REPO/benches/study/mirror_p_sweep.sp > mirror_p_sweep.log 2>&1      # 0.9 s
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
  ngspice -b $REPO/benches/study/mirror_p_samples.sp > mirror_p_samples.log 2>&1  # 1.7 s
```

The decks include ../../build/spice/mirror_p.spice relative to their own folder, and the run folder must
hold the kit's .spiceinit. A good log holds no line with "Error". The sweep log has one section "=== tt",
"=== ss_cold" and "=== ff_hot" each, followed by the diode, compliance and window lines. The samples log
has the 40 samples, then "=== ratio", "=== draws" and "=== independence". The interval of sigma and the
Pelgrom arithmetic were computed in Python from the logs' figures and are not in the repository.

## What was run and what was not

Run:
- The sweep at tt, ss_cold and ff_hot, schematic netlist, IIN 5 uA.
- 40 mismatch samples at tt, OUT 0.6 V, with the draw and independence checks.
- Side runs, not committed: the sweep with `.lib mos_ss` and `.lib mos_ff` against the alterparam
  corners, the sweep at reltol 1e-8, the samples at the default reltol, the two failing variants of the
  samples deck, and the `.option seed` probe.

Not run:
- Samples at ss_cold, ff_hot or any other corner (the figures above for them are estimates only).
- Other input currents. gm/Id, and with it the sigma, depends on the current a unit carries.
- ss_hot, ff_cold, sf and fs, and the extracted netlist.
- The cascode form of `Mirror`.
- Gradients. The kit's mismatch model draws each instance alone and has no term across the die, so the
  common-centroid order B B A B B does nothing in these samples.
