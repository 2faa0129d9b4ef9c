# Dynamic range budget

DR = A/(sqrt(2) N): A the output's peak at 1 % THD (1 MHz), N the output noise integrated from
10 kHz to 5 MHz by .noise (the `dr` bench; its run folder holds `dr_noise_table.csv`, each
device's integrated contribution summed by role, the role being the block and the net on the
device's gate). At a fixed cutoff, DR ~ C Vz^2 / (noise excess): the 8 mW buys swing,
capacitance and quiet bias devices. The budget (architecture, section 4): N <= 75 nA and
A >= 60 uA peak at every corner, for 55 dB.

## Before the redesign (the cells of the second pass)

Run: `signoff sim signoff/pawl_ladder.toml dr --corner ss_cold,ss_hot,ff_cold,tt --samples 0`,
2026-12-23 08:45-08:53 UTC, schematic. Noise integrated 10 kHz-5 MHz at the load; roles summed
from the bench's per-device table (dr_noise_table.csv in each run folder).

| corner | noise (nA) | 1%-THD amplitude (uA peak, out) | HD2 / HD3 there (%) | DR (dB) | largest roles (nA) |
|---|---|---|---|---|---|
| tt | 114.4 | 57.9 | 0.58 / 0.77 | 51.07 | quad tails 63.8, x-mirror PMOS sources 47.6, x-mirror NMOS mirror 39.3, cdu shunts and copies (gp, gn) 54.0 |
| ss_cold | 99.5 | 31.9 | 1.03 / 0.06 | 47.12 | quad tails 53.6, x-mirror PMOS sources 38.7, cdu shunts and copies 50.1, x-mirror NMOS mirror 33.2 |
| ss_hot | 123.1 | 37.3 | 0.58 / 0.95 | 46.63 | quad tails 68.6, x-mirror PMOS sources 51.6, x-mirror NMOS mirror 42.1, cdu shunts and copies 58.0 |
| ff_cold | 101.2 | 49.6 | 0.90 / 0.29 | 50.81 | quad tails 55.8, x-mirror PMOS sources 40.7, cdu shunts and copies 49.2, x-mirror NMOS mirror 33.7 |

## After the third pass (extracted cdta)

Run: the signoff run of 2026-12-23, 12:31-12:38 UTC (`signoff run signoff/pawl_ladder.toml`),
dr bench, extracted cdta with pbias and qref from the schematic.

| corner | noise (nA) | 1%-THD amplitude (uA peak, out) | HD2 / HD3 there (%) | DR (dB) | largest roles (nA) | sets the amplitude |
|---|---|---|---|---|---|---|
| tt | 115.3 | 60.9 | 0.75 / 0.48 | 51.44 | quad tails 64.0, x-mirror NMOS mirror 50.7, cdu shunt and copy (gn) 38.9, x-mirror PMOS sources 38.6 | HD2 of the x ports and the cdu, with the quad's HD3 |
| ss_cold | 101.2 | 31.0 | 1.06 / 0.17 | 46.71 | quad tails 53.7, x-mirror NMOS mirror 43.5, cdu shunts and copies (gn, gp) 36.1, 35.8 | HD2 (x ports) |
| ss_hot | 120.3 | 38.4 | 0.65 / 0.82 | 47.07 | quad tails 68.5, x-mirror NMOS mirror 47.5, cdu shunts and copies 41.7, 41.4 | HD3 (quad) with HD2 |
| ff_cold | 103.9 | 55.9 | 0.98 / 0.13 | 51.60 | quad tails 56.0, x-mirror NMOS mirror 47.5, cdu shunts and copies 35.2, 34.9 | HD2 |

Design changes made in this pass, by block: the cdu's follower-drain capacitance returns its
current into the n output cascode (R1), its p mirrors doubled in area (R5); the x mirror lost its
cascodes, so its PMOS sources run at gm/I 5-7 /V and got quieter (47.6 to 38.6 nA at tt), while
its NMOS diode got louder (39.3 to 50.7 nA: it needs its gm to hold the wide quad device's VDS);
bias and vzq fell to 3.9 % of the power (qref 40 uA from vbp units). THD at 30 uA, ss_cold: 0.93 %
before, 0.96 % now on the extracted cell (docs/failures.md, item 47).

## What the budget says is left

Against N <= 75 nA and A >= 60 uA: at ss_cold the noise must fall by 2.6 dB and the amplitude
rise by 5.7 dB. The largest role, the quad tails (28-32 % of the noise power), runs at gm/I 9-13
/V; at gm/I 6 it cut their noise to 50.5 nA at tt but the linear range fell to 68-91 mV (attempt
X7), because the z window cannot rise without taking the cdu's output cascode into triode at
ss_hot. So the next step is the cdu's output stage (headroom for a higher vzq), then the tails at
low gm/I; and at the slow corners the x ports' HD2, which the quiet reference no longer offsets.
dynamic_range stays pending with 46.7 dB at worst.

## After the fourth pass of the x ports (extracted cdta with the wells' junctions)

Run: the signoff run of 2026-12-24, 02:41-02:51 UTC (`signoff run signoff/pawl_ladder.toml`), dr
bench, extracted cdta with pbias and qref from the schematic. The x ports are cross-summed quads
(n = 9.1, L = 2, tails 50 uA) into a cascoded NMOS mirror with a phase-lead MIM; the cdu's shunts
run at W/L 10; power 7.32 mW at tt.

| corner | noise (nA) | 1%-THD amplitude (uA peak, out) | HD2 / HD3 there (%) | DR (dB) | largest roles (nA, share of the noise power) |
|---|---|---|---|---|---|
| tt | 100.1 | 48.7 | 0.71 / 0.64 | 50.73 | x-mirror NMOS mirror 55.8 (31 %), quad tails 39.3 (15 %), x-mirror PMOS sources 35.6 (13 %) |
| ss_cold | 88.1 | 68.3 | 0.77 / 0.45 | 54.77 | x-mirror NMOS mirror 47.9 (30 %), quad tails 32.9 (14 %), x-mirror PMOS sources 29.5 (11 %) |
| ss_hot | 104.0 | 39.3 | 0.45 / 0.91 | 48.53 | x-mirror NMOS mirror 53.8 (27 %), quad tails 42.1 (16 %), x-mirror PMOS sources 37.5 (13 %) |
| ff_cold | 89.6 | 60.3 | 0.89 / 0.17 | 53.54 | x-mirror NMOS mirror 50.0 (31 %), quad tails 34.3 (15 %), x-mirror PMOS sources 31.0 (12 %) |

What moved: at ss_cold the 1%-THD amplitude went from 31 to 68 uA (the x ports' HD2, design
review R9, is gone: each path of a cross-summed port carries no even-order term) and the noise
from 101 to 88 nA (half the tail current for the same gm). ss_cold meets 54 dB.

## What the budget says is left

- **Hot (ss_hot, 48.5 dB; tt, 50.7 dB): the quad's HD3.** The tails follow temperature (36 uA at
  -40 C, about 60 uA at 85 C), so hot the quad sits nearer strong inversion and n = 9.1, set for
  the cold corners' linearity, under-corrects: HD3 0.91 % at 39 uA. 54 dB at ss_hot needs about
  +5.5 dB: the amplitude near 60 uA and the noise 2 dB lower. An n that tracks temperature (a
  quad whose wide/small current split follows the tails' slope) or tails whose slope leaves the
  quad's inversion level constant would be the next step; the quad's linear range at 85 C, 1.62 V
  (100.4 mV against 100) leaves no room to trade.
- **The noise: the x mirror's NMOS pair** (27-31 % of the noise power) runs at gm/I near 8 /V;
  its headroom is set by x, which rests at the next cdu's input level (vcm, 0.81 V at 1.62 V):
  a lower gm/I needs a higher rest level at the cdu's inputs or a mirror without the low-voltage
  cascode's drop. Then the tails (14-16 %) and the PMOS sources (11-13 %). The cdu is now
  27-29 % in all (shunts, copies, the PMOS inversion mirror and the follower sources in near
  equal parts, each bound by headroom at 1.62 V, -40 C; docs/attempts/cdu.txt, N13).
dynamic_range stays pending with 48.5 dB at worst (ss_hot).
