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

Figures from the signoff run of 2026-12-23, 06:08 UTC, on commit 391f28f, all from the schematic (no layout is extracted yet). Worst of 30 samples for the mismatch rows; 'hot' rows take every corner to 85 C.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | met |
|---|---|---|---|---|---|---|---|
| f3db | >= 3.5, <= 6.5 | MHz | 4.358 | 3.722 | 3.676 | 5.502 | yes |
| dc_gain | >= -0.5, <= 0.5 | dB | -0.0878 | -0.1427 | -0.1326 | -0.0764 | yes |
| dc_gain_mismatch | >= -0.5, <= 0.5 | dB | -0.5442 to 0.6159 | - | - | - | no |
| atten_20m | >= 38 | dB | 44.61 | 45.55 | 47.24 | 40.6 | yes |
| thd_1m | <= 1.0 | % | 0.4446 | 0.9278 | 0.6892 | 0.5917 | yes |
| dynamic_range | >= 54 | dB | 51.07 | 47.12 | 46.63 | 50.81 | no |
| power | <= 8 | mW | 7.438 | - | - | - | yes |
| function_tt | >= -1, <= 1 | dB | -0.0264 | - | - | - | yes |
| function | >= -1, <= 1 | dB | -0.0264 | -0.1049 | -0.0245 | -0.102 | yes |
| fvf_stability | <= 10 | % | 5.619 | 5.607 | 4.871 | 7.218 | yes |
| startup | <= 20 | us | 3.342 | 4.523 | 3.619 | 3.61 | yes |
| model_f3db | <= 5 | % | - | - | - | - | not measured |
| im3 | <= -46 (stretch) | dBc | - | - | - | - | not measured |
| trim | <= 5 (stretch) | % | 1.221 | 0.206 | 0.354 | 0.112 | yes |
| passband_peak | <= 0.5 | dB | 0.0574 | 0.0709 | 0.1338 | 0.0416 | yes |
| iin_rest | >= -30, <= 30 | mV | 2.756 | -4.301 | 1.536 | -0.2625 | yes |
| func_spur | <= -30 | dBc | -38.16 | -38.39 | -41.14 | -33.99 | yes |
| fvf_peaking | <= 0.5 | dB | 0.111 | 0.0357 | 0.0321 | 0.2519 | yes |
| quad_monotonic | >= 1 |  | 1 | 1 | 1 | 1 | yes |
| quad_linear_range | >= 100 | mV | 235.4 | 124.9 | 110.8 | 224.2 | yes |
| quad_gm_temp | <= 1.15 |  | 0.9873 | 0.9568 | 0.9568 | 1.015 | yes |
| f3db_mismatch | >= 3.5, <= 6.5 | MHz | 4.111 to 4.755 | - | - | - | yes |
| dc_gain_hot | >= -0.5, <= 0.5 | dB | -0.0862 | -0.1326 | -0.1326 | -0.0648 | yes |
| passband_peak_hot | <= 0.5 | dB | 0.1743 | 0.1338 | 0.1338 | 0.2437 | yes |
| thd_hot | <= 1.0 | % | 0.5471 | 0.6892 | 0.6892 | 0.5872 | yes |

`tools/results_table.py` wrote this table from the run's `spec/values.csv`. A row marked "no" is on `signoff/pending` with its reason.

![Load current over source current at the four corners](docs/ac_response.png)

The curves come from the same run's ac bench (schematic, drawn by `tools/plot_ac.py`). Above 20 MHz the response rests on a feedthrough floor near -47 dB. The quads' gate capacitance couples z into the shared vzq and into x (docs/failures.md, item 30). The floor leaves the 20 MHz attenuation at ff_cold 2.6 dB above its limit.

Open: dynamic range (46.6 dB at worst, limit 54), the DC gain over mismatch (2 of 30 samples outside +-0.5 dB), and the project row quad_linear_range_lowhot (91.4 mV at fast, 85 C, 1.62 V, limit 100; found by the crossing runs in docs/crossings.md). The Verilog-A model and its rows, the drawn and extracted CDTA, the layout and model faults, and the datasheet aren't built yet. `signoff/pending` lists each of these.

## Set-up

    make sim     # the whole filter at typical: ac, thd, power and func, with their table
    make test    # the measurement tests (pytest), then `signoff run` on each configuration in signoff/

The project needs `signoff`, the sign-off command installed on the machine, as well as
ngspice, xschem, Python 3 with numpy, scipy and pytest, and the SKY130 kit under `$PDK_ROOT`.
`.ci/run` installs the Python packages and runs `make test`. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list in `signoff/pending`.

## Files

| path | what |
|---|---|
| `xschem/` | leaf cells as xschem schematics with symbols: `cdu`, `quad`, `xmirror`, `qref`, `pbias` (the temperature core is inside pbias) |
| `spice/cdta.spice`, `spice/pawl_ladder.spice` | the levels above the cells, in SPICE, with the leapfrog equations |
| `benches/` | signoff benches (plain ngspice decks, their post scripts, and the command benches `dr` and `trim`); `benches/blocks/` holds the block benches used while designing |
| `meas/` | measurement code: gain, -3 dB frequency, attenuation, THD by FFT, 1%-THD amplitude, integrated noise |
| `tests/` | tests of the measurement code (`tests/cases/` holds their inputs); `tests/faults/` holds the planted faults |
| `signoff/` | the configuration, the copied lock, and the list of open items (`pending`) |
| `docs/` | the review table (`review.md`), the design failures met (`failures.md`), the crossing runs (`crossings.md`), the recorded attempts on missed rows (`attempts/`), and the main curve (`ac_response.png`) |
| `tools/` | the README table's writer, the plot's writer and the passives-against-transistors crossing run |

The `.sch` files are the cells' sources. Short working scripts, not kept, placed the labelled devices of each schematic's first cut and of some later revisions of `cdu` and `pbias`. No schematic is rebuilt from a script, and changes are made in the `.sch` files. `make netlists` writes the cells' netlists into `build/netlists/`. Nothing under `build/`
is committed.
