#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
mkdir -p build/crossings
corners=$(grep -o '^name = "x_[a-z_]*"' crossings/corners.toml | cut -d'"' -f2 | paste -sd,)
cores=$(nproc)

# Each line: configuration, log name, benches and settings. signoff sim exits non-zero on a missed row,
# so its exit code is printed and the runs go on.
while read -r config log args; do
  echo "== $config $log"
  # shellcheck disable=SC2086
  signoff sim "crossings/$config.toml" $args --corner "$corners" -j "$cores" > "build/crossings/$log.log" 2>&1
  echo "exit $?"
  grep -E "^[a-z_0-9]+ x_|^row|ERROR|rror" "build/crossings/$log.log"
done <<'JOBS'
brunt blocks primary tia_bw tia_loop
brunt trigger ramp step hold --samples 0
brunt supply supply_edge --at vdd=1.32
brunt pad testmode quiescent cap
brunt hbm hbm_ps hbm_nd hbm_tm_ps hbm_tm_nd --at kv=2
brunt_primary primary primary_drop
brunt_tmin tmin tmin_drop
brunt_clamp clamp clamp_on
brunt_timer timer timer_hold
brunt_driver driver driver_edge
JOBS
