#!/bin/sh
# CPU seconds used so far by the ngspice process that runs this script (through its shell command)
pid=$$
name=""
while [ "$pid" -gt 1 ]; do
  name=$(cat /proc/"$pid"/comm)
  [ "$name" = ngspice ] && break
  pid=$(awk '/^PPid:/ {print $2}' /proc/"$pid"/status)
done
if [ "$name" != ngspice ]; then
  echo "cpu_seconds.sh: no ngspice process above this shell" >&2
  exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{printf "\ncpu_s = %.2f\n", ($14 + $15) / tick}' /proc/"$pid"/stat
