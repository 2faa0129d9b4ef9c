# Recorded attempts on the missed rows

The first full sign-off run on 2026-12-23 missed seven rows, all on the schematic. Each block's
attempts are written up in its own file here, as dated notes, newest last: what changed, and the
figure it gave, whether it helped or not.

- `xport.txt`: quad, xmirror and qref, and the vbq unit in pbias
- `cdu.txt`: the current differencing unit
- `pbias.txt`: pbias's temperature core and its DAC

Figures marked "block" come from single-block decks. Figures marked "whole filter" or with a
bench name come from `signoff sim signoff/pawl_ladder.toml BENCH --corner C`. The scratch decks
named there under /tmp were working decks, and are not kept. After the three blocks' changes
were merged, the capacitors were re-centred (docs/failures.md, items 30 and 31) and the whole
sign-off was run again on 2026-12-23 at 06:08 UTC. Its figures, all from the schematic, are in
README.md's table.

| row (limit) | first run | attempts, by block | after the merge (06:08 run) |
|---|---|---|---|
| dynamic_range (>= 54 dB) | 42.5 dB ss_cold, 46.7 tt | pbias 6: 47.6 tt (bias-line noise 74 to 37 nA). cdu N1-N5, T1-T3: 48.6 tt, 44.2 ss_cold. x port A4-A6 (vbq unit at L = 4): 50.0 tt, 46.1 ss_cold | 46.6 ss_hot, 47.1 ss_cold, 50.8 ff_cold, 51.1 tt: still missed, pending |
| dc_gain_mismatch (+-0.5 dB, 30 samples) | -1.18 to +1.02 | x port A1-A3, A8 (quad area x 9): -0.58 to +0.54. cdu N3, M2, M3: block spread down, but each broke the peak, THD or stability, so reverted | -0.54 to +0.62, 2 of 30 outside: still missed, pending |
| thd_1m (<= 1 %) | 1.06 % ss_cold | cdu T0-T3: 0.84 %. x port A3, A7: 0.98 % | 0.93 % ss_cold: met |
| quad_linear_range (>= 100 mV) | 92.8 mV ss_cold | x port A1-A3 (n = 10.5, L = 1.5) | 111 mV ss_hot, 125 ss_cold: met |
| f3db_mismatch (3.5-6.5 MHz, 30 samples) | 2.08 to 8.16 MHz | pbias 1-6 (L = 4 mirror fingers, core copied eight times): sigma of the coded current 38 % to 5.7 % | 4.11 to 4.76 MHz: met |
| passband_peak_hot (<= 0.5 dB) | 0.547 dB at ff, 85 C | capacitor ratio (docs/failures.md, item 25) | 0.24 dB: met |
| model_f3db | no model | not attempted: the model isn't built yet | pending |

## Third pass (2026-12-23, 08:30-12:30 UTC)

The cdu (`cdu.txt`, attempts A1-A4, T4, X, Z1, M4, M8, N6, M9), the x ports with qref and pbias
(`xport.txt` X1-X10, `pbias.txt`) and the shape and floor (`shape.txt` A1-A4) were worked on
side by side and merged; docs/failures.md items 32-48 hold what failed. The attempts on
dynamic_range in this pass: (1) the cdu's follower-drain capacitance returned into the n output
cascode and 80 uA followers: DR 52.49 dB tt, 48.46 ss_cold (schematic, cdu alone); (2) the x
ports without cascodes, PMOS sources at gm/I 5-7 /V: noise 105.8-111 nA, DR 49.67 dB tt
(schematic, x ports alone); (3) both merged with the capacitors near the prototype ratio and the
quiet output-pair reference, on the extracted cdta: the figures of README's run. The budget's
analysis is in docs/dr-budget.md.

## Fourth pass: the bias core (2026-12-23, 15:20-17:30 UTC)

`pbias.txt`, fourth pass, holds three attempts on the bias core for the rows over mismatch at the
outer corners (f3db_mismatch_outer, atten_20m_mismatch): R6-1 (part of the core's current from
iref), R6-2 (more gate area at the same current) and R6-3 (16 parallel copies and a vbq start-up
assist, kept). After the signoff run of 17:21-17:30 UTC f3db_mismatch_outer is met;
atten_20m_mismatch has 1 of 30 samples at 37.7 dB and stays pending, because the lower centre that
meets it takes thd_1m at ss_cold over its limit (docs/failures.md, items 49 and 50).

## Fifth pass: dynamic range, the x ports and the drawn cell again (2026-12-23 23:00 - 2026-12-24 02:30 UTC)

The attempts on dynamic_range on this design, each recorded in its block's file:
1. The x ports (`xport.txt`, fourth pass, Y1-Y15): cross-summed quads at n = 9 with the tails at
   half the current, a cascoded NMOS mirror and a phase-lead MIM into its output cascode. DR
   52.54 dB ss_cold, 51.61 tt (dr bench, schematic, 23:55 UTC); the extracted cell first gave 48.2
   ss_cold, until the bias lines left z's side in the layout (docs/failures.md, item 63).
2. The cdu's noise (`cdu.txt`, N7-N13): its output stage opened for a higher z window, then the
   shunts and copies at W/L 10 with the level shift's pole moved up: the cdu's noise power -1.1 to
   -1.3 dB; DR 54.88 dB ss_cold, 51.05 tt (schematic, 00:37-00:38 UTC).
3. The quad again (`xport.txt`, Y16-Y21): L = 2, n = 9.1, mirror diodes W = 6, for the hot linear
   range and the DC gain over mismatch: DR 52.68 dB ss_cold, 52.27 tt (schematic, 01:10 UTC).
All three merged, on the extracted cell with the wells' junctions (`shape.txt` A5-A8 for the
capacitors; docs/failures.md items 63-68): 54.7 dB ss_cold (met), 53.5 ff_cold, 50.7 tt, 48.5
ss_hot (signoff run named in README.md). dc_gain_mismatch and atten_20m_mismatch are met on that
run, without attempts of their own in this pass: the cascoded mirror and the larger quad bear on
both. `model.txt` holds the model's attempts (its x ports now carry the mirror's pole and the
phase-lead MIM).
