"""The Verilog-A CDTA model (model/cdta.va) fitted at the run's corner, and the ladder of four.

The fit simulates the cdta that the filter uses (the cells signoff hands over: the drawn
cdta's extraction, pbias and qref) in one deck, at the nominal code:

  xt   a CDTA1-3 cell (output pair off). Its z is held by a bench source at vzq; p and n
       are fed from current sources through 20 kOhm || 0.5 pF, each sensed by a 0 V
       source; x1 feeds the n input of a second cell, x2 the p input of a third, as the
       ladder's x ports do (those loads' z held at vzq), each port sensed by a 0 V source.
  xt4  a CDTA4 cell (output pair on, vzqo): z held with xt's, x1 and x2 into the n input
       of a fifth cell (as n4 is fed), xo1 + xo2 into the next stage's 1 kOhm || 0.5 pF.

One slow transient takes three ramps in turn (a DC sweep needs gmin stepping at each
point): u = V(z) - vzq over +-1.5 ULIM with p and n idle, then Ip over +-1.5 ILIM,
then In, with z held. Least-squares cubics over |u| <= ULIM and |I| <= ILIM give

  gm, g2, g3   each x port's current (sensed) against u, into the input it feeds
  k1, k2, k3   the differencing unit's Iz against Ip, and against In (the cdu distorts too)

and small-signal runs give

  rz, cz, czs, rzs
               z's admittance with z driven: rz = 1/Re at 10 kHz; cz and a series branch
               czs + rzs from the capacitance at 10 kHz and the capacitance and conductance at
               5 MHz (CDTA1-3's off output pair: quad gates on floating sources)
  tp, tn       the differencing unit's lag: one pole with the phase of Iz/Ip (Iz/In) at 5 MHz
  rp, rn       V/I at p and at n at 10 kHz, the currents sensed
  ro           each port's output resistance: a series test source in its path, less the
               input resistance it feeds
  kx, tm, cc, rg
               each port's dynamics: least squares on Ix/(Vz - Vzq) with z driven (Vzqo for the
               output pair), 0.5-20 MHz: the in-band share of u, the mirror's pole and the
               phase-lead MIM's branch (cc in series with rg), gm held at the static fit

z's admittance is fitted whole: it carries the current the ports' MIMs draw, and the model's
branches are transconductances. The shared vzq's own motion is taken off the ports' fit: in
the ladder it has another share and phase (four cells drive it), and the model leaves it out.

The model's ladder is the filter's own level (spice/pawl_ladder.spice) with each cdta
instance replaced by a model instance: the same MIMs and wire loads, the output pair on
where the filter biases it (vbqo on vbq), and each port given the fit of the kind of input
it feeds (x1's fit for an n, x2's for a p). Benches that use this share no results: each
fits again.
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
import meas  # noqa: E402
from benches import cmdbench as cb  # noqa: E402

NOMINAL = 16
ULIM = 0.10            # V: the fitted half-range of u = V(z) - vzq; the rows' inputs (30 uA at
                       # 1 MHz, two tones of 15 uA) swing z by about 30 uA / 2 gm = 60 mV
ILIM = 40e-6           # A: the fitted half-range of the cdu's input currents (30 uA at p1)
RAMP = 12e-6           # s: each ramp, from -1.5 to +1.5 times its half-range
F_CZ = 5e6             # Hz: where cz and the lags are read, near the cutoff
OSDI = os.path.join(cb.ROOT, "build", "model", "cdta.osdi")
CDTA_PORTS = "p n z x1 x2 xo1 xo2 vbq vbp vbqo vbpo vzq vzqo vcm vbpf vbpcf vbnf vbncf vdd vss".split()
# the three ramps' starts: 1 us to go to -1.5 x, 1 us held, RAMP up, 1 us back to 0, 1 us rest
T_U, T_P, T_N = 0.0, RAMP + 4e-6, 2 * (RAMP + 4e-6)
T_END = 3 * (RAMP + 4e-6) - 1e-6

# fixed lines of one cell, after p n z x1 x2 xo1 xo2 vbq vbp vbqo vbpo vzq vzqo
BIAS = "vcm vbpf vbpcf vbnf vbncf vdd 0 cdta"
TR_VECS = ["v(zh)", "v(zq)", "i(vsx1)", "i(vsx2)", "i(vsxo)", "i(vsz1)", "i(vspt)", "i(vsnt)"]
AC_VECS = ["v(vzq)", "v(vzqo)", "v(pt)", "v(nt)", "i(vspt)", "i(vsnt)", "i(vsz1)", "i(vsz4)", "i(vsxo)", "i(vsx1)", "i(vsx2)"]


def _ramp(t0, peak):
    """PWL points of one ramp starting at t0: to -1.5 peak, held, up to +1.5 peak, back to 0."""
    pts = [(t0, 0), (t0 + 1e-6, -1.5 * peak), (t0 + 2e-6, -1.5 * peak), (t0 + 2e-6 + RAMP, 1.5 * peak),
           (t0 + 3e-6 + RAMP, 0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in ([(0, 0)] if t0 > 0 else []) + pts) + ")"


def _window(t, t0):
    return (t >= t0 + 2e-6) & (t <= t0 + 2e-6 + RAMP)


def _source(node, name, current=None):
    """The bench's feed of a cdu input: 20 kOhm || 0.5 pF to vcm, optionally a current source."""
    lines = [f"r{name} {node} vcm 20k", f"c{name} {node} vcm 0.5p"]
    if current:
        lines.append(f"i{name} vcm {node} dc 0 ac 0 {current}")
    return lines


