* ctl.sp -- control path bench: x over the control window at LAM codes 0, 8 and 15, margins, loop phase margin

.param ibias = 1u

VDD vdd 0 {vdd}
VREF vref 0 {vctl_mid}
VCTL vctl 0 {vctl_mid}
VLO nlo 0 {vctl_lo}
VHI nhi 0 {vctl_hi}
VL0 lam0 0 0
VL1 lam1 0 0
VL2 lam2 0 0
VL3 lam3 0 0

* the closed path; the ammeters return the late and the early pairs' drains to CM
IB vdd ib {ibias}
VAML cm dl 0
VAME cm de 0
XDUT vdd 0 vctl vref ib lam0 lam1 lam2 lam3 cm dl de ctl

* the same path on a supply of its own, with both loops open at the amplifiers' FB inputs: LA and LB
* close them at DC, CA and CB drive them at AC
VDDO vddo 0 {vdd}
IBO vddo ibo {ibias}
VAMLO cmo dlo 0
VAMEO cmo deo 0
XOPEN vddo 0 vctl vref ibo lam0 lam1 lam2 lam3 cmo dlo deo a b sa sb ctl_open
LA a sa 1e9
LB b sb 1e9
CA sa inja 1e9
CB sb injb 1e9
VINJA inja 0 dc 0 ac 1
VINJB injb 0 dc 0 ac 1

