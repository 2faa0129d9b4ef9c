#!/usr/bin/env python3
"""Join the parallel fingers of an extracted drawn cell (cdta, pbias, qref) into multi-finger
devices, with the junctions the drawn fingers have (make extract).

Magic extracts one transistor for each finger that the layout script draws: about 950 for
one CDTA, against about 80 multi-finger devices in the schematic, and a transient of the
filter on that netlist runs 10 to 25 times slower. Fingers that share their gate, body,
model, length and finger width, and join the same two diffusion nets (either way round),
are one device drawn in fingers: this writes each such group as one device of the kit's
model with w = the fingers' total width and nf = their count. BSIM4 takes w as the total
width and nf as the number of fingers, as the schematic gives them, and the kit's mismatch
scales with the total area. Every net, port and capacitor of Magic's netlist is kept.

Junctions. Magic gives a net's diffusion to the devices on it as it finds them: the n-tap
rings on vdd land on one idle finger (hundreds of um2, a junction the chip lacks). So the
junctions written here are the fingers' own, from the table that the cell's layout script writes
(build/layout/CELL.fingers, layout/common.tcl): each finger's diffusion each side of its gate, whole at a
diffusion's end and half where a neighbour shares the contact. The merge fails, naming the
device, when an extracted device's fingers are not all in that table (or drawn fingers are
missing from the extraction), and when a device's junction as written exceeds what its
fingers can have (both diffusions of every finger whole). Where Magic's own figure for a
device exceeds that bound, the surplus is printed by net, beside the tap diffusion drawn on
that net, and not written.

The pockets' p-well to deep n-well junctions (nodes a and b of each quad, qref's a; cathode vdd) and
the deep n-well to substrate junction are not devices in the C extraction. They are written
into OUT as capacitors, as Magic writes every other parasitic: each one the capacitance of the
kit's diode (sky130_fd_pr__model__parasitic__diode_pw2dn, ..._ps2dn) with the drawn well's
area (um2) and perimeter (um), from a small ngspice run of that diode alone at the typical
corner, 27 C, with 1.4 V across it (vdd 1.8 V less the pockets' rest near 0.4 V; the deep
n-well to substrate with 1.8 V). signoff's pex check refuses the diodes themselves (devices
that the schematic lacks, and Magic extracts none), and the kit's diode instanced in the
filter gives a wrong operating point (its series resistance scales to about 2e-12 Ohm at
these areas). The capacitors are linear and at one corner: the junction's voltage dependence
and its spread over the corners (+-21 % on the unit capacitance) are left out.
Usage: tools/merge_fingers.py MAGIC_NETLIST FINGER_TABLE OUT
"""
import collections
import os
import re
import subprocess
import sys

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$",
                    re.I)
TOL = 1.01      # a junction may exceed its bound by 1 % (Magic's grid) before it counts
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"


def params(text):
    out = {}
    for word in text.split():
        if "=" not in word:
            raise SystemExit(f"unexpected word {word!r} in a device's parameters")
        k, v = word.split("=", 1)
        out[k.lower()] = v
    return out


