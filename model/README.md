# cdta: the Verilog-A model

`cdta.va` is the CDTA as its equations, for OpenVAF (continuous-time only). `make model`
compiles it to `build/model/cdta.osdi`, which is never committed. The model bench
(`benches/model.py`, with the fit in `benches/modelfit.py`) fits it at each corner on the
cells the filter uses: the extracted cdta, with pbias and qref from the schematic. It then
puts four models in the filter's own level, with the same MIMs, wire loads, source and load,
and compares the -3 dB frequency with the transistor filter's in the same bench.

## Key parameters

Fitted by the model bench in the signoff run of 2026-12-23, 20:04-20:14 UTC, nominal code 16.
These are the model's parameters, fitted on the extracted cdta.

| parameter | what | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| rp, rn (ohm) | p and n input resistances | 21.5, 21.2 | 19.1, 20.0 | 25.8, 26.0 | 18.2, 18.0 |
| kp1, kn1 | cdu gain Iz/Ip, Iz/In | 0.9945, 0.9957 | 0.9867, 0.9880 | 0.9900, 0.9912 | 0.9960, 0.9967 |
| tp, tn (ns) | cdu lag, p and n paths | 1.62, 1.93 | 1.72, 1.83 | 2.08, 2.30 | 1.27, 1.57 |
| rz (Mohm) | z's output resistance | 3.95 | 3.29 | 3.08 | 3.07 |
| cz (pF) | z's own capacitance, CDTA1-3 | 1.42 | 1.34 | 1.54 | 1.38 |
| czs (pF), rzs (kohm) | z's lossy branch, CDTA1-3 | 0.72, 75 | 0.55, 2650 | 0.70, 41 | 0.65, 521 |
| cz (pF) | z's own capacitance, CDTA4 (no branch) | 0.97 | 0.97 | 1.01 | 0.99 |
| vzq (V) | z's rest | 0.972 | 0.907 | 1.025 | 0.895 |
| gm (uS) | x1, x2 (into an n, a p) | 258.1 | 231.2 | 242.5 | 268.2 |
| g3 (mA/V3) | x1, x2 | -0.243 | +0.261 | -0.330 | +0.086 |
| gmo (uS), g3o (mA/V3) | each of the output pair | 255.5, -0.248 | 229.3, +0.247 | 239.6, -0.331 | 266.0, +0.072 |
| ro (kohm) | x port output resistance | 195 | 244 | 162 | 238 |

## Status

| view | state | run |
|---|---|---|
| model | `model/cdta.va`, compiled by `make model`; fitted at every corner | model bench, signoff run of 2026-12-23, 20:04-20:14 UTC |
| agreement (row model_f3db, limit 5 %) | met: 2.25 % tt, 1.29 % ss_cold, 2.25 % ss_hot, 2.25 % ff_cold; the model is low at every corner (4.688 against 4.795 MHz at tt) | the same run |
| im3 (stretch row, limit -46 dBc) | met from the model: -65.9 dBc tt, -61.1 ss_cold, -59.7 ss_hot, -77.9 ff_cold | im3 bench, the same run |
| planted fault | `xmirror_long_l` (the x mirror's NMOS pair at L = 4 um): the transistors' cutoff rises by 2.3-4.1 % (4.993 MHz at tt) and the static x ports do not follow. Since the model already runs 1.3-2.3 % low, model_f3db comes to 4.35-6.13 %, with 3 of 4 corners outside | faults check, the same run |
| records | THD against amplitude and a long two-tone run from the model (docs/records.md) | `make records`, 2026-12-23, 20:51-20:55 UTC |
| schematic, layout, extracted | the model is fitted on the extracted cdta, the view the filter's rows simulate; it has no layout of its own | - |

## Equations

    I(p -> ref) = V(p, ref) / rp,   I(n -> ref) = V(n, ref) / rn
    Iz  = Ip' - In' - (V(z) - vzq) / rz - cz dV(z)/dt - Izs       (out of z)
          Ip' = (kp1 Ip + kp2 Ip^2 + kp3 Ip^3) / (1 + s tp),  In' the same with kn, tn
          Izs: czs in series with rzs, z to ground
    Ixk = gmk u + g2k u^2 + g3k u^3 - V(xk, ref) / rok,   u = V(z) - vzq   (out of x port k)

The port currents return through ref, which is tied to vcm. Each cubic holds over its
fitted range, |u| <= 0.1 V for the ports and |I| <= 40 uA for the inputs. Beyond that range
the curve goes on along its slope at the edge. The output pair xo1, xo2 is on when ono = 1
(CDTA4).

## How the fit is made

One deck holds pbias, qref and five cdta cells. Two are fitted: a CDTA1-3 cell (output
pair off) and a CDTA4 cell (output pair on, vzqo). Three load them as the ladder does: x1
into an n input, x2 into a p input, and CDTA4's x1 and x2 into one n input. CDTA4's output
pair drives the next stage's 1 kOhm || 0.5 pF. The fitted cells' z is held by a bench source
at vzq. Their p and n inputs are fed from current sources through 20 kOhm || 0.5 pF. Every
port and input is sensed by a 0 V source.

- **The static curves.** One transient ramps u over +-0.15 V, then Ip over +-60 uA, then In,
  each in 12 us. A DC sweep needs gmin stepping at every point and took 4.5 minutes. Least
  squares gives each x port's current against u and the cdu's Iz against Ip and In. The
  design review of the plan asks for the cubic to be fitted on the whole CDTA, since the
  flipped-voltage-follower cells distort too. Both of the cell's parts are fitted here, with
  their real loads.
- **Small-signal runs.** Four runs drive one stimulus each: z, p, n, and a series test
  source in each port's path. They give rz and z's capacitance with its branch (10 kHz and
  5 MHz), rp and rn, each input's lag (from the phase of Iz/I at 5 MHz) and each port's ro.

## What the model does not carry

- **The x ports' own poles**, about 0.4-0.5 degrees at 5 MHz at tt. The planted fault
  xmirror_long_l lowers the mirror's pole, and model_f3db shows it.
- **Dynamic distortion.** The transistors' HD2 at 1 MHz comes from the cdu's follower-drain
  capacitance (design review R1). The model's HD2 is 12-20 dB lower and its THD about half
  (docs/failures.md, item 54). Its im3 is optimistic by as much.
- **Noise.** The model is noiseless.
- **Offsets and supply current.**
- **The coupling between CDTAs through the shared vzq and bias lines.**
- **Codes other than the nominal one.** The model is fitted at code 16 only.
