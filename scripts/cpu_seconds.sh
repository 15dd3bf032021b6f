#!/bin/sh
# CPU seconds of the calling ngspice run

# walk up from the shell that ngspice started
pid=$PPID
while [ "$pid" -gt 1 ]; do
  read -r line < "/proc/$pid/stat"
  name=$(echo "$line" | cut -d' ' -f2)
  if [ "$name" = "(ngspice)" ]; then
    echo "$line" | awk '{printf "cpu_s = %.1f\n", ($14 + $15)/100}'
    exit 0
  fi
  pid=$(echo "$line" | cut -d' ' -f4)
done
echo "cpu_seconds.sh: no ngspice process above this shell" >&2
exit 1
