* output buffer with O only: OUT's duty cycle, rise and fall times and supply current into cout

* The corner lines come from corner.inc in the run folder.
.include corner.inc

* VARIANT
* The cell as merloom writes it today (build/spice/outbuf.spice) without OB's side: OB's copies and
* mirror, its two inverters and the cross-coupled pair are left out, so O drives OUT alone.
.subckt outbuf_o_only VDD VSS INP INN OUT IBUF2
XBIAS IBUF2 IBUF2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XPT TA IBUF2 VSS VSS sg13_lv_nmos w=10u l=1u ng=5 m=1
XPA1 A1 INP TA VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XPA2 A2 INN TA VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XRA1DUM_L VSS VSS VSS rppd w=0.5u l=24u b=0 m=1
XRA11 VDD RA1_T1 VSS rppd w=0.5u l=24u b=0 m=1
XRA12 RA1_T1 RA1_T2 VSS rppd w=0.5u l=24u b=0 m=1
XRA13 RA1_T2 RA1_T3 VSS rppd w=0.5u l=24u b=0 m=1
XRA14 RA1_T3 A1 VSS rppd w=0.5u l=24u b=0 m=1
XRA1DUM_R VSS VSS VSS rppd w=0.5u l=24u b=0 m=1
XRA2DUM_L VSS VSS VSS rppd w=0.5u l=24u b=0 m=1
XRA21 VDD RA2_T1 VSS rppd w=0.5u l=24u b=0 m=1
XRA22 RA2_T1 RA2_T2 VSS rppd w=0.5u l=24u b=0 m=1
XRA23 RA2_T2 RA2_T3 VSS rppd w=0.5u l=24u b=0 m=1
XRA24 RA2_T3 A2 VSS rppd w=0.5u l=24u b=0 m=1
XRA2DUM_R VSS VSS VSS rppd w=0.5u l=24u b=0 m=1
XTAIL T IBUF2 VSS VSS sg13_lv_nmos w=10u l=1u ng=5 m=1
XM1 D1 A2 T VSS sg13_lv_nmos w=4u l=0.25u ng=2 m=1
XM2 D2 A1 T VSS sg13_lv_nmos w=4u l=0.25u ng=2 m=1
XL1 D1 D1 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XL2 D2 D2 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XUO O D2 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XCO E D1 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XEO E E VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XDO O E VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XI1N Y1 O VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XI1P Y1 O VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI2N Y2 Y1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XI2P Y2 Y1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XI3N OUT Y2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XI3P OUT Y2 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1
.ends outbuf_o_only

* BENCH
* as benches/buffer.sp from here on

.param fin = 175.15e6
.param swing = 0.08
.param drop = 0.05

VDD vdd 0 {vdd}
* the ring's outputs sit drop below VDD; swing is the differential peak-to-peak
BP inp 0 v = {vdd - drop} + {swing / 4} * sin(2 * pi * {fin} * time)
BN inn 0 v = {vdd - drop} - {swing / 4} * sin(2 * pi * {fin} * time)
* stand-in for the bias's IBUF2 source
IB2 vdd ib2 2u
VADUT vdd vdut 0
XDUT vdut 0 inp inn out ib2 outbuf_o_only
CL out 0 {cout}

.control
op
let sup = v(vdd)
let lo = 0.1 * sup
let mid = 0.5 * sup
let hi = 0.9 * sup
set v10 = $&lo
set v50 = $&mid
set v90 = $&hi

* cases: 155 MHz -13 % and +13 %, the least and the greatest swing and common mode of the ring's
* outputs in bench out; every crossing of 10, 50 and 90 % of VDD is printed with its direction,
* interpolated between time points
let c = 0
foreach f 134.85e6 175.15e6
  foreach s 0.08 0.52
    foreach d 0.05 0.15
      alterparam fin = $f
      alterparam swing = $s
      alterparam drop = $d
      reset
      tran 20p 80n 0 20p
      let vo = v(out)
      let n = length(vo)
      echo case c{$&c} f $f swing $s drop $d
      let k = 1
      while k < n
        let a = vo[k - 1]
        let b = vo[k]
        let ta = time[k - 1]
        let tb = time[k]
        if (a < $v10) & (b >= $v10)
          let tx = ta + ($v10 - a) * (tb - ta) / (b - a)
          echo edge c{$&c} 10 up $&tx
        end
        if (a >= $v10) & (b < $v10)
          let tx = ta + ($v10 - a) * (tb - ta) / (b - a)
          echo edge c{$&c} 10 down $&tx
        end
        if (a < $v50) & (b >= $v50)
          let tx = ta + ($v50 - a) * (tb - ta) / (b - a)
          echo edge c{$&c} 50 up $&tx
        end
        if (a >= $v50) & (b < $v50)
          let tx = ta + ($v50 - a) * (tb - ta) / (b - a)
          echo edge c{$&c} 50 down $&tx
        end
        if (a < $v90) & (b >= $v90)
          let tx = ta + ($v90 - a) * (tb - ta) / (b - a)
          echo edge c{$&c} 90 up $&tx
        end
        if (a >= $v90) & (b < $v90)
          let tx = ta + ($v90 - a) * (tb - ta) / (b - a)
          echo edge c{$&c} 90 down $&tx
        end
        let k = k + 1
      end
      let idd = i(vadut)
      meas tran iavg avg idd from=40n to=80n
      let iu = iavg * 1e6
      echo supply c{$&c} $&iu
      let c = c + 1
    end
  end
end
.endc
.end
