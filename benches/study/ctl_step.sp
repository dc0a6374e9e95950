* ctl_step.sp -- settling of the I0 reference after a 10 mV step of VREF, and of node A after one of VCTL, at tt
*
*   cd RUN && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && \
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b PROJECT/benches/study/ctl_step.sp
* ss_cold and ff_hot were run with the corner lines changed as in ctl_budget.sp.

.include ../../build/spice/ctl.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd = 1.2

VDD vdd 0 {vdd}
VREF vref 0 pwl(0 0.6 1u 0.6 1.001u 0.61)
VCTL vctl 0 pwl(0 0.6 6u 0.6 6.001u 0.61)
IB vdd ib 1u
VL0 lam0 0 {vdd}
VL1 lam1 0 {vdd}
VL2 lam2 0 {vdd}
VL3 lam3 0 0
VAML cm dl 0
VAME cm de 0
XDUT vdd 0 vctl vref ib lam0 lam1 lam2 lam3 cm dl de ctl

.control
tran 5n 12u
let x = v(xdut.xiref.x)
let a = v(xdut.a)
meas tran x_peak max x from=1u to=6u
meas tran x_end find x at=5.9u
meas tran a_peak max a from=6u to=12u
meas tran a_end find a at=11.9u
foreach tm 6.05u 6.1u 6.2u 6.5u 7u 8u
  meas tran a_at find a at=$tm
  echo a at $tm = $&a_at
end
.endc
.end
