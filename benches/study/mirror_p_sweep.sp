mirror_p sweep: I(OUT) / I(IN) against OUT at tt, ss_cold and ff_hot

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/mirror_p.spice

VDD vdd 0 1.2
VGND vss 0 0
VMS vdd s 0
IIN in 0 5u
VOUT out 0 0.6
XM in out s vdd vss mirror_p

* The default reltol of 1e-3 moved the ratio by up to 0.09 %; at 1e-6 it is settled to 1e-5.
.option reltol = 1e-6 vntol = 1e-9 abstol = 1e-15
.nodeset v(in) = 0.6

.control
set width = 200
set numdgt = 5
let iin = @IIN[dc]

let run = 0
while run < 3

  * CORNER SETTINGS
  * ss and ff are the kit's mos_ss and mos_ff values of every lv pmos parameter that differs from
  * mos_tt (cornerMOSlv.lib); the netlist holds no nmos. Decks with .lib mos_ss and .lib mos_ff
  * gave the same ratios to 5 digits.
  if run = 0
    set corner = tt
    set vddv = 1.2
    set tempc = 27
  end
  if run = 1
    set corner = ss_cold
    set vddv = 1.08
    set tempc = -40
    alterparam sg13g2_lv_pmos_ctl      = 1.3520
    alterparam sg13g2_lv_pmos_rsw1     = 0.9365
    alterparam sg13g2_lv_pmos_muew     = 1.1030
    alterparam sg13g2_lv_pmos_dphibo   = 0.5883
    alterparam sg13g2_lv_pmos_dphibl   = 1.3540
    alterparam sg13g2_lv_pmos_dphibw   = -4.9920
    alterparam sg13g2_lv_pmos_themuo   = 0.8720
    alterparam sg13g2_lv_pmos_thesatl  = 1.2190
    alterparam sg13g2_lv_pmos_thesatw  = 0.9875
    alterparam sg13g2_lv_pmos_thesatlw = 1.0000
    alterparam sg13g2_lv_pmos_toxo     = 1.0400
    alterparam sg13g2_lv_pmos_toxovo   = 1.0400
    alterparam sg13g2_lv_pmos_cjorbot  = 1.0800
    alterparam sg13g2_lv_pmos_cjorsti  = 1.0800
    alterparam sg13g2_lv_pmos_cjorgat  = 1.0800
  end
  if run = 2
    set corner = ff_hot
    set vddv = 1.32
    set tempc = 125
    alterparam sg13g2_lv_pmos_ctl      = 2.4800
    alterparam sg13g2_lv_pmos_rsw1     = 0.5000
    alterparam sg13g2_lv_pmos_muew     = 0.9620
    alterparam sg13g2_lv_pmos_dphibo   = 1.2350
    alterparam sg13g2_lv_pmos_dphibl   = 0.5066
    alterparam sg13g2_lv_pmos_dphibw   = 3.9230
    alterparam sg13g2_lv_pmos_themuo   = 1.0200
    alterparam sg13g2_lv_pmos_thesatl  = 0.1880
    alterparam sg13g2_lv_pmos_thesatw  = 1.2440
    alterparam sg13g2_lv_pmos_thesatlw = 2.0000
    alterparam sg13g2_lv_pmos_toxo     = 0.9600
    alterparam sg13g2_lv_pmos_toxovo   = 0.9600
    alterparam sg13g2_lv_pmos_cjorbot  = 0.9200
    alterparam sg13g2_lv_pmos_cjorsti  = 0.9200
    alterparam sg13g2_lv_pmos_cjorgat  = 0.9200
  end
  reset
  option temp = $tempc
  alter VDD dc = $vddv

  * SWEEP
  * OUT in 50 mV steps from 0 to VDD; the output leaves saturation where its VSD falls below the
  * model's own saturation voltage vdss.
  * The save list goes after reset, which drops it.
  save i(VOUT) v(out) v(in) @n.xm.xout_0.nsg13_lv_pmos[vdss] @n.xm.xref_0.nsg13_lv_pmos[gm]
  dc VOUT 0 $vddv 0.05
  let out = v(out)
  let ratio = i(VOUT) / iin
  let err_pct = 100 * (ratio / 4 - 1)
  let vsd = $vddv - out
  let vdss = @n.xm.xout_0.nsg13_lv_pmos[vdss]
  let margin = vsd - vdss
  let sat = margin ge 0
  let in_1pct = abs(err_pct) le 1
  let in_half = abs(err_pct) le 0.5
  echo
  echo "=== $corner: VDD $vddv V, $tempc C, IIN $&iin A"
  print out ratio err_pct vsd vdss margin sat in_1pct in_half

  * DIODE AND RANGES
  let vsg = $vddv - v(in)[0]
  let gm_id = @n.xm.xref_0.nsg13_lv_pmos[gm][0] / iin
  let edge = $vddv - vdss[0]
  echo "$corner diode: VSG $&vsg V, gm/Id $&gm_id /V"
  echo "$corner compliance: OUT up to $&edge V (VDD - vdss at OUT 0)"
  let k = 0
  let n_sat = 0
  let lo1 = -1
  let hi1 = -1
  let n1 = 0
  let lo2 = -1
  let hi2 = -1
  let n2 = 0
  while k < length(out)
    if sat[k] = 1
      let n_sat = n_sat + 1
      if in_1pct[k] = 1
        if lo1 < 0
          let lo1 = k
        end
        let hi1 = k
        let n1 = n1 + 1
      end
      if in_half[k] = 1
        if lo2 < 0
          let lo2 = k
        end
        let hi2 = k
        let n2 = n2 + 1
      end
    end
    let k = k + 1
  end
  let last_out = out[n_sat - 1]
  echo "$corner steps in saturation: $&n_sat, the last at OUT $&last_out V"

  * A window that is not one run of steps is reported as such, not as a range.
  if n1 = 0
    echo "$corner within 1 %: no step"
  else
    let lo_out = out[lo1]
    let hi_out = out[hi1]
    if n1 = hi1 - lo1 + 1
      echo "$corner within 1 %: OUT $&lo_out to $&hi_out V"
    else
      echo "$corner within 1 %: not one run ($&n1 steps between $&lo_out and $&hi_out V)"
    end
  end
  if n2 = 0
    echo "$corner within 0.5 %: no step"
  else
    let lo_out = out[lo2]
    let hi_out = out[hi2]
    if n2 = hi2 - lo2 + 1
      echo "$corner within 0.5 %: OUT $&lo_out to $&hi_out V"
    else
      echo "$corner within 0.5 %: not one run ($&n2 steps between $&lo_out and $&hi_out V)"
    end
  end

  let run = run + 1
end
quit
.endc
.end