.control
save all @n.xdut.xconv.xia.nsg13_lv_pmos[vds] @n.xdut.xconv.xia.nsg13_lv_pmos[vdss]
save @n.xdut.xconv.xib.nsg13_lv_pmos[vds] @n.xdut.xconv.xib.nsg13_lv_pmos[vdss]
save @n.xdut.xconv.xma.nsg13_lv_nmos[vds] @n.xdut.xconv.xma.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xmb.nsg13_lv_nmos[vds] @n.xdut.xconv.xmb.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xmca.nsg13_lv_nmos[vds] @n.xdut.xconv.xmca.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xmcb.nsg13_lv_nmos[vds] @n.xdut.xconv.xmcb.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xka.nsg13_lv_nmos[vds] @n.xdut.xconv.xka.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xkb.nsg13_lv_nmos[vds] @n.xdut.xconv.xkb.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xkca.nsg13_lv_nmos[vds] @n.xdut.xconv.xkca.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xkcb.nsg13_lv_nmos[vds] @n.xdut.xconv.xkcb.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xampa.xfi.nsg13_lv_nmos[vds] @n.xdut.xconv.xampa.xfi.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xampa.xff.nsg13_lv_nmos[vds] @n.xdut.xconv.xampa.xff.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xampa.xsi.nsg13_lv_nmos[vds] @n.xdut.xconv.xampa.xsi.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xampa.xsf.nsg13_lv_nmos[vds] @n.xdut.xconv.xampa.xsf.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xampa.xt.nsg13_lv_pmos[vds] @n.xdut.xconv.xampa.xt.nsg13_lv_pmos[vdss]
save @n.xdut.xconv.xampa.xp1.nsg13_lv_pmos[vds] @n.xdut.xconv.xampa.xp1.nsg13_lv_pmos[vdss]
save @n.xdut.xconv.xampa.xp2.nsg13_lv_pmos[vds] @n.xdut.xconv.xampa.xp2.nsg13_lv_pmos[vdss]
save @n.xdut.xconv.xampa.xl2.nsg13_lv_nmos[vds] @n.xdut.xconv.xampa.xl2.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xampb.xfi.nsg13_lv_nmos[vds] @n.xdut.xconv.xampb.xfi.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xampb.xff.nsg13_lv_nmos[vds] @n.xdut.xconv.xampb.xff.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xampb.xsi.nsg13_lv_nmos[vds] @n.xdut.xconv.xampb.xsi.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xampb.xsf.nsg13_lv_nmos[vds] @n.xdut.xconv.xampb.xsf.nsg13_lv_nmos[vdss]
save @n.xdut.xconv.xampb.xt.nsg13_lv_pmos[vds] @n.xdut.xconv.xampb.xt.nsg13_lv_pmos[vdss]
save @n.xdut.xconv.xampb.xp1.nsg13_lv_pmos[vds] @n.xdut.xconv.xampb.xp1.nsg13_lv_pmos[vdss]
save @n.xdut.xconv.xampb.xp2.nsg13_lv_pmos[vds] @n.xdut.xconv.xampb.xp2.nsg13_lv_pmos[vdss]
save @n.xdut.xconv.xampb.xl2.nsg13_lv_nmos[vds] @n.xdut.xconv.xampb.xl2.nsg13_lv_nmos[vdss]
save @n.xdut.xiref.xn1.nsg13_lv_nmos[vds] @n.xdut.xiref.xn1.nsg13_lv_nmos[vdss]
save @n.xdut.xiref.xn2.nsg13_lv_nmos[vds] @n.xdut.xiref.xn2.nsg13_lv_nmos[vdss]
save @n.xdut.xiref.xl2.nsg13_lv_pmos[vds] @n.xdut.xiref.xl2.nsg13_lv_pmos[vdss]
save @n.xdut.xiref.xt.nsg13_lv_nmos[vds] @n.xdut.xiref.xt.nsg13_lv_nmos[vdss]
save @n.xdut.xiref.xm.nsg13_lv_pmos[vds] @n.xdut.xiref.xm.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xb1.nsg13_lv_nmos[vds] @n.xdut.xbias.xb1.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xb3.nsg13_lv_pmos[vds] @n.xdut.xbias.xb3.nsg13_lv_pmos[vdss]
save @n.xdut.xq5t.nsg13_lv_pmos[vds] @n.xdut.xq5t.nsg13_lv_pmos[vdss]
save @n.xdut.xquad.xq5a_0.nsg13_lv_pmos[vds] @n.xdut.xquad.xq5a_0.nsg13_lv_pmos[vdss]
save @n.xdut.xquad.xq5b_0.nsg13_lv_pmos[vds] @n.xdut.xquad.xq5b_0.nsg13_lv_pmos[vdss]
save @n.xdut.xmirl.xo1.nsg13_lv_nmos[vds] @n.xdut.xmirl.xo1.nsg13_lv_nmos[vdss]
save @n.xdut.xmirl.xo4.nsg13_lv_nmos[vds] @n.xdut.xmirl.xo4.nsg13_lv_nmos[vdss]
save @n.xdut.xmire.xo1.nsg13_lv_nmos[vds] @n.xdut.xmire.xo1.nsg13_lv_nmos[vdss]
save @n.xdut.xmire.xo4.nsg13_lv_nmos[vds] @n.xdut.xmire.xo4.nsg13_lv_nmos[vdss]
save @n.xdut.xmirl.xc1.nsg13_lv_nmos[vds] @n.xdut.xmirl.xc1.nsg13_lv_nmos[vdss]
save @n.xdut.xmirl.xc4.nsg13_lv_nmos[vds] @n.xdut.xmirl.xc4.nsg13_lv_nmos[vdss]
save @n.xdut.xmire.xc1.nsg13_lv_nmos[vds] @n.xdut.xmire.xc1.nsg13_lv_nmos[vdss]
save @n.xdut.xmire.xc4.nsg13_lv_nmos[vds] @n.xdut.xmire.xc4.nsg13_lv_nmos[vdss]
op
let lo = v(nlo)
let hi = v(nhi)
let sup = v(vdd)
let stp = (hi - lo) / 8
set lov = $&lo
set hiv = $&hi
set supv = $&sup
set stpv = $&stp

* DC: 9 points a code; x from the pairs' currents, drain-source margins of the path's devices
foreach code 0 8 15
  let low3 = 0
  let top = 0
  if $code = 15
    let low3 = $supv
  end
  if $code > 0
    let top = $supv
  end
  alter vl0 dc = $&low3
  alter vl1 dc = $&low3
  alter vl2 dc = $&low3
  alter vl3 dc = $&top
  dc vctl $lov $hiv $stpv
  let il = i(vaml)
  let ie = i(vame)
  let idd = -i(vdd)
  let vc = v(vctl)
  let lift = v(vdd) - v(xdut.s4)
  let g4a = v(xdut.g4a)
  let g4b = v(xdut.g4b)
  let tail = v(vdd) - v(xdut.s5)
  foreach p 0 1 2 3 4 5 6 7 8
    let val = vc[$p]
    echo pt_c{$code}_p{$p}_vctl = $&val
    let val = il[$p]
    echo pt_c{$code}_p{$p}_il = $&val
    let val = ie[$p]
    echo pt_c{$code}_p{$p}_ie = $&val
    let val = idd[$p]
    echo pt_c{$code}_p{$p}_idd = $&val
    let val = lift[$p]
    echo pt_c{$code}_p{$p}_lift = $&val
    let val = g4a[$p]
    echo pt_c{$code}_p{$p}_gfoura = $&val
    let val = g4b[$p]
    echo pt_c{$code}_p{$p}_gfourb = $&val
    let val = tail[$p]
    echo pt_c{$code}_p{$p}_tail = $&val
  end
    foreach dev xconv.xia.nsg13_lv_pmos xconv.xib.nsg13_lv_pmos xconv.xma.nsg13_lv_nmos \
