# cdta: the Verilog-A model

`cdta.va` is the CDTA as its equations, for OpenVAF (continuous-time only). `make model`
compiles it to `build/model/cdta.osdi`, which is never committed. The model bench
(`benches/model.py`, with the fit in `benches/modelfit.py`) fits it at each corner on the
cells the filter uses: the extracted cdta, pbias and qref. It then puts four models in the
filter's own level, with the same MIMs, wire loads, source and load, and compares the -3 dB
frequency with the transistor filter's in the same bench.

## Key parameters

Fitted by the model bench at nominal code 16 on the extracted cdta, pbias and qref, runs
m3_tt (2026-12-24, 23:09-23:10 UTC), m3_ss_cold (23:10-23:11), m3_ss_hot (23:11-23:12) and
m3_ff_cold (23:12), `signoff sim signoff/pawl_ladder.toml model --corner C --samples 0` on the
tree of 8cd0f5d. These are the parameters of the fit behind the agreement in "Status"; the
defaults in `cdta.va` are placeholders. The signoff run of CI makes the same fit at each
corner: its model_f3db figures in README.md's table (0.141, 0.341, 0.598 and 0.801 %) are
these runs' to the printed digit. Rounded as printed here, the parameters move the model's
cutoff by at most 0.07 % from the fit (runs m3r_*, 23:13 UTC: the ac deck of runs m3_* with
the printed values in its cards). CDTA1-3 take one set; CDTA4 differs in z (cz, rz), in
ono = 1 and in its x2, which takes x1's dynamics (both feed n inputs). Every cell takes
ilim = 40 uA and ulim = 0.1 V.

| parameter | what | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| rp, rn (ohm) | p and n input resistances | 38.0, 38.7 | 36.7, 38.2 | 49.6, 49.6 | 31.8, 32.8 |
| kp1, kn1 | cdu gain Iz/Ip, Iz/In | 0.9897, 0.9921 | 0.9690, 0.9726 | 0.9769, 0.9806 | 0.9930, 0.9943 |
| kp2 (1/A), kp3 (1/A2) | cdu, Iz against Ip | -36.3, -6.58e5 | -292.6, -3.32e6 | -187.6, -2.49e6 | -34.5, -5.78e5 |
| kn2 (1/A), kn3 (1/A2) | cdu, Iz against In | 9.94, -1.16e5 | -241.5, -2.88e6 | -122.9, -1.73e6 | -3.11, -2.17e5 |
| tp, tn (ns) | cdu lag, p and n paths | 1.78, 2.40 | 1.67, 2.05 | 2.14, 2.90 | 1.45, 1.82 |
| rz (Mohm) | z's output resistance, CDTA1-3 / CDTA4 | 3.95 / 3.96 | 3.48 / 3.49 | 4.23 / 4.23 | 2.89 / 2.89 |
| cz (pF) | z's own capacitance, CDTA1-3 | 2.21 | 1.92 | 2.38 | 2.05 |
| czs (pF), rzs (kohm) | z's lossy branch, CDTA1-3 | none | 0.45, 28.7 | none | none |
| cz (pF) | z's own capacitance, CDTA4 (no lossy branch) | 1.97 | 2.11 | 2.10 | 1.83 |
| vzq (V) | z's rest | 0.991 | 0.923 | 1.027 | 0.908 |
| gm (uS) | x1, x2 (into an n, a p) | 254.5 | 228.0 | 240.7 | 257.7 |
| g2 (mA/V2), g3 (mA/V3) | x1, x2 | -0.0004, -0.353 | +0.0020, +0.101 | +0.0025, -0.421 | +0.0007, -0.054 |
| gmo (uS), g2o (mA/V2), g3o (mA/V3) | each of the output pair | 252.4, -0.0001, -0.352 | 226.4, +0.0019, +0.096 | 238.1, +0.0036, -0.420 | 256.0, +0.0007, -0.057 |
| ro (kohm) | x port output resistance, each port and the output pair | 230 | 290 | 181 | 293 |
| kx | in-band share of u (x1, x2, output pair) | 1.0014 | 1.0016 | 1.0010 | 1.0020 |
| tm (ns) | mirror pole, x1 / x2 / output pair | 0.74 / 0.76 / 0.46 | 0.77 / 0.80 / 0.62 | 0.82 / 0.86 / 1.11 | 0.73 / 0.75 / 0.62 |
| cc (pF) | phase-lead branch, x1 / x2 / output pair | 0.52 / 0.51 / 0.34 | 0.56 / 0.56 / 0.43 | 0.53 / 0.53 / 0.48 | 0.49 / 0.48 / 0.35 |
| rg (kohm) | its series resistance, x1 / x2 / output pair | 4.39 / 4.49 / 9.44 | 4.27 / 4.37 / 7.48 | 4.71 / 4.90 / 5.85 | 4.61 / 4.73 / 8.52 |
|  | worst error of the port fits, 0.5-20 MHz | 0.11 % | 0.11 % | 0.19 % | 0.07 % |
|  | the ports' own phase at 5 MHz: x1, x2, output pair (deg) | +2.3, +2.3, +1.1 | +3.0, +3.0, +1.8 | +2.5, +2.4, +1.2 | +2.1, +2.0, +0.9 |
|  | net lead cc - gm tm (pF), x1 | 0.33 | 0.39 | 0.33 | 0.30 |

