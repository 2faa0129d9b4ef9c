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
