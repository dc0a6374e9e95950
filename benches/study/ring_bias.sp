* ring_bias.sp -- the ring fed by the constant-gm bias and the FC trim, f against x and the FC code
*
* The bias sinks I_REF from the trim, the trim's IBUF feeds the ring's buffers, and four times the
* trim's ITAIL, split by x, stands in for the translinear cell and the tail mirrors (CCCS on the
* ITAIL ammeter). I_SW is eight times the bias's IBIAS output, since the bias has no I_SW output yet.
* The corner lines come from corner.inc in the run folder (see doc/ring.md, "Ring on the bias");
* the output has the ring bench's lines, so python/merloom/ring_fit.py --log reads it.
*   cd RUN && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && \
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b PROJECT/benches/study/ring_bias.sp

.include corner.inc
.include ../../build/spice/bias.spice
.include ../../build/spice/fc_trim.spice
.include ../../build/spice/ring.spice
.options reltol=1e-4

VDD vdd 0 {vdd}
VF0 fc0 0 0
VF1 fc1 0 0
VF2 fc2 0 0
VF3 fc3 0 {vdd}

XB vdd 0 iref ibias ibuf2 iswb bias
* the bias's own I_SW output came after run ring-b1: a source of its own holds it, off the supply
VSWB iswb 0 0.9
XF vdd 0 iref fc0 fc1 fc2 fc3 itail ibuf fc_trim
.nodeset v(xb.pg)={vdd - 0.45} v(xb.nc)=0.6

* stand-ins: the quad's tail node, the control path's NMOS diode and the buffer's
VTN tnode 0 {vdd - 0.3}
VAT itail tnode 0
VBN bnode 0 0.5
VAB ibias bnode 0
VB2 ibuf2 0 0.5

FE1 te1 0 VAT 2.4
FE2 te2 0 VAT 2.4
FE3 te3 0 VAT 2.4
FE4 te4 0 VAT 2.4
FL1 tl1 0 VAT 1.6
FL2 tl2 0 VAT 1.6
FL3 tl3 0 VAT 1.6
FL4 tl4 0 VAT 1.6
FSW isw 0 VAB 8

IK 0 outp pulse(0 5u 0.1n 50p 50p 0.15n 1)
XDUT vdd 0 te1 te2 te3 te4 tl1 tl2 tl3 tl4 ibuf isw outp outn ring

.control
op
let supply = v(vdd)
set supv = $&supply
let maxstep = 20e-12
echo maxstep = $&maxstep
set p = 0
set code = 8
foreach x 0.128 0.25 0.40 0.55 0.752 0.40 0.40
  if $p = 5
    set code = 0
  end
  if $p = 6
    set code = 15
  end
  let b0 = 0
  let b1 = 0
  let b2 = 0
  let b3 = 0
  if $code = 8
    let b3 = $supv
  end
  if $code = 15
    let b0 = $supv
    let b1 = $supv
    let b2 = $supv
    let b3 = $supv
  end
  alter vf0 dc = $&b0
  alter vf1 dc = $&b1
  alter vf2 dc = $&b2
  alter vf3 dc = $&b3
  let ge = 4 * (1 - $x)
  let gl = 4 * $x
  alter fe1 gain = $&ge
  alter fe2 gain = $&ge
  alter fe3 gain = $&ge
  alter fe4 gain = $&ge
  alter fl1 gain = $&gl
  alter fl2 gain = $&gl
  alter fl3 gain = $&gl
  alter fl4 gain = $&gl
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
  meas tran itail avg i(vat) from = $&first to = $&last
  let idd = -idd
  echo pt{$p}_idd = $&idd
  echo pt{$p}_temin = $&temin
  echo pt{$p}_tlmin = $&tlmin
  echo itail_{$p} = $&itail
  let n = $p + 1
  set p = $&n
end
.endc

.end
