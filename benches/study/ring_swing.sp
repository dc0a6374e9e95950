* ring swing loop at its operating point: V_SW, loop error and BP at FC codes 0, 8 and 15

* The corner lines come from corner.inc in the run folder. The sources are those of benches/ring.sp
* at x = 0.40, with the FC code emulated in the same way.
.include corner.inc
.include ../../build/spice/ring.spice
.param iee = 10u ibuf = 10u isw = 8u
.options reltol=1e-4

VDD vdd 0 {vdd}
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
XDUT vdd 0 te1 te2 te3 te4 tl1 tl2 tl3 tl4 ibuf isw outp outn ring

.control
set x = 0.40
foreach code 0 8 15
  let scale = 1.017 ^ ($code - 8)
  let ie = (1 - $x) * 10u * scale
  let il = $x * 10u * scale
  let ib = 10u * scale
  alter ie1 dc = $&ie
  alter ie2 dc = $&ie
  alter ie3 dc = $&ie
  alter ie4 dc = $&ie
  alter il1 dc = $&il
  alter il2 dc = $&il
  alter il3 dc = $&il
  alter il4 dc = $&il
  alter ibufs dc = $&ib
  op
  let vsw = v(vdd) - v(isw)
  let err = (v(xdut.rx) - v(isw)) * 1e3
  let bp = v(xdut.bp)
  echo code $code vsw_v $&vsw loop_err_mv $&err bp_v $&bp
end
.endc
.end
