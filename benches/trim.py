"""trim bench: the -3 dB frequency at every bias code, the code nearest 5 MHz, and THD there.

One ngspice run sweeps codes 1..31 (code 0 turns every x port off); a code
whose response gives no -3 dB point is printed and left out of the choice.
A second run takes the THD of a 30 uA peak, 1 MHz input at the chosen code.
"""
import os
import sys

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402
from benches import cmdbench as cb  # noqa: E402

CODES = range(1, 32)
control = []
for code in CODES:
    for bit in range(5):
        level = cb.VDD if (code >> bit) & 1 else 0
        control.append(f"alter vc{bit} dc = {level}")
    control += ["ac dec 40 100k 100meg", "let mag_db = db(i(vsense))", f"wrdata trim_ac{code}.txt mag_db"]
cb.run("trim_ac", cb.sources(16) + ["isig vcm iin dc 0 ac 1"], control)

fc = {}
for code in CODES:
    d = meas.read_wrdata(os.path.join(cb.RUN, f"trim_ac{code}.txt"), ["mag_db"])
    try:
        fc[code] = meas.f3db(d["scale"], d["mag_db"])
        print(f"# code {code:2d}: f3db {fc[code] / 1e6:.4f} MHz")
    except meas.MeasError as err:
        print(f"# code {code:2d}: no -3 dB point ({err})")
if not fc:
    sys.exit("no code gives a -3 dB point")
best = min(fc, key=lambda c: abs(fc[c] - 5e6))
# the trim's resolution: the largest step between neighbouring codes inside the 3.5-6.5 MHz window
steps = [abs(fc[c + 1] / fc[c] - 1) * 100 for c in sorted(fc)
         if c + 1 in fc and 3.5e6 <= fc[c] <= 6.5e6 and 3.5e6 <= fc[c + 1] <= 6.5e6]

cb.run("trim_thd", cb.sources(best) + ["isig vcm iin dc 0 sin(0 30u 1meg)", ".options reltol=1e-4",
                                       ".save i(vsense)"],
       ["tran 1n 12u 3.9u 1n", "let iload = i(vsense)", "wrdata trim_thd.txt iload"])
t = meas.read_wrdata(os.path.join(cb.RUN, "trim_thd.txt"), ["iload"])
print(f"code = {best}")
print(f"f3db_mhz = {fc[best] / 1e6:.4f}")
print(f"f3db_err_pct = {abs(fc[best] / 5e6 - 1) * 100:.3f}")
print(f"step_max_pct = {max(steps):.3f}")
if 16 in fc:
    print(f"span_low = {min(fc.values()) / fc[16]:.4f}")
    print(f"span_high = {max(fc.values()) / fc[16]:.4f}")
print(f"thd_pct = {meas.thd_pct(t['scale'], t['iload'], 1e6, 4e-6, 8):.4f}")
# the cutoff must rise with every code step from 4 to 31: the smallest fc(k+1)/fc(k) there
# (a code with no -3 dB point counts as 0, which fails the row)
ratios = [fc[k + 1] / fc[k] if k in fc and k + 1 in fc else 0.0 for k in range(4, 31)]
print(f"ratio_min = {min(ratios):.5f}")
