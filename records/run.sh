#!/bin/sh
# Block figures at each corner (JOBS signoff calls at once), then the long model runs on them.
# usage: records/run.sh JOBS
set -eu
jobs=$1
out=build/records
mkdir -p "$out"
start=$(date +%s)

# BLOCK FIGURES
for corner in tt ss_cold ss_hot ff_cold; do echo "$corner"; done | xargs -P "$jobs" -n 1 sh -c '
  signoff sim records/knisto.toml blocks --corner "$0" --out "build/records/blocks.$0" > "build/records/blocks.$0.log" 2>&1 ||
    { echo "blocks at $0 failed, see build/records/blocks.$0.log" >&2; exit 255; }'

# LONG RUNS
figures=""
for corner in tt ss_cold ss_hot ff_cold; do
  temp=$(sed -n "/^name = \"$corner\"/,/^temp/s/^temp = //p" signoff/knisto.limits.toml)
  file=$(find "$out/blocks.$corner" -name blocks.json | head -n 1)
  [ -n "$file" ] || { echo "no block figures at $corner" >&2; exit 1; }
  figures="$figures $corner=$temp=$file"
done
python3 -m model.long_runs --workers "$jobs" --out "$out" --figures $figures
echo "wall_s = $(( $(date +%s) - start ))"
