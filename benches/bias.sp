* bias.sp -- constant-gm reference: output currents and gm R_B at the DC point, start on a 1 us VDD ramp from 0

* the loads stand in for the FC trim's PMOS diode (five reference units), the control path's NMOS
* diode, the buffer's and the ring's R_SW; the ammeters sit between each load and its supply
.subckt loads VDD IREF IBIAS IBUF2 ISW
VAREF VDD TS 0
XTRIM IREF IREF TS TS sg13_lv_pmos w=10u l=1u ng=5
VABIAS IBIAS NB 0
XNB NB NB 0 0 sg13_lv_nmos w=4u l=2u ng=1
VABUF IBUF2 NU 0
XNU NU NU 0 0 sg13_lv_nmos w=2u l=1u ng=1
VASW VDD SWT 0
XSW1 SWT SW1 0 rppd w=0.5u l=24u b=0
XSW2 SW1 SW2 0 rppd w=0.5u l=24u b=0
XSW3 SW2 ISW 0 rppd w=0.5u l=24u b=0
.ends

* DC copy: held at its operating point by the nodeset; it gives the settled currents
VDDC vddc 0 {vdd}
XDC vddc 0 irefc ibiasc ibufc iswc bias
XLC vddc irefc ibiasc ibufc iswc loads
.nodeset v(xdc.pg)={vdd - 0.45} v(xdc.nc)=0.6

* the probes have a supply of their own, to keep them out of idd_ua
VDDP vddp 0 {vdd}

* gm probe: a copy of P1 at P1's own bias, its VSG stepped by VSTEP; P1 is a diode, so the copy's
* drain sits on PG as well
EPG gmd 0 xdc.pg 0 1
VSTEP gmd gmg 0
VAGM vddp gms 0
XGM gmd gmg gms vddp sg13_lv_pmos w=10u l=1u ng=5

* R_B probe: a copy of the two bars at R_B's own terminal voltages
ESB rbs 0 xdc.sb 0 1
VARB vddp rbt 0
XRBC1 rbt rbm 0 rppd w=0.5u l=24u b=0
XRBC2 rbm rbs 0 rppd w=0.5u l=24u b=0

* ramp copy: no initial condition, so it starts from the all-zero operating point at VDD = 0
VDDR vddr 0 pwl 0 0 1u {vdd}
XRAMP vddr 0 irefr ibiasr ibufr iswr bias
XLR vddr irefr ibiasr ibufr iswr loads

.control
* tight tolerances for the gm difference, which is 2 % of the copy's current
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op
let iref = i(v.xlc.varef) * 1e6
let ibias = i(v.xlc.vabias) * 1e6
let ibuf = i(v.xlc.vabuf) * 1e6
let isw = i(v.xlc.vasw) * 1e6
let vsw = v(vddc) - v(iswc)
let idd = -i(vddc) * 1e6
let irefv = v(irefc)
echo iref_ua = $&iref
echo ibias_ua = $&ibias
echo ibuf_ua = $&ibuf
echo isw_ua = $&isw
echo vsw_v = $&vsw
echo idd_ua = $&idd
echo iref_node_v = $&irefv

let rbv = v(vddc) - v(xdc.sb)
let rbi = i(varb)
echo rb_probe $&rbv $&rbi

dc vstep -1m 1m 1m
let k = 0
let ig = i(vagm)
while k < length(ig)
  let sk = (k - 1) * 1e-3
  let ik = ig[k]
  echo gm_probe $&sk $&ik
  let k = k + 1
end
option reltol=1e-3 abstol=1e-12 vntol=1e-6

* I_REF of the ramp copy at every time point, read by the post script. Gear integration: with the
* trapezoidal rule the ammeter current rings from step to step by 6 % at ss_cold
option method=gear
tran 5n 3u 0 5n
let ir = i(v.xlr.varef)
let n = length(ir)
let k = 0
while k < n
  let tk = time[k]
  let ik = ir[k]
  echo ramp $&tk $&ik
  let k = k + 1
end
.endc
.end
