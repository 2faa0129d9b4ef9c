"""stab bench, after each run: step overshoot and .ac peaking of Iz, for p and for n."""
import os
import sys

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402

run = os.environ["SIGNOFF_DIR"]
d = meas.read_wrdata(os.path.join(run, "stab_tran.txt"), ["iz"])
t, iz = d["scale"], d["iz"]
os_p = meas.overshoot_pct(t, iz, 1e-6, 3e-6)
os_n = meas.overshoot_pct(t, iz, 3e-6, 5e-6)
ap = meas.read_wrdata(os.path.join(run, "stab_acp.txt"), ["gp_db"])
an = meas.read_wrdata(os.path.join(run, "stab_acn.txt"), ["gn_db"])
pk_p = meas.peak_db(ap["scale"], ap["gp_db"])
pk_n = meas.peak_db(an["scale"], an["gn_db"])
print(f"overshoot_p_pct = {os_p:.3f}")
print(f"overshoot_n_pct = {os_n:.3f}")
print(f"overshoot_pct = {max(os_p, os_n):.3f}")
print(f"peaking_db = {max(pk_p, pk_n):.4f}")
