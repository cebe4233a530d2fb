#!/bin/sh
# Run a study deck at given corners

set -eu

if [ $# -lt 2 ]; then
    echo "usage: run.sh DECK CORNER:TEMP..." >&2
    exit 2
fi
: "${PDK_ROOT:?PDK_ROOT is not set}"

deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
shift
status=0

for point in "$@"; do
    CORNER=${point%%:*}
    TEMP=${point#*:}
    export CORNER TEMP

    # Give each run its own folder and one thread
    folder=$(mktemp -d -t study.XXXXXX)
    cp "$PDK_ROOT/sky130A/libs.tech/combined/spinit" "$folder/.spiceinit"
    echo "set num_threads=1" >> "$folder/.spiceinit"
    envsubst '$PDK_ROOT $CORNER $TEMP' < "$deck" > "$folder/deck.sp"

    echo "running $(basename "$deck") at $CORNER, $TEMP C in $folder" >&2
    if (cd "$folder" && OMP_NUM_THREADS=1 ngspice -b deck.sp > log 2>&1); then
        grep -E '^[A-Za-z0-9_.]+ = ' "$folder/log" || { echo "no figures in $folder/log" >&2; status=1; }
    else
        echo "ngspice failed, see $folder/log" >&2
        status=1
    fi
done

exit $status
