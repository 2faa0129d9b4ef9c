* cdta: current differencing transconductance amplifier of pawl-ladder
*
*   Iz  = Ip - In                 out of z, into the grounded integrating capacitor
*   Ixk = gm (Vz - Vzq)           out of each x port, k = 1, 2, o1, o2
*
* The current differencing unit (cdu: two flipped-voltage-follower current
* cells) feeds z; four x ports (quad + xmirror each) read z. x1 and x2 are
* always biased (vbq, vbp). The output pair xo1, xo2 takes its bias from the
* port pair vbqo/vbpo: tied to vbq/vbp it is on (the last CDTA of the ladder,
* which drives the filter's output with 2 gm); with vbqo at vss, vbpo at vdd and
* xo1, xo2 tied to vdd it is off and draws nothing (an off pair whose xo sits low
* would pass current from the quad's small device through its wide one), so that one drawn cell serves all four places and z carries
* the same gate load in each (Xu et al., "Low-Voltage High-Linearity Wideband
* Current Differencing Transconductance Amplifier and Its Application on
* Current-Mode Active Filter", Radioengineering 2014, section 3.3: several
* identical transconductance stages may hang on one z).
*
* Bias lines (gate-only nets from pbias). Each is the gate of a diode-connected unit
* device; a block draws bias by copying the unit, same L, W a whole multiple:
*   vbq   nfet_01v8 W=4 L=4, source vss, 5 uA x code/16 x t(T)  (t rises with T, t(27 C) = 1)
*   vbp   pfet_01v8 W=2 L=2 (plain diode), source vdd, the same coded current; each x
*         mirror makes its own cascode gate from one vbp unit (xmirror MP3, MNB), so
*         pbias's vbnc and vbpc lines reach no x port
*   vbnf  nfet_01v8 W=2 L=1, vbpf pfet_01v8 W=4 L=1: 5 uA from iref, no code, no slope
*   vbncf, vbpcf  cascode gates over the fixed units
* vzq: the quads' reference gate, from the replica qref, shared by x1 and x2 of all four CDTAs.
* vzqo: the output pair's reference, vzq through qref's RC arm (design review R4): tied to
*   vzq in CDTA1-3, from qref's vzqo in CDTA4, so z ripple on vzq does not reach iout.
*
.subckt cdta p n z x1 x2 xo1 xo2 vbq vbp vbqo vbpo vzq vzqo vcm vbpf vbpcf vbnf vbncf vdd vss
xcdu p n z vcm vbpf vbpcf vbnf vbncf vdd vss cdu
* x1 (the quad's db drains, M2 and M3 cross-summed, sink IB - s straight from the port)
xq1 z vzq da1 x1 vbq vdd vss quad
xm1 da1 x1 vbp vdd vss z xmirror
* x2
xq2 z vzq da2 x2 vbq vdd vss quad
xm2 da2 x2 vbp vdd vss z xmirror
* output pair, biased through vbqo/vbpo
xq3 z vzqo da3 xo1 vbqo vdd vss quad
xm3 da3 xo1 vbpo vdd vss z xmirror
xq4 z vzqo da4 xo2 vbqo vdd vss quad
xm4 da4 xo2 vbpo vdd vss z xmirror
.ends cdta
