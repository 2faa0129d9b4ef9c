"""Print the results table of README and the datasheet from a signoff run's spec/values.csv.

Each row says where its figures come from: "extracted" (the filter on the extracted cdta,
pbias and qref), "schematic" (the quad bench's x port from the schematic)
or "model" (the Verilog-A CDTA model; model_f3db sets it against the extracted filter).

usage: python3 tools/results_table.py build/signoff/pawl_ladder/spec/values.csv "RUN NAME"
"""
import csv
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def view(spec):
    bench = spec["figure"].split(".")[0]
    if bench in ("model", "im3"):
        return "model" + (" vs extracted" if bench == "model" else "")
    if bench == "quad":
        return "schematic"
    return "extracted"


def main(path, run):
    limits = {}
    for name in ("signoff/pawl_ladder.limits.toml", "signoff/pawl_ladder.toml"):
        with open(name, "rb") as fh:
            for row in tomllib.load(fh).get("spec", []):
                limits[row["name"]] = row
    vals = {}
    with open(path) as fh:
        for r in csv.DictReader(fh):
            vals.setdefault(r["row"], []).append(r)
    print(f"Figures from the {run}. The column 'from' gives each row's view: extracted (the filter "
          "on the extracted cdta, pbias and qref, Magic, C only), schematic "
          "(the quad rows, whose bench holds one x port from the schematic, with pbias and qref extracted) or model (the Verilog-A "
          "CDTA model in the ladder, fitted at the corner; model_f3db sets it against the extracted "
          "filter). Worst of 30 samples for the mismatch rows; 'hot' rows take every corner to 85 C.")
    print()
    print("| row | from | limit | unit | " + " | ".join(CORNERS) + " | met |")
    print("|---|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, spec in limits.items():
        lim = []
        if "min" in spec:
            lim.append(f">= {spec['min']}")
        if "max" in spec:
            lim.append(f"<= {spec['max']}")
        limit = ", ".join(lim) + (" (stretch)" if spec.get("stretch") else "")
        rows = vals.get(name, [])
        cells = []
        for c in CORNERS:
            got = [r for r in rows if r["where"] == c or r["where"].startswith(c + " ")]
            if not got:
                cells.append("-")
                continue
            v = [float(r["value"]) for r in got]
            cells.append(f"{min(v):.4g}" if len(v) == 1 else f"{min(v):.4g} to {max(v):.4g}")
        ok = "not measured"
        if rows:
            v = [float(r["value"]) for r in rows]
            good = all(("min" not in spec or x >= spec["min"]) and ("max" not in spec or x <= spec["max"])
                       for x in v)
            ok = "yes" if good else "no"
        print(f"| {name} | {view(spec)} | {limit} | {spec.get('unit', '')} | " + " | ".join(cells) + f" | {ok} |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