def fit_deck():
    body = cb.sources(NOMINAL)
    body += ["xpb iref code4 code3 code2 code1 code0 vbq vbp vbpc vbnc vbnf vbpf vbncf vbpcf vdd 0 vcm vcmi pbias",
             "xqr vzq vbp vdd 0 vzqo qref",
             # the z hold: zq at vzq (set from the operating point), vzh the offset u
             "vzq0 zq 0 dc 0.9",
             f"vzh zh zq dc 0 ac 0 {_ramp(T_U, ULIM)}",
             # xt, as CDTA1-3
             f"xt pt nt zt x1t x2t vdd vdd vbq vbp 0 vdd vzq vzq {BIAS}",
             "vsz1 zh zt 0",
             "vspt pts pt 0", "vsnt nts nt 0"]
    body += _source("pts", "pt", _ramp(T_P, ILIM)) + _source("nts", "nt", _ramp(T_N, ILIM))
    body += ["vsx1 x1t nl 0 ac 0", "vsx2 x2t pl 0 ac 0", "cwnl nl 0 15f", "cwpl pl 0 15f",
             # the loads: n of xln, p of xlp, their z held at vzq
             f"xln pln nl zln x1ln x2ln vdd vdd vbq vbp 0 vdd vzq vzq {BIAS}",
             f"xlp pl nlp zlp x1lp x2lp vdd vdd vbq vbp 0 vdd vzq vzq {BIAS}",
             "vzln zln zq 0", "vzlp zlp zq 0",
             "rx1ln x1ln vcm 1k", "rx2ln x2ln vcm 1k", "rx1lp x1lp vcm 1k", "rx2lp x2lp vcm 1k"]
    body += _source("pln", "pln") + _source("nlp", "nlp")
    # xt4, as CDTA4: output pair on
    body += [f"xt4 p4t n4t z4t x14 x24 xo4 xo4 vbq vbp vbq vbp vzq vzqo {BIAS}",
             "vsz4 zh z4t 0",
             f"xl4 pl4 nl4 zl4 x1l4 x2l4 vdd vdd vbq vbp 0 vdd vzq vzq {BIAS}",
             "vx14 x14 nl4 0", "vx24 x24 nl4 0", "cwnl4 nl4 0 15f", "vzl4 zl4 zq 0",
             "rx1l4 x1l4 vcm 1k", "rx2l4 x2l4 vcm 1k",
             "vsxo xo4 ol 0 ac 0", "rol ol vcm 1k", "col ol vcm 0.5p"]
    body += _source("p4t", "p4t") + _source("n4t", "n4t") + _source("pl4", "pl4")

    control = ["op", "let vq = v(vzq)", "alter vzq0 dc = $&vq", "op",
               "print v(vzq) v(zt) v(pt) v(nt) v(x1t) v(x2t) v(xo4)",
               f"tran 50n {T_END:.6g} 0 50n",
               f"wrdata fit_tr.txt {' '.join(TR_VECS)}"]
    # four small-signal runs, one stimulus each
    stimuli = ("vzh", "ipt", "int", "vsx1", "vsx2", "vsxo")
    for tag, on in (("z", ["vzh"]), ("p", ["ipt"]), ("n", ["int"]), ("ro", ["vsx1", "vsx2", "vsxo"])):
        control += [f"alter @{src}[acmag] = {1 if src in on else 0}" for src in stimuli]
        control += ["ac dec 20 10k 100meg"]
        names = []
        for vec in AC_VECS:
            safe = _safe(vec)
            control += [f"let re_{safe} = real({vec})", f"let im_{safe} = imag({vec})"]
            names += [f"re_{safe}", f"im_{safe}"]
        control += [f"wrdata fit_ac_{tag}.txt {' '.join(names)}"]
    return body, control


