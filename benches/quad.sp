* quad.sp -- transfer bench of the gallery's translinear quad (row quad_transfer, signoff/primitives.toml)
*
* What it measures: the drawn quad against the translinear law x = lambda v / (1 + (lambda - 1) v)
* ("Interpolating ring VCO with V-to-f linearity compensation", eqn. 8), at v = 0.25, 0.50 and 0.75,
* and the headroom that the plan's design review asks for (DR-11): Q5's source-drain voltage and the
* voltage across Q5's tail. DC operating points only.
*
* Bench sources (ideal, in this bench only; no cell holds them):
*   - sinks of v I and (1 - v) I out of the diodes' gate-drain nodes G4A and G4B;
*   - the tail current I_T from VDD into Q5's joined source S5, through a 0 V ammeter;
*   - the diodes' joined source S4 held vlift below VDD: the plan lifts it off the rail so that
*     Q5's tail keeps its headroom (DR-11); the cell that lifts it comes with the VCO schematic.
* Drain loads: each Q5 drain feeds a diode-connected NMOS through a 0 V ammeter, as the mirror
* input of a stage tail would take it (the plan: Q5's outputs are mirrored into the stage tails).
* The NMOS size stands for that mirror, which is not designed yet.
*
* Operating points: 3 values of v at 3 current levels. The levels are the nominal currents times
* 1/sqrt(1.288), 1 and sqrt(1.288): the centre trim's range is 1.288 (DR-4), and the plan checks the
* quad's headroom at both FC end codes. Each point is one copy of the bench around one quad.
*
* Densities: I_T = 1.25 I puts the same current in each unit of Q5 as in each unit of the diodes at
* v = 0.5 (diodes 2 units each; Q5A 2 units with x = 0.4, Q5B 3 units), so S5 sits near S4.
*
* Output: one line "pt_<v>_<level>_<quantity> = value" for each point and quantity; the post script
* python/merloom/quad_transfer.py reads them, takes lambda from the quad's unit counts, and prints the figures
* x_err_pts, q5_vsd_min_v and tail_v_min_v.

.param i_diode = 500n
.param i_tail = {1.25 * i_diode}
.param vlift = 0.30
.param s_lo = {1 / sqrt(1.288)}
.param s_hi = {sqrt(1.288)}

VDD vdd 0 {vdd}
VSS vss 0 0

.subckt quad_point vdd vss params: v=0.5 s=1
VLIFT vdd s4 {vlift}
IA g4a vss {v * i_diode * s}
IB g4b vss {(1 - v) * i_diode * s}
VAMT vdd t 0
IT t s5 {i_tail * s}
VAMA d5a da 0
VAMB d5b db 0
XLA da da vss vss sg13_lv_nmos w=2u l=1u ng=1
XLB db db vss vss sg13_lv_nmos w=2u l=1u ng=1
XDUT g4a g4b s4 s5 d5a d5b vdd vss quad
.ends quad_point

XP25L vdd vss quad_point v=0.25 s={s_lo}
XP50L vdd vss quad_point v=0.50 s={s_lo}
XP75L vdd vss quad_point v=0.75 s={s_lo}
XP25N vdd vss quad_point v=0.25 s=1
XP50N vdd vss quad_point v=0.50 s=1
XP75N vdd vss quad_point v=0.75 s=1
XP25H vdd vss quad_point v=0.25 s={s_hi}
XP50H vdd vss quad_point v=0.50 s={s_hi}
XP75H vdd vss quad_point v=0.75 s={s_hi}

.control
op
foreach p p25l p50l p75l p25n p50n p75n p25h p50h p75h
  let ia = i(v.x{$p}.vama)
  let ib = i(v.x{$p}.vamb)
  let it = i(v.x{$p}.vamt)
  let vs5 = v(x{$p}.s5)
  let vd5a = v(x{$p}.d5a)
  let vd5b = v(x{$p}.d5b)
  let vsup = v(vdd)
  echo pt_{$p}_ia = $&ia
  echo pt_{$p}_ib = $&ib
  echo pt_{$p}_it = $&it
  echo pt_{$p}_vs5 = $&vs5
  echo pt_{$p}_vd5a = $&vd5a
  echo pt_{$p}_vd5b = $&vd5b
  echo pt_{$p}_vdd = $&vsup
end
.endc
.end
