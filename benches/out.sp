* vco output: OUT's rising edges against the ring's, over the control window and the code ends

.param vref = 0.60
.param lam_code = 8
.param fc_code = 8
.param points = 7   $ 1: vctl_lo at the nominal codes only, for the mismatch samples
.param t_settle = 20n
.param periods = 4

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
VPN pn 0 {points}
VPT pt 0 {t_settle}
VPP pp 0 {periods}

* about 1 fC into one ring node just after the operating point, so the ring leaves its balance
IK 0 xdut.rp pulse(0 5u 0.1n 50p 50p 0.15n 1)

.control
set numdgt = 12
op
let supply = v(vdd)
let half = 0.5 * supply
let lo = v(plo)
let mid = v(pmid)
let hi = v(phi)
let lam = v(plam)
let fcn = v(pfc)
let npoints = v(pn)
let tsettle = v(pt)
let nper = v(pp)
set supv = $&supply
set halfv = $&half
set vlo = $&lo
set vmid = $&mid
set vhi = $&hi
set lamv = $&lam
set fcv = $&fcn
set npv = $&npoints
set tsv = $&tsettle
set perv = $&nper

* settling, then the counted periods and one and a half more at 8 ns, the slowest period of the block (126.7 MHz)
let tstop = tsettle + (nper + 1.5) * 8e-9
set tstopv = $&tstop
set runningv = 1

* points: vctl_lo, mid and hi at the nominal codes, then vctl_lo at LAM 0 and 15 and at FC 0 and 15
set p = 0
foreach k 0 1 2 3 4 5 6
  if $k >= $npv
    break
  end
  let vc = $vlo
  set lcode = $lamv
  set fcode = $fcv
  if $k = 1
    let vc = $vmid
  end
  if $k = 2
    let vc = $vhi
  end
  if $k = 3
    set lcode = 0
  end
  if $k = 4
    set lcode = 15
  end
  if $k = 5
    set fcode = 0
  end
  if $k = 6
    set fcode = 15
  end
  alter vctl dc = $&vc
  foreach bit 0 1 2 3
    let level = $supv * (floor($lcode / 2 ^ $bit) - 2 * floor($lcode / 2 ^ ($bit + 1)))
    alter vl{$bit} dc = $&level
    let level = $supv * (floor($fcode / 2 ^ $bit) - 2 * floor($fcode / 2 ^ ($bit + 1)))
    alter vf{$bit} dc = $&level
  end
  tran 100p $tstopv 0 100p

  * The window runs from the ring's first falling zero crossing after settling to its falling
  * crossing after the given number of rising ones. A buffer that follows, with a delay under one
  * period, makes exactly as many rising edges in it.
  * A ring crossing counts only after vd has been beyond 2 mV the other way.
  let vd = v(xdut.rp) - v(xdut.rn)
  let vo = v(out)
  let n = length(vd)
  let i = 1
  let state = 0
  let rises = 0
  let t_open = 0
  let t_shut = 0
  while i < n
    if time[i] > $tsv
      if state = 0
        if vd[i] > 0.002
          let state = 1
        end
      else
        if state = 1
          if vd[i] < 0
            let state = 2
            let t_open = time[i]
          end
        else
          if state = 2
            if vd[i] > 0.002
              let state = 3
              let rises = rises + 1
            end
          else
            if vd[i] < -0.002
              let state = 2
              if rises = $perv
                let t_shut = time[i]
                let i = n
              end
            end
          end
        end
      end
    end
    let i = i + 1
  end
  let out_rises = 0
  if t_shut > 0
    let i = 1
    while i < n
      if time[i] > t_open
        if time[i] <= t_shut
          if vo[i - 1] < $halfv
            if vo[i] >= $halfv
              let out_rises = out_rises + 1
            end
          end
        end
      end
      let i = i + 1
    end
  end
  * the ring's outputs as the buffer sees them: common mode below VDD, differential peak
  meas tran rp_avg avg v(xdut.rp) from = $tsv to = $tstopv
  meas tran rn_avg avg v(xdut.rn) from = $tsv to = $tstopv
  meas tran vd_max max vd from = $tsv to = $tstopv
  meas tran vd_min min vd from = $tsv to = $tstopv
  let pt{$p}_vctl = v(vctl)[0]
  let pt{$p}_lam = $lcode
  let pt{$p}_fc = $fcode
  let pt{$p}_ring_rises = rises
  let pt{$p}_out_rises = out_rises
  let pt{$p}_cm_drop = $supv - (rp_avg + rn_avg) / 2
  let pt{$p}_ring_peak = (vd_max - vd_min) / 2
  print pt{$p}_vctl pt{$p}_lam pt{$p}_fc pt{$p}_ring_rises pt{$p}_out_rises pt{$p}_cm_drop pt{$p}_ring_peak
  if t_shut = 0
    set runningv = 0
  end
  if out_rises <> rises
    set runningv = 0
  end
  let next = $p + 1
  set p = $&next
end

* 1 only where the ring made its periods at every point and OUT rose once in each
let running = $runningv
print running
.endc

.end
