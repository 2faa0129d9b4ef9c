# Review table

Each finding of the plan's design review gets one line here: the run or test that answers
it, and its status. Figures come from the schematic in the signoff run named in
README.md's table (2026-12-23, 06:08 UTC), unless another run is named. "Not yet run" means no run answers it yet.

## The design review of the plan (findings F1-F10)

| finding | run or test that answers it | status |
|---|---|---|
| F1 cutoff spread over the corners | ac bench (f3db, atten_20m) at all four corners. quad bench: gm(-40 C)/gm(85 C) through pbias (project row quad_gm_temp). pbias temperature block bench for the slope of its coded current. Project row f3db_mismatch (30 samples) | met. f3db is 3.68 to 5.50 MHz, a spread of 1.50. atten_20m is at least 40.6 dB (ff_cold). The gm ratio over temperature is 0.96 to 1.02. The slope of the coded current is t(85)/t(-40) = 1.60. f3db_mismatch is 4.11 to 4.76 MHz |
| F2 input cell rest voltage at both supply ends | ac bench vin_dc_mv (project row iin_rest) at all corners; the rows dc_gain_hot and thd_hot add fast, 1.98 V, 85 C; the crossing at fast, hot, 1.62 V (docs/crossings.md) | met: -4.3 to +3.7 mV |
| F3 z window at ss_cold; integrator lock-up | quad bench at every corner: quad_linear_range, and quad_monotonic (Ix(Vz) from 0 V to vdd); thd at ss_cold | met. The linear range is at least 110.8 mV (ss_hot). Monotonic at every corner. thd_1m is 0.93 % at ss_cold |
| F4 noise budget and flicker | dr bench at every corner: .noise on the load current, integrated from 10 kHz to 5 MHz | unmet. The noise is 99 to 123 nA rms against a 35 nA budget, and DR is 46.6 to 51.1 dB against a 54 dB limit (pending). The per-device noise table isn't built yet (pending) |
| F5 dr counting the load's own noise | dr bench: .noise on the load current, sensed by a 0 V source and a CCVS; the 20 kOhm source stays noisy. meas test test_integrated_white_noise (a known white density) | met |
| F6 CDTA4's output pair outside the drawn cell | cdta.spice holds four x ports. The output pair is biased by the port pair vbqo/vbpo, on in CDTA4 only, so one cell serves all four places | built in the SPICE level. The drawn, extracted cell isn't built yet (pending) |
| F7 quad current against linearity and power | power bench at tt; thd and dr at every corner | power met: 7.44 mW at tt. thd met: at most 0.93 %. dr unmet (see F4) |
| F8 stability rows around an unstable loop | stab bench at every corner: step overshoot (the locked fvf_stability) and .ac peaking (project row fvf_peaking). func spur_dbc (project row func_spur); ac peak_db (project row passband_peak); startup bench | met. Overshoot is at most 7.2 %, FVF peaking at most 0.25 dB, the largest spur -34.0 dBc, the passband peak at most 0.13 dB (0.24 dB hot), and settling at most 4.5 us |
| F9 gm code range | trim bench at every corner: all 31 codes, the code nearest 5 MHz, and THD there | met as a stretch row: the best code lands within 0.11 to 1.22 % of 5 MHz. The first cut gave 0.09x to 1.62x of nominal over codes 1 to 31 (tt) |
| F10 DC gain against mismatch | ac bench: dc_gain at every corner, and dc_gain_mismatch over 30 fixed-seed samples at tt | dc_gain met: -0.14 to -0.08 dB. dc_gain_mismatch unmet: -0.54 to +0.62 dB, 2 of 30 samples outside (pending) |

## The second review of the plan (cases 1-2)

