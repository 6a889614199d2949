#!/bin/sh
# CPU time of the calling ngspice
# ngspice's own rusage gives wall time, which grows with the load of the
# machine, so this reads the user and system time of the nearest ngspice
# ancestor from /proc.
pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/"$pid"/comm)" = ngspice ]; then
    awk -v ticks="$(getconf CLK_TCK)" '{ printf "ngspice_cpu_s = %.2f\n", ($14 + $15) / ticks }' /proc/"$pid"/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
done
echo "cpu_time.sh: no ngspice above process $$" >&2
exit 1