def _safe(vec):
    return re.sub(r"[()]", "_", vec).strip("_")


def _ac(tag):
    names = [f"{part}_{_safe(v)}" for v in AC_VECS for part in ("re", "im")]
    d = meas.read_wrdata(os.path.join(cb.RUN, f"fit_ac_{tag}.txt"), names)
    out = {"f": d["scale"]}
    for vec in AC_VECS:
        out[_safe(vec)] = d[f"re_{_safe(vec)}"] + 1j * d[f"im_{_safe(vec)}"]
    return out


def _at(d, key, f):
    """A complex response at frequency f (interpolated on the log-spaced grid)."""
    lf = np.log10(d["f"])
    return complex(np.interp(math.log10(f), lf, d[key].real), np.interp(math.log10(f), lf, d[key].imag))


def _zbranch(d, key):
    """cz, and the series branch czs + rzs, from z's admittance at 10 kHz and at F_CZ
    (meas.rc_branch); a node without one gets czs = 0."""
    cz, czs, rzs = meas.rc_branch(_at(d, key, 10e3), 10e3, _at(d, key, F_CZ), F_CZ)
    return cz, czs, (1e5 if rzs is None else rzs)


F_PORT = np.logspace(math.log10(0.5e6), math.log10(20e6), 12)   # Hz: where each port's dynamics are fitted


def _port_y(f, gm, kx, tm, cc, rg):
    """A port's Ix/u at f: kx gm through the mirror's pole, plus the phase-lead MIM's branch."""
    s = 2j * math.pi * np.asarray(f)
    return kx * gm / (1 + s * tm) + s * cc / (1 + s * cc * rg)


def _port_dyn(d, key, gm, ref, scale=1.0, label=""):
    """kx, tm, cc and rg of one port, least squares on its Ix/(Vz - Vref) (z driven with 1 V) over
    F_PORT: against what its quads see, the shared reference's own motion taken off."""
    from scipy.optimize import least_squares
    y = np.array([_at(d, key, f) / (1 - _at(d, ref, f)) for f in F_PORT]) * scale

    def res(x):
        e = (_port_y(F_PORT, gm, x[0], x[1] * 1e-9, x[2] * 1e-12, x[3] * 1e3) - y) / abs(y)
        return np.concatenate([e.real, e.imag])

    sol = least_squares(res, [0.99, 0.3, 0.3, 2.0], bounds=([0.8, 0, 0, 0.01], [1.2, 20, 5, 100]))
    kx, tm, cc, rg = sol.x[0], sol.x[1] * 1e-9, sol.x[2] * 1e-12, sol.x[3] * 1e3
    err = float(np.max(np.abs(res(sol.x)))) * 100
    if err > 1.0:
        raise meas.MeasError(f"the port dynamics of {label} fit to {err:.2f} % only")
    return {"kx": kx, "tm": tm, "cc": cc, "rg": rg, "err_pct": err}


