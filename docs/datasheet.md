# pawl-ladder datasheet

Current-mode 4th-order Butterworth lowpass, 5 MHz, on SKY130.

## What it is

pawl-ladder is a current-mode, 4th-order Butterworth lowpass channel-select filter with a 5 MHz
cutoff, for a narrowband receiver's baseband on SKY130. It takes a mixer's output current at
`iin` and hands current to the next stage at `iout`, with 0 dB of current gain at DC. It is a
resistor-less leapfrog of four CDTAs (current differencing transconductance amplifiers), each
integrating on a grounded MIM capacitor, with linearized cross-coupled NMOS quads as
transconductors (after Xu et al., "Low-Voltage High-Linearity Wideband Current Differencing
Transconductance Amplifier and Its Application on Current-Mode Active Filter", Radioengineering
2014, sections 3.2 and 5.2). The gm bias follows a 5-bit code from pins, which trims the cutoff, and
rises with temperature to hold gm over it. The CDTA, pbias and qref are drawn in Magic; the
filter's level is hand-written SPICE.

## Block diagram

```
            +--------------------------------------------------------------+
  iin ----->| p1 [CDTA1] z1-C1   x1 -> n1     x2 -> p2        (xo off)     |
            |    n1 <- x1(CDTA1) + x1(CDTA2)                               |
            | p2 [CDTA2] z2-C2   x1 -> n1     x2 -> p3        (xo off)     |
            | p3 [CDTA3] z3-C3   x1 -> n2     x2 -> p4        (xo off)     |
            | p4 [CDTA4] z4-C4   x1 -> n3     x2 -> n4   xo1+xo2 -> iout   |---> iout
            |                                                              |     1 kOhm || 0.5 pF
  iref ---->| pbias: iref, code[4:0] -> coded PTAT lines (x ports),         |
  code[4:0]>|        fixed lines (cdu); qref: the quads' rest voltage vzq  |
  vcm ----->|                                                              |
            +--------------------------------------------------------------+
  CDTA = cdu (two flipped-voltage-follower current cells: Iz = Ip - In)
       + four x ports (quad + xmirror: Ix = gm (Vz - Vzq)); xo1, xo2 on in CDTA4 only
```

The ladder is the doubly terminated LC prototype (g1..g4 = 0.7654, 1.8478, 1.8478, 0.7654),
each element a grounded MIM at a CDTA's z node. CDTA4 drives `iout` with its output pair
(2 gm), which scales the prototype's -6 dB to 0 dB.

## Pins

Subcircuit `pawl_ladder iin iout vcm iref code4 code3 code2 code1 code0 vdd vss`.

| pin | direction | rest / range | driven by or loading |
|---|---|---|---|
| iin | current in | rests at vcm within +-30 mV (row iin_rest); signal 30 uA peak at 1 MHz for the THD row | the mixer's output current, source impedance 20 kOhm \|\| 0.5 pF to vcm; enters CDTA1's p input (a flipped-voltage-follower cell) |
| iout | current out | current into a load at vcm; DC current gain 0 dB (row dc_gain, +-0.5 dB) | the next stage's input, 1 kOhm \|\| 0.5 pF to vcm; driven by CDTA4's output pair xo1 + xo2 |
| vcm | voltage in | vdd/2: 0.81 V at 1.62 V, 0.9 V at 1.8 V, 0.99 V at 1.98 V | a mid-rail source off the IP; inside, through pbias's switch (a W=40 transmission gate of MVN, a low-threshold nfet_01v8_lvt that keeps its VGS with vcm at 0.81 V and vdd at 1.62 V, and MVP, a pfet_01v8; open at code 0, when vcmi goes to vss), the gates of each cdu's level-shift sources and the sources of its follower-gate replica, whose bias current it carries; the source and load impedances at iin and iout return to it |
| iref | current, drawn out | 20 uA; the pin sits at vdd - VSG less a series switch's drop, at least 0.4 V (0.4365 V at ss_cold, 4 mV under the diode; schematic operating point, 2026-12-24); at code 0 the switch opens and an NMOS holds the pin at vss (-3 to -6 mV with the 20 uA sink), so the sink's current comes from vss, not vdd | an external 20 uA sink to vss; loads it with pbias's PMOS diode to vdd (16 fingers at 1.25 uA), the reference of the fixed lines (5 uA a unit) |
| code4..code0 | logic in, static | vss or vdd; code 16 (10000) is nominal; every code from 1 to 31 sets the current, and the cutoff rises with every code from 4 to 31 at every corner (rows code_monotonic and thd_trimmed; fc at every code and corner, the usable codes and the trimmed one in docs/fc_vs_code.md, from the trim bench of the run named in the results table, extracted). Code 0 is power-down: supply current at most 2 uA at every corner and with each taken to 85 C, from a transient and at the operating point (rows idd_off, idd_off_hot, idd_off_dc, idd_off_dc_hot; 0.36-0.60 uA at fast, 1.98 V, 85 C, pdown sim of 06:55 UTC, extracted); the current from vcm under 0.06 uA (vcm_off); from code 0 to code 16 the 1 MHz gain is back within 1 dB in 2-4 us (row wake) | static levels from off the IP; loads: the gates of pbias's bit switches and its code-0 detector (a 5-input static NOR); the coded lines are code/16 x 5 uA a unit x t(T), t from a MOS-only PTAT core |
| vdd | supply | 1.62 to 1.98 V | the supply; at most 8 mW at 1.8 V, 27 C (row power) |
| vss | ground | 0 V | the MIMs' bottom plates and the substrate |

