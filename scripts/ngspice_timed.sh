#!/bin/sh
# ngspice under /usr/bin/time, for the time-step comparison (make step-compare)
# The real ngspice is NGSPICE_REAL. The processor seconds go to ngspice.time
# beside the deck, which is the last argument, so the log stays as ngspice wrote it.

if [ -z "$NGSPICE_REAL" ]; then
    echo "ngspice_timed.sh: NGSPICE_REAL names no ngspice" >&2
    exit 2
fi
for argument in "$@"; do
    deck=$argument
done
exec /usr/bin/time -f '%U %S %e' -o "$(dirname "$deck")/ngspice.time" "$NGSPICE_REAL" "$@"
