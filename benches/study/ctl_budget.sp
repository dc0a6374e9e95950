* ctl_budget.sp -- node voltages of the control path at both ends of the control window, nominal LAM code
*
* The corner is set by the four lines below; the budget in doc/ctl.md was run at ss_cold as written and at
* ff_hot with mos_ff, res_bcs, cap_bcs, 125 C and vdd 1.32:
*   cd RUN && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && \
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b PROJECT/benches/study/ctl_budget.sp

.include ../../build/spice/ctl.spice
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd = 1.08

VDD vdd 0 {vdd}
VREF vref 0 0.6
VCTL vctl 0 0.45
IB vdd ib 1u
VL0 lam0 0 {vdd}
VL1 lam1 0 {vdd}
VL2 lam2 0 {vdd}
VL3 lam3 0 0
VAML cm dl 0
VAME cm de 0
XDUT vdd 0 vctl vref ib lam0 lam1 lam2 lam3 cm dl de ctl

.control
foreach vc 0.45 0.75
  alter vctl dc = $vc
  op
  echo === vctl $vc
  print v(xdut.a) v(xdut.b) v(xdut.xconv.ma) v(xdut.xconv.mb) v(xdut.xconv.ga) v(xdut.xconv.gb)
  print v(xdut.xconv.ka) v(xdut.xconv.kb) v(xdut.g4a) v(xdut.g4b) v(xdut.s4) v(xdut.s5) v(xdut.d5a) v(xdut.d5b)
  print v(xdut.tl1) v(xdut.te1) v(xdut.xmirl.d1) v(xdut.xmire.d1) v(cm) v(ib) v(xdut.pb) v(xdut.nc) v(xdut.pi0) v(xdut.xiref.x) v(xdut.xiref.t)
  print @n.xdut.xconv.xia.nsg13_lv_pmos[ids] @n.xdut.xconv.xib.nsg13_lv_pmos[ids]
  print v(xdut.xconv.xampa.t) v(xdut.xconv.xampa.fi) v(xdut.xconv.xampa.ff) v(xdut.xconv.xampa.d)
end
.endc
.end