def fit():
    """Fit the model at the run's corner; return its parameters and the fit's own figures."""
    body, control = fit_deck()
    log = cb.run("model_fit", body, control, netlists=[os.environ["SIGNOFF_NETLIST"]])
    rest = dict(re.findall(r"^(v\(\w+\))\s*=\s*(\S+)", log, re.M))
    if "v(vzq)" not in rest:
        raise meas.MeasError("the fit's operating point printed no v(vzq)")
    vzq = float(rest["v(vzq)"])

    d = meas.read_wrdata(os.path.join(cb.RUN, "fit_tr.txt"), TR_VECS)
    t = d["scale"]
    wu, wp, wn = _window(t, T_U), _window(t, T_P), _window(t, T_N)
    u = d["v(zh)"] - d["v(zq)"]
    ports = {"n": meas.cubic_fit(u[wu], d["i(vsx1)"][wu], ULIM, "x1 into an n input"),
             "p": meas.cubic_fit(u[wu], d["i(vsx2)"][wu], ULIM, "x2 into a p input"),
             "o": meas.cubic_fit(u[wu], d["i(vsxo)"][wu] / 2, ULIM, "the output pair into the load")}
    # Iz leaves z into the hold, so the hold's current is -Iz = -kp(Ip) and +kn(In)
    cdu_p = meas.cubic_fit(d["i(vspt)"][wp], -d["i(vsz1)"][wp], ILIM, "Iz against Ip")
    cdu_n = meas.cubic_fit(d["i(vsnt)"][wn], d["i(vsz1)"][wn], ILIM, "Iz against In")

    z, p, n, r = _ac("z"), _ac("p"), _ac("n"), _ac("ro")
    # each port's dynamics from Ix/Vz (the hold's source is 1 V ac): the quads' in-band share
    # of u, the mirror's pole and the phase-lead MIM with its series resistance
    dyn = {"n": _port_dyn(z, "i_vsx1", ports["n"]["k1"], "v_vzq", label="x1"),
           "p": _port_dyn(z, "i_vsx2", ports["p"]["k1"], "v_vzq", label="x2"),
           "o": _port_dyn(z, "i_vsxo", ports["o"]["k1"], "v_vzqo", 0.5, label="the output pair")}
    # z's admittance, whole: it carries the current the ports' MIMs draw
    yz1, yz4 = _at(z, "i_vsz1", 10e3), _at(z, "i_vsz4", 10e3)
    zfit1, zfit4 = _zbranch(z, "i_vsz1"), _zbranch(z, "i_vsz4")
    rp = (_at(p, "v_pt", 10e3) / _at(p, "i_vspt", 10e3)).real
    rn = (_at(n, "v_nt", 10e3) / _at(n, "i_vsnt", 10e3)).real
    # the differencing unit's lag, each input: one pole with the phase of Iz/I at F_CZ
    ph_cp = np.angle(-_at(p, "i_vsz1", F_CZ) / _at(p, "i_vspt", F_CZ))
    ph_cn = np.angle(_at(n, "i_vsz1", F_CZ) / _at(n, "i_vsnt", F_CZ))
    tp, tn = (max(0.0, math.tan(-ph)) / (2 * math.pi * F_CZ) for ph in (ph_cp, ph_cn))
    # a 1 V test source in series with a port: i = -1/(ro + the input it feeds)
    ro1 = (-1 / _at(r, "i_vsx1", 10e3)).real - rn
    ro2 = (-1 / _at(r, "i_vsx2", 10e3)).real - rp
    roo = 2 * ((-1 / _at(r, "i_vsxo", 10e3)).real - 1e3)
    # each port's own phase at F_CZ against DC, which the model does not carry
    ph_x = {k: math.degrees(np.angle(_at(z, v, F_CZ) / _at(z, v, 10e3)))
            for k, v in (("n", "i_vsx1"), ("p", "i_vsx2"), ("o", "i_vsxo"))}
    for name, val in (("1/rz of CDTA1-3", yz1.real), ("1/rz of CDTA4", yz4.real), ("cz of CDTA1-3", zfit1[0]),
                      ("cz of CDTA4", zfit4[0]), ("rp", rp), ("rn", rn), ("ro1", ro1), ("ro2", ro2),
                      ("roo", roo), ("gm into p", ports["p"]["k1"]), ("gm into n", ports["n"]["k1"]),
                      ("gm of the output pair", ports["o"]["k1"]), ("Iz/Ip", cdu_p["k1"]), ("Iz/In", cdu_n["k1"])):
        if not (val > 0 and math.isfinite(val)):
            raise meas.MeasError(f"the fit gives {name} = {val}: not a positive number")
    return {"vzq": vzq, "rz": 1 / yz1.real, "rz4": 1 / yz4.real,
            "cz": zfit1[0], "czs": zfit1[1], "rzs": zfit1[2], "cz4": zfit4[0], "czs4": zfit4[1], "rzs4": zfit4[2],
            "rp": rp, "rn": rn, "tp": tp, "tn": tn, "ro1": ro1, "ro2": ro2, "roo": roo,
            "p": ports["p"], "n": ports["n"], "o": ports["o"], "cdu_p": cdu_p, "cdu_n": cdu_n, "phase_x": ph_x,
            "dyn": dyn}