Temperature: -40 to 85 C.

## Operating conditions

The four corners of the locked specification ("pawl-ladder: the specification's corners and
rows", section "Four corners"). Every row runs at each of them unless it names its own.

| corner | process | vdd (V) | temperature (C) | R and C | vcm (V) | what binds there |
|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 0.9 | typical |
| ss_cold | ss | 1.62 | -40 | high | 0.81 | the least headroom (highest thresholds): swing and THD |
| ss_hot | ss | 1.62 | 85 | high | 0.81 | the lowest gm/C, so the lowest cutoff, and the most thermal noise |
| ff_cold | ff | 1.98 | -40 | low | 0.99 | the highest gm/C, so the highest cutoff and the least attenuation at 20 MHz |

## Results at every corner

Figures from the signoff run of CI on a clean clone of e848c1f, 2026-12-24, 07:29-07:47 UTC. The column 'from' gives each row's view: extracted (the filter on the extracted cdta, pbias and qref, Magic, C only), schematic (the quad rows, whose bench holds one x port from the schematic, with pbias and qref extracted) or model (the Verilog-A CDTA model in the ladder, fitted at the corner; model_f3db sets it against the extracted filter). Worst of 30 samples for the mismatch rows; 'hot' rows take every corner to 85 C.

| row | from | limit | unit | tt | ss_cold | ss_hot | ff_cold | met |
|---|---|---|---|---|---|---|---|---|
| f3db | extracted | >= 3.5, <= 6.5 | MHz | 5.133 | 3.87 | 4.371 | 5.734 | yes |
| dc_gain | extracted | >= -0.5, <= 0.5 | dB | -0.1581 | -0.1745 | -0.2123 | -0.1241 | yes |
| dc_gain_mismatch | extracted | >= -0.5, <= 0.5 | dB | -0.6351 to 0.1396 | - | - | - | no |
| atten_20m | extracted | >= 38 | dB | 45.12 | 49.74 | 48.78 | 41.69 | yes |
| thd_1m | extracted | <= 1.0 | % | 0.5441 | 0.6774 | 0.7761 | 0.4765 | yes |
| dynamic_range | extracted | >= 54 | dB | 50.54 | 50.59 | 47.6 | 53.69 | no |
| power | extracted | <= 8 | mW | 7.827 | - | - | - | yes |
| function_tt | extracted | >= -1, <= 1 | dB | -0.1301 | - | - | - | yes |
| function | extracted | >= -1, <= 1 | dB | -0.1301 | -0.2027 | -0.1848 | -0.1163 | yes |
| fvf_stability | extracted | <= 10 | % | 5.699 | 7.071 | 6.873 | 8.065 | yes |
| startup | extracted | <= 20 | us | 3.126 | 4.128 | 3.36 | 3.251 | yes |
| model_f3db | model vs extracted | <= 5 | % | 0.141 | 0.341 | 0.598 | 0.801 | yes |
| im3 | model | <= -46 (stretch) | dBc | -63.08 | -73.71 | -57.86 | -77.26 | yes |
| trim | extracted | <= 5 (stretch) | % | 2.128 | 0.885 | 0.789 | 2.896 | yes |
| passband_peak | extracted | <= 0.5 | dB | 0.165 | 0.0144 | 0.2831 | 0.0474 | yes |
| iin_rest | extracted | >= -30, <= 30 | mV | 1.702 | 0.943 | 4.726 | -2.522 | yes |
| func_spur | extracted | <= -30 | dBc | -39.3 | -44.11 | -41.29 | -36.08 | yes |
| fvf_peaking | extracted | <= 0.5 | dB | 0.1167 | 0.372 | 0.3078 | 0.2562 | yes |
| quad_monotonic | schematic | >= 1 |  | 1 | 1 | 1 | 1 | yes |
| quad_linear_range | schematic | >= 100 | mV | 274.7 | 215 | 103.1 | 217.8 | yes |
| quad_linear_range_lowhot | schematic | >= 100 | mV | 101.6 | 103.1 | 103.1 | 101.7 | yes |
| quad_gm_temp | schematic | <= 1.15 |  | 0.9677 | 0.9475 | 0.9475 | 0.9885 | yes |
| f3db_mismatch | extracted | >= 3.5, <= 6.5 | MHz | 4.951 to 5.294 | - | - | - | yes |
| dc_gain_hot | extracted | >= -0.5, <= 0.5 | dB | -0.1682 | -0.2123 | -0.2123 | -0.1362 | yes |
| passband_peak_hot | extracted | <= 0.5 | dB | 0.3178 | 0.2831 | 0.2831 | 0.4213 | yes |
| thd_hot | extracted | <= 1.0 | % | 0.5437 | 0.7761 | 0.7761 | 0.3972 | yes |
| butterworth_shape | extracted | <= 1.0 | dB | 0.7474 | 0.7633 | 0.9411 | 0.4884 | yes |
| stopband_floor | extracted | <= -50 | dB | -56.21 | -57.45 | -58.11 | -53.46 | yes |
| f3db_mismatch_outer | extracted | >= 3.5, <= 6.5 | MHz | - | 3.578 to 4.135 | - | 5.365 to 6.063 | yes |
| atten_20m_mismatch | extracted | >= 38 | dB | - | - | - | 40.48 to 43.28 | yes |
| psr_10k | extracted | <= 5 | uA/V | 1.08 to 1.08 | 2.546 | 1.871 to 1.871 | 1.294 to 1.294 | yes |
| psr_1m | extracted | <= 5 | uA/V | 6.751 to 6.751 | 8.425 to 8.425 | 17.04 to 17.04 | 6.151 to 6.151 | no |
| idd_off | extracted | <= 2 | uA | 0.1103 | 0.003995 | 0.1867 | 0.0345 | yes |
| idd_off_hot | extracted | <= 2 | uA | 0.2553 | 0.1867 | 0.1867 | 0.6002 | yes |
| idd_off_dc | extracted | <= 2 | uA | 0.004059 | 0.0005306 | 0.01015 | 0.002161 | yes |
| idd_off_dc_hot | extracted | <= 2 | uA | 0.04261 | 0.01015 | 0.01015 | 0.3607 | yes |
| vcm_off | extracted | <= 10 | uA | 0.006669 | 9.327e-05 | 0.02075 | 0.001004 | yes |
| wake | extracted | <= 20 | us | 2 | 4 | 4 | 2 | yes |
| code_monotonic | extracted | >= 1.001 |  | 1.02 | 1.024 | 1.012 | 1.025 | yes |
| thd_trimmed | extracted | <= 1.0 | % | 0.5813 | 0.5871 | 0.6543 | 0.6495 | yes |

Each row's figure is the worst over its corner's runs. `tools/results_table.py` wrote this
table from the run's `spec/values.csv`; README's table is the same. A "no" row is listed under
"Not met" below and on `signoff/pending`. The stretch rows gate nothing.

Key figures at tt from the same run:

| figure | value | from |
|---|---|---|
| -3 dB frequency | 5.13 MHz (3.87 to 5.73 over the corners) | extracted |
| DC current gain | -0.16 dB (-0.21 to -0.12 over the corners) | extracted |
| attenuation at 20 MHz | 45.1 dB (41.7 at ff_cold) | extracted |
| THD, 30 uA peak at 1 MHz | 0.54 % (0.68 % at ss_cold, 0.78 % at ss_hot) | extracted |
| output noise, 10 kHz-5 MHz | 102 nA rms (90-104 over the corners) | extracted (.noise) |
| dynamic range | 50.5 dB (47.6 at ss_hot, 53.7 at ff_cold); the limit is 54 | extracted |
| power at 1.8 V, 27 C | 7.83 mW | extracted |
| start-up from a supply ramp | 3.1-4.1 us | extracted |
| supply current at code 0 | 0.004-0.19 uA; 0.60 uA at fast, 1.98 V, 85 C | extracted |
| load current per volt of vdd | 1.08-2.55 uA/V at 10 kHz, 6.15-17.04 at 1 MHz | extracted |
| two-tone IM3, 15 uA each at 0.9 and 1.1 MHz | see the table's im3 row | model |
| model's cutoff against the transistors' | 0.14-0.80 % over the corners | model vs extracted |

## Curves

![Load current over source current at the four corners](ac_response.png)

`tools/plot_ac.py` from the ac bench of the signoff run of CI on a clean clone of e848c1f, 2026-12-24, 07:29-07:47 UTC (`make plots`); extracted cdta, pbias and qref.

![THD against input amplitude at 1 MHz](thd_amplitude.png)

`tools/plot_thd_amp.py` from `make records` of 2026-12-24, 02:21-02:31 UTC: lines from the model (the Verilog-A CDTA model in the ladder), crosses from the transistor filter (extracted cdta). The model's THD is about half the transistors' at 30 uA, and it levels off beyond its fitted range (docs/records.md); the transistors' figures are the ones to design with.

![Output noise current density at the four corners](noise_density.png)

`tools/plot_noise.py` from the dr bench of the signoff run of CI on a clean clone of e848c1f, 2026-12-24, 07:29-07:47 UTC (`make plots`); extracted cdta, pbias and qref; .noise on the load current.

![-3 dB frequency against the bias code at the four corners](fc_vs_code.png)

`tools/plot_trim.py` from the trim bench of the signoff run of CI on a clean clone of e848c1f, 2026-12-24, 07:29-07:47 UTC (`make plots`); extracted cdta, pbias and qref. The cutoff rises with every code from 4 to 31 at every corner (smallest step ratio 1.012, ss_hot); the table of fc at every code and corner with the usable codes is docs/fc_vs_code.md, written by the same tool.

![The model's two-tone spectra at the four corners](two_tone.png)

`tools/records.py` (`make records` of 2026-12-24, 02:21-02:31 UTC); from the model.

![Load current per volt of vdd at the four corners](psr.png)

`tools/plot_psr.py` from the psr bench of the signoff run of CI on a clean clone of e848c1f, 2026-12-24, 07:29-07:47 UTC (`make plots`), extracted cdta, pbias and qref: the load
current per volt of ripple on vdd, code 16, the source (20 kOhm || 0.5 pF) and the load (1 kOhm || 0.5 pF) as in
every bench, vcm and iref quiet. Rows psr_10k and psr_1m (at most 5 uA/V): 10 kHz 2.55 (ss_cold), 1.87 (ss_hot),
1.08 (tt), 1.29 uA/V (ff_cold), met; 1 MHz 8.42, 17.04, 6.75, 6.15 uA/V, not met (below). Before the replica's
feed and MLn were changed (extracted, same bench, runs of 04:06 UTC): 10 kHz 26.8 (ss_cold), 8.62 (ss_hot), 0.46
(tt), 0.79 uA/V (ff_cold); 1 MHz 31.5, 26.8, 7.89, 6.95.

![The drawn CDTA](cdta_layout.png)

`tools/layout_png.py` (KLayout, batch mode) from `build/layout/cdta.gds`, which `make layout` of 2026-12-24, 04:17 UTC wrote from `layout/cdta.tcl` (picture drawn 04:22 UTC): the drawn layout of one CDTA.

## Placement of the four CDTAs

The filter's DC gain is a ratio of x ports in different CDTAs, and no centroid inside one cell
covers a gradient between instances ("The drawn CDTA", sections "Placement rule for the four
instances" and "Threshold gradient across the four instances"). The four CDTAs are placed:

- in one row, in ladder order, at the cell's own pitch;
- in the same orientation, not mirrored;
- with pbias and qref in the middle of the row, and the bias lines (vbq, vbp, vbpc, vbnc, vzq)
  run alongside the row, not fanned out from one side.

With a threshold gradient of 0.5 mV per 100 um across the instances (ac at tt, extracted cdta,
cells of the second pass, 2026-12-23 09:40 UTC), the DC gain moves by at most 0.002 dB in every
placement tried; the cutoff moves by -1.0 % at a 150 um pitch and -4.2 % at a 600 um pitch with
the bias at one end of the row, and by -0.01 % with the bias in the middle. The filter's top
level is not drawn: its decks carry an estimated 15 fF on each net between CDTAs (about 150 um
of metal 2). The drawn CDTA is 133.5 um x 365.7 um, 0.0488 mm2, within the 0.05 mm2 area budget
("The drawn CDTA", section "Figures").

## The model

`model/cdta.va` is a Verilog-A model of the CDTA for OpenVAF (`make model`). It has the
p and n input resistances, the differencing unit's gain, cubic and lag, z's resistance,
capacitance and lossy branch, and each x port's cubic gm with its output resistance, the
mirror's pole and the phase-lead MIM's feed-forward. The model bench fits it at each corner
on the extracted cdta, pbias and qref and puts four models in the filter's level; the fitted
parameters at each corner are in the model's README, section "Key parameters". At every
corner the cutoff is within 5 % of the transistors' (row model_f3db). The model carries no
dynamic distortion, no noise and no offsets (model/README.md). Records that use it are in
docs/records.md.

## Not met

From the signoff run of CI on a clean clone of e848c1f, 2026-12-24, 07:29-07:47 UTC (the same misses as the signoff run of 06:57-07:13 UTC on the same netlist), extracted
cdta, pbias and qref, unless named. Each is on `signoff/pending` with its figure:

- **dynamic_range** (limit 54 dB): 50.54 (tt), 50.59 (ss_cold), 47.60 (ss_hot), 53.69 dB (ff_cold), no corner
  met; noise 90-104 nA, 1%-THD amplitude 35 (ss_hot) to 63 uA (ff_cold). The supply-rejection
  change to the cdu (MLn W=65, which brings dn to dp) took ss_cold from 54.8 to 50.6 dB: the
  near-triode conductance of MTn that it removed had offset the slow corners' HD2 (docs/failures.md,
  item 71); MLn at W=40 keeps that corner and misses psr_10k at ss_cold (21.6 uA/V). Hot, the quad's
  HD3 sets the 1%-THD amplitude; the x mirror's NMOS pair is the largest noise role (docs/dr-budget.md).
- **psr_1m** (limit 5 uA/V): 8.42 (ss_cold), 17.04 (ss_hot), 6.75 (tt), 6.15 uA/V (ff_cold). At ss_hot pbias's headroom limiter makes vbp follow vdd -
  VGS(MN1), 0.15 V per volt of vdd, into vzq through qref and into the x mirrors; with every bias line
  held still the rest enters inside the cells, and the output pairs' well junctions add 2.2 uA/V at
  tt (docs/attempts/cdu.txt, N22). psr_10k is met: 1.08-2.55 uA/V.
- **dc_gain_mismatch** (limit +-0.5 dB): -0.635 to +0.140 dB over 30 samples at tt, 2 outside; a run
  with one device fewer in pbias had all 30 inside (-0.497 at worst): the draws follow the netlist's
  devices, and sigma is about 0.2 dB.
- **Crossings outside the locked corners** (`make crossings`, 2026-12-24, 01:41-01:55 UTC, before
  this pass's bias and cdu changes, extracted cdta; docs/crossings.md, not run again): fast at 85 C,
  1.62 V: passband peak 0.512 dB (project limit 0.5), Butterworth shape 1.451 dB (project limit 1);
  the passives against the transistors at 85 C: shape 1.043 dB (fast, high R and C, 1.98 V) and
  1.284 dB (slow, low R and C, 1.62 V).

Not met, and gated by no row:

- **The bias core's mismatch.** Sigma of the coded current is 4.1 % at tt and 7.9 % at ss
  -40 C against the 3 % budget (block, schematic; docs/attempts/pbias.txt).
- **The model's distortion.** It is lower than the transistors', so its records (THD against
  amplitude, IM3) are optimistic (docs/records.md).
- **The well junctions** are in the simulated extraction as linear capacitors at the typical
  corner; their voltage dependence and corner spread are left out (docs/layout.md).
- **The x mirrors' diode current against the tail over the whole code range.** pbias makes a vbp
  unit 1.078 vbq units, so each x mirror's diode (MN1) carries 1.37 times its quad's share into da
  at low codes; the design target is at least 1.3 up to code 31. It holds at ff_cold over codes
  1-31 (1.318-1.369), at ss_cold over codes 2-30 (1.22 at code 1, 1.29 at code 31), at tt up to
  code 21 (1.07 at code 31) and at ss_hot up to code 11 (1.09 at code 16, 0.69 at code 31)
  (operating points of the whole filter, schematic cdta, 2026-12-24, 05:37 UTC; deck
  benches/blocks/pbias_xratio.sp). The cause is the x mirror's own headroom: MP1's VSD is vdd -
  VGS(MN1), and with more diode current MP1 leaves saturation at 1.62 V, 85 C from about code 17,
  where its drain shunts da and the cutoff folds (11 % from 5 MHz at best). pbias's limiter
  (MPR, MXD, MLF) lowers the ratio where MP1 nears the edge; it acts with about 0.2-0.3 V of
  VSD margin still left, which costs the ratio at tt above code 21, and it must act that early for
  the quad's linear range at 85 C, 1.62 V (101.7-103.2 mV, limit 100).
