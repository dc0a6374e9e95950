* fc.sp -- centre trim bench: ITAIL and IBUF at every FC code

.param iref = 2.5u

VDD vdd 0 {vdd}
IREF iref 0 {iref}
VTAIL itail 0 {vdd - 0.3}
VBUF ibuf 0 0.5
VFC0 fc0 0 0
VFC1 fc1 0 0
VFC2 fc2 0 0
VFC3 fc3 0 0
XDUT vdd 0 iref fc0 fc1 fc2 fc3 itail ibuf fc_trim

* A step is 1.7 %, and the default reltol of 1e-3 moves a mirror's ratio by up to 0.09 %.
.option reltol = 1e-6 vntol = 1e-9 abstol = 1e-15

.control
set numdgt = 10
save all @n.xdut.xin_f.nsg13_lv_pmos[vds] @n.xdut.xin_f.nsg13_lv_pmos[vdss]
save @n.xdut.xtl_f.nsg13_lv_pmos[vds] @n.xdut.xtl_f.nsg13_lv_pmos[vdss]
save @n.xdut.xbf1_f.nsg13_lv_pmos[vds] @n.xdut.xbf1_f.nsg13_lv_pmos[vdss]
op
let sup = v(vdd)
set supv = $&sup

foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let lvl = $b0 * $supv
        alter vfc0 dc = $&lvl
        let lvl = $b1 * $supv
        alter vfc1 dc = $&lvl
        let lvl = $b2 * $supv
        alter vfc2 dc = $&lvl
        let lvl = $b3 * $supv
        alter vfc3 dc = $&lvl
        op
        let val = i(vtail)
        echo fc_{$b3}{$b2}{$b1}{$b0}_itail = $&val
        let val = i(vbuf)
        echo fc_{$b3}{$b2}{$b1}{$b0}_ibuf = $&val
        let val = v(vdd) - v(iref)
        echo fc_{$b3}{$b2}{$b1}{$b0}_vsg = $&val
        let val = @n.xdut.xtl_f.nsg13_lv_pmos[vds] - @n.xdut.xtl_f.nsg13_lv_pmos[vdss]
        echo fc_{$b3}{$b2}{$b1}{$b0}_mtail = $&val
        let val = @n.xdut.xbf1_f.nsg13_lv_pmos[vds] - @n.xdut.xbf1_f.nsg13_lv_pmos[vdss]
        echo fc_{$b3}{$b2}{$b1}{$b0}_mbuf = $&val
      end
    end
  end
end
.endc
.end
