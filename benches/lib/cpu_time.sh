#!/bin/sh
# Prints the CPU seconds used so far by the ngspice process that called it.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{ print $4 }' "/proc/$pid/stat")
done
if [ "$pid" -le 1 ]; then
    echo "cpu_time.sh: no ngspice process above this shell" >&2
    exit 1
fi
awk -v hz="$(getconf CLK_TCK)" '{ printf "cpu_s = %.2f\n", ($14 + $15) / hz }' "/proc/$pid/stat"
