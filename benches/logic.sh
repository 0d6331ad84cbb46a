#!/usr/bin/env bash
# Logic bench: calibration search on the model, synthetic searches and reset, in Icarus
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=${SIGNOFF_DIR:-$(mktemp -d /tmp/sadrctrim_logic.XXXXXX)}
mkdir -p "$work"

# tools
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "logic: $tool is not installed"; exit 1; }
done

# the model, or the loop stand-in while the model is not in the tree
model=${LOGIC_MODEL:-model/sadrctrim_model.sv}
if [ -f "$model" ]; then
  model_sources=("$model")
  model_define=()
  echo "logic: modulator source $model, its own defaults with the search dither and thermal noise of loop/loop.py"
else
  model_sources=(benches/logic/stand_in.sv)
  model_define=(-DSTAND_IN)
  echo "logic: $model is missing, modulator source is the loop stand-in benches/logic/stand_in.sv"
fi
printf 'search_dither 95e-6\ninput_noise 30e-6\n' > "$work/logic.params"
rtl=(rtl/*.sv)

compile() {
  local output=$1
  shift
  echo "logic: compiling $output"
  iverilog -g2012 -o "$work/$output" "$@" > "$work/$output.log" 2>&1 || { cat "$work/$output.log"; echo "logic: compile of $output failed"; exit 1; }
}

figure() {
  # value of "label: N" in a log, or fail
  local value
  value=$(sed -n "s/^$2: \([0-9][0-9]*\)$/\1/p" "$1" | tail -1)
  [ -n "$value" ] || { echo "logic: no '$2' line in $1"; tail -20 "$1"; exit 1; }
  echo "$value"
}

run() {
  local program=$1 log=$2
  shift 2
  echo "logic: running $program $*"
  local started=$SECONDS
  vvp -n "$work/$program" "$@" > "$work/$log" 2>&1 || { tail -20 "$work/$log"; echo "logic: $program failed"; exit 1; }
  grep -E "^(search|record|choice|FAIL|reset|observed)" "$work/$log" | sed 's/^/  /'
  echo "logic: $program took $((SECONDS - started)) s"
}

# builds
compile rtl.vvp -s sadrctrim_cal "${rtl[@]}"
compile cal.vvp "${model_define[@]}" benches/logic/cal_tb.sv "${model_sources[@]}" "${rtl[@]}"
compile cal_short.vvp -DSHORT_RECORDS -DSTAND_IN benches/logic/cal_tb.sv benches/logic/stand_in.sv "${rtl[@]}"
compile reset.vvp benches/logic/reset_tb.sv "${rtl[@]}"

# runs
run cal.vvp cal_model.log +scenario=model +params="$work/logic.params" +seed=1
run cal_short.vvp cal_synthetic.log +scenario=synthetic
run reset.vvp reset.log

model_failures=$(figure "$work/cal_model.log" failures) || { echo "$model_failures"; exit 1; }
synthetic_failures=$(figure "$work/cal_synthetic.log" failures) || { echo "$synthetic_failures"; exit 1; }
unknown=$(figure "$work/reset.log" "unknown outputs") || { echo "$unknown"; exit 1; }

echo "logic: failed checks, modulator search $model_failures, synthetic searches $synthetic_failures"
echo "failures = $((model_failures + synthetic_failures))"
echo "unknown_outputs = $unknown"
