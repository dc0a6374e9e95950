Design review: cases that held for the plan
===========================================

The second review of the plan ("Cases from a second review of the plan") asked for each case that
held to be entered here, briefly. The project's full review table, with every finding, its failing
case, the test or run that covers it and its state, is doc/review.md; the case below is its row R2-1.

Case 1: a plain degenerated pair cannot serve as Q3
---------------------------------------------------

- The plan: Q3, a source-degenerated input pair, turns VCTL - VREF (+-0.15 V) into the fraction
  v = 0.5 +- 0.32 ("merloom: architecture", section 2, the v span).
- The span fixes I' R_D near 0.3 V, and a pair device in weak inversion has at most I'/(2 n U_T) of gm.
  So gm R_D stays near 4.5, far from the 10 that the plan asks for.
- The result is an odd (S-shaped) error. The lambda trim sets curvature, an even error, so it cannot take it out.
- Runs P1 to P5 (DC, kit models, ideal tails and R_D): gm R_D 4.49, odd end-line error 0.26 % of centre
  at tt 27 C, and 0.21 to 0.34 % at ss 125 C and ss -40 C.
- A boosted source follower (runs B1 to B3) brings the error to 0.013 to 0.028 %. In its simple form it
  has no headroom at ss -40 C and 1.08 V: the Q3 gate must rise to 0.020 V below VDD, and the error grows to 1.21 % (run B4).
- Verdict: the case holds. Q3 is not built yet. The rule (local feedback to an effective gms R_D of at
  least 10 at every corner, with its headroom budgeted at 1.08 V and -40 C first) stands in the
  description of the open item merloom:vco:schematic.
- The study, its decks and commands: doc/study/q3_degenerated_pair.md.
