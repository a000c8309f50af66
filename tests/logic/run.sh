#!/usr/bin/env bash
# Controller testbench
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work="$SIGNOFF_DIR/logic"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

echo "simulating with $(iverilog -V 2>&1 | head -n 1)"
python3 "$here/bench.py" --out "$work"
