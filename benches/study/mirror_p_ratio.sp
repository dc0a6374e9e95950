* mirror_p_ratio.sp -- study deck for the gallery mirror mirror_p (prim::Mirror, 1 : 4, PMOS).
*
* Question: does the schematic netlist that merloom writes for mirror_p give an output current of 4
* times its input current at the typical corner?
*
* Bench: S and NW on VDD 1.2 V, VSS on 0 V; an ideal current source pulls IIN out of IN (the diode's
* drain and gate) to ground; OUT is held at 0.6 V, mid-supply, by a voltage source whose current is
* the output current. Study deck only: the sources are ideal, and the netlist is the schematic one
* (build/spice/mirror_p.spice, written by `make views`), not the extracted one.
* The diode's VDS is its VGS (about 1.2 V - V(in)), the output's VDS is 0.6 V; the deck prints both, as
* their difference is the one systematic error of a plain mirror (channel-length modulation).
*
* Command (run folder holds the kit's .spiceinit, which loads the PSP OSDI model; the include below is
* relative to the deck's own folder):
*   mkdir -p /tmp/mirror_study && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/mirror_study/ &&
*   cd /tmp/mirror_study && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
*     ngspice -b WORKTREE/benches/study/mirror_p_ratio.sp

.lib cornerMOSlv.lib mos_tt
.temp 27
.include ../../build/spice/mirror_p.spice

.param iin = 5u

VDD vdd 0 1.2
VGND vss 0 0
* 0 V ammeter in the joined source: i(VMS) is the total current, input plus output.
VMS vdd s 0
IIN in 0 {iin}
VOUT out 0 0.6
XM in out s vdd vss mirror_p

.control
set numdgt = 6
op
* IIN again for the control block (a .param is not visible here); keep equal to .param iin.
let iin_a = 5e-6
let iout_a = i(VOUT)
let itot_a = i(VMS)
let ratio = iout_a / iin_a
let vsg = 1.2 - v(in)
let vsd_out = 1.2 - v(out)
echo "mirror_p tt 27 C"
print iin_a iout_a itot_a ratio vsg vsd_out
quit
.endc
.end
