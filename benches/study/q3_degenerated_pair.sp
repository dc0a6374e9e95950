* q3_degenerated_pair.sp -- study bench for the translinear cell's input pair Q3 (plan: Translinear cell).
*
* Question (design-review case against the plan's v span): can a plain source-degenerated pair in weak
* inversion give v = i1/(i1+i2) = 0.5 +- 0.32 over VCTL - VREF = +-0.15 V with an S-shaped (odd-order)
* end-line error small enough for the 0.5 % linearity row?
*
* Topology: one resistor RD between the two sources, two tail sources of I'/2 each. RD is the case's R_D:
* at balance each device carries I'/2 and the differential path holds RD once. (R_D/2 per side with one
* tail I' has the same differential transfer.)
* Study bench only: the tails are ideal current sources and RD is an ideal resistor. The drains sit on VDD
* through 0 V ammeters, so the drain node does not limit anything here; the folded cell's headroom is not
* studied by this deck.
* Q3 is NMOS with its body on VSS (the substrate), so the sources move against a fixed body. Linearity
* then follows gms*RD (source transconductance), not gm*RD; the deck reports both.
*
* Runs (one .control block, DC only):
*   run 1  tt, 27 C, VDD 1.20 V: RD found by a secant search so that v(0.75) - v(0.45) = 0.64.
*   run 2  tt, 27 C, VDD 1.20 V: RD searched for a 0.50 span (exactly +-10 %, no tuning margin).
*   run 3  ss, 125 C, VDD 1.08 V, run 1's I' and RD (the plan keeps I'RD fixed: I' = k VREF / R_x).
*   run 4  ss, 125 C, VDD 1.08 V, RD searched again for the full 0.64 span.
*   run 5  ss, -40 C, VDD 1.08 V, run 1's I' and RD.
* Each run prints v, its end-line error in points of v (100 x v), the error's odd and even parts, the
* error in % of centre (k = 0.4), and gm, gms, n and gm*RD at balance from a replica device.
* Command (run folder holds the kit's .spiceinit, which loads the PSP OSDI model):
*   cd /tmp/q3study && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 taskset -c 0 \
*     ngspice -b /work/main/benches/study/q3_degenerated_pair.sp

.lib cornerMOSlv.lib mos_tt
.temp 27

* I' (total tail): 2 uA, 1 uA a device at balance. W/L = 40 keeps 1 uA in weak inversion: run 1 gives
* gm/Id at 97 % of the device's peak (n 1.22 against 1.19), so a larger device gains at most 3 % of gm.
.param iprime = 2u
.param rd = 100k

VDD vdd 0 1.2
VREF ref 0 0.6
VCTL ctl 0 0.6

* 0 V ammeters: i(VMA), i(VMB) are the drain currents i1, i2.
VMA vdd da 0
VMB vdd db 0
XQ3A da ctl sa 0 sg13_lv_nmos w=40u l=1u ng=8 m=1
XQ3B db ref sb 0 sg13_lv_nmos w=40u l=1u ng=8 m=1
RD sa sb {rd}
ITA sa 0 {iprime/2}
ITB sb 0 {iprime/2}

* Replica of one Q3 device, held at the pair's balance point (gate VREF, source at the balance source
* voltage, drain on VDD): a +-0.5 mV step of gate or source gives gm and gms without the pair's loop.
VMR vdd dr 0
VGR gr 0 0.6
VSR sr 0 0.3
XQ3R dr gr sr 0 sg13_lv_nmos w=40u l=1u ng=8 m=1

.control
set numdgt = 6
* I' again for the control block (a .param is not visible here); keep equal to .param iprime.
set iprimev = 2e-6
* Plan's transfer after lambda compensation: f/f_c = 1 + k (v - 0.5), v = 0.5 +- 0.32 gives +-12.8 %.
let kfreq = 0.128/0.32
set kfreq = $&kfreq

foreach runid 1 2 3 4 5

  if $runid = 1
    set tempc = 27
    set vddv = 1.2
    set corner = tt
    set search = 1
    set spantgt = 0.64
  end
  * Run 2: the span for exactly +-10 % (v = 0.5 +- 0.25), to show what the plan's tuning margin costs.
  if $runid = 2
    set search = 1
    set spantgt = 0.50
  end
  if $runid = 3
    * ss corner: the kit's mos_ss values of the lv nmos parameters (cornerMOSlv.lib, section mos_ss);
    * a run with .lib mos_ss gave the same drain current to 7 digits.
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
    set tempc = 125
    set vddv = 1.08
    set corner = ss
    * The plan holds I' RD fixed over corners (I' = k VREF / R_x, R_x matched to RD): keep run 1's RD.
    set search = 0
    set rdfinal = $rdtt
    set spantgt = none
  end
  if $runid = 4
    set search = 1
    set spantgt = 0.64
  end
  * ss_cold: where VGS is largest, so where the headroom is least.
  if $runid = 5
    set tempc = -40
    set search = 0
    set rdfinal = $rdtt
    set spantgt = none
  end

  * Secant search on 1/span, which is close to linear in RD (span ~ 0.3 V / (n I'(RD + 2/gms))).
  if $search = 1
    set ra = 60e3
    set rb = 140e3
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
  print v(ctl) vfrac errpts errodd erreven v(sa) v(sb)
  print span errmax oddmax evenmax errpct oddpct iprd

  * Balance point, then the replica's small steps. Scalars cross analyses as variables: each dc opens a
  * new plot, and a vector of an older plot is out of reach of print.
  op
  let vsbal = v(sb)
  set vsbal = $&vsbal
  alter VSR dc = $vsbal
  * Slope factor where gm/Id peaks (deep weak inversion), from a gate sweep of the replica.
  dc VGR 0.2 0.8 0.005
  let idw = i(VMR)
  let gmidw = deriv(idw)/idw
  let gmidpeak = vecmax(gmidw)
  set gmidpeak = $&gmidpeak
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
  let gm = (idr[2]-idr[0])/0.001
  let id0 = idr[1]
  let gms = $gmsv
  let ut = 1.380649e-23*($tempc+273.15)/1.602176634e-19
  let gmidpeak = $gmidpeak
  * n at the operating point, n = (I/gm)/U_T; with it the hand formula returns the simulated gm.
  let nop = id0/(gm*ut)
  * n where gm/Id peaks: the hand formula's upper bound on gm for this device.
  let npeak = 1/(gmidpeak*ut)
  let nbody = gms/gm
  let gmhand = ($iprimev/2)/(npeak*ut)
  let gmrd = gm*$rdfinal
  let gmsrd = gms*$rdfinal
  let gmrdhand = gmhand*$rdfinal
  * Source-referred bound in weak inversion: gms = (I'/2)/U_T.
  let gmsrdhand = (($iprimev/2)/ut)*$rdfinal
  echo "--- run $runid balance point: vs = $vsbal V"
  print id0 gm gms ut nop npeak nbody gmrd gmsrd gmrdhand gmsrdhand
end
.endc
.end
