mirror_p samples: I(OUT) / I(IN) over 40 mismatch samples at tt, OUT 0.6 V

.lib cornerMOSlv.lib mos_tt_mismatch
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
set width = 220
set numdgt = 6
set units = ( xref_0 xout_0 xout_1 xout_2 xout_3 )
let iin = @IIN[dc]

* STORE
set curplot = new
set store = $curplot
let nsamp = 40
let sample = vector(nsamp)
let seed = sample + 1
let ratio = sample * 0
let gm_id = sample * 0
foreach unit $units
  let dvt_{$unit} = sample * 0
  let fu_{$unit} = sample * 0
  let w_{$unit} = sample * 0
  let l_{$unit} = sample * 0
end

* SAMPLES
* The kit draws each instance's delvto, factuo, w and l with agauss when the netlist is read, so every
* sample seeds the generator and reads the netlist again.
let k = 0
while k < nsamp
  let seed_now = seed[k]
  setseed $&seed_now
  mc_source
  op
  set opplot = $curplot
  let value = i(VOUT) / {$store}.iin
  let value_gm_id = @n.xm.xref_0.nsg13_lv_pmos[gm] / {$store}.iin
  foreach unit $units
    let dvt_{$unit} = @n.xm.{$unit}.nsg13_lv_pmos[delvto]
    let fu_{$unit} = @n.xm.{$unit}.nsg13_lv_pmos[factuo]
    let w_{$unit} = @n.xm.{$unit}.nsg13_lv_pmos[w]
    let l_{$unit} = @n.xm.{$unit}.nsg13_lv_pmos[l]
  end
  setplot $store
  let ratio[k] = {$opplot}.value
  let gm_id[k] = {$opplot}.value_gm_id
  foreach unit $units
    let dvt_{$unit}[k] = {$opplot}.dvt_{$unit}
    let fu_{$unit}[k] = {$opplot}.fu_{$unit}
    let w_{$unit}[k] = {$opplot}.w_{$unit}
    let l_{$unit}[k] = {$opplot}.l_{$unit}
  end
  destroy $opplot
  let k = k + 1
end

echo
echo "=== samples (delvto in mV)"
let dvt_ref_mv = 1e3 * dvt_xref_0
let dvt_out0_mv = 1e3 * dvt_xout_0
let dvt_out1_mv = 1e3 * dvt_xout_1
let dvt_out2_mv = 1e3 * dvt_xout_2
let dvt_out3_mv = 1e3 * dvt_xout_3
print seed ratio dvt_ref_mv dvt_out0_mv dvt_out1_mv dvt_out2_mv dvt_out3_mv

* RATIO STATISTICS
let ratio_mean = mean(ratio)
let ratio_sigma = stddev(ratio)
let ratio_rel_pct = 100 * ratio_sigma / ratio_mean
let ratio_min = vecmin(ratio)
let ratio_max = vecmax(ratio)
let gm_id_mean = mean(gm_id)
echo
echo "=== ratio over $&nsamp samples"
echo "mean $&ratio_mean, sigma $&ratio_sigma, sigma/mean $&ratio_rel_pct %"
echo "min $&ratio_min, max $&ratio_max"
echo "diode gm/Id, mean of the samples: $&gm_id_mean /V"

* DRAW STATISTICS
* Pooled over the five active units (200 draws); sample sigma with n - 1.
let ndraw = 5 * nsamp
let dvt_mean = 0
let fu_mean = 0
let w_mean = 0
let l_mean = 0
foreach unit $units
  let dvt_mean = dvt_mean + mean(dvt_{$unit}) / 5
  let fu_mean = fu_mean + mean(fu_{$unit}) / 5
  let w_mean = w_mean + mean(w_{$unit}) / 5
  let l_mean = l_mean + mean(l_{$unit}) / 5
end
let dvt_ss = 0
let fu_ss = 0
let w_ss = 0
let l_ss = 0
foreach unit $units
  let dvt_ss = dvt_ss + nsamp * mean((dvt_{$unit} - dvt_mean)^2)
  let fu_ss = fu_ss + nsamp * mean((fu_{$unit} - fu_mean)^2)
  let w_ss = w_ss + nsamp * mean((w_{$unit} - w_mean)^2)
  let l_ss = l_ss + nsamp * mean((l_{$unit} - l_mean)^2)