cc and tm are fitted together and lean on each other: the net lead at 5 MHz, cc - gm tm, is
0.30-0.39 pF at every corner, at or somewhat above the drawn MIM (12 x 12 um, about
0.29 pF); cc alone is larger than the MIM because the one pole tm stands in for the mirror's and the cascode's.

The other fitted parts, checked against the cell's own small-signal runs in run m3_tt: the
one-pole lags hold. Iz/Ip lags 3.19 deg at 5 MHz (tp 1.78 ns), 6.46 at 10 MHz and 13.4 at
20 MHz against the pole's 6.37 and 12.6; its magnitude stays within 0.16 % of its 100 kHz
value up to 20 MHz. Iz/In lags 4.31, 8.54 and 16.6 deg (the pole: 4.31, 8.58, 16.8). z's
capacitance holds within 1.3 % from 10 kHz to 5 MHz (2.23 pF at 10 kHz, 2.21 pF at 5 MHz), so
the branch czs + rzs is left out at tt.

## Status

| view | state | run |
|---|---|---|
| model | `model/cdta.va`, compiled by `make model`; fitted at every corner | runs m3_*, 2026-12-24, 23:09-23:12 UTC |
| agreement (row model_f3db, limit 5 %) | met: 0.141 % tt (model 5.141 against 5.133 MHz), 0.341 % ss_cold (3.857 / 3.870), 0.598 % ss_hot (4.345 / 4.371), 0.801 % ff_cold (5.779 / 5.734); the model's peak 0.22 dB at tt | the same runs |
| before the x ports' dynamics | 6.687 % at tt, the model high (5.288 MHz) with a 0.82 dB peak | run base_tt, 01:14 UTC |
| planted fault | `xc2_tail_bias`: model_f3db 9.114 % tt (transistors 4.711, model 5.141 MHz), 8.895 % ss_cold (4.234, 3.857), 14.169 % ss_hot (3.805, 4.345), 0.698 % ff_cold (5.820, 5.779) | the faults check of the signoff run of 2026-12-24, 07:19-07:20 UTC |
| im3 (stretch row, limit -46 dBc) | met from the model: -63.08 dBc tt, -73.71 ss_cold, -57.86 ss_hot, -77.26 ff_cold | the signoff run of CI on a clean clone of e848c1f, 2026-12-24, 07:29-07:47 UTC |
| records | THD against amplitude and a long two-tone run from the model (docs/records.md), fitted in that run on the extracted cdta with pbias and qref from the schematic; not made again since | `make records`, 2026-12-24, 02:21-02:31 UTC |
| schematic, layout, extracted | the model is fitted on the extracted cdta, pbias and qref, the views the filter's rows simulate; it has no layout of its own | - |

## Equations

    I(p -> ref) = V(p, ref) / rp,   I(n -> ref) = V(n, ref) / rn
    Iz  = Ip' - In' - (V(z) - vzq) / rz - cz dV(z)/dt - Izs       (out of z)
          Ip' = (kp1 Ip + kp2 Ip^2 + kp3 Ip^3) / (1 + s tp),  In' the same with kn, tn
          Izs: czs in series with rzs, z to ground
    Ixk = gmk v + g2k v^2 + g3k v^3 + Icck - V(xk, ref) / rok          (out of x port k)
          u = V(z) - vzq,  v = kxk u / (1 + s tmk)
          Icck = s cck u / (1 + s cck rgk)

