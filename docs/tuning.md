# Tuned mode: the continuous tuning loop (in design)

Tuned mode is not built yet. Today pawl-ladder has code mode only. The pending rows in
signoff/pending list what is missing. This page records the loop's plan and the one cell that is
built.

## The plan
- **A master x port:** a half-scale copy of the filter's x port at the same current density.
  - The quad's devices use half their fingers; the x mirror keeps its units.
  - It sits on the filter's vbq and vbp lines through gate switches, which carry no DC current.
- **Its input:** a small voltage Vq (50-100 mV) between two local nodes va and vb.
  - vb sits near vzq but is never the vzq line itself, so the switched charge does not ride on
    the line every quad shares.
- **The switched capacitor Cs (MIM):**
  - on phase 1 it is across va and vb;
  - on phase 2 it is between the summing node S and vb.
  - Each period it takes Cs (Vq + V(S) - V(vb)) from S, into which the master's output current
    flows.
- **The integrator:** a small OTA integrates V(S) - V(vb) onto a MIM at vctl.
  - In steady state gm_master = f_clk Cs, times a fixed ratio of MIMs from the charge sharing.
  - So the cutoff rests on f_clk and a ratio of capacitors.
- **How vctl reaches the filter:** vctl is the gate of pbias's triode resistor MR, the core's
  ng.
  - In tuned mode the slope diode MD1 and its 37 uA feed are switched off, and the loop sets
    the core current. The code still scales it.
  - In code mode MD1 drives ng as today, through a transmission gate that carries no DC
    current. The integrator's MIM then holds the code-mode value, so the loop starts from it.
- **The clock:** f_clk = 20 MHz, four times fc.
  - The clock and its 1 MHz sidebands fall near 20 MHz, in the stopband. The row atten_20m holds at least 38 dB at 20 MHz; the 19 MHz sideband gets somewhat less.
  - Cs = gm/f_clk is about 6.3 pF.
  - Below 40 MHz, the non-overlap and the switches' settling take a small share of the period.
- **The loop's settling:** its unity gain is 30-100 kHz, below the poles of pbias's lines. It
  should settle to 1 % in about 20 us.

## Built: tclk (schematic)
`xschem/tclk.sch`, ports `clk tune en p1 p1b p2 p2b tmode vdd vss`. The schematic is generated
by tools/tclk/gen_sch.py from the device table tools/tclk/devices.py.

- **Clock gating:** the clock is gated at its first gate by tune and en.
- **Phases:** two non-overlapping phases come from cross-coupled NOR3s with delay chains.
- **Clock detector:** a weak PMOS charges a MIM, and each clock edge empties it. It gives
  tmode = tune and en and (clk has edges).

Block bench: benches/blocks/tclk.sp, run over the four corners by benches/blocks/tclk.sh.
tclk.sh repeats the locked corners' process, supply and temperature in its own table. When the cell joins the filter, that table gives way to a signoff bench, which takes the corners from the lock.
Schematic, run T6, 2026-12-24, 14:01-14:04 UTC:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| non-overlap, the smaller of both (ns) | 2.34 | 3.43 | 3.60 | 1.57 |
| p1 / p2 high (ns), 50 ns period | 22.7 / 22.6 | 21.7 / 21.5 | 21.4 / 21.4 | 23.5 / 23.3 |
| tmode fall after the clock stops, high or low (ns) | 604 | 962 | 1023 | 361 |
| tmode rise after the first clock edge (ns) | 27 | 28 | 28 | 27 |
| supply current at 20 MHz, 80 fF a phase (uA) | 16.3 | 14.3 | 14.7 | 18.3 |
| static current with tune = 0 (uA) | 0.0024 | 0.0001 | 0.0057 | 0.0007 |

What this run does not cover:
- It was not run over mismatch.
- The cell is not drawn.
- tmode has no hysteresis.
- The rates from 10 to 40 MHz were checked for 1.5 us each at 10 and 40 MHz, not swept.

tclk is not yet in the filter's level; the filter's pins are unchanged.
