* bias with its earlier plain NMOS mirror: drains and branch currents against the supply

* The corner lines come from corner.inc in the run folder.
.include corner.inc

* EARLIER FORM
* The cell as merloom wrote it at commit e1999fa (three R_B bars, mirror at l 2 um, no cascodes),
* with an ammeter added in each branch. The start-up is left out because the nodeset holds the
* running state.
.subckt bias_plain VDD VSS IREF IBIAS IBUF2
VAP1 VDD P1S 0
XP1 PG PG P1S VDD sg13_lv_pmos w=10u l=1u ng=5 m=1
VAP2 NG P2D 0
XP2 P2D PG SB SB sg13_lv_pmos w=40u l=1u ng=20 m=1
XRBDUM_L VSS VSS VSS rppd w=0.5u l=24u b=0 m=1
XRB1 VDD RB_T1 VSS rppd w=0.5u l=24u b=0 m=1
XRB2 RB_T1 RB_T2 VSS rppd w=0.5u l=24u b=0 m=1
XRB3 RB_T2 SB VSS rppd w=0.5u l=24u b=0 m=1
XRBDUM_R VSS VSS VSS rppd w=0.5u l=24u b=0 m=1
XN1 NG NG VSS VSS sg13_lv_nmos w=4u l=2u ng=2 m=1
XN2 PG NG VSS VSS sg13_lv_nmos w=4u l=2u ng=2 m=1
XNREF IREF NG VSS VSS sg13_lv_nmos w=4u l=2u ng=2 m=1
XPBIAS IBIAS PG VDD VDD sg13_lv_pmos w=4u l=1u ng=2 m=1
XPBUF IBUF2 PG VDD VDD sg13_lv_pmos w=8u l=1u ng=4 m=1
.ends bias_plain

* LOADS
* the same stand-ins as benches/bias.sp
.subckt loads VDD IREF IBIAS IBUF2
VAREF VDD TS 0
XTRIM IREF IREF TS TS sg13_lv_pmos w=10u l=1u ng=5
VABIAS IBIAS NB 0
XNB NB NB 0 0 sg13_lv_nmos w=4u l=2u ng=1
VABUF IBUF2 NU 0
XNU NU NU 0 0 sg13_lv_nmos w=2u l=1u ng=1
.ends

VDDC vddc 0 {vdd}
XDC vddc 0 irefc ibiasc ibufc bias_plain
XLC vddc irefc ibiasc ibufc loads
.nodeset v(xdc.pg)={vdd - 0.45} v(xdc.ng)=0.3

.control
option reltol=1e-6 abstol=1e-15 vntol=1e-9
foreach supply 1.08 1.2 1.32
  alter vddc dc = $supply
  op
  let iref = i(v.xlc.varef) * 1e6
  let ip1 = i(v.xdc.vap1) * 1e6
  let ip2 = -i(v.xdc.vap2) * 1e6
  let ratio = ip1 / ip2
  let vng = v(xdc.ng)
  let vpg = v(xdc.pg)
  let vsink = v(irefc)
  echo vdd $supply iref_ua $&iref p1_ua $&ip1 p2_ua $&ip2 p1_over_p2 $&ratio ng_v $&vng n2_drain_v $&vpg sink_drain_v $&vsink
end
.endc
.end
