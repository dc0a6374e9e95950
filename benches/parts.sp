* vco supply current by part, at vctl_mid

.param vref = 0.60
.param lam_code = 8
.param fc_code = 8

VDD vdd 0 {vdd}
VREF vref 0 {vref}
VCTL vctl 0 {vctl_mid}
EL0 lam0 0 vdd 0 {floor(lam_code) - 2 * floor(lam_code / 2)}
EL1 lam1 0 vdd 0 {floor(lam_code / 2) - 2 * floor(lam_code / 4)}
EL2 lam2 0 vdd 0 {floor(lam_code / 4) - 2 * floor(lam_code / 8)}
EL3 lam3 0 vdd 0 {floor(lam_code / 8) - 2 * floor(lam_code / 16)}
EF0 fc0 0 vdd 0 {floor(fc_code) - 2 * floor(fc_code / 2)}
EF1 fc1 0 vdd 0 {floor(fc_code / 2) - 2 * floor(fc_code / 4)}
EF2 fc2 0 vdd 0 {floor(fc_code / 4) - 2 * floor(fc_code / 8)}
EF3 fc3 0 vdd 0 {floor(fc_code / 8) - 2 * floor(fc_code / 16)}

* one ammeter on each part's supply
VABIAS vdd vdd_bias 0
VATRIM vdd vdd_trim 0
VACTL vdd vdd_ctl 0
VARING vdd vdd_ring 0
VABUF vdd vdd_outbuf 0
XDUT vdd_bias vdd_trim vdd_ctl vdd_ring vdd_outbuf 0 vctl vref lam0 lam1 lam2 lam3 fc0 fc1 fc2 fc3 out vco_meter
CL out 0 {cout}
VPC pc 0 {fc_code}

* about 1 fC into one ring node just after the operating point, so the ring leaves its balance
IK 0 xdut.rp pulse(0 5u 0.1n 50p 50p 0.15n 1)

.control
set numdgt = 12
op
let code = v(pc)
set codev = $&code
tran 20p 120n 0 20p
let fc_code = $codev
print fc_code

* the window: rising crossings 9 to 13 of the ring's differential output
let vd = v(xdut.rp) - v(xdut.rn)
meas tran first when vd = 0 rise = 9
meas tran last when vd = 0 rise = 13
let f_mhz = 4 / (last - first) / 1e6
print f_mhz
meas tran i_bias avg i(vabias) from = $&first to = $&last
meas tran i_trim avg i(vatrim) from = $&first to = $&last
meas tran i_ctl avg i(vactl) from = $&first to = $&last
meas tran i_ring avg i(varing) from = $&first to = $&last
meas tran i_outbuf avg i(vabuf) from = $&first to = $&last
meas tran i_total avg i(vdd) from = $&first to = $&last
let bias_ua = i_bias * 1e6
let trim_ua = i_trim * 1e6
let ctl_ua = i_ctl * 1e6
let ring_ua = i_ring * 1e6
let outbuf_ua = i_outbuf * 1e6
let total_ua = -i_total * 1e6
print bias_ua trim_ua ctl_ua ring_ua outbuf_ua total_ua
.endc

.end
