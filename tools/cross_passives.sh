#!/usr/bin/env bash
# The crossing "passives against transistors", run once outside CI: the ac bench with the MIM
# and resistor corner set against the transistor corner (fast with high C, slow with low C),
# which the locked corners never pair. It takes the deck that `signoff sim ... ac --corner tt`
# wrote and swaps the corner's model files, supply, mid-rail and temperature.
set -euo pipefail
cd "$(dirname "$0")/.."
signoff sim signoff/pawl_ladder.toml ac --corner tt --samples 0 --out build/cross_base >/dev/null
base=build/cross_base/spec/ac/tt
for v in "ff high -40 1.98" "ff high 85 1.98" "ss low -40 1.62" "ss low 85 1.62"; do
  set -- $v
  d=build/cross_pvt/$1_cap$2_$3
  mkdir -p "$d"
  cp "$base/cells.spice" "$d/"
  cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$d/.spiceinit"
  vcm=$(python3 -c "print($4 / 2)")
  sed -e "s/parameters_fet_tt/parameters_fet_$1/; s/parameters_res_nom/parameters_res_$2/" \
      -e "s/parameters_cap_nom/parameters_cap_$2/; s#corners/tt.spice#corners/$1.spice#" \
      -e "s#corners/tt/specialized#corners/$1/specialized#; s#res_typical__cap_typical#res_$2__cap_$2#g" \
      -e "s/^.temp 27/.temp $3/; s/^.param vdd=1.8/.param vdd=$4/; s/^.param vcm=0.9/.param vcm=$vcm/" \
      "$base/run.sp" > "$d/run.sp"
  (cd "$d" && ngspice -b run.sp > run.log 2>&1)
  figures=$(SIGNOFF_DIR=$d python3 benches/ac_post.py)
  echo "$1 transistors, $2 R and C, $3 C, $4 V: $(echo $figures)"
done
