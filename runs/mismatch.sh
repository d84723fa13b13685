#!/usr/bin/env bash
# ==============================================================================
# mismatch.sh  Residual over 50 mismatch seeds at fast_hot, into one record
# ==============================================================================
# Each seed's figure is read from what the bench printed in its own run folder,
# so a seed that failed is listed with its error rather than dropped. The record
# is written by runs/mismatch_record.py, whose rewrite command makes it anew from
# its own seed table without running anything.
set -uo pipefail
cd "$(dirname "$0")/.."

OUT=build/signoff/mismatch
RUNS=$OUT/spec/residual
RECORD=${1:-doc/residual_mismatch.md}
LOG=build/mismatch.log
mkdir -p build

signoff sim runs/mismatch.toml residual --corner fast_hot --samples 50 --out "$OUT" > "$LOG" 2>&1
status=$?

python3 runs/mismatch_record.py write "$RECORD" --runs "$RUNS" --status "$status" \
    --table "$OUT/spec/table.md" --log "$LOG" --commit "$(git rev-parse HEAD)" || exit 1
exit $status