def print_fit(par):
    """The fitted parameters as figures: every one is the model's."""
    print(f"# the model fitted at {os.environ.get('SIGNOFF_CORNER', '?')}, nominal code, on the cells signoff "
          f"hands over: the model_ figures are the model's parameters")
    print(f"model_rp_ohm = {par['rp']:.2f}")
    print(f"model_rn_ohm = {par['rn']:.2f}")
    for key, label in (("cdu_p", "p"), ("cdu_n", "n")):
        c = par[key]
        print(f"# Iz against I{label}: k1 {c['k1']:.5f}, k2 {c['k2']:.4g} /A, k3 {c['k3']:.4g} /A2, "
              f"residual {c['fit_rms_pct']:.3f} % of span")
        print(f"model_k1{label} = {c['k1']:.5f}")
    print(f"model_tp_ns = {par['tp'] * 1e9:.4f}")
    print(f"model_tn_ns = {par['tn'] * 1e9:.4f}")
    print(f"model_rz_mohm = {par['rz'] / 1e6:.4f}")
    print(f"model_rz4_mohm = {par['rz4'] / 1e6:.4f}")
    print(f"model_cz_pf = {par['cz'] * 1e12:.4f}")
    print(f"model_czs_pf = {par['czs'] * 1e12:.4f}")
    print(f"model_rzs_kohm = {par['rzs'] / 1e3:.2f}")
    print(f"model_cz4_pf = {par['cz4'] * 1e12:.4f}")
    print(f"model_czs4_pf = {par['czs4'] * 1e12:.4f}")
    print(f"model_vzq_v = {par['vzq']:.4f}")
    for key, label in (("p", "x2 into a p input"), ("n", "x1 into an n input"), ("o", "output pair, each, into the load")):
        f = par[key]
        print(f"# {label}: gm {f['k1'] * 1e6:.2f} uS, g2 {f['k2'] * 1e3:.4f} mA/V2, g3 {f['k3'] * 1e3:.4f} mA/V3, "
              f"residual {f['fit_rms_pct']:.3f} % of span; its own phase at {F_CZ / 1e6:g} MHz "
              f"{par['phase_x'][key]:.2f} deg")
        dy = par["dyn"][key]
        print(f"# {label}, dynamics over {F_PORT[0] / 1e6:g}-{F_PORT[-1] / 1e6:g} MHz: kx {dy['kx']:.4f}, "
              f"tm {dy['tm'] * 1e9:.3f} ns, cc {dy['cc'] * 1e12:.4f} pF, rg {dy['rg'] / 1e3:.3f} kOhm, "
              f"worst error {dy['err_pct']:.3f} %")
        print(f"model_gm_{key}_us = {f['k1'] * 1e6:.3f}")
        print(f"model_kx_{key} = {dy['kx']:.4f}")
        print(f"model_tm_{key}_ns = {dy['tm'] * 1e9:.4f}")
        print(f"model_cc_{key}_pf = {dy['cc'] * 1e12:.4f}")
        print(f"model_rg_{key}_kohm = {dy['rg'] / 1e3:.4f}")
        print(f"model_g3_{key}_ma_v3 = {f['k3'] * 1e3:.4f}")
    print(f"model_ro1_kohm = {par['ro1'] / 1e3:.2f}")
    print(f"model_ro2_kohm = {par['ro2'] / 1e3:.2f}")
    print(f"model_roo_kohm = {par['roo'] / 1e3:.2f}")


