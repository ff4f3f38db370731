#!/bin/sh
# Each bench at each crossing corner, one signoff call per pair, JOBS calls at once.
# psrr needs mismatch to read anything, so it draws two samples, the fewest that signoff takes.
# usage: crossings/run.sh JOBS BENCH...
set -u
jobs=$1
shift
corners="ss_cold_1v98 ff_hot_1v62 ss_low_rc ff_high_rc"
out=build/crossings
mkdir -p "$out"
start=$(date +%s)

# RUNS
for bench in "$@"; do
  for corner in $corners; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -n 2 sh -c '
  log=build/crossings/$0.$1.log
  samples=""
  [ "$0" = psrr ] && samples="--samples 2"
  /usr/bin/time -f "cpu_s = %U" signoff sim crossings/knisto.toml "$0" --corner "$1" $samples \
    --out "build/crossings/$0.$1" > "$log" 2>&1
  echo "exit = $?" >> "$log"'

# SUMMARY
failed=0
for bench in "$@"; do
  for corner in $corners; do
    log=$out/$bench.$corner.log
    echo "== $bench $corner ($(grep -h '^cpu_s' "$log"))"
    grep -h "^$bench $corner[ :]" "$log" || echo "no figures printed"
    grep -h '^row ' "$log" || echo "no row printed"
    grep -q '^exit = 0$' "$log" || { failed=1; echo "$(grep -h '^exit' "$log"): a row missed or the run failed, see $log"; }
  done
done
echo "wall_s = $(( $(date +%s) - start ))"
exit $failed
