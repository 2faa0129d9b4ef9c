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
temperature.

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

Figures from the signoff run of 2026-12-23, 20:04-20:14 UTC. The column 'from' gives each row's view: extracted (the filter on the extracted cdta, Magic, C only, with pbias and qref from the schematic), schematic (the quad rows, whose bench holds one x port from the schematic) or model (the Verilog-A CDTA model in the ladder, fitted at the corner; model_f3db sets it against the extracted filter). Worst of 30 samples for the mismatch rows; 'hot' rows take every corner to 85 C.

| row | from | limit | unit | tt | ss_cold | ss_hot | ff_cold | met |
|---|---|---|---|---|---|---|---|---|
| f3db | extracted | >= 3.5, <= 6.5 | MHz | 4.795 | 3.93 | 3.983 | 5.776 | yes |
| dc_gain | extracted | >= -0.5, <= 0.5 | dB | -0.1385 | -0.13 | -0.1643 | -0.1153 | yes |
| dc_gain_mismatch | extracted | >= -0.5, <= 0.5 | dB | -0.5837 to 0.368 | - | - | - | no |
| atten_20m | extracted | >= 38 | dB | 45.4 | 50.27 | 50.54 | 40.27 | yes |
| thd_1m | extracted | <= 1.0 | % | 0.4634 | 0.964 | 0.6857 | 0.5417 | yes |
| dynamic_range | extracted | >= 54 | dB | 51.45 | 46.73 | 47.09 | 51.63 | no |
| power | extracted | <= 8 | mW | 7.816 | - | - | - | yes |
| function_tt | extracted | >= -1, <= 1 | dB | -0.0959 | - | - | - | yes |
| function | extracted | >= -1, <= 1 | dB | -0.0959 | -0.0465 | -0.0505 | -0.1097 | yes |
| fvf_stability | extracted | <= 10 | % | 5.908 | 4.795 | 4.899 | 7.914 | yes |
| startup | extracted | <= 20 | us | 3.147 | 3.657 | 3.357 | 3.615 | yes |
| model_f3db | model vs extracted | <= 5 | % | 2.249 | 1.289 | 2.246 | 2.25 | yes |
| im3 | model | <= -46 (stretch) | dBc | -65.92 | -61.13 | -59.73 | -77.87 | yes |
| trim | extracted | <= 5 (stretch) | % | 0.313 | 0.051 | 0.665 | 1.269 | yes |
| passband_peak | extracted | <= 0.5 | dB | 0.1596 | 0.3721 | 0.3242 | 0.4516 | yes |
| iin_rest | extracted | >= -30, <= 30 | mV | 2.426 | -4.64 | 1.168 | -0.5716 | yes |
| func_spur | extracted | <= -30 | dBc | -39.45 | -44.47 | -44.62 | -34.57 | yes |
| fvf_peaking | extracted | <= 0.5 | dB | 0.2492 | 0.1294 | 0.1394 | 0.4414 | yes |
| quad_monotonic | schematic | >= 1 |  | 1 | 1 | 1 | 1 | yes |
| quad_linear_range | schematic | >= 100 | mV | 218.2 | 116.8 | 236.9 | 226.7 | yes |
| quad_linear_range_lowhot | schematic | >= 100 | mV | 249.1 | 236.9 | 236.9 | 138.8 | yes |
| quad_gm_temp | schematic | <= 1.15 |  | 0.9818 | 0.9522 | 0.9522 | 1.007 | yes |
| f3db_mismatch | extracted | >= 3.5, <= 6.5 | MHz | 4.616 to 5.043 | - | - | - | yes |
| dc_gain_hot | extracted | >= -0.5, <= 0.5 | dB | -0.1503 | -0.1643 | -0.1643 | -0.1303 | yes |
| passband_peak_hot | extracted | <= 0.5 | dB | 0.3686 | 0.3242 | 0.3242 | 0.4621 | yes |
| thd_hot | extracted | <= 1.0 | % | 0.4915 | 0.6857 | 0.6857 | 0.3975 | yes |
| butterworth_shape | extracted | <= 1.0 | dB | 0.6716 | 0.6777 | 0.4821 | 0.8898 | yes |
| stopband_floor | extracted | <= -50 | dB | -56.95 | -59.94 | -61.39 | -51.51 | yes |
| f3db_mismatch_outer | extracted | >= 3.5, <= 6.5 | MHz | - | 3.586 to 4.412 | - | 5.323 to 6.375 | yes |
| atten_20m_mismatch | extracted | >= 38 | dB | - | - | - | 37.69 to 42.17 | no |

