* ring.sp -- ring bench: f against x and against the FC code, settling, supply current

* Bench sources stand in for the stage tails, IBUF and I_SW. The FC trim is emulated until fc_trim
* joins: every tail source and IBUF are scaled by 1.017^(code - 8), and I_SW is not.
.param iee = 10u ibuf = 10u isw = 8u
.options reltol=1e-4

VDD vdd 0 {vdd}
VPI piee 0 {iee}
VPB pibuf 0 {ibuf}
IBUFS vdd ibuf {ibuf}
ISWS isw 0 {isw}
IE1 te1 0 {0.6*iee}
IE2 te2 0 {0.6*iee}
IE3 te3 0 {0.6*iee}
IE4 te4 0 {0.6*iee}
IL1 tl1 0 {0.4*iee}
IL2 tl2 0 {0.4*iee}
IL3 tl3 0 {0.4*iee}
IL4 tl4 0 {0.4*iee}
* the kick: about 1 fC into OUTP just after the operating point
IK 0 outp pulse(0 5u 0.1n 50p 50p 0.15n 1)
XDUT vdd 0 te1 te2 te3 te4 tl1 tl2 tl3 tl4 ibuf isw outp outn ring

.control
op
let iee = v(piee)
let ibuf = v(pibuf)
set ieev = $&iee
set ibufv = $&ibuf
let maxstep = 20e-12
echo maxstep = $&maxstep
set p = 0

* five points of x at the nominal code, then FC codes 0 and 15 at x = 0.40; each point starts from
* its own operating point (the sources altered, then tran without uic)
set code = 8
foreach x 0.128 0.25 0.40 0.55 0.752
  let scale = 1.017 ^ ($code - 8)
  let ie = (1 - $x) * $ieev * scale
  let il = $x * $ieev * scale
  let ib = $ibufv * scale
  alter ie1 dc = $&ie
  alter ie2 dc = $&ie
  alter ie3 dc = $&ie
  alter ie4 dc = $&ie
  alter il1 dc = $&il
  alter il2 dc = $&il
  alter il3 dc = $&il
  alter il4 dc = $&il
  alter ibufs dc = $&ib
  tran 20p 200n 0 20p
  let vd = v(outp) - v(outn)
  echo pt{$p}_x = $x
  echo pt{$p}_code = $code
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    meas tran rise when vd = 0 rise = $k
    echo pt{$p}_r{$k} = $&rise
  end
  meas tran first when vd = 0 rise = 11
  meas tran last when vd = 0 rise = 19
  meas tran idd avg i(vdd) from = $&first to = $&last
  meas tran temin min v(te1) from = $&first to = $&last
  meas tran tlmin min v(tl1) from = $&first to = $&last
  let idd = -idd
  echo pt{$p}_idd = $&idd
  echo pt{$p}_temin = $&temin
  echo pt{$p}_tlmin = $&tlmin
  let n = $p + 1
  set p = $&n
end
set x = 0.40
foreach code 0 15
  let scale = 1.017 ^ ($code - 8)
  let ie = (1 - $x) * $ieev * scale
  let il = $x * $ieev * scale
  let ib = $ibufv * scale
  alter ie1 dc = $&ie
  alter ie2 dc = $&ie
  alter ie3 dc = $&ie
  alter ie4 dc = $&ie
  alter il1 dc = $&il
  alter il2 dc = $&il
  alter il3 dc = $&il
  alter il4 dc = $&il
  alter ibufs dc = $&ib
  tran 20p 200n 0 20p
  let vd = v(outp) - v(outn)
  echo pt{$p}_x = $x
  echo pt{$p}_code = $code
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    meas tran rise when vd = 0 rise = $k
    echo pt{$p}_r{$k} = $&rise
  end
  meas tran first when vd = 0 rise = 11
  meas tran last when vd = 0 rise = 19
  meas tran idd avg i(vdd) from = $&first to = $&last
  meas tran temin min v(te1) from = $&first to = $&last
  meas tran tlmin min v(tl1) from = $&first to = $&last
  let idd = -idd
  echo pt{$p}_idd = $&idd
  echo pt{$p}_temin = $&temin
  echo pt{$p}_tlmin = $&tlmin
  let n = $p + 1
  set p = $&n
end
.endc
