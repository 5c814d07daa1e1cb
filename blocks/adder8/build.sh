#!/usr/bin/env bash
# bash blocks/adder8/build.sh VARIANT...: the OpenROAD flow scripts of FLOW_HOME for each variant (sera, kit),
# side by side, each with its work folder in build/adder8/VARIANT
set -euo pipefail
cd "$(dirname "$0")/../.."
[ $# -ge 1 ] || { echo "usage: build.sh sera|kit..."; exit 1; }

# several variants: one flow each, and the build fails if any of them does
if [ $# -gt 1 ]; then
  pids=()
  for variant in "$@"; do
    bash "$0" "$variant" &
    pids+=($!)
  done
  status=0
  for pid in "${pids[@]}"; do
    wait "$pid" || status=1
  done
  exit $status
fi

variant=$1
case $variant in
  sera|kit) ;;
  *) echo "adder8: no variant $variant (sera or kit)"; exit 1 ;;
esac
: "${FLOW_HOME:?adder8: FLOW_HOME is not set}"
root=$(pwd)
work=$root/build/adder8/$variant
results=$work/results/ihp-sg13g2/adder8_$variant/base

if [ "$variant" = sera ] && [ ! -f build/gds/sera_rca8.gds ]; then
  echo "adder8: build/gds/sera_rca8.gds is missing (python3 -m sera build)"
  exit 1
fi
mkdir -p "$work"
export SERA_ROOT=$root
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/blocks/adder8/$variant.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base > "$work/flow.log" 2>&1 || {
  tail -30 "$work/flow.log"
  echo "adder8: the flow failed for $variant, log in $work/flow.log"
  exit 1
}

for file in 1_2_yosys.v 6_final.odb 6_final.gds; do
  [ -s "$results/$file" ] || { echo "adder8: the flow left no $file for $variant"; exit 1; }
done
grep -q "Number of violations = 0\." "$work/logs/ihp-sg13g2/adder8_$variant/base/5_2_route.log" || {
  echo "adder8: the detailed router left violations for $variant"
  exit 1
}
mkdir -p "build/adder8/$variant/final"
cp "$results/1_2_yosys.v" "$results/6_final.odb" "$results/6_final.gds" "build/adder8/$variant/final/"
echo "adder8: $variant built, results in build/adder8/$variant/final"
