* vco sweep: f against VCTL and the FC code, before trim

.param vref = 0.60
.param lam_code = 8
.param fc_code = 8
.param short = 0   $ 1: the ends and the middle of the sweep only, for the crossings

VDD vdd 0 {vdd}
VREF vref 0 {vref}
VCTL vctl 0 {vctl_mid}
VL0 lam0 0 0
VL1 lam1 0 0
VL2 lam2 0 0
VL3 lam3 0 0
VF0 fc0 0 0
VF1 fc1 0 0
VF2 fc2 0 0
VF3 fc3 0 0
XDUT vdd 0 vctl vref lam0 lam1 lam2 lam3 fc0 fc1 fc2 fc3 out vco
CL out 0 {cout}

* the parameters as node voltages, for the control script
VPLO plo 0 {vctl_lo}
VPMID pmid 0 {vctl_mid}
VPHI phi 0 {vctl_hi}
VPLAM plam 0 {lam_code}
VPFC pfc 0 {fc_code}
VPS pshort 0 {short}

* about 1 fC into one ring node just after the operating point, so the ring leaves its balance
IK 0 xdut.rp pulse(0 5u 0.1n 50p 50p 0.15n 1)

.control
set numdgt = 12
op
let supply = v(vdd)
let lo = v(plo)
let mid = v(pmid)
let hi = v(phi)
let lam = v(plam)
let fcn = v(pfc)
let shortn = v(pshort)
set supv = $&supply
set vlo = $&lo
set vmid = $&mid
set vhi = $&hi
set lamv = $&lam
set fcv = $&fcn
set shortv = $&shortn
let maxstep = 20e-12
print maxstep

* nine control voltages at the nominal codes, then FC codes 0 and 15 at vctl_mid; each point from
* its own operating point (sources altered, then tran without uic) and the kick
set p = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  if $shortv = 1
    if $k = 1 | $k = 2 | $k = 3 | $k = 5 | $k = 6 | $k = 7
      continue
    end
  end
  if $k < 9
    let vc = $vlo + ($vhi - $vlo) * $k / 8
    set code = $fcv
  else
    let vc = $vmid
    set code = 0
    if $k = 10
      set code = 15
    end
  end
  alter vctl dc = $&vc
  foreach bit 0 1 2 3
    let level = $supv * (floor($lamv / 2 ^ $bit) - 2 * floor($lamv / 2 ^ ($bit + 1)))
    alter vl{$bit} dc = $&level
    let level = $supv * (floor($code / 2 ^ $bit) - 2 * floor($code / 2 ^ ($bit + 1)))
    alter vf{$bit} dc = $&level
  end
  tran 20p 140n 0 20p
  let pt{$p}_vctl = v(vctl)[0]
  let pt{$p}_lam = $lamv
  let pt{$p}_fc = $code
  print pt{$p}_vctl pt{$p}_lam pt{$p}_fc

  * rising zero crossings of the ring's differential output, interpolated between time points,
  * because meas keeps only 7 digits of a crossing time. A crossing counts only after vd has been
  * below -20 mV, so the kick's wiggle around the balance point is not taken for a period.
  let vd = v(xdut.rp) - v(xdut.rn)
  let n = length(vd)
  let i = 1
  let r = 0
  let armed = 0
  while i < n
    if vd[i] < -0.02
      let armed = 1
    end
    if armed = 1
      if vd[i - 1] < 0
        if vd[i] >= 0
          let r = r + 1
          let armed = 0
          set rv = $&r
          let pt{$p}_r{$rv} = time[i - 1] - vd[i - 1] * (time[i] - time[i - 1]) / (vd[i] - vd[i - 1])
          print pt{$p}_r{$rv}
          if r = 11
            let first = pt{$p}_r11
          end
          if r = 15
            let last = pt{$p}_r15
            let i = n
          end
        end
      end
    end
    let i = i + 1
  end
  if r < 15
    echo error: point $p has only $&r rising crossings
    quit 1
  end
  meas tran idd avg i(vdd) from = $&first to = $&last
  let pt{$p}_idd = -idd
  print pt{$p}_idd
  let next = $p + 1
  set p = $&next
end
.endc

.end
