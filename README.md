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

RESULTS_TABLE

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
| `docs/` | the review table (`review.md`) and the design failures met (`failures.md`) |

`make netlists` writes the cells' netlists into `build/netlists/`. Nothing under `build/`
is committed.
