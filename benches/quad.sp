quad: transfer bench of the translinear cell, one instance stepped over v, current level and LAM code

.param vref = 0.6

VDD vdd 0 {vdd}
VSS vss 0 0

* BENCH REFERENCE
* I0 = VREF / R_x, with R_x four strings of the lift's own bars: 1 uA at tt, and the lift 2 I0 R_L
* stays at VREF / 2 over the resistor corners, as it will behind the converter.
VREF ref 0 {vref}
VRX ref rx0 0
XRX1 rx0 rx1 vss bench_rx
XRX2 rx1 rx2 vss bench_rx
XRX3 rx2 rx3 vss bench_rx
XRX4 rx3 0 vss bench_rx

.subckt bench_rx a b sub
XB1 a n1 sub rppd w=0.5u l=24u b=0 m=1
XB2 n1 n2 sub rppd w=0.5u l=24u b=0 m=1
XB3 n2 n3 sub rppd w=0.5u l=24u b=0 m=1
XB4 n3 n4 sub rppd w=0.5u l=24u b=0 m=1
XB5 n4 n5 sub rppd w=0.5u l=24u b=0 m=1
XB6 n5 n6 sub rppd w=0.5u l=24u b=0 m=1
XB7 n6 n7 sub rppd w=0.5u l=24u b=0 m=1
XB8 n7 n8 sub rppd w=0.5u l=24u b=0 m=1
XB9 n8 n9 sub rppd w=0.5u l=24u b=0 m=1
XB10 n9 n10 sub rppd w=0.5u l=24u b=0 m=1
XB11 n10 n11 sub rppd w=0.5u l=24u b=0 m=1
XB12 n11 b sub rppd w=0.5u l=24u b=0 m=1
.ends bench_rx

* BENCH SOURCES
* Copies of I0: 2 v I0 and 2 (1 - v) I0 out of the diodes, 2.5 I0 into the tail, each times the
* level. The control block sets the gains.
VAMGA g4a ga 0
VAMGB g4b gb 0
FIA ga vss VRX 1
FIB gb vss VRX 1
VAMT vdd t 0
FT t s5 VRX 2.5

* LAM bits at 0 V or VDD
ELAM0 lam0 vss vdd vss 1
ELAM1 lam1 vss vdd vss 1
ELAM2 lam2 vss vdd vss 1
ELAM3 lam3 vss vdd vss 1

* DEVICE UNDER TEST
XDUT vdd vss g4a g4b s4 s5 d5a d5b lam0 lam1 lam2 lam3 quad

* Q5's drains into diode-connected NMOS, as a stage tail's mirror input would take them
VAMA d5a da 0
VAMB d5b db 0
XLA da da vss vss sg13_lv_nmos w=2u l=1u ng=1
XLB db db vss vss sg13_lv_nmos w=2u l=1u ng=1

* At the default reltol of 1e-3 a current is good to about 0.1 %, which is a sizeable part of a LAM step.
.option reltol=1e-6

* OPERATING POINT START
* S4 and S5 start at the lift's design value. From a cold start the solver throws the lift past 1e9 V,
* and at ss_cold some mismatch samples then find no operating point at all.
.nodeset v(s4)={vdd - vref/2} v(s5)={vdd - vref/2}

.control
set curplot = new
set store = $curplot

* POINTS
* transfer at codes 0, 8 and 15
* Levels 0.9 and 1.1 stand for VREF's and the converter's copy-ratio tolerance, which R_L / R_x does not cancel.
let npoint = 96
let code = vector(npoint) * 0
let level = vector(npoint) * 0
let v = vector(npoint) * 0
let k = 0
foreach c 0 8 15
  foreach s 0.9 1.0 1.1
    foreach vv 0.18 0.25 0.34 0.42 0.50 0.58 0.66 0.75 0.82
      let code[k] = $c
      let level[k] = $s
      let v[k] = $vv
      let k = k + 1
    end
  end
end

* the other codes at v = 0.5
foreach c 1 2 3 4 5 6 7 9 10 11 12 13 14
  let code[k] = $c
  let level[k] = 1.0
  let v[k] = 0.5
  let k = k + 1
end

* 1 % either side of nominal, for the diodes' gm/Id
foreach s 0.99 1.01
  let code[k] = 8
  let level[k] = $s
  let v[k] = 0.5
  let k = k + 1
end

let i0 = vector(npoint) * 0
let iga = vector(npoint) * 0
let igb = vector(npoint) * 0
let ia = vector(npoint) * 0
let ib = vector(npoint) * 0
let it = vector(npoint) * 0
let vsup = vector(npoint) * 0
let vs4 = vector(npoint) * 0
let vs5 = vector(npoint) * 0
let vg4a = vector(npoint) * 0
let vg4b = vector(npoint) * 0
let vd5a = vector(npoint) * 0
let vd5b = vector(npoint) * 0

* OPERATING POINTS
let k = 0
while k < npoint
  let c = code[k]
  let gain_a = 2 * v[k] * level[k]
  let gain_b = 2 * (1 - v[k]) * level[k]
  let gain_t = 2.5 * level[k]
  let bit0 = c - 2 * floor(c / 2)
  let bit1 = floor(c / 2) - 2 * floor(c / 4)
  let bit2 = floor(c / 4) - 2 * floor(c / 8)
  let bit3 = floor(c / 8)
  alter fia gain = $&gain_a
  alter fib gain = $&gain_b
  alter ft gain = $&gain_t
  alter elam0 gain = $&bit0
  alter elam1 gain = $&bit1
  alter elam2 gain = $&bit2
  alter elam3 gain = $&bit3
  op
  set opplot = $curplot
  setplot $store
  let i0[k] = {$opplot}.i(vrx)
  let iga[k] = {$opplot}.i(vamga)
  let igb[k] = {$opplot}.i(vamgb)
  let ia[k] = {$opplot}.i(vama)
  let ib[k] = {$opplot}.i(vamb)
  let it[k] = {$opplot}.i(vamt)
  let vsup[k] = {$opplot}.v(vdd)
  let vs4[k] = {$opplot}.v(s4)
  let vs5[k] = {$opplot}.v(s5)
  let vg4a[k] = {$opplot}.v(g4a)
  let vg4b[k] = {$opplot}.v(g4b)
  let vd5a[k] = {$opplot}.v(d5a)
  let vd5b[k] = {$opplot}.v(d5b)
  destroy $opplot
  let k = k + 1
end

* TABLE
* Read by the post script; no line of it has the form "name = number".
set numdgt = 10
set width = 1000
set height = 100000
echo quad points
print code level v i0 iga igb ia ib it vsup vs4 vs5 vg4a vg4b vd5a vd5b
.endc
.end
