#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sar/tb}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$root"

rtl=(rtl/sar.sv rtl/sar_clock_gate.sv)

# COMPILE AND RUN
# A bench that does not compile, stops with an error or prints no summary fails
# the whole command. A bench that runs through prints its figures for the rows.
simulate() {
  local top=$1
  if ! iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" "benches/sar/$top.sv" "${rtl[@]}" \
      > "$work/$top.compile.log" 2>&1; then
    cat "$work/$top.compile.log" >&2
    echo "$top: compile failed" >&2
    exit 1
  fi
  if ! vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1; then
    tail -n 20 "$work/$top.log" >&2
    echo "$top: simulation failed" >&2
    exit 1
  fi
  grep '^FAIL ' "$work/$top.log"
}

figure() {
  local log=$1 name=$2 lines
  lines=$(grep -cE "^$name = [0-9]+$" "$work/$log")
  if [ "$lines" != 1 ]; then
    echo "$log: expected one line '$name = N', found $lines" >&2
    exit 1
  fi
  grep -E "^$name = [0-9]+$" "$work/$log"
}

simulate sar_tb
simulate sar_reset_tb

# SUMMARY
figure sar_tb.log failures
figure sar_tb.log cases
figure sar_reset_tb.log unknown_outputs
exit 0
