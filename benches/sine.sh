#!/bin/sh
# WAVSTI sine run at the given corners
set -u
config=benches/sine.toml
runs=build/signoff/wavsti-sine.sim.typ/spec/typ
corners=$(echo "$*" | tr ' ' ',')
[ -n "$corners" ] || { echo "usage: benches/sine.sh CORNER ..." >&2; exit 2; }
mkdir -p build
log=build/sine.log

# Start the corners, one ngspice thread each
echo "sine run at $corners, $(date -u '+%H:%M') UTC; signoff's output goes to $log"
signoff sim "$config" typ --corner "$corners" > "$log" 2>&1 &
pid=$!

# Print the newest progress line of each corner every five minutes
while kill -0 "$pid" 2>/dev/null; do
    sleep 300
    for corner in "$@"; do
        line=$(grep -h '^progress:' "$runs/$corner/run.log" 2>/dev/null | tail -n 1)
        echo "$(date -u '+%H:%M') $corner: ${line:-starting}"
    done
done
wait "$pid"
status=$?
cat "$log"

# Read each corner's code stream, and plot the typical one
for corner in "$@"; do
    echo "== $corner"
    plot=""
    [ "$corner" = typ ] && plot="--plot doc/typ_spectrum.png"
    python3 -m meas.spectrum --dir "$runs/$corner" $plot || status=1
done
exit "$status"
