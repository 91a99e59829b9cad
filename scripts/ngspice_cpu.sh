#!/bin/sh
# ==============================================================================
# ngspice_cpu.sh - user plus system CPU seconds of the calling ngspice
# ==============================================================================

# ngspice's own analysis time is wall-clock time in this build, so a deck calls
# this through 'shell' and the post script reads the file it writes.
out=${1:?usage: ngspice_cpu.sh FILE}
pid=$PPID
while [ "$pid" -gt 1 ]; do
    set -- $(cat /proc/$pid/stat)
    if [ "$2" = "(ngspice)" ]; then
        echo "$(( ${14} + ${15} )) $(getconf CLK_TCK)" > "$out"
        exit 0
    fi
    pid=$4
done
echo "ngspice_cpu.sh: no ngspice among the callers" >&2
exit 1
