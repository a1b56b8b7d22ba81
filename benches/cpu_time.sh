#!/bin/sh
# ngspice's CPU time so far (user and system, s) into cpu_s.txt of the run folder
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "cpu_time.sh: not run from ngspice" >&2
    exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{printf "%.2f\n", ($14 + $15) / tick}' /proc/$pid/stat > cpu_s.txt
