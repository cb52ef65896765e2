#!/usr/bin/env bash
# ------------------------------------------------------------------
# cpu.sh: runs a bench command and prints its CPU seconds
# ------------------------------------------------------------------
set -u

# the bench
"$@"
status=$?

# user and system time of every process it waited for; times runs in
# this shell so that it sees them, and a pipe would start another
record=$(mktemp)
times > "$record"
tail -n 1 "$record" | awk '{
  for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] }
  printf "bench_cpu_s = %.1f\n", total
}'
rm -f "$record"
exit "$status"
