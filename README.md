# pawl-ladder

pawl-ladder is a current-mode, 4th-order Butterworth lowpass channel-select filter with a 5 MHz
cutoff, for a narrowband receiver's baseband on SKY130. It takes a mixer's output current at
`iin` and hands current to the next stage at `iout`.

The filter is a resistor-less leapfrog of four CDTAs (current differencing transconductance
amplifiers). Each CDTA integrates on a grounded MIM capacitor. Its transconductors are
linearized cross-coupled NMOS quads, after Xu et al., "Low-Voltage High-Linearity Wideband
Current Differencing Transconductance Amplifier and Its Application on Current-Mode Active
Filter", Radioengineering 2014, sections 3.2 and 5.2. The supply runs from 1.62 to 1.98 V and
the temperature from -40 to 85 C. The gm bias follows a 5-bit code from pins and rises with
temperature. Each x port uses all four drains of its quad, cross-summed (the small device of one
pair with the wide device of the other), into a cascoded NMOS unity-gain negative mirror, so that
neither of its two paths carries the pairs' even-order terms; a 0.29 pF MIM from z into the
mirror's output cascode gives each port the phase lead that the loops need.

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

## Results

The datasheet, [docs/datasheet.md](docs/datasheet.md), gives the pins, operating conditions,
curves, placement rule and everything not met. Its table is this one.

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

`tools/results_table.py` wrote this table from the run's `spec/values.csv`. A row marked "no" is on `signoff/pending` with its reason.

![Load current over source current at the four corners](docs/ac_response.png)

The curves come from the same run's ac bench (drawn by `tools/plot_ac.py` through `make plots`). Every row runs on the three drawn cells' extractions: cdta, pbias and qref, each with its devices' junctions from its drawn fingers (tools/merge_fingers.py) and the quads' well junctions as capacitors (docs/layout.md).

| cell | schematic | layout | extracted | model |
|---|---|---|---|---|
| cdta (cdu, 4 x quad + xmirror) | xschem leaves, `make netlists` | layout/cdta.tcl, 133.5 x 365.7 um = 48,811 um2, DRC 0, LVS match (`signoff run signoff/cdta.toml`, 2026-12-24 06:56 UTC, SIGNOFF PASS) | in every row of the filter | model/cdta.va, row model_f3db |
| pbias | xschem/pbias.sch | layout/pbias.tcl, 219.8 x 428.4 um = 94,169 um2, DRC 0, LVS match, row pbias_code16_step (`signoff run signoff/pbias.toml`, 06:55 UTC, SIGNOFF PASS, planted fault caught) | in every row of the filter | - |
| qref | xschem/qref.sch | layout/qref.tcl, 89.2 x 169.2 um = 15,108 um2, DRC 0, LVS match, row qref_replica_a (`signoff run signoff/qref.toml`, 06:56 UTC, SIGNOFF PASS) | in every row of the filter | - |

Modes (rows of the same run): code 0 is power-down (supply current at most 2 uA from a transient and at the operating point, every corner and every corner at 85 C; wake to within 1 dB of the 1 MHz gain in 2-4 us from code 0 to 16); the cutoff rises with every code from 4 to 31 at every corner, and THD at the trimmed code is within 1 % (docs/fc_vs_code.md, the table of fc against code and the usable codes); the load current per volt of vdd is 1.08-2.55 uA/V at 10 kHz (met) and 6.15-17.04 uA/V at 1 MHz (not met).

Tuned mode (a continuous tuning loop against a switched-capacitor reference integrator) is not built yet: only its phase generator and clock detector, tclk, exist as a schematic with a block bench (docs/tuning.md, schematic, run T6 of 2026-12-24, 14:01-14:04 UTC); the filter has no pins tune and clk, and every tuned-mode row is in signoff/pending as not built.

Open (`signoff/pending`, with figures):

- **Dynamic range:** 47.6 (ss_hot) to 53.7 dB against 54, no corner met. The supply-rejection
  change to the cdu took ss_cold from 54.8 to 50.6 dB: the near-triode conductance it removed had
  offset the slow corners' HD2 (docs/failures.md, item 71; docs/dr-budget.md).
- **Supply rejection at 1 MHz:** 6.15-17.04 uA/V against 5 (ss_hot worst: pbias's headroom limiter
  makes vbp follow vdd; docs/attempts/cdu.txt N14-N22).
- **DC gain over mismatch:** -0.635 to +0.140 dB, 2 of 30 samples outside +-0.5 dB; a run with one
  device fewer had all 30 inside (sigma about 0.2 dB).
