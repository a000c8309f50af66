#!/usr/bin/env bash
# Controller testbench
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Compile
echo "compiling with $(iverilog -V 2>&1 | head -n 1)"
iverilog -g2012 -Wall -o "$work/tb_dll_ctrl.vvp" \
  "$root/rtl/dll_ctrl.sv" "$here/tb_dll_ctrl.sv"

# Simulate
vvp -n "$work/tb_dll_ctrl.vvp" | tee "$work/tb_dll_ctrl.log"

# Judge the closing line
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/tb_dll_ctrl.log" | tail -n 1 || true)
if [[ -z "$summary" ]]; then
  echo "no summary line, the testbench did not finish" >&2
  exit 1
fi
if [[ "$summary" != *" 0 failed" ]]; then
  exit 1
fi
