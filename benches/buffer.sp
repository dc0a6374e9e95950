* output buffer: OUT's duty cycle, rise and fall times and supply current into cout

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
XDUT vdut 0 inp inn out ib2 outbuf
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
