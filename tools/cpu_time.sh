#!/bin/sh
# ------------------------------------------------------------------------------
# cpu_time.sh  CPU time of the calling ngspice run
# ------------------------------------------------------------------------------
# ngspice starts this through a shell, so the run is found by walking up the
# parent processes to the nearest ngspice.
pid=$$
while [ "$pid" -gt 1 ]; do
    [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ] && break
    pid=$(awk '{print $4}' /proc/$pid/stat 2>/dev/null) || exit 1
    [ -n "$pid" ] || exit 1
done
[ "$pid" -gt 1 ] || { echo "cpu_time.sh: no ngspice among the parents" >&2; exit 1; }
awk -v ticks="$(getconf CLK_TCK)" '{printf "cpu_s = %.1f\n", ($14 + $15) / ticks}' /proc/$pid/stat
