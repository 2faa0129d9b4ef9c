* pawl_ladder: current-mode 4th-order Butterworth lowpass, leapfrog of four CDTAs
*
* Doubly terminated LC prototype, current driven, R = 1/gm:
*   Iin || Ri -> C1 shunt -> L2 series -> C3 shunt -> L4 series -> RL
*   Butterworth n = 4: g1..g4 = 0.7654, 1.8478, 1.8478, 0.7654
* Each element becomes a grounded MIM at a CDTA's z node, Ci = gi gm / wc:
*   z1: C1 dV1/dt = Iin  - gm V1 - gm V2     p1 = iin,   n1 = x1(1) + x1(2)
*   z2: C2 dV2/dt = gm V1 - gm V3            p2 = x2(1), n2 = x1(3)
*   z3: C3 dV3/dt = gm V2 - gm V4            p3 = x2(2), n3 = x1(4)
*   z4: C4 dV4/dt = gm V3 - gm V4            p4 = x2(3), n4 = x2(4)
*   Iout = xo1(4) + xo2(4) = 2 gm V4         (DC: Iout = Iin, 0 dB)
* Vi is z_i less its rest value Vzq. The prototype gives -6 dB; CDTA4 drives
* iout with its output pair (2 gm) to scale to 0 dB.
*
.subckt pawl_ladder iin iout vcm iref code4 code3 code2 code1 code0 vdd vss
* bias: coded, temperature-sloped lines for the x ports, fixed lines for the cdu; vcmi is vcm
* through pbias's switch, taken to vss at code 0 (power-down: the cdus' level-shift sources, whose
* gates are on vcm, go off with it)
xpb iref code4 code3 code2 code1 code0 vbq vbp vbpc vbnc vbnf vbpf vbncf vbpcf vdd vss vcm vcmi pbias
* the quads' reference gate voltage, one replica for all four CDTAs
* vzqo: the output pair's own line (CDTA4 xo1, xo2), vzq through qref's lowpass arm: the z ripple
* that the other quads couple into vzq does not reach iout
xqr vzq vbp vdd vss vzqo qref
*      p    n    z   x1   x2   xo1   xo2   vbq vbp vbqo vbpo vzq vzqo  vcm vbpf vbpcf vbnf vbncf vdd vss
xc1   iin   n1   z1  n1   p2   vdd   vdd   vbq vbp vss  vdd  vzq vzq   vcmi vbpf vbpcf vbnf vbncf vdd vss cdta
xc2   p2    n2   z2  n1   p3   vdd   vdd   vbq vbp vss  vdd  vzq vzq   vcmi vbpf vbpcf vbnf vbncf vdd vss cdta
xc3   p3    n3   z3  n2   p4   vdd   vdd   vbq vbp vss  vdd  vzq vzq   vcmi vbpf vbpcf vbnf vbncf vdd vss cdta
xc4   p4    n4   z4  n3   n4   iout  iout  vbq vbp vbq  vbp  vzq vzqo  vcmi vbpf vbpcf vbnf vbncf vdd vss cdta
* integrating capacitors: MIM, top plate on z, bottom plate to vss.
* Textbook values at gm = 250 uS: C1 = C4 = 0.7654 gm/wc, C2 = C3 = 1.8478 gm/wc.
* Here, MIM alone: C1 = C4 = 4.50 pF, C2 = C3 = 12.84 pF. Each z node adds its own capacitance: the
*   quad gates, the x ports' phase-lead MIMs (4 x 0.45 pF, xmirror CC) and the cdu's output drains,
*   about 1.7 pF on z1 and z4, 2.3 pF on z2 and z3 (tools/zcap.py, tt, schematic). CC cancels most of
*   the x ports' excess phase; what the cdu's loops leave differs over the corners on the extracted
*   cell (too much Q at tt and ss_hot, too little at ss_cold), so the MIMs lean 3 % from the
*   prototype ratio (C1, C4 -5.4 %, C2, C3 -2.6 % from the ratio of 2.414 on the totals), which puts
*   the Butterworth shape within 0.45-0.91 dB at all four corners (docs/attempts/shape.txt, fifth pass).
* - fc 5.17 MHz at tt on the extracted cell; 3.89 (ss_cold) to 5.79 MHz (ff_cold) (the signoff run of 2026-12-24, 02:41-02:51 UTC).
* Units of 40 um wide at 2 fF/um2, repeated: no m= on a subcircuit.
xc1a z1 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=28.12
xc1b z1 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=28.12
xc2a z2 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40.12
xc2b z2 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40.12
xc2c z2 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40.12
xc2d z2 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40.12
xc3a z3 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40.12
xc3b z3 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40.12
xc3c z3 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40.12
xc3d z3 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40.12
xc4a z4 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=28.09
xc4b z4 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=28.09
* estimated wire loads of the nets that run between CDTAs (about 150 um of metal 2 each, 0.1 fF/um)
cw_n1 n1 vss 15f
cw_p2 p2 vss 15f
cw_n2 n2 vss 15f
cw_p3 p3 vss 15f
cw_n3 n3 vss 15f
cw_p4 p4 vss 15f
cw_n4 n4 vss 15f
.ends pawl_ladder
