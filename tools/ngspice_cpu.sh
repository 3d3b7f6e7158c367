#!/bin/sh
# ngspice_cpu.sh: print the CPU time (user + system) used so far by the ngspice process that
# runs this script through its `shell` command, as "cpu_s = N" (seconds). The co-simulated
# Icarus model runs inside that process (d_cosim loads it as a library), so it is counted too.
# ngspice's own `rusage` prints its times but cannot hand them to `echo`; this reads the same
# getrusage figures from /proc/PID/stat (fields 14 and 15, in clock ticks).
# It walks up from its own process to the first ancestor named ngspice; if there is none (run
# from anything else) it prints an error and exits 1, and prints no figure.
# Usage inside a deck's .control: shell sh $ROOT/tools/ngspice_cpu.sh
hz=$(getconf CLK_TCK)
pid=$$
i=0
while [ "$i" -lt 8 ] && [ -r "/proc/$pid/stat" ]; do
    comm=$(cat "/proc/$pid/comm")
    if [ "$comm" = "ngspice" ]; then
        # The name field (2) may hold spaces: cut the line after its closing parenthesis.
        rest=$(sed 's/^.*) //' "/proc/$pid/stat")
        echo "$rest" | awk -v hz="$hz" '{ printf "cpu_s = %.2f\n", ($12 + $13) / hz }'
        exit 0
    fi
    pid=$(sed 's/^.*) //' "/proc/$pid/stat" | awk '{ print $2 }')
    i=$((i + 1))
done
echo "ngspice_cpu.sh: no ngspice process above this one" >&2
exit 1
