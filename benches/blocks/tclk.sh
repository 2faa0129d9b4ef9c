#!/bin/bash
# Runs benches/blocks/tclk.sp at the corners named (default: all four), one run folder each
# under build/sim/tclk/, at most two at once. Prints each corner's figures.
set -e
cd "$(dirname "$0")/../.."
root=$PWD
corners=${*:-tt ss_cold ss_hot ff_cold}
run() {
    c=$1
    case $c in
        tt)      lib=tt; v=1.8;  t=27 ;;
        ss_cold) lib=ss; v=1.62; t=-40 ;;
        ss_hot)  lib=ss; v=1.62; t=85 ;;
        ff_cold) lib=ff; v=1.98; t=-40 ;;
        *) echo "unknown corner $c"; return 1 ;;
    esac
    d=build/sim/tclk/$c
    mkdir -p $d
    cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" $d/.spiceinit
    sed -e "s|^.param vsup=.*|.param vsup=$v|" \
        -e "s|sky130.lib.spice tt\$|sky130.lib.spice $lib|" \
        -e "s|^.temp .*|.temp $t|" \
        -e "s|\.\./\.\./build/|$root/build/|" benches/blocks/tclk.sp > $d/tclk.sp
    (cd $d && ngspice -b tclk.sp > tclk.log 2> tclk.err)
    echo "== $c ($lib $v V $t C)"
    grep -E "^([a-z0-9_]+_(ns|ua)|tm_[a-z0-9_]+) += " $d/tclk.log | grep -v " at="
}
set -- $corners
while [ $# -gt 0 ]; do
    run $1 > build/sim/tclk/.$1.out 2>&1 & p1=$!
    c1=$1; shift
    if [ $# -gt 0 ]; then run $1 > build/sim/tclk/.$1.out 2>&1 & p2=$!; c2=$1; shift; else p2=; c2=; fi
    wait $p1 || true; [ -n "$p2" ] && { wait $p2 || true; }
    cat build/sim/tclk/.$c1.out; [ -n "$c2" ] && cat build/sim/tclk/.$c2.out
done
