#!/bin/sh
# =============================================================================
# tests/cases/mc_run/capture.sh
# Captures a three-sample signoff sim run for test_mc
# =============================================================================
# Run from the project's root. It runs signoff sim on the resonator's AC bench
# with three mismatch samples at tt and keeps what lugsize.mc reads: the
# printed output, spec/values.csv, and each run's deck and log, unedited.
set -eu
out=build/mc/capture
case=tests/cases/mc_run
# exit 1 is a missed row, which still leaves every run
status=0
signoff sim signoff/resonator.toml reson_ac --corner tt --samples 3 -j 3 --out "$out" > "$case/stdout.txt" || status=$?
if [ "$status" -gt 1 ]; then
    echo "capture: signoff sim exited $status" >&2
    exit 1
fi
cp "$out/spec/values.csv" "$case/values.csv"
for run in tt tt_sample_1 tt_sample_2 tt_sample_3; do
    mkdir -p "$case/$run"
    cp "$out/spec/reson_ac/$run/run.log" "$out/spec/reson_ac/$run/run.sp" "$case/$run/"
done
