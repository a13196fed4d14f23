#!/bin/sh
# bist, bist_reset: the self-test's Icarus benches, one a run
set -eu

bench=${1:?usage: benches/bist.sh bist|bist_reset}
root=$(pwd)
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

# the self-checking bench runs the self-test on the macro model; the reset test has no macro
case "$bench" in
    bist)       sources="$root/model/nailrf.sv $root/rtl/nailrf_bist.sv $root/benches/bist.sv" ;;
    bist_reset) sources="$root/rtl/nailrf_bist.sv $root/benches/bist_reset.sv" ;;
    *)          echo "unknown bench: $bench" >&2; exit 2 ;;
esac

echo "compiling $bench"
iverilog -g2012 -o "$bench.vvp" $sources

# vvp exits non-zero on the bench's own time-out ($fatal); the figures are its last lines
echo "running $bench"
vvp -n "$bench.vvp"
