* vco power-up: time from the start of a 1 us VDD ramp to OUT's 8th cycle

.param fc_code = 0
.param lam_code = 8
.param t_ramp = 1u
.param t_end = 3.2u

* no initial condition and no forced node: every source starts at 0 V with the supply
VDD vdd 0 pwl(0 0 {t_ramp} {vdd})
VREF vref 0 pwl(0 0 {t_ramp} {vctl_mid})
VCTL vctl 0 pwl(0 0 {t_ramp} {vctl_mid})

* code bits as logic levels that follow the supply
EL0 lam0 0 vdd 0 {floor(lam_code) - 2 * floor(lam_code / 2)}
EL1 lam1 0 vdd 0 {floor(lam_code / 2) - 2 * floor(lam_code / 4)}
EL2 lam2 0 vdd 0 {floor(lam_code / 4) - 2 * floor(lam_code / 8)}
EL3 lam3 0 vdd 0 {floor(lam_code / 8) - 2 * floor(lam_code / 16)}
EF0 fc0 0 vdd 0 {floor(fc_code) - 2 * floor(fc_code / 2)}
EF1 fc1 0 vdd 0 {floor(fc_code / 2) - 2 * floor(fc_code / 4)}
EF2 fc2 0 vdd 0 {floor(fc_code / 4) - 2 * floor(fc_code / 8)}
EF3 fc3 0 vdd 0 {floor(fc_code / 8) - 2 * floor(fc_code / 16)}

XDUT vdd 0 vctl vref lam0 lam1 lam2 lam3 fc0 fc1 fc2 fc3 out vco
CL out 0 {cout}

* the parameters as node voltages, for the control script
VPV pv 0 {vdd}
VPE pe 0 {t_end}
VPC pc 0 {fc_code}

.control
set numdgt = 12
op
let vfinal = v(pv)
let lo = 0.3 * vfinal
let hi = 0.7 * vfinal
let tend = v(pe)
let code = v(pc)
set lov = $&lo
set hiv = $&hi
set tendv = $&tend
set codev = $&code

* a cycle is a fall below 0.3 VDD and a rise above 0.7 VDD after OUT was first high, so neither
* OUT riding the ramp nor its state at power-up counts as one
stop when v(out) > $hiv
tran 1n $tendv 0 100p
let cycles = 0
let t = time[length(time) - 1]
while t < $tendv
  if cycles = 8
    break
  end
  delete all
  stop when v(out) < $lov
  resume
  let t = time[length(time) - 1]
  if t >= $tendv
    break
  end
  delete all
  stop when v(out) > $hiv
  resume
  let t = time[length(time) - 1]
  if t < $tendv
    let cycles = cycles + 1
  end
end
print cycles
let fc_code = $codev
print fc_code

* a block that did not reach its 8th cycle reports the end of the run, past the row's bound
let t_start_us = t * 1e6
print t_start_us
.endc

.end