- **Crossings outside the locked corners** (`make crossings`, 2026-12-24, 01:41-01:55 UTC, before
  this pass's changes, docs/crossings.md): fast transistors at 85 C, 1.62 V miss the passband peak
  (0.512 dB) and the Butterworth shape (1.451 dB); at 85 C with the passives against the transistors
  the shape misses (1.043 and 1.284 dB). Not run again on this pass.

The Verilog-A model (model/README.md) agrees with the transistor filter's cutoff within 0.14 to
0.80 % at every corner (model against extracted, the same run). Its x ports carry the mirror's
pole and the phase-lead MIM, fitted at each corner. It gives the im3 stretch row, and the records
too long for CI (docs/records.md, `make records` of 2026-12-24, 02:21-02:31 UTC). The second
planted circuit fault is a slip in the filter's level, CDTA2's quad tails on vbnf, which the model
(fitted on the cell as it is meant to be hooked) does not follow: model_f3db 9.11 % at tt, 14.17 % at ss_hot (the faults check of the signoff run of 2026-12-24, 07:19-07:20 UTC, extracted cells).

Not met, though no row gates them:

- **The x mirrors' diode current against the tail:** at least 1.3 times the tail at ff_cold over
  codes 1-31, ss_cold 2-30, tt up to code 21, ss_hot up to code 11 (schematic operating points,
  2026-12-24, 05:37 UTC): the x mirror's own headroom at 1.62 V, 85 C ends it (datasheet, Not met).
- **The bias core's mismatch:** 4.1-7.9 % sigma against a 3 % budget (block bench, schematic;
  docs/attempts/pbias.txt).
- **Noise against its budget:** 88-104 nA against 75 nA (docs/dr-budget.md).
- **Thin margins** on the same run: quad_linear_range_lowhot 101.6 mV at tt, 85 C, 1.62 V (limit 100),
  f3db over mismatch 3.578 MHz at ss_cold (3.5), the Butterworth shape 0.94 dB at ss_hot (1), power
  7.83 mW (8).

Power is 7.83 mW at tt (over the 7.8 mW budget, under the 8 mW limit: the x mirrors' diode current
now runs at 1.37 times the tail).

## Set-up

    make sim     # the whole filter at typical: ac, thd, power and func, with their table
    make model   # the Verilog-A CDTA model, compiled by OpenVAF into build/model/
    make test    # the measurement tests (pytest), then `signoff run` on each configuration in signoff/
    make records # the model's records, outside CI (docs/records.md)
    make plots RUN_NAME="signoff run of ..."   # the datasheet's curves from a run's build/signoff

The project needs `signoff`, the sign-off command installed on the machine, as well as
ngspice, xschem, Magic, netgen, KLayout, OpenVAF, Python 3 with numpy, scipy, pytest and
matplotlib, and the SKY130 kit under `$PDK_ROOT`.
`.ci/run` installs the Python packages and runs `make test`. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list in `signoff/pending`.

## Files

| path | what |
|---|---|
| `xschem/` | leaf cells as xschem schematics with symbols: `cdu`, `quad`, `xmirror`, `qref`, `pbias` (the temperature core is inside pbias) |
| `spice/cdta.spice`, `spice/pawl_ladder.spice` | the levels above the cells, in SPICE, with the leapfrog equations (cdta.spice is the drawn cell's schematic level; the filter's decks simulate its extraction) |
| `layout/` | the Magic scripts that draw the cdta, qref and pbias (`cdta.tcl`, `qref.tcl`, `pbias.tcl`, sharing `common.tcl`; `make layout`); `make extract` writes the netlists the rows simulate; docs/layout.md, docs/cdta_layout.png, docs/qref_layout.png, docs/pbias_layout.png |
| `model/` | the Verilog-A CDTA model (`cdta.va`, `make model`) and its README: equations, fitted parameters at every corner, what it leaves out |
| `benches/` | signoff benches (plain ngspice decks, their post scripts, and the command benches `dr`, `trim`, `model` and `im3`; `modelfit.py` fits the model and builds its ladder); `benches/blocks/` holds the block benches used while designing |
| `meas/` | measurement code: gain, -3 dB frequency, attenuation, THD and two-tone IM3 by FFT, 1%-THD amplitude, integrated noise, the model's cubic and RC-branch fits |
| `tests/` | tests of the measurement code (`tests/cases/` holds their inputs); `tests/faults/` holds the planted faults: `xo2_left_off` (dc_gain), `xc2_tail_bias` (model_f3db), `m3_finger_in_pocket_b` (the drawn cdta's LVS), `pbias_bit4_pair_on_bit3` (the drawn pbias's LVS) |
| `signoff/` | the configurations (`pawl_ladder.toml`, the filter; `cdta.toml`, `qref.toml`, `pbias.toml`, each drawn cell alone), the copied lock, and the list of open items (`pending`) |
| `docs/` | the datasheet (`datasheet.md`) and its curves (PNG), the review table (`review.md`), the design failures met (`failures.md`), the crossing runs (`crossings.md`), the recorded attempts on missed rows (`attempts/`), and the model's records (`records.md`, `records/`, generated by `tools/records.py`) |
| `tools/` | the results table's and plots' writers (`make plots`), the layout picture's writer, the finger merge of the extraction, and the runs outside CI: the model's records (`make records`), crossings (`make crossings`), the threshold gradient (`make gradient`), THD against frequency (`make thd-freq`), the z nodes' effective capacitance (`make zcap`) |

The `.sch` files are the cells' sources. Short working scripts, not kept, placed the labelled devices of each schematic's first cut and of some later revisions of `cdu` and `pbias`. No schematic is rebuilt from a script, and changes are made in the `.sch` files. `make netlists` writes the cells' netlists into `build/netlists/`. Nothing under `build/`
is committed.
