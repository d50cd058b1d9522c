#!/bin/sh
# Prints the processor time of the ngspice process that called this script through its shell command,
# so that every bench reports its own cost. ngspice runs the command through sh -c, which may or may
# not exec, so the parent chain is walked up to the first process named ngspice.
tick=$(getconf CLK_TCK)
pid=$PPID
while [ "$pid" -gt 1 ]; do
  stat=$(cat "/proc/$pid/stat") || break
  name=${stat#*\(}
  name=${name%%\)*}
  set -- ${stat##*\) }
  if [ "$name" = ngspice ]; then
    printf '\ncpu_s = %s\n' "$(awk -v user="${12}" -v kernel="${13}" -v tick="$tick" 'BEGIN { printf "%.2f", (user + kernel) / tick }')"
    exit 0
  fi
  pid=$2
done
echo "Error: no ngspice process above $$"
exit 1