def number(v):
    """A SPICE number with Magic's suffixes (k, u, ...)."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", v.lower())
    if not m:
        raise SystemExit(f"not a number: {v!r}")
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def read_table(path):
    """The drawn fingers by (model, gate, body, diffusion nets, L), the taps' diffusion by net,
    and the wells."""
    fingers = collections.defaultdict(list)
    taps = collections.defaultdict(lambda: [0.0, 0.0])
    pwell = collections.defaultdict(lambda: [0.0, 0.0])
    dnwell = [0.0, 0.0]
    for ln in open(path):
        w = ln.split()
        if not w or w[0].startswith("#"):
            continue
        if w[0] == "finger":
            dev, model, d, g, s, b = w[1:7]
            wf, l, dw, df, sf = map(float, w[7:12])
            key = (model.lower(), g, b, tuple(sorted((d, s))), round(l, 3))
            fingers[key].append({"dev": dev, "d": d, "s": s, "w": wf, "dw": dw, "df": df, "sf": sf})
        elif w[0] == "tap":
            taps[w[1]][0] += float(w[2])
            taps[w[1]][1] += float(w[3])
        elif w[0] == "pwell":
            pwell[w[1]][0] += float(w[2])
            pwell[w[1]][1] += float(w[3])
        elif w[0] == "dnwell":
            dnwell[0] += float(w[1])
            dnwell[1] += float(w[2])
        else:
            raise SystemExit(f"{path}: unexpected line {ln.strip()!r}")
    return fingers, taps, pwell, dnwell


def junction_caps(wells, work):
    """The capacitance of each well junction: the kit's diode alone, tt, 27 C, reverse biased."""
    os.makedirs(work, exist_ok=True)
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    lines = [f"* well junctions of {os.path.basename(work).replace('junctions_', '')} (tools/merge_fingers.py)",
             f".lib {kit}/sky130.lib.spice tt", ".temp 27", "vc c 0 1.8"]
    for k, (_, _, _, model, area, perim) in enumerate(wells):
        bias = 0.4 if model == PW2DN else 0.0
        lines += [f"va{k} a{k} 0 {bias} ac 1", f"vm{k} a{k} m{k} 0",
                  f"xd{k} m{k} c {model} area={area:.6g} perim={perim:.6g}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for k in range(len(wells)):
        lines += [f"let cj{k} = imag(i(vm{k}))/(2*pi*1e6)", f"print cj{k}"]
    lines += [".endc", ".end", ""]
    with open(os.path.join(work, "wells.sp"), "w") as fh:
        fh.write("\n".join(lines))
    with open(os.path.join(kit, "spinit")) as fi, open(os.path.join(work, ".spiceinit"), "w") as fo:
        fo.write(fi.read())
    out = subprocess.run(["ngspice", "-b", "wells.sp"], cwd=work, text=True,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT).stdout
    caps = [abs(float(v)) for v in re.findall(r"^cj\d+\s*=\s*([-+0-9.eE]+)\s*$", out, re.M)]
    if len(caps) != len(wells) or not all(1e-15 < c < 1e-10 for c in caps):
        raise SystemExit(f"merge_fingers: the well junctions' capacitance not read ({work}/wells.sp)")
    return caps


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: tools/merge_fingers.py MAGIC_NETLIST FINGER_TABLE OUT")
    src, table, out = sys.argv[1], sys.argv[2], sys.argv[3]
    drawn, taps, pwell, dnwell = read_table(table)
    lines = []
    for raw in open(src).read().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    groups, order, body = {}, [], []
    for ln in lines:
        m = DEVICE.match(ln)
        if not m:
            body.append(ln)
            continue
        name, d, g, s, b, model, rest = m.groups()
        p = params(rest)
        if "m" in p and number(p["m"]) != 1:
            raise SystemExit(f"{name}: a multiplier m={p['m']} is not expected here")
        nf = int(number(p.get("nf", "1")))
        w, l = number(p["w"]), number(p["l"])
        key = (model.lower(), g, b, tuple(sorted((d, s))), round(l, 6), round(w / nf, 6))
        if key not in groups:
            groups[key] = {"d": d, "s": s, "nf": 0, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0,
                           "ps": 0.0, "model": model, "l": l, "names": []}
            order.append(key)
            body.append(key)
        grp = groups[key]
        grp["nf"] += nf
        grp["w"] += w
        grp["names"].append(name)
        for k in ("ad", "as", "pd", "ps"):
            grp[k] += number(p.get(k, "0"))

    errors, surplus = [], collections.defaultdict(list)
    for n, key in enumerate(order):
        grp = groups[key]
        model, g, b, ds, l, wf = key
        label = f"X{n} ({grp['d']} {g} {grp['s']} {b} {model} w={grp['w']:.4g} l={l:.4g} nf={grp['nf']})"
        # the drawn fingers of this device: same nets, L and finger width
        cands = drawn.get((model, g, b, ds, round(l, 3)), [])
        mine = [f for f in cands if abs(f["w"] - wf) <= 0.011 and not f.get("used")]
        if len(mine) < grp["nf"]:
            errors.append(f"{label}: {len(mine)} drawn fingers in {table} for {grp['nf']} extracted")
            continue
        mine = mine[:grp["nf"]]
        devs = sorted({f["dev"] for f in mine})
        grp["devs"] = devs
        ad = as_ = pd = ps = 0.0
        for f in mine:
            f["used"] = True
            aw, pw = wf * f["dw"], 2.0 * (wf + f["dw"])
            if f["d"] == grp["d"] or grp["d"] == grp["s"]:
                ad += aw * f["df"]; pd += pw * f["df"]; as_ += aw * f["sf"]; ps += pw * f["sf"]
            else:
                ad += aw * f["sf"]; pd += pw * f["sf"]; as_ += aw * f["df"]; ps += pw * f["df"]
        # what the fingers can have: each finger's two diffusions whole
        dw = max(f["dw"] for f in mine)
        amax, pmax = grp["nf"] * wf * dw, grp["nf"] * 2.0 * (wf + dw)
        bounds = {"d": (amax, pmax), "s": (amax, pmax)}
        if grp["d"] == grp["s"]:
            bounds = {"d": (2 * amax, 2 * pmax), "s": (0.0, 0.0)}
        for term, (ka, kp) in (("d", ("ad", "pd")), ("s", ("as", "ps"))):
            net = grp[term]
            a_mag, p_mag = grp[ka], grp[kp]
            if grp["d"] == grp["s"]:
                if term == "s":
                    continue
                a_mag, p_mag = grp["ad"] + grp["as"], grp["pd"] + grp["ps"]
            ba, bp = bounds[term]
            if a_mag > ba * TOL + 1e-3 or p_mag > bp * TOL + 1e-3:
                surplus[net].append((label, "/".join(devs), max(0.0, a_mag - ba), max(0.0, p_mag - bp)))
        written = {"ad": ad, "as": as_, "pd": pd, "ps": ps}
        if grp["d"] == grp["s"]:
            if ad + as_ > bounds["d"][0] * TOL or pd + ps > bounds["d"][1] * TOL:
                errors.append(f"{label}: written junction exceeds its fingers' ({ad + as_:.4g} um2)")
        elif max(ad, as_) > amax * TOL or max(pd, ps) > pmax * TOL:
            errors.append(f"{label}: written junction exceeds its fingers' ({ad:.4g}, {as_:.4g} um2)")
        grp.update({"ad_m": grp["ad"], "as_m": grp["as"], "pd_m": grp["pd"], "ps_m": grp["ps"]})
        grp.update(written)
    left = [f"{f['dev']} ({k[1]} {k[2]} {'/'.join(k[3])})" for k, fs in drawn.items() for f in fs
            if not f.get("used")]
    if left:
        errors.append(f"{len(left)} drawn fingers not in the extraction, e.g. {', '.join(left[:4])}")
    # Magic's surplus over the fingers' bound, by net, beside the tap diffusion drawn on that net
    for net, items in sorted(surplus.items()):
        sa = sum(i[2] for i in items)
        sp = sum(i[3] for i in items)
        ta, tp = taps.get(net, (0.0, 0.0))
        what = "; ".join(f"{i[0]} [{i[1]}] +{i[2]:.4g} um2 +{i[3]:.4g} um" for i in items)
        print(f"{net}: Magic's surplus, not written: {what} ({ta:.4g} um2 and {tp:.4g} um of tap "
              f"drawn on {net})")
    if errors:
        for e in errors:
            print(f"merge_fingers: {e}", file=sys.stderr)
        raise SystemExit(1)

    text, count = [], 0
    wells = [(f"Cwell{k}", net, "vdd", PW2DN, a, p) for k, (net, (a, p)) in enumerate(sorted(pwell.items()))]
    if dnwell[0] > 0:
        wells.append((f"Cwell{len(pwell)}", "vss", "vdd", PS2DN, dnwell[0], dnwell[1]))
    caps = junction_caps(wells, os.path.join(os.path.dirname(out) or ".", "junctions_" + os.path.basename(out).rsplit(".", 1)[0]))
    diodes = [f"{name} {a} {c} {cap:.4e}" for (name, a, c, _, _, _), cap in zip(wells, caps)]
    for item in body:
        if isinstance(item, tuple):
            grp = groups[item]
            text.append(f"XM{count} {grp['d']} {item[1]} {grp['s']} {item[2]} {grp['model']} "
                        f"ad={grp['ad']:.6g} pd={grp['pd']:.6g} as={grp['as']:.6g} "
                        f"ps={grp['ps']:.6g} w={grp['w']:.6g} l={grp['l']:.6g} nf={grp['nf']}")
            count += 1
        elif item.strip().lower().startswith(".ends"):
            text.append("@WELLS@")
            text.append(item)
        else:
            text.append(item)
    head = (f"* {out}: written by tools/merge_fingers.py from {src} (Magic's extraction) and\n"
            f"* {table} (the drawn fingers' junctions and wells);\n"
            f"* {sum(groups[k]['nf'] for k in order)} fingers joined into {count} devices, "
            f"{len(diodes)} well junctions as capacitors\n")
    body_text = "\n".join(text).replace("@WELLS@", "\n".join(diodes)).replace("\n\n.ends", "\n.ends")
    with open(out, "w") as fh:
        fh.write(head + body_text.replace("@WELLS@\n", "") + "\n")
    big = max(order, key=lambda k: max(groups[k]["ad"], groups[k]["as"]))
    for (name, a, c, model, area, perim), dd in zip(wells, diodes):
        print(f"well junction: {dd} ({model.split('__')[-1]}, {area:.6g} um2, {perim:.6g} um)")
    print(f"{out}: {sum(groups[k]['nf'] for k in order)} fingers in {count} devices; largest junction "
          f"{max(groups[big]['ad'], groups[big]['as']):.4g} um2 "
          f"({groups[big]['d']} {big[1]} {groups[big]['s']} {big[2]}, {'/'.join(groups[big]['devs'])})")


if __name__ == "__main__":
    main()
