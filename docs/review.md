# Review table

Each finding of the plan's design review gets one line here: the run or test that answers
it, and its status. Figures come from the schematic in the signoff run named in
README.md's table, unless another run is named. "Not yet run" means no run answers it yet.

## The design review of the plan (findings F1-F10)

| finding | run or test that answers it | status |
|---|---|---|
| F1 cutoff spread over the corners | ac bench (f3db, atten_20m) at all four corners. quad bench: gm(-40 C)/gm(85 C) through pbias, project row quad_gm_temp. The bias's PTAT slope, t(85)/t(-40) = 1.62, comes from the pbias temperature block bench | f3db met at all four corners: 3.75 to 5.61 MHz, a spread of 1.50. atten_20m met: 44.9 dB at ff_cold. gm ratio 0.95 at tt. The coded current's mismatch (sigma 38 %, pbias mismatch block bench) isn't a locked row. It stands as project row f3db_mismatch and is listed as pending |
| F2 input cell rest voltage at both supply ends | ac bench vin_dc_mv, project row iin_rest, at all corners. The rows dc_gain_hot and thd_hot add fast, 1.98 V, 85 C | met: -4.3 to +3.7 mV |
| F3 z window at ss_cold; integrator lock-up | quad bench at every corner: quad_linear_range and quad_monotonic (Ix(Vz) from 0 V to vdd); thd at ss_cold | see README's table |
| F4 noise budget and flicker | dr bench at every corner: .noise on the load current, integrated from 10 kHz to 5 MHz | see README's table. The per-device noise table isn't built yet (pending) |
| F5 dr counting the load's own noise | dr bench: .noise on the load current, sensed by a 0 V source and a CCVS; the 20 kOhm source stays noisy. meas test test_integrated_white_noise (a known white density) | met |
| F6 CDTA4's output pair outside the drawn cell | cdta.spice holds four x ports. The output pair is biased by the port pair vbqo/vbpo, on in CDTA4 only, so one cell serves all four places | built in the SPICE level. The drawn, extracted cell isn't built yet (pending) |
| F7 quad current against linearity and power | power bench at tt; thd and dr at every corner | power met: 7.09 mW at tt (schematic). For thd and dr, see README's table |
| F8 stability rows around an unstable loop | stab bench (step overshoot, the locked fvf_stability; .ac peaking, project row fvf_peaking) at every corner; func spur_dbc (project row func_spur); ac peak_db (project row passband_peak); startup bench | see README's table |
| F9 gm code range | trim bench at every corner: all 31 codes, the code nearest 5 MHz, and THD there | see README's table. At tt, code 16 gives 4.94 MHz, code 9 gives 0.63x and code 31 gives 1.62x of nominal |
| F10 DC gain against mismatch | ac bench: dc_gain at every corner, dc_gain_mismatch over 30 fixed-seed samples at tt | see README's table |

## The second review of the plan (cases 1-2)

| case | run or test that answers it | status |
|---|---|---|
| 1 FVF headroom at fast, 1.98 V, 85 C, which no corner ran | project rows dc_gain_hot and thd_hot run the ac and thd benches with every corner taken to 85 C, which adds ff at 1.98 V and 85 C. The cdu block bench checked the follower's VDS margin there with +-60 uA at the input | held for the plan, and fixed in the cdu: the level shift tracks vcm. The follower's margin is 31 mV at ff, 85 C, 1.98 V (cdu block bench). For the rows, see README's table |
| 2 mirror lengths against excess phase; no row bounds the passband peak | project row passband_peak (ac.peak_db at most 0.5 dB, every corner) | held for the plan. The textbook ladder peaked by 0.7 dB. The capacitors are pre-distorted for the measured loop phase (about -5 degrees at fc, mostly the cdu's compensation), and the peak is now 0.21 to 0.34 dB. The excess-phase budget is summed over every stage in a loop (cdu plus x port), not given per mirror |
