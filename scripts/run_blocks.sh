#!/usr/bin/env bash
# Block benches at the typical corner
set -u
cd "$(dirname "$0")/.."
root=$PWD
out=build/blocks
mkdir -p "$out"
python3 -c "import sys; sys.path.insert(0, 'benches'); import benchlib; benchlib.write_spiceinit('$out')"

status=0
for deck in benches/blocks/*.sp; do
  name=$(basename "$deck" .sp)
  log="$out/$name.log"
  echo "== block bench $name"
  # run each deck from the folder that holds the .spiceinit
  if ! (cd "$out" && ngspice -b "$root/$deck" > "$name.log" 2>&1); then
    echo "   ngspice failed, see $log"; status=1; continue
  fi
  if grep -qiE '^error|simulation\(s\) aborted|failed!' "$log"; then
    echo "   the run reported an error, see $log"; status=1; continue
  fi
  grep -E '^[a-z0-9_]+ *= ' "$log" | sed 's/^/   /'
  if grep -q 'failures' "$deck" && ! grep -qE '^failures *= *0(\.0*)?$' "$log"; then
    echo "   checks failed"; status=1
  fi
done
exit $status
