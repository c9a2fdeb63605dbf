#!/bin/sh
# Writes the CPU seconds so far of the ngspice run whose shell command started this script to $1.
# ngspice takes a ">" on its command line as its own redirection, so the file is named here.
pid=$$
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
  pid=$(awk '{print $4}' /proc/$pid/stat)
done
[ "$pid" -gt 1 ] || { echo "cpu_time.sh: no ngspice above process $$" >&2; exit 1; }
awk -v tick="$(getconf CLK_TCK)" '{printf "%.1f\n", ($14 + $15) / tick}' /proc/$pid/stat > "$1"
