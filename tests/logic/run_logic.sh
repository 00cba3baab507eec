#!/usr/bin/env bash
# Logic bench and reset test in Icarus

set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
model=${MODEL_SOURCE:-$root/model/hesper_trim_model.sv}
params=${MODEL_PARAMS:-$root/tests/cases/model_tt.params}
cases=$root/tests/cases/logic_bench.cases
rtl=$root/rtl/hesper_ctrl.sv
status=0
mkdir -p "$out"

# Stop on a missing input
for file in "$rtl" "$model" "$params" "$cases"; do
    if [ ! -f "$file" ]; then
        echo "logic: missing $file"
        exit 1
    fi
done

# Compile both benches
echo "logic: compiling with $(iverilog -V 2>/dev/null | head -n 1)"
iverilog -g2012 -o "$out/reset_test.vvp" "$rtl" "$root/tests/logic/reset_test.sv" || { echo "logic: reset test does not compile"; exit 1; }
iverilog -g2012 -o "$out/logic_bench.vvp" "$rtl" "$model" "$root/tests/logic/logic_bench.sv" || { echo "logic: logic bench does not compile"; exit 1; }

# Read the model's LSB, since every case sets its offset in LSB
lsb=$(awk '{ sub(/#.*/, "") } $1 == "lsb_v" { print $2 }' "$params")
if [ -z "$lsb" ]; then
    echo "logic: no lsb_v in $params"
    exit 1
fi
echo "logic: model parameters $params, lsb_v $lsb V"

# Run the reset test; vvp can report a runtime error and still exit 0, so its log is searched too
echo "logic: reset test"
if ! vvp -n "$out/reset_test.vvp" > "$out/reset_test.log" 2>&1 || grep -q 'VVP ERROR' "$out/reset_test.log"; then
    echo "logic: reset test did not run to its end"
    status=1
fi
grep -v '\$finish called' "$out/reset_test.log" | grep -v '^reset_unknowns = ' | sed 's/^/  /'
reset_unknowns=$(sed -n 's/^reset_unknowns = \([0-9]\+\)$/\1/p' "$out/reset_test.log")
if [ -z "$reset_unknowns" ]; then
    echo "logic: reset test printed no reset_unknowns"
    status=1
fi

# Run every case of the model bench with its own offset
failures=0
count=0
while read -r name offset_lsb code; do
    case "$name" in ''|'#'*) continue ;; esac
    count=$((count + 1))
    offset=$(awk -v lsb="$lsb" -v steps="$offset_lsb" 'BEGIN { printf "%.9g", lsb * steps }')
    log=$out/case_$name.log
    echo "logic: case $name, offset_v $offset"
    if ! vvp -n "$out/logic_bench.vvp" "+model_params=$params" "+offset_v=$offset" \
            "+case=$name" "+expected_code=$code" > "$log" 2>&1 || grep -q 'VVP ERROR' "$log"; then
        echo "logic: case $name did not run to its end"
        tail -n 5 "$log" | sed 's/^/  /'
        status=1
        continue
    fi
    grep -v '\$finish called' "$log" | grep -v '^failures = ' | sed 's/^/  /'
    case_failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$log")
    if [ -z "$case_failures" ] || ! grep -Eq "^case $name (pass|fail)$" "$log"; then
        echo "logic: case $name printed no result"
        status=1
        continue
    fi
    failures=$((failures + case_failures))
done < "$cases"
if [ "$count" -eq 0 ]; then
    echo "logic: no cases in $cases"
    status=1
fi

# Print the figures only when every run gave its own
if [ "$status" -ne 0 ]; then
    echo "logic: a run failed, no figures"
    exit 1
fi
echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"
