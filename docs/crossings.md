# Crossings

The specification asks for each block's shortest bench to be run once, outside CI, at the
crossings that its ranges allow: slow and cold; fast and hot at the low supply; passives
against transistors. `make crossings` runs them. Slow and cold is the locked corner ss_cold,
so every bench already runs there in CI. All figures below are from the schematic.

## Fast, hot, low supply (ff, 85 C, 1.62 V, vcm 0.81 V)

Run: `signoff sim signoff/pawl_ladder.toml BENCH --corner ff_cold --at temp=85 --at vdd=1.62 --at vcm=0.81`,
2026-12-23, on the cells of the first cut.

| bench | figures |
|---|---|
| ac | f3db 5.87 MHz, DC gain -0.168 dB, 20 MHz attenuation 44.6 dB, passband peak **0.547 dB** (project limit 0.5), iin rest +2.5 mV |
| thd | 0.554 % |
| stab | overshoot 1.44 %, peaking 0.084 dB |
| func | gain at 1 MHz -0.061 dB, largest spur -39.0 dBc |
| quad | gm 258 uS, linear range 313 mV, monotonic |

The passband peak misses its limit here and at ff, 1.98 V, 85 C (0.547 dB in the dc_gain_hot
run). The case is kept as the project row passband_peak_hot, which runs every corner hot; it is
on the pending list.

## Passives against transistors

Run: `tools/cross_passives.sh`, 2026-12-23, on the cells of the first cut: the ac bench with the
MIM and resistor corner set against the transistor corner.

| transistors, R and C, temperature, supply | f3db (MHz) | DC gain (dB) | 20 MHz attenuation (dB) | peak (dB) |
|---|---|---|---|---|
| ff, high, -40 C, 1.98 V | 4.34 | -0.102 | 59.3 | 0.242 |
| ff, high, 85 C, 1.98 V | 4.60 | -0.082 | 58.1 | 0.364 |
| ss, low, -40 C, 1.62 V | 4.86 | -0.221 | 55.2 | 0.295 |
| ss, low, 85 C, 1.62 V | 5.38 | -0.166 | 49.0 | 0.478 |

Every row holds at these crossings. They lie inside the spread of the locked corners, which
pair slow transistors with high capacitance and fast transistors with low capacitance.
