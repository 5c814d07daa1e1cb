#!/usr/bin/env bash
# routed block: openroad place and route, then the gds merged from the cells' own layouts
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${BLOCK_DIR:-build/block}
mkdir -p "$out"
BLOCK_DIR=$out openroad -no_init -no_splash -exit blocks/routed/flow.tcl > "$out/flow.log" 2>&1 || {
  tail -20 "$out/flow.log"
  echo "block: openroad failed, log in $out/flow.log"
  exit 1
}
grep "Number of violations" "$out/flow.log" | tail -1 | grep -q "= 0\.$" || {
  echo "block: the detailed router left violations, log in $out/flow.log"
  exit 1
}
.venv/bin/python -m sera.blockgds "$out/sera_routed.def" "$out/sera_routed.gds" \
  --lef cells/sera_slice.lef cells/sera_*/sera_*.lef --gds build/gds/sera_*.gds
