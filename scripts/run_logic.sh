#!/usr/bin/env bash
# theda_ctrl in Icarus: the bench around the real-number model, the reset test and the unknown-input check
set -euo pipefail

# Each run takes well under a second, so this only stops a hung simulation.
limit_s=600

run="${1:-${SIGNOFF_DIR:-}}"
[ -n "$run" ] || { echo "run_logic: no run folder (argument or SIGNOFF_DIR)" >&2; exit 1; }
for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null 2>&1 || { echo "run_logic: missing tool $tool" >&2; exit 1; }
done
for file in model/theda.sv rtl/theda_ctrl.sv tests/logic/theda_ctrl_tb.sv tests/logic/theda_ctrl_reset_tb.sv \
    tests/logic/theda_ctrl_unknown_tb.sv; do
  [ -f "$file" ] || { echo "run_logic: missing $file (run from the project's root)" >&2; exit 1; }
done
mkdir -p "$run"

# A log shown on a failure must not carry a figure line into the bench's output.
quiet() {
  grep -vE '^[A-Za-z_][A-Za-z0-9_]* = ' || true
}

# compile, run and read one figure; prints NAME = N only when all of it worked
simulate() {
  local name="$1" top="$2" figure="$3"
  shift 3
  local image="$run/$name.vvp" log="$run/$name.log" status=0

  if ! iverilog -g2012 -s "$top" -o "$image" "$@" > "$run/$name.compile.log" 2>&1; then
    quiet < "$run/$name.compile.log" >&2
    echo "run_logic: $name does not compile, see $run/$name.compile.log" >&2
    return 1
  fi

  timeout "$limit_s" vvp -n "$image" > "$log" 2>&1 || status=$?
  if [ "$status" -eq 124 ]; then
    echo "run_logic: $name timed out after $limit_s s, see $log" >&2
    return 1
  elif [ "$status" -ne 0 ]; then
    tail -n 20 "$log" | quiet >&2
    echo "run_logic: $name exited with status $status, see $log" >&2
    return 1
  fi

  local lines
  lines="$(grep -E "^$figure = " "$log" || true)"
  if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ] || ! [[ "$lines" =~ ^$figure\ =\ [0-9]+$ ]]; then
    echo "run_logic: $name did not print exactly one '$figure = N' line, see $log" >&2
    return 1
  fi
  printf '%s\n' "$lines"
}

bench="$(simulate bench theda_ctrl_tb bench_fail \
  model/theda.sv rtl/theda_ctrl.sv tests/logic/theda_ctrl_tb.sv)"
reset="$(simulate reset theda_ctrl_reset_tb reset_fail \
  rtl/theda_ctrl.sv tests/logic/theda_ctrl_reset_tb.sv)"
unknown="$(simulate unknown theda_ctrl_unknown_tb unknown_fail \
  rtl/theda_ctrl.sv tests/logic/theda_ctrl_unknown_tb.sv)"

echo "$bench"
echo "$reset"
echo "$unknown"
