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