end
let dvt_sigma_mv = 1e3 * sqrt(dvt_ss / (ndraw - 1))
let fu_sigma_pct = 100 * sqrt(fu_ss / (ndraw - 1))
let w_sigma_nm = 1e9 * sqrt(w_ss / (ndraw - 1))
let l_sigma_nm = 1e9 * sqrt(l_ss / (ndraw - 1))
let dvt_mean_mv = 1e3 * dvt_mean
let fu_mean_pct = 100 * (fu_mean - 1)
echo
echo "=== draws over $&ndraw unit instances"
echo "delvto: mean $&dvt_mean_mv mV, sigma $&dvt_sigma_mv mV"
echo "factuo: mean 1 + $&fu_mean_pct %, sigma $&fu_sigma_pct %"
echo "w: sigma $&w_sigma_nm nm; l: sigma $&l_sigma_nm nm"

* INDEPENDENCE
* Units within a sample: no two of the five may draw the same delvto or factuo, and the mean
* correlation of delvto over the ten pairs must sit near 0 (its spread is about 1/sqrt(40 * 10)).
let equal_in_sample = 0
let corr_sum = 0
let flat = 0
let i = 0
foreach unit_a $units
  let j = 0
  foreach unit_b $units
    if j > i
      let same = (dvt_{$unit_a} eq dvt_{$unit_b}) + (fu_{$unit_a} eq fu_{$unit_b})
      let equal_in_sample = equal_in_sample + nsamp * mean(same)
      let cov = mean((dvt_{$unit_a} - mean(dvt_{$unit_a})) * (dvt_{$unit_b} - mean(dvt_{$unit_b})))
      let var_a = mean((dvt_{$unit_a} - mean(dvt_{$unit_a}))^2)
      let var_b = mean((dvt_{$unit_b} - mean(dvt_{$unit_b}))^2)
      if var_a * var_b > 0
        let corr_sum = corr_sum + cov / sqrt(var_a * var_b)
      else
        let flat = flat + 1
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
let corr_mean = corr_sum / 10

* Samples: no two seeds may give the same ratio or the same diode delvto.
let equal_across = 0
let a = 0
while a < nsamp
  let b = a + 1
  while b < nsamp
    if ratio[a] = ratio[b]
      let equal_across = equal_across + 1
    end
    if dvt_xref_0[a] = dvt_xref_0[b]
      let equal_across = equal_across + 1
    end
    let b = b + 1
  end
  let a = a + 1
end

* Repeat: the first seed again must give the first sample exactly. Both lists start at 1e9, so a
* figure that fails to arrive shows as a difference, not as a match.
let first = vector(6) * 0 + 1e9
let again = vector(6) * 0 + 1e9
let seed_now = seed[0]
setseed $&seed_now
mc_source
op
set opplot = $curplot
let again_ratio = i(VOUT) / {$store}.iin
foreach unit $units
  let again_dvt_{$unit} = @n.xm.{$unit}.nsg13_lv_pmos[delvto]
end
setplot $store
let first[0] = ratio[0]
let again[0] = {$opplot}.again_ratio
let j = 1
foreach unit $units
  let first[j] = dvt_{$unit}[0]
  let again[j] = {$opplot}.again_dvt_{$unit}
  let j = j + 1
end
let repeat_diff = vecmax(abs(again - first))

echo
echo "=== independence"
echo "equal draws between units of one sample: $&equal_in_sample (of 20 compared per sample)"
if flat > 0
  echo "mean correlation of delvto: not computed, $&flat unit pairs without spread"
else
  echo "mean correlation of delvto over the 10 unit pairs: $&corr_mean"
end
echo "equal figures between samples: $&equal_across (ratio and diode delvto, 780 pairs each)"
echo "seed $&seed_now again: largest |difference| in ratio and the five delvto $&repeat_diff"
* A mean correlation of 0.2 is about four times its spread over 40 samples.
let broken = equal_in_sample + flat + equal_across + (repeat_diff ne 0) + (abs(corr_mean) ge 0.2)
if broken = 0
  echo "independence: holds"
else
  echo "independence: FAILS"
end
quit
.endc
.end
