#!/bin/sh
# ------------------------------------------------------------------------------
# logic_bench.sh  conversion control around the model, in Icarus
# ------------------------------------------------------------------------------
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$(mktemp -d "${TMPDIR:-/tmp}/logic_bench.XXXXXX")}
mkdir -p "$work"

# ideal model parameters
# One LSB at the comparator is half the ladder's weight of a unit code over
# 1024 (p1 = -0.5), so the code is floor(1024 vin) with no offset, noise or
# settling. Every weight is a power of two and is printed exactly.
awk 'BEGIN {
    printf "p0 0\np1 -0.5\np2 0\n"
    for (k = 0; k < 10; k++) printf "a%d %.17g\n", k, 0.5 / 1024 * 2 ^ k
    printf "c2 0\nkick 0\nsettle 0\nvos 0\nvos_node 0\ncomp_noise_v 0\nktc_v 0\nseed 1\n"
}' > "$work/ideal.params"

# compile and run
iverilog -g2012 -o "$work/logic_bench.vvp" \
    "$root/benches/logic_bench.sv" "$root/model/sar10.sv" "$root/rtl/sar10_ctrl.sv"

status=0
vvp -n "$work/logic_bench.vvp" +params="$work/ideal.params" > "$work/logic_bench.log" 2>&1 || status=$?
cat "$work/logic_bench.log"
if [ "$status" -ne 0 ]; then
    echo "logic_bench: vvp exited with status $status" >&2
    exit 1
fi

# a run that stopped early has no end marker and no counts
grep -q '^logic_bench: end of run$' "$work/logic_bench.log" || { echo "logic_bench: no end marker" >&2; exit 1; }
for figure in failures unknown_outputs; do
    grep -Eq "^$figure = [0-9]+$" "$work/logic_bench.log" || { echo "logic_bench: no $figure count" >&2; exit 1; }
done
