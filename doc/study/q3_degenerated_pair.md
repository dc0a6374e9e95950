# Study: can a plain degenerated pair serve as Q3?

A study, not a signed-off block. DC runs only, with the kit's models; ideal tails and an ideal R_D.

## The case

The case was filed against "merloom: architecture", section 2 (Translinear cell; "The v span follows a resistor ratio"), and "Design review of the merloom plan", DR-3.

- Claim: at the plan's span (v = 0.5 +- 0.32 over VCTL - VREF = +-0.15 V), a plain degenerated pair reaches gm R_D of about 4.6 (I' R_D 0.31 V, n = 1.3, 27 C).
- Claim: the S-shaped (odd) end-line error is then 0.28 % of centre, and lambda cannot trim it.
- Claim: at 125 C, gm R_D stays below 8.7 even with n = 1. Larger devices cannot help.
- Suggested fix: a boosted source follower around each Q3 device, with gm R_D at least 10 at every corner. Budget its headroom at 1.08 V first.

## Verdict

- The case holds for Q3. At the plan's span the plain pair gives gm R_D 4.5 (gms R_D 5.1) and 0.26 % of centre of odd error at tt 27 C. Over the ss runs the odd error is 0.21 to 0.34 % (runs P1, P3 to P5).
- The error is odd: 97 % of it is the odd part (run P1). lambda sets curvature, so it does not remove this error.
- The case says the quad's error adds to this one. That was not tested. The case's own quad figures (0.28 to 0.35 %) plus 0.26 % give 0.54 to 0.61 %. That misses the 0.5 % row where the two add in phase.
- The suggested fix works where it has headroom. gms R_D is 118 to 234 at tt 27 C and ss 125 C. The odd error is 0.013 to 0.028 % (runs B1 to B3).
- The fix as simulated fails at ss -40 C, 1.08 V. The Q3 gate must rise to 1.060 V, 0.020 V below VDD. The loop runs out of range above VCTL of about 0.68 V, and the end-line error is 1.21 % (run B4). The headroom budget must come before the structure, as the case says.

## Bench