def _cdta_lines(text):
    """The cdta instances of the filter's level: name -> dict of port -> node."""
    out = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower().startswith("x") and tok[-1] == "cdta":
            nodes = tok[1:-1]
            if len(nodes) != len(CDTA_PORTS):
                raise meas.MeasError(f"cdta instance {tok[0]} has {len(nodes)} nodes, not {len(CDTA_PORTS)}")
            out[tok[0]] = dict(zip(CDTA_PORTS, nodes))
    if not out:
        raise meas.MeasError("no cdta instance in the filter's level")
    return out


def ladder(par):
    """The filter's level with model instances for the cdta cells: .model cards and a subcircuit."""
    text = open(os.path.join(cb.ROOT, "spice", "pawl_ladder.spice")).read()
    cells = _cdta_lines(text)
    inputs = {}
    for port_map in cells.values():
        inputs[port_map["p"]] = "p"
        inputs[port_map["n"]] = "n"

    def port_kind(node):
        return inputs.get(node, "o")

    def port_fit(node):
        return par[port_kind(node)]

    models, out = [], []
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            out.append(line)
            continue
        if tok[0] in cells:
            m = cells[tok[0]]
            on = 0 if m["vbqo"] == "vss" else 1
            f1, f2, fo = port_fit(m["x1"]), port_fit(m["x2"]), par["o"]
            name = f"cdta_{tok[0]}"
            zk = "4" if on else ""
            card = {"rp": par["rp"], "rn": par["rn"], "tp": par["tp"], "tn": par["tn"],
                    "kp1": par["cdu_p"]["k1"], "kp2": par["cdu_p"]["k2"], "kp3": par["cdu_p"]["k3"],
                    "kn1": par["cdu_n"]["k1"], "kn2": par["cdu_n"]["k2"], "kn3": par["cdu_n"]["k3"],
                    "ilim": ILIM, "rz": par["rz" + zk], "cz": par["cz" + zk], "czs": par["czs" + zk],
                    "rzs": par["rzs" + zk], "vzq": par["vzq"], "ulim": ULIM, "ono": on}
            d1, d2 = par["dyn"][port_kind(m["x1"])], par["dyn"][port_kind(m["x2"])]
            for k, f, ro, dy in (("1", f1, par["ro1"], d1), ("2", f2, par["ro2"], d2), ("o", fo, par["roo"], par["dyn"]["o"])):
                card.update({f"gm{k}": f["k1"], f"g2{k}": f["k2"], f"g3{k}": f["k3"], f"ro{k}": ro,
                             f"kx{k}": dy["kx"], f"tm{k}": dy["tm"], f"cc{k}": dy["cc"], f"rg{k}": dy["rg"]})
            models.append(f".model {name} cdta " + " ".join(f"{k}={v:.6g}" for k, v in card.items()))
            # vcmi is vcm through pbias's power-down switch; the model's ladder has no pbias
            m["vcm"] = "vcm" if m["vcm"] == "vcmi" else m["vcm"]
            nodes = " ".join(m[k] for k in ("p", "n", "z", "x1", "x2", "xo1", "xo2", "vcm"))
            out.append(f"n{tok[0][1:]} {nodes} {name}")
        elif tok[-1] in ("pbias", "qref"):
            out.append("* (bias cell left out: the model's gm is fitted at the nominal code) " + line)
        else:
            out.append(line)
    head = ["* pawl_ladder with the Verilog-A CDTA model in place of each cdta, written by "
            "benches/modelfit.py from spice/pawl_ladder.spice and the fit at this corner"]
    return "\n".join(head + models + out) + "\n"


def run_model(name, par, body, control):
    """Run a deck of the model's ladder, driven and loaded as the filter is (dut.spice)."""
    if not os.path.exists(OSDI):
        sys.exit(f"no compiled model {OSDI}: run make model")
    path = os.path.join(cb.RUN, "ladder_model.spice")
    with open(path, "w") as fh:
        fh.write(ladder(par))
    pre = [".control", f"pre_osdi {OSDI}", ".endc"]
    return cb.run(name, pre + body, control, netlists=[path, f"{cb.ROOT}/benches/dut.spice"])


def model_sources():
    """The model's ladder needs only vdd (the off output pairs' tie), vcm and the code pins' levels.

    Nothing in it uses iref, so the bench's 20 uA source gives way to a resistor that only
    holds the pin's node."""
    return [line for line in cb.sources(NOMINAL) if not line.startswith("iiref")] + ["riref iref 0 1meg"]
