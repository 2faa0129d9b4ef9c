"""im3 bench: two-tone intermodulation of the Verilog-A model's ladder, at the run's corner.

It fits the model on the cells signoff hands over (benches/modelfit.py, as the model bench
does: benches share no results), then drives the ladder of four models with two tones of
15 uA peak at 0.9 and 1.1 MHz through the mixer's source, loaded by the next stage
(dut.spice). After 2 us, two whole periods of the 100 kHz base are taken; im3_dbc is the
larger product (0.7 or 1.3 MHz) below the smaller tone. Every figure here is the model's.
"""
import os
import sys

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402
from benches import cmdbench as cb  # noqa: E402
from benches import modelfit as mf  # noqa: E402

F1, F2, BASE, AMP = 0.9e6, 1.1e6, 0.1e6, 15e-6
T0, PERIODS = 2e-6, 2

par = mf.fit()
f = par["p"]
print(f"# the model fitted at {os.environ.get('SIGNOFF_CORNER', '?')}: gm {f['k1'] * 1e6:.2f} uS, "
      f"g2 {f['k2'] * 1e3:.4f} mA/V2, g3 {f['k3'] * 1e3:.4f} mA/V3 (x2 into a p input)")
t_end = T0 + PERIODS / BASE
mf.run_model("im3_tran", par,
             mf.model_sources() + [f"isig1 vcm iin dc 0 sin(0 {AMP} {F1})",
                                   f"isig2 vcm iin dc 0 sin(0 {AMP} {F2})",
                                   ".options reltol=1e-6 abstol=1e-14", ".save i(vsense)"],
             [f"tran 2n {t_end} 0 2n", "let iload = i(vsense)", "wrdata im3_tran.txt iload"])
d = meas.read_wrdata(os.path.join(cb.RUN, "im3_tran.txt"), ["iload"])
t, x = d["scale"], d["iload"]
print(f"im3_tone_ua = {meas.tone(t, x, F1, T0, PERIODS, BASE) * 1e6:.3f}")
print(f"im3_dbc = {meas.im3_dbc(t, x, F1, F2, BASE, T0, PERIODS):.2f}")
