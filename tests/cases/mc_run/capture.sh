#!/bin/sh
# =============================================================================
# tests/cases/mc_run/capture.sh
# Captures a three-sample signoff sim run for test_mc
# =============================================================================
# Run from the project's root. It runs signoff sim on the resonator's AC bench
# with three mismatch samples at tt and keeps what lugsize.mc reads, the
# run's spec/values.csv, unedited.
set -eu
out=build/mc/capture
case=tests/cases/mc_run
mkdir -p build/mc
# exit 1 is a missed row, which still leaves every value
status=0
signoff sim signoff/resonator.toml reson_ac --corner tt --samples 3 -j 3 --out "$out" > "$out.log" || status=$?
if [ "$status" -gt 1 ]; then
    echo "capture: signoff sim exited $status; see $out.log" >&2
    exit 1
fi
cp "$out/spec/values.csv" "$case/values.csv"