+ xconv.xmb.nsg13_lv_nmos xconv.xmca.nsg13_lv_nmos xconv.xmcb.nsg13_lv_nmos xconv.xka.nsg13_lv_nmos \
+ xconv.xkb.nsg13_lv_nmos xconv.xkca.nsg13_lv_nmos xconv.xkcb.nsg13_lv_nmos xconv.xampa.xfi.nsg13_lv_nmos \
+ xconv.xampa.xff.nsg13_lv_nmos xconv.xampa.xsi.nsg13_lv_nmos xconv.xampa.xsf.nsg13_lv_nmos \
+ xconv.xampa.xt.nsg13_lv_pmos xconv.xampa.xp1.nsg13_lv_pmos xconv.xampa.xp2.nsg13_lv_pmos \
+ xconv.xampa.xl2.nsg13_lv_nmos xconv.xampb.xfi.nsg13_lv_nmos xconv.xampb.xff.nsg13_lv_nmos \
+ xconv.xampb.xsi.nsg13_lv_nmos xconv.xampb.xsf.nsg13_lv_nmos xconv.xampb.xt.nsg13_lv_pmos \
+ xconv.xampb.xp1.nsg13_lv_pmos xconv.xampb.xp2.nsg13_lv_pmos xconv.xampb.xl2.nsg13_lv_nmos \
+ xiref.xn1.nsg13_lv_nmos xiref.xn2.nsg13_lv_nmos xiref.xl2.nsg13_lv_pmos xiref.xt.nsg13_lv_nmos \
+ xiref.xm.nsg13_lv_pmos xbias.xb1.nsg13_lv_nmos xbias.xb3.nsg13_lv_pmos xq5t.nsg13_lv_pmos \
+ xquad.xq5a_0.nsg13_lv_pmos xquad.xq5b_0.nsg13_lv_pmos xmirl.xo1.nsg13_lv_nmos xmirl.xo4.nsg13_lv_nmos \
+ xmire.xo1.nsg13_lv_nmos xmire.xo4.nsg13_lv_nmos xmirl.xc1.nsg13_lv_nmos xmirl.xc4.nsg13_lv_nmos \
+ xmire.xc1.nsg13_lv_nmos xmire.xc4.nsg13_lv_nmos
    let m = @n.xdut.{$dev}[vds] - @n.xdut.{$dev}[vdss]
    foreach p 0 1 2 3 4 5 6 7 8
      let val = m[$p]
      echo mg_c{$code}_p{$p}_{$dev} = $&val
    end
  end
end

* AC at the nominal code, at both ends and the middle: T = -v(node) / v(FB input), both loops
* driven together, in phase (common mode) and in opposition (differential)
alter vl0 dc = 0
alter vl1 dc = 0
alter vl2 dc = 0
alter vl3 dc = $supv
foreach p 0 4 8
  let vc = $lov + $p * ($hiv - $lov) / 8
  alter vctl dc = $&vc
  foreach sgn 1 -1
    alter vinjb acmag = $sgn
    if $sgn > 0
      set mode = cm
    else
      set mode = dm
    end
    ac dec 50 100 1g
    let t = -(v(a) + $sgn * v(b)) / (v(sa) + $sgn * v(sb))
    let tmag = db(t)
    let tph = 180 / pi * cph(t)
    meas ac fu when tmag = 0
    meas ac phu find tph when tmag = 0
    meas ac t0 find tmag at = 100
    let pm = 180 + phu
    echo ac_{$mode}_p{$p}_pm = $&pm
    echo ac_{$mode}_p{$p}_fu = $&fu
    echo ac_{$mode}_p{$p}_t0_db = $&t0
  end
end
.endc
.end