`tools/results_table.py` wrote this table from the run's `spec/values.csv`. A row marked "no" is on `signoff/pending` with its reason.

![Load current over source current at the four corners](docs/ac_response.png)

The curves come from the same run's ac bench (extracted cdta, drawn by `tools/plot_ac.py` through `make plots`). The output pair of CDTA4 takes its own reference vzqo through a 2.5 kOhm, 5 pF arm in qref, so the z ripple on the shared vzq no longer sets a floor: the largest response from 30 to 100 MHz is -51.5 dB at ff_cold and lower elsewhere.

Open (`signoff/pending`, with figures; from the same run, extracted, unless named):

- **Dynamic range:** 46.7 dB at worst, against a limit of 54.
- **DC gain over mismatch:** 2 of 30 samples fall outside +-0.5 dB.
- **20 MHz attenuation over mismatch at ff_cold:** 1 of 30 samples is at 37.7 dB, against 38.
- **A crossing outside the locked corners:** slow transistors with low capacitance at -40 C
  miss the passband peak (0.509 dB) and the Butterworth shape (1.052 dB) (docs/crossings.md).
- **The trim at ss_hot:** the cutoff folds back above code 24 (docs/failures.md, item 55).

The Verilog-A model (model/README.md) agrees with the transistor filter's cutoff within 1.3 to
2.3 % at every corner (model against extracted, the same run). It gives the im3 stretch row (-59.7 dBc at worst), and
the records too long for CI (docs/records.md). Its distortion is about half the transistors',
which those records state. Since the x ports carry the mirror's pole and the phase-lead MIM
(model bench runs of 2026-12-24, 01:27-01:29 UTC, extracted cdta) it agrees within 0.16-1.08 %;
a longer x mirror is then followed by the fit, and the second planted fault is a slip in the
filter's level (CDTA2's quad tails on vbnf), which moves the agreement to 9.3 % at tt.

Not met, though no row gates them:

- **Area:** the drawn cdta is 0.070 mm2, over the 0.05 mm2 budget (docs/layout.md).
- **Power:** 7.82 mW at tt is 0.02 mW over the 7.8 mW budget, under the 8 mW limit.
- **The bias core's mismatch:** 4.1-7.9 % sigma against a 3 % budget (block bench, schematic;
  docs/attempts/pbias.txt).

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
| `layout/cdta.tcl` | the Magic script that draws the cdta (`make layout`); `make extract` writes the netlist the rows simulate; docs/layout.md, docs/cdta_layout.png |
| `model/` | the Verilog-A CDTA model (`cdta.va`, `make model`) and its README: equations, fitted parameters at every corner, what it leaves out |
| `benches/` | signoff benches (plain ngspice decks, their post scripts, and the command benches `dr`, `trim`, `model` and `im3`; `modelfit.py` fits the model and builds its ladder); `benches/blocks/` holds the block benches used while designing |
| `meas/` | measurement code: gain, -3 dB frequency, attenuation, THD and two-tone IM3 by FFT, 1%-THD amplitude, integrated noise, the model's cubic and RC-branch fits |
| `tests/` | tests of the measurement code (`tests/cases/` holds their inputs); `tests/faults/` holds the planted faults: `xo2_left_off` (dc_gain), `xc2_tail_bias` (model_f3db), `m3_finger_in_pocket_b` (the drawn cell's LVS) |
| `signoff/` | the configurations (`pawl_ladder.toml`, the filter; `cdta.toml`, the drawn cell alone), the copied lock, and the list of open items (`pending`) |
| `docs/` | the datasheet (`datasheet.md`) and its curves (PNG), the review table (`review.md`), the design failures met (`failures.md`), the crossing runs (`crossings.md`), the recorded attempts on missed rows (`attempts/`), and the model's records (`records.md`, `records/`, generated by `tools/records.py`) |
| `tools/` | the results table's and plots' writers (`make plots`), the layout picture's writer, the finger merge of the extraction, and the runs outside CI: the model's records (`make records`), crossings (`make crossings`), the threshold gradient (`make gradient`), THD against frequency (`make thd-freq`), the z nodes' effective capacitance (`make zcap`) |

The `.sch` files are the cells' sources. Short working scripts, not kept, placed the labelled devices of each schematic's first cut and of some later revisions of `cdu` and `pbias`. No schematic is rebuilt from a script, and changes are made in the `.sch` files. `make netlists` writes the cells' netlists into `build/netlists/`. Nothing under `build/`
is committed.
