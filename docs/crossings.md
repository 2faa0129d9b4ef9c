# Crossings

The specification asks for each block's shortest bench to be run once, outside CI, at the
crossings that its ranges allow: slow and cold; fast and hot at the low supply; passives
against transistors. `make crossings` runs them. Slow and cold is the locked corner ss_cold,
so every bench already runs there in CI. All figures below are from the schematic.

## Fast, hot, low supply (ff, 85 C, 1.62 V, vcm 0.81 V)

Run: `make crossings`, 2026-12-23 at about 06:20 UTC, on the cells after their second pass
(`signoff sim signoff/pawl_ladder.toml BENCH --corner ff_cold --at temp=85 --at vdd=1.62 --at vcm=0.81`).

| bench | figures |
|---|---|
| ac | f3db 4.98 MHz, DC gain -0.133 dB, 20 MHz attenuation 45.9 dB, passband peak 0.228 dB, iin rest +2.5 mV |
| thd | 0.599 % |
| stab | overshoot 4.74 %, peaking 0.107 dB |
| func | gain at 1 MHz -0.040 dB, largest spur -40.1 dBc |
| quad | gm 256 uS, linear range **91.4 mV** (project limit 100), monotonic, gm(-40 C)/gm(85 C) 0.995 |

The quad's linear range misses its limit at this crossing. The case is kept as the project row
quad_linear_range_lowhot, which takes every corner to 85 C at 1.62 V. It is on the pending
list. The first cut's cells passed the linear range here (313 mV), but missed the passband
peak (0.547 dB). Its second pass fixed the peak and narrowed the range: the larger quad's
square law is set for the cold corners.

## Passives against transistors

Run: `tools/cross_passives.sh` (in `make crossings`), 2026-12-23 at about 06:25 UTC, on the
same cells: the ac bench with the MIM and resistor corner set against the transistor corner.

| transistors, R and C, temperature, supply | f3db (MHz) | DC gain (dB) | 20 MHz attenuation (dB) | peak (dB) |
|---|---|---|---|---|
| ff, high, -40 C, 1.98 V | 4.29 | -0.076 | 44.3 | 0.013 |
| ff, high, 85 C, 1.98 V | 4.05 | -0.065 | 47.6 | 0.197 |
| ss, low, -40 C, 1.62 V | 4.78 | -0.143 | 44.3 | 0.133 |
| ss, low, 85 C, 1.62 V | 4.61 | -0.133 | 46.3 | 0.149 |

Every row holds at these crossings. They lie inside the spread of the locked corners, which
pair slow transistors with high capacitance and fast transistors with low capacitance.

## After the third pass

The cells changed on 2026-12-23 between 08:30 and 12:30 UTC (the cdu, the x ports, qref, the
capacitors and the drawn cdta), and `make crossings` was not run on them then. The tables above
are from the second-pass cells.

## After the fourth pass (bias core)

Run: `make crossings`, 2026-12-23, 17:36-17:45 UTC, on the extracted cdta with pbias (16 core
copies and the vbq assist) and qref from the schematic.

Fast, hot, low supply (ff, 85 C, 1.62 V, vcm 0.81 V):

| bench | figures |
|---|---|
| ac | f3db 5.36 MHz, DC gain -0.191 dB, 20 MHz attenuation 44.0 dB, passband peak 0.493 dB, shape 0.753 dB, floor -56.3 dB, iin rest +2.1 mV |
| thd | 0.480 % (HD2 0.340 %, HD3 0.338 %) |
| stab | overshoot 5.76 %, peaking 0.244 dB |
| func | gain at 1 MHz -0.100 dB, largest spur -38.1 dBc |
| quad | gm 260 uS, linear range 138.8 mV, monotonic, gm(-40 C)/gm(85 C) 0.988 |

Every row holds; the passband peak is 0.007 dB inside its 0.5 dB limit.

Passives against transistors (`tools/cross_passives.sh`):

| transistors, R and C, temperature, supply | f3db (MHz) | DC gain (dB) | 20 MHz attenuation (dB) | peak (dB) | shape (dB) | floor (dB) |
|---|---|---|---|---|---|---|
| ff, high, -40 C, 1.98 V | 4.58 | -0.115 | 45.8 | 0.322 | 0.579 | -56.6 |
| ff, high, 85 C, 1.98 V | 4.37 | -0.130 | 48.1 | 0.394 | 0.642 | -59.5 |
| ss, low, -40 C, 1.62 V | 4.97 | -0.130 | 45.4 | **0.509** | **1.052** | -55.3 |
| ss, low, 85 C, 1.62 V | 5.00 | -0.164 | 45.6 | 0.374 | 0.583 | -57.0 |

Slow transistors with low capacitance at -40 C miss two project rows: the passband peak
(0.509 dB, limit 0.5) and the Butterworth shape (1.052 dB, limit 1). The slow cells' excess
phase is largest against the highest cutoff their corner reaches. The locked corners never pair
slow transistors with low capacitance, so no CI row sees it; the case is on signoff/pending as
crossing_ss_low_c_cold and in docs/failures.md (item 51).

## After the x ports' fourth pass (extracted cdta, well junctions included)

Run: `make crossings`, 2026-12-24, 01:41-01:55 UTC, on the cells of the signoff run of 01:41-01:58
UTC (cross-summed quads with the cascoded mirror and phase-lead MIM, the cdu's second noise pass,
the redrawn cell). Figures from the extracted cdta, except the quad bench's schematic x port.

Fast, hot, low supply (ff, 85 C, 1.62 V, vcm 0.81 V):

| bench | figures |
|---|---|
| ac | f3db 6.12 MHz, DC gain -0.213 dB, 20 MHz attenuation 40.4 dB, passband peak **0.512 dB**, shape **1.451 dB**, floor -52.2 dB, iin rest +2.8 mV |
| thd | 0.572 % (HD2 0.485 %, HD3 0.303 %) |
| stab | overshoot 7.28 %, peaking 0.303 dB |
| func | gain at 1 MHz -0.180 dB, largest spur -34.8 dBc |
| quad | gm 259 uS, linear range 100.4 mV, monotonic, gm(-40 C)/gm(85 C) 0.988 |

Passives against transistors (`tools/cross_passives.sh`):

| transistors, R and C, temperature, supply | f3db (MHz) | DC gain (dB) | 20 MHz attenuation (dB) | peak (dB) | shape (dB) | floor (dB) |
|---|---|---|---|---|---|---|
| ff, high, -40 C, 1.98 V | 4.63 | -0.115 | 47.9 | 0.013 | 0.174 | -59.5 |
| ff, high, 85 C, 1.98 V | 4.89 | -0.123 | 47.8 | 0.273 | **1.043** | -60.1 |
| ss, low, -40 C, 1.62 V | 4.96 | 0.013 | 43.5 | 0.011 | 0.682 | -53.4 |
| ss, low, 85 C, 1.62 V | 5.61 | -0.115 | 42.4 | 0.433 | **1.284** | -53.6 |

The old miss, slow transistors with low capacitance at -40 C, now holds (peak 0.011 dB, shape
0.682 dB). Three cases miss project rows, all hot: fast at 1.62 V (passband peak 0.512 dB against
0.5, shape 1.451 dB against 1), fast with high R and C at 1.98 V (shape 1.043 dB), slow with low R
and C at 1.62 V (shape 1.284 dB). The loops' excess phase grows hot, and the MIMs' lean is set on
the locked corners, where hot comes only with slow transistors and high capacitance. Not mended:
signoff/pending holds them as crossing_ff_hot_low_supply and crossing_passives_hot.