v is what the quads see: kx their in-band share of u (the shared vzq's own motion taken off),
tm the pole of the mirror (and its cascode). Icck is the phase-lead MIM from z into the source
of the mirror's output cascode: the current it carries leaves the cascode's share, so it comes
out of x. The circuit draws that current from z; in the model z's admittance, fitted whole
(cz, czs, rzs), carries it, and the port's branch is a transconductance, so it is not drawn
twice. The port currents return through ref, which is tied to vcm. Each cubic holds over its
fitted range, |u| <= 0.1 V for the ports and |I| <= 40 uA for the inputs. Beyond that range
the curve goes on along its slope at the edge. The output pair xo1, xo2 is on when ono = 1
(CDTA4).

## Planted faults and the model

The model is fitted on the cells, so a slip inside the cdta is followed by the fit. Each figure
below is model_f3db from the model bench with the patch applied to a copy of the tree (`make
netlists layout extract model`), extracted cdta with pbias and qref from the schematic (the
cells of that time), 2026-12-24:

| fault | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| `xmirror_long_l`: the x mirror's MN1, MN2 at L = 4 (schematic and layout; no longer planted) | 0.388 % (transistors 5.106, model 5.126 MHz; run g_tt, 01:30) | 0.634 % (3.835, 3.811; g_ss_cold, 01:30) | 4.918 % (3.325, 3.488; g_ss_hot, 01:32) | 0.052 % (5.831, 5.828; g_ff_cold, 01:33) |
| CFn drawn 40 x 6.25 um (cdu; tried, not planted) | 0.424 % (4.781, 4.802; c_tt, 01:30) | | | |
| qref's MC1, MC2 gates on vzqo (the shared vzq undecoupled; tried, not planted) | 1.516 % (5.028, 4.952; q2_tt, 01:31) | | | |
| `xc2_tail_bias`: CDTA2's quad-tail pin on vbnf in the level (planted) | 9.264 % (4.543, 4.964; b1_tt, 01:34) | 8.917 % (4.050, 3.689; b1_ss_cold, 01:35) | 14.013 % (3.653, 4.165; b1_ss_hot, 01:36) | 0.016 % (5.613, 5.614; b1_ff_cold, 01:35) |

The longer mirror was caught while the ports were static: its slower pole moved the
transistors' cutoff, and the model did not carry it. The model's ports now carry the mirror's
pole and the phase-lead MIM, fitted from the cells at each corner, so the fit follows it (at
ss_hot the transistors' cutoff falls by 21 % with it, and the model follows to 4.9 %).
The planted fault is a slip the model cannot see by design: the fit builds its own deck
with the cell hooked as it is meant to be, so a wrong bias line in the filter's level moves the
transistors and not the model.

## How the fit is made

One deck holds pbias, qref and five cdta cells. Two are fitted: a CDTA1-3 cell (output
pair off) and a CDTA4 cell (output pair on, vzqo). Three load them as the ladder does: x1
into an n input, x2 into a p input, and CDTA4's x1 and x2 into one n input. CDTA4's output
pair drives the next stage's 1 kOhm || 0.5 pF. The fitted cells' z is held by a bench source
at vzq. Their p and n inputs are fed from current sources through 20 kOhm || 0.5 pF. Every
port and input is sensed by a 0 V source.

- **The static curves.** One transient ramps u over +-0.15 V, then Ip over +-60 uA, then In,
  each in 12 us. A DC sweep needs gmin stepping at every point and took 4.5 minutes. Least
  squares gives each x port's static current against u and the cdu's Iz against Ip and In. The
  design review of the plan asks for the cubic to be fitted on the whole CDTA, since the
  flipped-voltage-follower cells distort too. Both of the cell's parts are fitted here, with
  their real loads.
- **Small-signal runs.** Four runs drive one stimulus each: z, p, n, and a series test
  source in each port's path. They give rp and rn, each input's lag (from the phase of Iz/I at
  5 MHz) and each port's ro.
- **The x ports' dynamics.** With z driven, each port's Ix/(Vz - Vzq) (Vzqo for the output
  pair: what its quads see) at twelve frequencies from 0.5 to 20 MHz is fitted by least squares
  with kx, tm, cc and rg, gm held at the static fit. The shared reference's own motion is divided
  out: in the bench it follows z by 0.9-1.1 % from 1 to 20 MHz (run m3_tt), driven by two
  cells, and in the ladder by a different share and phase, driven by four (see below).
- **z's admittance.** z's admittance with the ports' loads in place
  gives rz (10 kHz), cz and the series branch czs + rzs (10 kHz and 5 MHz), taken whole.

## What the model does not carry

- **The filter's level as wired.** The fit hooks the cells in its own deck; a bias line wired
  wrong in spice/pawl_ladder.spice moves the transistors only (the planted fault).
- **The shared vzq's motion.** Every quad couples its z into vzq through its gate-source
  capacitance. In the ladder on earlier cells vzq followed the z nodes by about 3 % at
  1-2 MHz and 0.7 % at 5 MHz (tt); it has not been measured in the ladder on the present
  cells. The model holds vzq still, and fits its ports on Vz - Vzq.
- **z's conductance above a few MHz.** The MIMs' branches make z's conductance rise steeply
  with frequency (at tt, run m3_tt: 0.25 uS at 10 kHz, 0.27 at 1 MHz, 0.36 at 2.5 MHz and
  0.87 at 5 MHz); z's branch fit (capacitance at 10 kHz and 5 MHz) sees no fall of the
  capacitance and leaves it out at every corner but ss_cold. The model draws no branch
  current from z of its own: z's admittance, fitted whole, carries what the MIMs draw, and
  the ports' branches are transconductances.
- **CDTA4's x1 and x2** take the dynamics fitted on CDTA1-3's ports (they are not measured
  apart).
- **Dynamic distortion.** The transistors' HD2 at 1 MHz comes from the cdu's follower-drain
  capacitance (design review R1). The model's HD2 is 12-20 dB lower and its THD about half
  (docs/failures.md, item 54). Its im3 is optimistic by as much.
- **Noise.** The model is noiseless.
- **Offsets and supply current.**
- **The coupling between CDTAs through the shared vzq and bias lines.**
- **Codes other than the nominal one.** The model is fitted at code 16 only.