| item | plain pair (deck q3_degenerated_pair.sp) | boosted follower (deck q3_boosted_follower.sp) |
| --- | --- | --- |
| topology | one R_D between the two sources; two tails of I'/2 | the same pair, plus one 5-transistor OTA a side: + input on VCTL (or VREF), - input on the Q3 source, output on the Q3 gate |
| R_D against the case's R_D | the same: each device carries I'/2 at balance; the differential path holds R_D once (R_D/2 a side with one tail I' gives the same differential transfer) | the same |
| Q3 | sg13_lv_nmos w=40u l=1u ng=8, body on VSS | the same |
| OTA | none | NMOS pair w=10u l=2u ng=2; PMOS mirror w=10u l=2u ng=2; ideal tail 1 uA |
| I' | 2 uA (1 uA a device at balance) | 2 uA |
| drains | on VDD through 0 V ammeters (drain headroom not studied) | the same |
| ideal parts | tails (current sources), R_D (resistor) | the same, plus the OTA tails |
| input | VCTL 0.45 to 0.75 V in 9 equal steps; VREF 0.60 V | the same |
| R_D choice | secant search inside the deck, to span v(0.75) - v(0.45) = 0.64 | the same |
| gm, gms | replica Q3 at the balance point (gate 0.60 V, source at the pair's balance source voltage, drain on VDD), steps of +-0.5 mV on gate and on source | replica follower (Q3 plus its OTA) at the balance point, the same steps |

Corners: tt 27 C at 1.20 V, ss 125 C at 1.08 V, and ss -40 C at 1.08 V. The ss runs set the kit's mos_ss parameter values with alterparam. A side run compared this with `.lib cornerMOSlv.lib mos_ss` and gave the same drain current to 7 digits.

Commands (run folder /tmp/q3study holds the kit's .spiceinit):

```
cd /tmp/q3study && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 taskset -c 0 \
  ngspice -b /work/main/benches/study/q3_degenerated_pair.sp      # runs P1 to P5, 0.5 s
cd /tmp/q3study && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 taskset -c 0 \
  ngspice -b /work/main/benches/study/q3_boosted_follower.sp      # runs B1 to B4, 1.1 s
```

Run Pn is "=== run n" in the plain deck's output. Run Bn is "=== run n" in the boosted deck's output. The logs are /tmp/q3study/q3_degenerated_pair.log and /tmp/q3study/q3_boosted_follower.log.

Definitions:
- v = i1/(i1 + i2). A point of v is 0.01.
- End-line error: the largest |v - line| over the 9 points. The line passes through the two end points.
- Odd part: (e(x) - e(-x))/2. Even part: (e(x) + e(-x))/2.
- Conversion to frequency: f/f_c = 1 + k (v - 0.5), with k = 0.128/0.32 = 0.40. This is "merloom: architecture", section 1, "Margin on tuning". So the error in % of centre is 0.40 times the error in points of v.

## Results: plain pair (deck q3_degenerated_pair.sp)

| run | corner | VDD (V) | R_D (kohm) | I'R_D (V) | v span | end-line error (pts) | odd (pts) | even (pts) | error (% of centre) | odd (% of centre) | gm R_D | gms R_D |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| P1 | tt, 27 C | 1.20 | 141.99 | 0.284 | 0.640 | 0.659 | 0.638 | 0.027 | 0.264 | 0.255 | 4.49 | 5.10 |
| P2 | tt, 27 C, span for exactly +-10 % | 1.20 | 204.91 | 0.410 | 0.500 | 0.216 | 0.202 | 0.029 | 0.086 | 0.081 | 6.48 | 7.36 |
| P3 | ss, 125 C, R_D of P1 (I'R_D fixed, as in the plan) | 1.08 | 141.99 | 0.284 | 0.583 | 0.538 | 0.534 | 0.043 | 0.215 | 0.213 | 3.43 | 3.97 |
| P4 | ss, 125 C, R_D searched again | 1.08 | 119.21 | 0.238 | 0.640 | 0.846 | 0.838 | 0.009 | 0.339 | 0.335 | 2.88 | 3.33 |
| P5 | ss, -40 C, R_D of P1 | 1.08 | 141.99 | 0.284 | 0.683 | 0.717 | 0.692 | 0.031 | 0.287 | 0.277 | 5.72 | 6.49 |

Balance point of one Q3 device (replica; runs P1, P3, P5):

| corner | Id (uA) | gm (uS) | gms (uS) | U_T (mV) | n = (I/gm)/U_T | n at peak gm/Id | gms/gm |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C | 1.000 | 31.63 | 35.92 | 25.86 | 1.222 | 1.186 | 1.136 |
| ss, 125 C | 1.000 | 24.17 | 27.93 | 34.31 | 1.206 | 1.171 | 1.156 |
| ss, -40 C | 1.000 | 40.30 | 45.73 | 20.09 | 1.235 | 1.152 | 1.135 |

What the numbers mean:
- The body sits on VSS, so the sources move against a fixed body. The figure that sets linearity is then gms R_D, not gm R_D: gms = n gm. The hand model below, with gms R_D, gives the simulated odd error to within 2 % and the total to within 6 %.
- gm/Id is 97 % of the device's peak at tt (n 1.222 against 1.186). A larger device raises gm by at most 3 %. The case's "larger devices cannot help" holds (run P1).
- Which gms R_D is reachable with a plain pair: 5.1 at tt 27 C. It is 3.3 to 6.5 over ss at -40 C and 125 C, at the plan's span.
- The S error that gives: 0.26 % of centre at tt 27 C. It is 0.21 to 0.34 % at ss (runs P1, P3 to P5).
- The span moves with temperature when I'R_D is held fixed: 0.583 at ss 125 C, 0.683 at ss -40 C (runs P3, P5). The odd error moves with it.
- The tuning margin costs linearity. The span for exactly +-10 % (0.50) leaves 0.086 % (run P2). The plan's 0.64 leaves 0.264 % (run P1): three times as much.

## Hand calculation beside the simulation

Model: a weak-inversion pair with its body on VSS:

```
(VCTL - VREF) / (n_b U_T) = ln(v/(1 - v)) + 2 G (v - 0.5),   G = gms R_D,   n_b = gms/gm
```

The calculation solves v at 9 equally spaced inputs between the two end points. Then it takes the end-line error. It is a Python calculation in the run folder (/tmp/q3study/hand2.py), not in the repository.

I'R_D for span 0.64 at tt. It uses n_b = 1.136 (run P1), U_T = 25.865 mV, and v = 0.82:

```
I'R_D = (0.15 / 1.136 - 0.025865 x ln(0.82/0.18)) / 0.32 = (0.13204 - 0.03922) / 0.32 = 0.290 V
```

The simulation gives 0.284 V (run P1). The case's 0.31 V follows if the body sits on the source, with n = 1.3: (0.15 - 1.3 x 0.025865 x 1.5163)/0.32 = 0.309 V.

gm R_D at balance, tt 27 C, R_D = 141.99 kohm:

| gm from | n used | gm R_D | gms R_D |
| --- | --- | --- | --- |
| simulation, +-0.5 mV step (run P1) | - | 4.49 | 5.10 |
| hand formula (I'/2)/(n U_T), n = (I/gm)/U_T at the operating point | 1.222 | 4.49 (equal by construction) | - |
| hand formula, n where gm/Id peaks (run P1) | 1.186 | 4.63 | - |
| hand formula, the case's n | 1.3 | 4.22 | - |
| hand formula gms = (I'/2)/U_T (weak-inversion bound) | - | - | 5.49 |

S error, hand model with the simulated G, against the simulation:

| run | G = gms R_D (sim) | v at the end | hand error (pts) | sim error (pts), total / odd | hand (% of centre) | sim (% of centre) |
| --- | --- | --- | --- | --- | --- | --- |
| P1 | 5.10 | 0.820 | 0.646 | 0.659 / 0.638 | 0.259 | 0.264 |
| P2 | 7.36 | 0.750 | 0.203 | 0.216 / 0.202 | 0.081 | 0.086 |
| P3 | 3.97 | 0.791 | 0.540 | 0.538 / 0.534 | 0.216 | 0.215 |
| P4 | 3.33 | 0.820 | 0.851 | 0.846 / 0.838 | 0.341 | 0.339 |
| P5 | 6.49 | 0.842 | 0.703 | 0.717 / 0.692 | 0.281 | 0.287 |
| case, 27 C | 4.6 | 0.820 | 0.694 | - | 0.277 | - |
| case's target | 10 | 0.820 | 0.388 | - | 0.155 | - |
| case's 125 C bound | 8.7 | 0.820 | 0.434 | - | 0.174 | - |

The hand model gives 0.155 % of centre at the case's target of G = 10. A loop that only just meets 10 would remove less than half of the 0.26 %.

## Results: boosted follower (deck q3_boosted_follower.sp)

| run | corner | VDD (V) | R_D (kohm) | v span | end-line error (pts) | odd (pts) | even (pts) | error (% of centre) | odd (% of centre) | OTA gain | gm_eff R_D | gms_eff R_D |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| B1 | tt, 27 C | 1.20 | 223.95 | 0.640 | 0.154 | 0.033 | 0.144 | 0.062 | 0.013 | 30.4 | 225 | 234 |
| B2 | ss, 125 C, R_D of B1 | 1.08 | 223.95 | 0.622 | 0.282 | 0.063 | 0.254 | 0.113 | 0.025 | 21.0 | 115 | 122 |
| B3 | ss, 125 C, R_D searched again | 1.08 | 217.42 | 0.640 | 0.294 | 0.070 | 0.262 | 0.117 | 0.028 | 21.0 | 112 | 118 |
| B4 | ss, -40 C, R_D of B1 | 1.08 | 223.95 | 0.601 | 3.031 | 1.051 | 2.176 | 1.213 | 0.421 | 39.0 | 386 | 403 |

Headroom over the sweep (same runs):

| run | highest Q3 gate (V) | least VDD - gate (V) | least OTA tail node (V) | Q3 source at VCTL 0.75 V (V) | plain pair's source at VCTL 0.75 V (V) |
| --- | --- | --- | --- | --- | --- |
| B1 / P1 | 0.983 | 0.217 | 0.256 | 0.745 | 0.539 |
| B2 / P3 | 0.933 | 0.147 | 0.298 | 0.740 | 0.583 |
| B4 / P5 | 1.060 | 0.020 | 0.167 | 0.718 | 0.441 |

What the numbers mean:
- The loop raises gms R_D from 3.3 to 5.1 (P1, P3, P4) to 118 to 234 (B1 to B3). The odd error falls to 0.013 to 0.028 % of centre. The hand model with G = 118 to 234 gives 0.008 to 0.016 %.
- An even part (curvature) of 0.14 to 0.26 points appears. The two OTAs do not work alike. The VCTL side's output swings 0.61 to 0.98 V (B1). The VREF side's stays within 0.77 to 0.82 V. Its finite gain bends the follow error, from +7.0 mV to -4.9 mV (B1). Curvature is what the lambda calibration zeroes ("merloom: architecture", section 1, "Why the end line"). It uses up part of the lambda range.
- Headroom at 1.08 V: the Q3 source now sits at VCTL, up to 0.745 V. Its gate sits one VGS higher. At ss -40 C that gate needs more than VDD - 0.1 V above VCTL of about 0.68 V. The OTA's output PMOS then leaves saturation. The follow error grows to -31.6 mV at 0.75 V. The end-line error is 1.21 % (B4).
- The folded cell needs the Q3 drain about 0.1 V (4 U_T) above its source. With the loop that is at least 0.85 V, which leaves at most 0.23 V at 1.08 V for the fold. This is read off the node voltages; the fold was not simulated.

## What was run and what was not

Run:
- P1 to P5: plain pair, tt 27 C at 1.20 V; ss 125 C and ss -40 C at 1.08 V.
- B1 to B4: boosted follower at the same corners.
- One side run compared the alterparam ss corner with the kit's `.lib mos_ss`.
- The hand calculations above.

Not run:
- ff corners, tt at 1.08 V, mismatch.
- The quad, and the sum of Q3's error with the quad's error.
- Real tails (I' = k VREF / R_x) and an rppd R_D with its temperature coefficient.
- The folded drain side (mirrors into Q4).
- Stability or settling of the local loop (DC only), noise, and power.
- Other follower forms that might keep their headroom at ss -40 C, 1.08 V, such as a level-shifted input, a larger Q3 W/L for a lower VGS, or a PMOS Q3.
