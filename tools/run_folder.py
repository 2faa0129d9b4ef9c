"""Where a signoff run keeps a bench's files at each corner, for the datasheet's plot writers.

A run folder is taken in one of three layouts, chosen once for the whole folder, in this order:

1. FOLDER/<bench>/<corner>/            FOLDER is a run's spec folder, as a full `signoff run`
                                       lays it out (build/signoff/pawl_ladder/spec)
2. FOLDER/spec/<bench>/<corner>/       FOLDER is one `signoff sim --out` folder that ran
                                       the bench at every corner
3. FOLDER/<bench>_<corner>/spec/<bench>/<corner>/
                                       FOLDER holds one `signoff sim --out` folder a corner,
                                       named <bench>_<corner>

The first layout whose bench folder (1, 2) or first corner's folder (3) exists is used, and
every corner is then read from it alone, so that one plot never mixes two runs' layouts.
A missing folder or file stops the writer with a message and exit status 1.
"""
import os
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def fail(message):
    sys.stderr.write(f"{os.path.basename(sys.argv[0])}: {message}\n")
    sys.exit(1)


def corner_files(folder, bench, name, corners=CORNERS):
    """The path of file NAME of BENCH at each corner: a dict corner -> path, every file present."""
    layouts = [
        (os.path.join(folder, bench), lambda c: os.path.join(folder, bench, c)),
        (os.path.join(folder, "spec", bench), lambda c: os.path.join(folder, "spec", bench, c)),
        (os.path.join(folder, f"{bench}_{corners[0]}", "spec", bench, corners[0]),
         lambda c: os.path.join(folder, f"{bench}_{c}", "spec", bench, c)),
    ]
    if not os.path.isdir(folder):
        fail(f"no folder {folder}")
    for probe, where in layouts:
        if os.path.isdir(probe):
            break
    else:
        fail(f"{folder} holds no {bench} bench: looked for {bench}/, spec/{bench}/ "
             f"and {bench}_{corners[0]}/spec/{bench}/{corners[0]}/")
    paths = {c: os.path.join(where(c), name) for c in corners}
    missing = [p for p in paths.values() if not os.path.isfile(p)]
    if missing:
        fail("missing " + ", ".join(missing))
    return paths