| case | run or test that answers it | status |
|---|---|---|
| 1 FVF headroom at fast, 1.98 V, 85 C, which no corner ran | project rows dc_gain_hot and thd_hot run the ac and thd benches with every corner taken to 85 C, which adds ff at 1.98 V and 85 C. The cdu block bench checked the follower's VDS margin there with +-60 uA at the input | held for the plan, and fixed in the cdu: the level shift tracks vcm. The follower's margin is 31 mV at ff, 85 C, 1.98 V (cdu block bench). dc_gain_hot is -0.065 dB there, and thd_hot 0.59 % |
| 2 mirror lengths against excess phase; no row bounds the passband peak | project rows passband_peak (every corner) and passband_peak_hot (every corner taken to 85 C), ac.peak_db at most 0.5 dB | held for the plan. The textbook ladder peaked by 0.7 dB, and by 0.55 dB fast and hot after a first correction. The capacitors are pre-distorted for the measured loop phase (about -5 degrees at fc, mostly the cdu's compensation). The peak is now at most 0.13 dB, and 0.24 dB hot. The excess-phase budget is summed over every stage in a loop (cdu plus x port), not given per mirror |

## The review of the first cut (findings R1-R8)

Figures from the signoff run of 2026-12-23 at about 12:18-12:30 UTC, on the
extracted cdta (pbias and qref from the schematic), unless another run is named.

| finding | run or row that answers it | status |
|---|---|---|
| R1 1%-THD amplitude set by HD2 at the slow corners | `make thd-freq` (THD, HD2 and HD3 at 250 kHz, 500 kHz, 1 MHz at ss_cold); the thd bench prints hd2_pct and hd3_pct, dr prints them at the 1 % point; dr at every corner | partly fixed: the cdu's follower-drain capacitance returns its current to the n output cascode (the shunt sees Ib + Iin), followers at 80 uA. THD at ss_cold 0.93 % (first cut) to 0.88 % (schematic, 11:00 UTC); the 1%-THD amplitude stays under 60 uA at the slow corners (docs/dr-budget.md). dynamic_range pending |
| R2 bias devices run like signal devices; noise 3x budget | dr's per-device noise table at every corner (dr_noise_table.csv, three largest roles printed) | partly fixed: x-mirror cascodes removed, its PMOS sources at gm/I 5-7 /V; bias and vzq at 3.9 % of power. Noise still 94-125 nA against 75 (docs/dr-budget.md); dynamic_range pending |
| R3 the response is not a Butterworth | project row butterworth_shape (ac.shape_dev_db, <= 1 dB at every corner); tools/zcap.py for the effective z capacitance | fixed: capacitors near the prototype ratio on the measured effective capacitance (C2/C1 2.58 against 2.414), shape 0.40-0.81 dB on the extracted cell (docs/attempts/shape.txt) |
| R4 stopband floor from the shared vzq | project row stopband_floor (ac.floor_db, <= -50 dB, 30-100 MHz) on the extracted cell | fixed: the output pair takes its own reference vzqo through a 2.5 kOhm, 7 pF arm in qref; floor -53.3 (ff_cold) to -65.1 dB |
| R5 DC gain over mismatch | locked row dc_gain_mismatch (30 samples) | unmet, pending: -0.58 to +0.37 dB, 2 of 30 outside (signoff run of 17:21-17:30 UTC, after the bias core's fourth pass; -0.70 to +0.44 before); the cdu's p mirrors doubled in area cut the block's p-gain sigma from 0.116 to 0.085 dB |
| R6 bias core mismatch spreads the cutoff | project rows f3db_mismatch (tt), f3db_mismatch_outer (ss_cold, ff_cold), atten_20m_mismatch (ff_cold), 30 samples each; benches/blocks/pbias_mismatch.sp at tt and at both cold corners | partly fixed (signoff run of 17:21-17:30 UTC): three attempts in docs/attempts/pbias.txt (fourth pass). The absolute current from iref took the slope with it (1.15 against 1.6); more gate area on pa slowed start-up past the func window; kept: 16 parallel copies of the core and a start-up assist on vbq. Coded-current sigma 5.5 -> 4.1 % at tt, 10.8 -> 7.9 % at ss -40 C (block, schematic, 30 seeds; budget 3 %). f3db_mismatch_outer met (3.59-6.38 MHz); atten_20m_mismatch 37.7 dB, 1 of 30 outside, pending |
| R7 wells of the body-tied quads | Magic DRC and the kit's KLayout deck on the two-pocket row, then the whole cell (signoff/cdta.toml) | decided and drawn: isolated p-wells, a b b a at the pocket level (docs/layout.md); signoff run of signoff/cdta.toml: SIGNOFF PASS |
| R8 gain rests on ratios between instances | `make gradient` (0.5 mV per 100 um across the four instances, ac at tt, outside CI) | run: DC gain moves by at most 0.002 dB, the cutoff by 1 to 4 % with the bias at one end of the row; placement rule in docs/layout.md and in the datasheet (docs/datasheet.md, "Placement of the four CDTAs") |

## The plan's lesser points on the model

| point | run or row that answers it | status |
|---|---|---|
| fit the model's cubic term on the whole CDTA (Ix against Ip), since the FVF cells distort too | model bench (benches/modelfit.py): on the extracted cdta with its real loads, a cubic of each x port's current against u and of the cdu's Iz against Ip and In, from slow ramps; the row model_f3db at every corner | built. model_f3db met, 1.29-2.25 % (signoff run of 2026-12-23, 20:04-20:14 UTC). The static cubics leave out the transistors' dynamic HD2: the model's THD is about half the transistors' (docs/records.md, docs/failures.md item 54) |

## The review of the built filter (findings R9-R14)

Figures from the signoff run named in README.md's table (the extracted cdta with the wells' junctions,
and from R11 on the extracted pbias and qref) unless another run is named.

| finding | run or row that answers it | status |
|---|---|---|
| R9 the x ports' HD2 comes from their two paths | benches/blocks/xport_hd.sp (one x port's HD2 and HD3 at 30 and 60 uA, 1 MHz, beside the same port with both paths ideal); thd and dr at every corner, HD2 and HD3 apart | fixed: the quads are cross-summed (M1 and M4 into the mirror, M2 and M3 straight to x), so each path carries IB plus a term odd in Vz and a path mismatch gives a gain error but no HD2. Block bench, ss_cold, schematic (2026-12-24 00:04 UTC): HD2 0.246 % at 30 uA against 0.291 % with both paths ideal (0.60 % for the old port); the mirror path's gain error -0.37 %, phase -0.97 deg at 2 MHz. In the filter thd_1m at ss_cold 0.96 -> 0.34 %, the 1%-THD amplitude at ss_cold 31 -> 68 uA |
| R10 the x mirror is not the specified one | xschem/xmirror.sch; dc_gain at every corner and dc_gain_hot; thd; dr | fixed: a cascoded NMOS unity-gain negative mirror (low-voltage cascode MN1C/MN2C, diode and copy at the same VDS), its cascode gate from the port's own vbp unit into a long diode (no new cdta port) |
| R11 vbp's headroom over the code range | trim bench at every corner: project rows code_monotonic (smallest fc(k+1)/fc(k) over codes 4-31, above 1) and thd_trimmed (THD at 30 uA, 1 MHz at the code the trim picks, at most 1 %); benches/blocks/pbias_xratio.sp (each x mirror's diode current against its quad's tail at every code, schematic operating points); docs/fc_vs_code.md (fc at every code and corner, the usable codes) | rows met (trim bench of the signoff run of 2026-12-24, 06:57-07:13 UTC, extracted cdta, pbias and qref; table and figures in docs/fc_vs_code.md and README). vbp's generator now holds its NMOS copy's drain with a common gate (MPP, MCG), so the vbp current follows the code; a headroom limiter (MPR, MXD, MLF) lowers the ratio where the x mirror's MP1 nears the edge of saturation. Not met in full: the diode current at least 1.3 times the tail holds at ff_cold over codes 1-31, ss_cold 2-30, tt up to code 21 and ss_hot up to code 11 (schematic, 05:37 UTC): at 1.62 V, 85 C the x mirror's own headroom (MP1's VSD = vdd - VGS(MN1)) ends it, and holding the ratio there folded the cutoff (docs/failures.md items 79-83; datasheet, Not met) |
| R12 code 0 is no power-down | pdown bench (supply current at code 0 from a transient after the ramp, and at the operating point; current from vcm): rows idd_off, idd_off_hot, idd_off_dc, idd_off_dc_hot (at most 2 uA), vcm_off; wake bench (code 0 to 16 with a 1 MHz tone): row wake (at most 20 us); trim bench: every code from 1 to 31 distinct | fixed: a static NOR of the code pins takes every bias line to its off rail, opens the start-up chain and the iref diode's path (the pin to vss), and switches the cdus' vcm (vcmi) off; the assist acts only far below one unit at code 1. Supply current at code 0 0.36-0.60 uA at fast, 1.98 V, 85 C (transient and operating point), wake 2-4 us (signoff run of 06:57-07:13 UTC and pdown sim of 06:55 UTC, extracted). The first power-down met the transient rows and drew 12-57 uA at the operating point (docs/failures.md item 89) |
| R13 supply rejection at 1.62 V cold | psr bench (load current per volt of vdd, ac on the supply, drive and load as in every bench): rows psr_10k and psr_1m (at most 5 uA/V) | 10 kHz fixed: the replica's feed MRT in weak inversion from its own diode (saturated at every corner) and the p and n cells' MT at one VSD: 1.08-2.55 uA/V at every corner (was 26.7 at ss_cold). 1 MHz open: 6.15-17.04 uA/V (psr sims of 06:55 UTC, extracted; on signoff/pending with attempts N14-N22 in docs/attempts/cdu.txt). The replica's gate cannot come 0.25 V under vdd (vcm + VGS(M1)); the fix costs the slow corners' HD2 (docs/failures.md item 71) |
| R14 junctions the chip lacks, and the wells it has | tools/merge_fingers.py (each device's ad/as/pd/ps from its drawn fingers; `make extract` fails on a junction its fingers cannot have); the wells' junctions in the simulated extraction; every row on that extraction | fixed: the largest junction written is 37.7 um2 (a real 160 um device) where Magic put 479 um2 on one idle finger; each a and b node carries its p-well junction (0.177 pF) and vdd the deep n-well's (0.592 pF), as capacitors from the kit's diode models, because signoff's pex check refuses the diodes and the kit's diode gives a wrong operating point in this netlist (docs/layout.md, docs/failures.md item 65); the junctions' voltage dependence and corner spread are left out |
