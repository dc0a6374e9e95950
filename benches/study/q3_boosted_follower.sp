* q3_boosted_follower.sp -- study bench: the plain degenerated Q3 pair with a boosted source follower on
* each side (plan: Translinear cell; the fix the design-review case suggests).
*
* Question: with a local loop that drives each Q3 gate so that its source follows its input (VCTL or
* VREF), how far does the effective gms*RD rise, what end-line S error is left over v = 0.5 +- 0.32,
* and how much headroom does the loop take at 1.08 V?
*
* Topology: as the plain bench (one RD between the sources, two ideal tails I'/2, drains on VDD through
* 0 V ammeters), plus one 5-transistor OTA a side: NMOS input pair (+ input on VCTL or VREF, - input on
* the Q3 source), PMOS mirror load, output on the Q3 gate, ideal tail 1 uA.
* Study bench only: ideal current sources (Q3 tails and OTA tails) and an ideal resistor RD.
* Headroom read here: the Q3 gate (OTA output) against VDD (the output PMOS needs about 0.1 V, 4 U_T),
* the OTA tail node (a real tail needs about 0.1 V), and the Q3 source, which now sits at VCTL: in the
* folded cell the Q3 drain must stay about 0.1 V above it.
*
* Runs (one .control block, DC only):
*   run 1  tt, 27 C, VDD 1.20 V: RD found by a secant search so that v(0.75) - v(0.45) = 0.64.
*   run 2  ss, 125 C, VDD 1.08 V, run 1's I' and RD (I' RD fixed, as in the plan).
*   run 3  ss, 125 C, VDD 1.08 V, RD searched again for the full 0.64 span.
*   run 4  ss, -40 C, VDD 1.08 V, run 1's I' and RD (least headroom: largest VGS).
* Each run prints v, its end-line error (points of v and % of centre, k = 0.4), the node voltages that
* set headroom, and at balance the composite's gm and gms (replica follower: Q3 plus its OTA) and the
* OTA's gain.
* Command (run folder holds the kit's .spiceinit, which loads the PSP OSDI model):
*   cd /tmp/q3study && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 taskset -c 0 \
*     ngspice -b /work/main/benches/study/q3_boosted_follower.sp

.lib cornerMOSlv.lib mos_tt
.temp 27

* I' (total tail): 2 uA, as in the plain bench; Q3 the same device (W/L = 40, weak inversion).
.param iprime = 2u
.param rd = 200k
.param iota = 1u

* 5-transistor OTA: out rises when inp rises above inn. L = 2 um for gain in weak inversion.
.subckt boost_ota inp inn out vdd tail
XN1 x inp tail 0 sg13_lv_nmos w=10u l=2u ng=2 m=1
XN2 out inn tail 0 sg13_lv_nmos w=10u l=2u ng=2 m=1
XP1 x x vdd vdd sg13_lv_pmos w=10u l=2u ng=2 m=1
XP2 out x vdd vdd sg13_lv_pmos w=10u l=2u ng=2 m=1
IT tail 0 {iota}
.ends

VDD vdd 0 1.2
VREF ref 0 0.6
VCTL ctl 0 0.6

* 0 V ammeters: i(VMA), i(VMB) are the drain currents i1, i2.
VMA vdd da 0
VMB vdd db 0
XQ3A da ga sa 0 sg13_lv_nmos w=40u l=1u ng=8 m=1
XQ3B db gb sb 0 sg13_lv_nmos w=40u l=1u ng=8 m=1
XBA ctl sa ga vdd ta boost_ota
XBB ref sb gb vdd tb boost_ota
RD sa sb {rd}
ITA sa 0 {iprime/2}
ITB sb 0 {iprime/2}

* Replica follower (Q3 plus its OTA) held at the balance point: input VREF, source at the balance
* source voltage, drain on VDD. A +-0.5 mV step of input or source gives the composite gm and gms.
VMR vdd dr 0
VGR gr 0 0.6
VSR sr 0 0.6
XQ3R dr gq sr 0 sg13_lv_nmos w=40u l=1u ng=8 m=1
XBR gr sr gq vdd tr boost_ota

.control
set numdgt = 6
* I' again for the control block (a .param is not visible here); keep equal to .param iprime.
set iprimev = 2e-6
* Plan's transfer after lambda compensation: f/f_c = 1 + k (v - 0.5), v = 0.5 +- 0.32 gives +-12.8 %.
let kfreq = 0.128/0.32
set kfreq = $&kfreq

foreach runid 1 2 3 4

  if $runid = 1
    set tempc = 27
    set vddv = 1.2
    set corner = tt
    set search = 1
    set spantgt = 0.64
  end
  if $runid = 2
    * ss corner: the kit's mos_ss values of the lv nmos and lv pmos parameters (cornerMOSlv.lib,
    * section mos_ss).
    alterparam sg13g2_lv_nmos_ctl     = 0.4939
    alterparam sg13g2_lv_nmos_rsw1    = 0.6560
    alterparam sg13g2_lv_nmos_muew    = 0.9700
    alterparam sg13g2_lv_nmos_dphibo  = 1.2070
    alterparam sg13g2_lv_nmos_dphibl  = 1.3360
    alterparam sg13g2_lv_nmos_dphibw  = 1.3290
    alterparam sg13g2_lv_nmos_dphiblw = 1.0110
    alterparam sg13g2_lv_nmos_themuo  = 0.8866
    alterparam sg13g2_lv_nmos_thesatl = 1.0960
    alterparam sg13g2_lv_nmos_thesatw = 1.5930
    alterparam sg13g2_lv_nmos_thesatlw= 0.9875
    alterparam sg13g2_lv_nmos_toxo    = 1.0400
    alterparam sg13g2_lv_nmos_toxovo  = 1.0400
    alterparam sg13g2_lv_pmos_ctl     = 1.3520
    alterparam sg13g2_lv_pmos_rsw1    = 0.9365
    alterparam sg13g2_lv_pmos_muew    = 1.1030
    alterparam sg13g2_lv_pmos_dphibo  = 0.5883
    alterparam sg13g2_lv_pmos_dphibl  = 1.3540
    alterparam sg13g2_lv_pmos_dphibw  = -4.9920
    alterparam sg13g2_lv_pmos_dphiblw = 1.0000
    alterparam sg13g2_lv_pmos_themuo  = 0.8720
    alterparam sg13g2_lv_pmos_thesatl = 1.2190
    alterparam sg13g2_lv_pmos_thesatw = 0.9875
    alterparam sg13g2_lv_pmos_thesatlw= 1.0000
    alterparam sg13g2_lv_pmos_toxo    = 1.0400
    alterparam sg13g2_lv_pmos_toxovo  = 1.0400
    set tempc = 125
    set vddv = 1.08
    set corner = ss
    set search = 0
    set rdfinal = $rdtt
    set spantgt = none
  end
  if $runid = 3
    set search = 1
    set spantgt = 0.64
  end
  * ss_cold: where VGS is largest, so where the headroom is least.
  if $runid = 4
    set tempc = -40
    set search = 0
    set rdfinal = $rdtt
    set spantgt = none
  end

  * Secant search on 1/span, which is close to linear in RD (with the loop, span ~ 0.3 V / (I' RD)).
  if $search = 1
    set ra = 150e3
    set rb = 300e3
    set ga = 0
    set gb = 0
    let idx = 0
    repeat 8
      if idx = 0
        set rnow = $ra
      else
        set rnow = $rb
      end
      alterparam rd = $rnow
      reset
      option temp = $tempc
      alter VDD dc = $vddv
      dc VCTL 0.45 0.75 0.0375
      let vfrac = i(VMA)/(i(VMA)+i(VMB))
      let gerr = 1/(vfrac[8]-vfrac[0]) - 1/$spantgt
      if idx = 0
        set ga = $&gerr
      else
        set gb = $&gerr
        * Stop stepping once the span is on target (a zero secant denominator).
        if abs($gb - $ga) > 1e-12
          let rnew = $rb - $gb*($rb - $ra)/($gb - $ga)
          set ra = $rb
          set ga = $gb
          set rb = $&rnew
        end
      end
      let idx = 1
    end
    set rdfinal = $rb
  end
  if $runid = 1
    set rdtt = $rdfinal
  end
  alterparam rd = $rdfinal
  reset
  option temp = $tempc
  alter VDD dc = $vddv

  * 9 evenly spaced points of VCTL, 0.45 V to 0.75 V, VREF 0.60 V.
  dc VCTL 0.45 0.75 0.0375
  let i1 = i(VMA)
  let i2 = i(VMB)
  let vfrac = i1/(i1+i2)
  let kk = vector(9)
  let endline = vfrac[0] + (vfrac[8]-vfrac[0])*kk/8
  let errpts = 100*(vfrac - endline)
  * Odd part: the S-shape that lambda cannot trim; even part: curvature that lambda can trim.
  let errrev = vector(9)
  foreach j 0 1 2 3 4 5 6 7 8
    let errrev[$j] = errpts[8-$j]
  end
  let errodd = (errpts - errrev)/2
  let erreven = (errpts + errrev)/2
  let errmax = vecmax(abs(errpts))
  let oddmax = vecmax(abs(errodd))
  let evenmax = vecmax(abs(erreven))
  let span = vfrac[8]-vfrac[0]
  let errpct = $kfreq*errmax
  let oddpct = $kfreq*oddmax
  let iprd = $iprimev*$rdfinal
  echo
  echo "=== run $runid: corner $corner, $tempc C, VDD $vddv V, I' = 2 uA, RD = $rdfinal ohm, span target $spantgt ==="
  print v(ctl) vfrac errpts errodd erreven
  * Headroom: Q3 gate (OTA output) and its distance to VDD, OTA tail node, source-follow error.
  let vddmga = $vddv - v(ga)
  let vddmgb = $vddv - v(gb)
  let followa = v(sa) - v(ctl)
  print v(ctl) v(sa) v(ga) vddmga v(ta) followa
  print v(ctl) v(sb) v(gb) vddmgb v(tb)
  let mingap = vecmin(vddmga)
  let maxgate = vecmax(v(ga))
  let mintail = vecmin(v(ta))
  print span errmax oddmax evenmax errpct oddpct iprd mingap maxgate mintail

  * Balance point, then the replica follower's small steps. Scalars cross analyses as variables: each
  * dc opens a new plot, and a vector of an older plot is out of reach of print.
  op
  let vsbal = v(sb)
  set vsbal = $&vsbal
  alter VSR dc = $vsbal
  let vsm = $vsbal - 0.0005
  let vsp = $vsbal + 0.0005
  set vsm = $&vsm
  set vsp = $&vsp
  dc VSR $vsm $vsp 0.0005
  let idr = i(VMR)
  let gmsstep = -(idr[2]-idr[0])/0.001
  set gmsv = $&gmsstep
  dc VGR 0.5995 0.6005 0.0005
  let idr = i(VMR)
  let gmeff = (idr[2]-idr[0])/0.001
  let gmseff = $gmsv
  let id0 = idr[1]
  * OTA gain with the source held: how much the gate moves for a step of the input.
  let aota = (v(gq)[2]-v(gq)[0])/0.001
  let gmeffrd = gmeff*$rdfinal
  let gmseffrd = gmseff*$rdfinal
  echo "--- run $runid balance point: vs = $vsbal V"
  print id0 gmeff gmseff aota gmeffrd gmseffrd
end
.endc
.end
