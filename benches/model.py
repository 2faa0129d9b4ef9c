"""model bench: the Verilog-A CDTA model fitted at the run's corner, against the transistors.

It fits the model on the cells signoff hands over (benches/modelfit.py), prints the
parameters, then takes the response of the transistor filter and of the ladder of four
models, each driven by the mixer's source and loaded by the next stage (dut.spice), on
the same grid. f3db_err_pct is the model's -3 dB frequency against the transistors'.
Last, the model's THD for the thd row's input (30 uA peak at 1 MHz).
Every figure whose name starts with model_ or that this bench prints as the model's
comes from the model; tr_f3db_mhz is the transistors' (the extracted cdta in the filter).
"""
import os
import sys

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402
from benches import cmdbench as cb  # noqa: E402
from benches import modelfit as mf  # noqa: E402

par = mf.fit()
mf.print_fit(par)

AC = ["ac dec 50 1k 100meg", "let mag_db = db(i(vsense))"]
cb.run("model_tr_ac", cb.sources(mf.NOMINAL) + ["isig vcm iin dc 0 ac 1"], AC + ["wrdata model_tr_ac.txt mag_db"])
mf.run_model("model_ac", par, mf.model_sources() + ["isig vcm iin dc 0 ac 1"], AC + ["wrdata model_ac.txt mag_db"])

tr = meas.read_wrdata(os.path.join(cb.RUN, "model_tr_ac.txt"), ["mag_db"])
md = meas.read_wrdata(os.path.join(cb.RUN, "model_ac.txt"), ["mag_db"])
f_tr = meas.f3db(tr["scale"], tr["mag_db"])
f_md = meas.f3db(md["scale"], md["mag_db"])
print(f"tr_f3db_mhz = {f_tr / 1e6:.4f}")
print(f"model_f3db_mhz = {f_md / 1e6:.4f}")
print(f"model_gain_dc_db = {meas.gain_db(md['scale'], md['mag_db']):.4f}")
print(f"model_peak_db = {meas.peak_db(md['scale'], md['mag_db']):.4f}")
print(f"model_atten_20m_db = {meas.atten_db(md['scale'], md['mag_db'], 20e6):.3f}")
print(f"f3db_err_pct = {abs(f_md / f_tr - 1) * 100:.3f}")

# the model's THD for the thd row's input (30 uA peak at 1 MHz), beside the transistors' thd_1m
mf.run_model("model_thd", par, mf.model_sources() + ["isig vcm iin dc 0 sin(0 30u 1meg)",
                                                    ".options reltol=1e-6 abstol=1e-14", ".save i(vsense)"],
             ["tran 1n 12u 3.9u 1n", "let iload = i(vsense)", "wrdata model_thd.txt iload"])
t = meas.read_wrdata(os.path.join(cb.RUN, "model_thd.txt"), ["iload"])
print(f"model_thd_pct = {meas.thd_pct(t['scale'], t['iload'], 1e6, 4e-6, 8):.4f}")
