"""dr bench: dynamic range at 1 MHz.

Output noise: .noise on the load current, sensed by a 0 V source and a CCVS so
that the load resistor's own noise is not counted (the 20 kOhm source stays
noisy); swept to 10 MHz and integrated from 10 kHz to 5 MHz. The 1%-THD
amplitude: at most six transient runs, bisecting the input's peak between 10
and 160 uA; the bench fails when that range does not bracket 1 %. DR is the rms
output at that amplitude over the rms noise. (ngspice's devices are silent in a
transient; the noise comes from .noise alone.)

The same .noise run gives each device's integrated contribution (ngspice's noise2
plot, 10 kHz to 5.012 MHz, the first point of the 50-a-decade grid at or above 5 MHz);
the bench sums them by role, writes the table dr_noise_table.csv in its
run folder and prints the three largest roles as comment lines.
"""
import math
import os
import sys

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402
from benches import cmdbench as cb  # noqa: E402

NOMINAL = 16

cb.run("dr_noise", cb.sources(NOMINAL) + ["isig vcm iin dc 0 ac 1"],
       ["noise v(nsense) isig dec 50 10k 5.012meg 1",
        "setplot noise1",
        "let onoise = onoise_spectrum",
        "wrdata dr_noise.txt onoise",
        "setplot noise2",
        "print all > dr_noise_devices.txt"])
nz = meas.read_wrdata(os.path.join(cb.RUN, "dr_noise.txt"), ["onoise"])
noise = meas.integrated_noise(nz["scale"], nz["onoise"], 10e3, 5e6)

# ---- the per-device noise table, summed by role
NAMES = {"vbq": "quad tails", "vbqo": "quad tails", "z": "quad pairs", "vzq": "quad pairs",
         "vzqo": "quad pairs", "vbp": "x-mirror PMOS sources", "vbpo": "x-mirror PMOS sources",
         "da": "x-mirror NMOS mirror", "vc": "x-mirror NMOS cascodes and their gate",
         "rsrc": "source's 20 kOhm", "rload": "load (sensed apart)"}
BLOCKS = {"pbias": "bias (pbias)", "qref": "vzq reference (qref)"}
netlist = meas.read_subckts("\n".join(open(path).read() for path in cb.NETLISTS))


def role_of(device):
    """A device's role: its block, and the net on its gate (which tells a source from a cascode)."""
    path = device.split(".")
    if path[0] != "m":
        return NAMES.get(path[0], path[0])
    block, sub = "pawl_ladder", None
    for inst in path[1:-1]:
        master = netlist.get(block, {}).get(inst)
        if master is None:
            if inst == "xdut":
                continue
            raise meas.MeasError(f"{device}: no instance {inst} in {block}")
        nodes, sub = master
        if sub in netlist:
            block = sub
    if block in BLOCKS:
        return BLOCKS[block]
    gate = nodes[1]
    # an extracted cell is flat: a net of a child reads <instance>_<net>
    for prefix, child in (("xcdu_", "cdu"), ("xq", "quad"), ("xm", "xmirror")):
        if block == "cdta" and gate.startswith(prefix) and "_" in gate:
            block, gate = child, gate.split("_", 1)[1]
    # the cdta's ports that only the cdu's devices take on their gates
    if block == "cdta" and gate in ("vbpf", "vbpcf", "vbnf", "vbncf", "vcm", "p", "n"):
        block = "cdu"
    gate = gate.rstrip("0123456789") or gate
    if block == "cdu" or gate not in NAMES:
        return f"{block} (gate {gate})"
    return NAMES[gate]


table_total, devices = meas.read_noise_totals(os.path.join(cb.RUN, "dr_noise_devices.txt"))
rows = meas.noise_by_role(devices, role_of)
with open(os.path.join(cb.RUN, "dr_noise_table.csv"), "w") as fh:
    fh.write("role,devices,noise_na,share_pct\n")
    for role, rms, count in rows:
        fh.write(f"{role},{count},{rms * 1e9:.3f},{100 * (rms / table_total) ** 2:.2f}\n")
    fh.write("\ndevice,noise_na\n")
    for dev, rms in sorted(devices.items(), key=lambda d: -d[1]):
        fh.write(f"{dev},{rms * 1e9:.4f}\n")
for k, (role, rms, count) in enumerate(rows[:3], start=1):
    print(f"# noise role {k}: {role} ({count} devices) {rms * 1e9:.2f} nA, "
          f"{100 * (rms / table_total) ** 2:.1f} % of the noise power")

runs = []


def thd_at(peak):
    k = len(runs)
    cb.run(f"dr_tran{k}", cb.sources(NOMINAL) + [f"isig vcm iin dc 0 sin(0 {peak:.6e} 1meg)",
                                                 ".options reltol=1e-4", ".save i(vsense)"],
           ["tran 1n 12u 3.9u 1n", "let iload = i(vsense)", f"wrdata dr_tran{k}.txt iload"])
    d = meas.read_wrdata(os.path.join(cb.RUN, f"dr_tran{k}.txt"), ["iload"])
    thd = meas.thd_pct(d["scale"], d["iload"], 1e6, 4e-6, 8)
    out = meas.tone(d["scale"], d["iload"], 1e6, 4e-6, 8)
    hd = [100 * meas.tone(d["scale"], d["iload"], h * 1e6, 4e-6, 8, f_base=1e6) / out for h in (2, 3)]
    runs.append((peak, thd, out / peak, hd))
    print(f"# run {k}: input {peak * 1e6:.2f} uA peak, output {out * 1e6:.2f} uA peak, THD {thd:.4f} %"
          f" (HD2 {hd[0]:.4f} %, HD3 {hd[1]:.4f} %)")
    return thd


a_in, n = meas.bisect_threshold(thd_at, 10e-6, 160e-6, 1.0, runs=6)
# the output's amplitude at that point: the input's, times the 1 MHz gain of the nearest run
nearest = min(runs, key=lambda r: abs(math.log(r[0] / a_in)))
gain = nearest[2]
a_out = a_in * gain
print(f"noise_na = {noise * 1e9:.3f}")
print(f"a1pct_ua = {a_out * 1e6:.3f}")
print(f"dr_db = {meas.dr_db(a_out, noise):.3f}")
print(f"dr_runs = {n}")
# the harmonics of the run nearest the 1 % point: which order sets the amplitude
print(f"hd2_at_a1pct_pct = {nearest[3][0]:.4f}")
print(f"hd3_at_a1pct_pct = {nearest[3][1]:.4f}")
