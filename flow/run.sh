#!/usr/bin/env bash
# decoder_flow: the stock OpenROAD flow on the decoder, then routing violations and worst slack
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
cores="${NUM_CORES:-2}"
out="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
work="$out/orfs"
variant=base

fail() {
  echo "decoder_flow: $*" >&2
  exit 1
}

# always from scratch, so no stale step is reused
rm -rf "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=$variant \
  NUM_CORES="$cores" >"$out/flow.log" 2>&1 || {
  tail -n 40 "$out/flow.log" >&2
  fail "the flow stopped, see $out/flow.log"
}
figures=("flow_s = $(( $(date +%s) - start ))")

results="$work/results/ihp-sg13g2/decoder/$variant"
reports="$work/reports/ihp-sg13g2/decoder/$variant"
logs="$work/logs/ihp-sg13g2/decoder/$variant"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  test -s "$file" || fail "missing $file"
done
test -f "$reports/5_route_drc.rpt" || fail "missing $reports/5_route_drc.rpt"

# Routing DRC: the router's last count, which must agree with its report (empty when clean).
drc=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+$') \
  || fail "no violation count in $logs/5_2_route.log"
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$drc" = "$listed" ] || fail "the router counted $drc violations and its report lists $listed"

# antenna: the checker's count of violating nets once routing has ended
antenna=$(grep -oE 'ANT-0002\] Found [0-9]+ net violations' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+ net' | grep -oE '[0-9]+') \
  || fail "no antenna count in $logs/5_2_route.log"
figures+=("drc_violations = $drc" "antenna_violations = $antenna" "violations = $(( drc + antenna ))")

# Each corner is timed in its own session with only its own Liberty loaded.
slack=""
for corner in slow fast; do
  case $corner in
    slow) liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  FLOW_ODB="$results/6_final.odb" FLOW_SPEF="$results/6_final.spef" FLOW_SDC="$root/flow/constraint.sdc" \
    FLOW_LIBERTY="$liberty" openroad -no_init -no_splash -exit flow/sta.tcl >"$out/sta_$corner.log" 2>&1 \
    || { cat "$out/sta_$corner.log" >&2; fail "timing at $corner failed"; }
  if grep -qE '^\[(ERROR|WARNING) ' "$out/sta_$corner.log"; then
    cat "$out/sta_$corner.log" >&2
    fail "timing at $corner printed an error or a warning"
  fi
  for check in setup hold; do
    value=$(grep -E "^${check}_ns = -?[0-9]+\.[0-9]+$" "$out/sta_$corner.log" | awk '{print $3}')
    [ -n "$value" ] || { cat "$out/sta_$corner.log" >&2; fail "no $check slack at $corner"; }
    # an unconstrained design reports a huge slack
    awk -v s="$value" 'BEGIN { exit !(s < 1000) }' || fail "$check slack at $corner is $value, nothing timed"
    figures+=("${check}_${corner}_ns = $value")
    slack="$slack $value"
  done
  if [ $corner = slow ]; then
    for name in cells area_um2; do
      line=$(grep -E "^$name = [0-9.]+$" "$out/sta_$corner.log") || fail "no $name in $out/sta_$corner.log"
      figures+=("$line")
    done
  fi
done
figures+=("slack_ns = $(printf '%s\n' $slack | sort -g | head -n 1)")

# figures only once every part was read
printf '%s\n' "${figures[@]}"
