#!/usr/bin/env python3
"""Join the parallel fingers of the extracted CDTA into multi-finger devices (make extract).

Magic extracts one transistor for each finger that the layout script draws: about 950 for
one CDTA, against about 80 multi-finger devices in the schematic, and a transient of the
filter on that netlist runs 10 to 25 times slower. Fingers that share their gate, body,
model, length and finger width, and join the same two diffusion nets (either way round),
are one device drawn in fingers: this writes each such group as one device of the kit's
model with w = the fingers' total width and nf = their count, and the sums of their
junction areas and perimeters. Nothing else changes: every net, port and capacitor of
Magic's netlist is kept as it is. BSIM4 takes w as the total width and nf as the number of
fingers, as the schematic gives them, and the kit's mismatch scales with the total area.
Usage: tools/merge_fingers.py MAGIC_NETLIST OUT
"""
import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$",
                    re.I)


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


def main():
    src, out = sys.argv[1], sys.argv[2]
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
                           "ps": 0.0, "model": model, "l": l}
            order.append(key)
            body.append(key)
        grp = groups[key]
        grp["nf"] += nf
        grp["w"] += w
        for k in ("ad", "as", "pd", "ps"):
            grp[k] += number(p.get(k, "0"))
    text, count = [], 0
    for item in body:
        if isinstance(item, tuple):
            grp = groups[item]
            text.append(f"X{count} {grp['d']} {item[1]} {grp['s']} {item[2]} {grp['model']} "
                        f"ad={grp['ad']:.6g} pd={grp['pd']:.6g} as={grp['as']:.6g} "
                        f"ps={grp['ps']:.6g} w={grp['w']:.6g} l={grp['l']:.6g} nf={grp['nf']}")
            count += 1
        else:
            text.append(item)
    head = (f"* {out}: written by tools/merge_fingers.py from {src} (Magic's extraction);\n"
            f"* {sum(groups[k]['nf'] for k in order)} fingers joined into {count} devices\n")
    with open(out, "w") as fh:
        fh.write(head + "\n".join(text) + "\n")
    print(f"{out}: {sum(groups[k]['nf'] for k in order)} fingers in {count} devices")


if __name__ == "__main__":
    main()
