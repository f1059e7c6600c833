#!/bin/sh
# Deliberate test fault, not part of the product: an ngspice that exits 0
# after cutting a leakage run's output inside its last number. Every other
# deck runs unchanged on the ngspice named by ZD_REAL_NGSPICE.
"$ZD_REAL_NGSPICE" "$@" > full.out 2>&1
status=$?
if head -n 1 "$2" | grep -q '^\* zulu-drift leakage'; then
    # drop the end marker and what follows, then the last digit and newline
    sed '/^ZD-END$/,$d' full.out | head -c -2
    exit 0
fi
cat full.out
exit $status
