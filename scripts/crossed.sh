#!/bin/sh
# alabq crossed-corner runs

set -u

config=scripts/crossed.toml
out=build/crossed
jobs=${JOBS:-4}
benches=${BENCHES:-"startup stability kick cmfb headroom response noise intermod"}
corners=${CORNERS:-"ss_hot ff_cold ff_lowv_hot sf fs ss_cold_rc_low ss_hot_rc_low ff_hot_rc_high ff_cold_rc_high ff_lowv_hot_rc_high"}

command -v signoff >/dev/null 2>&1 || { echo "crossed: error: signoff not found" >&2; exit 1; }
[ -f "$config" ] || { echo "crossed: error: $config not found; run from the project root" >&2; exit 1; }
mkdir -p "$out"

# Run every bench at every corner, a few at a time
for corner in $corners; do
  for bench in $benches; do
    echo "$bench $corner"
  done
done | xargs -P "$jobs" -n 2 sh -c '
  echo "crossed: $0 at $1"
  signoff sim "'"$config"'" "$0" --corner "$1" --samples 0 --out "'"$out"'/$0_$1" >"'"$out"'/$0_$1.log" 2>&1
  echo "crossed: $0 at $1 finished (exit $?)"
'
echo "crossed: runs done, logs in $out"
