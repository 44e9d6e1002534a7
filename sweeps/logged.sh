#!/usr/bin/env bash
# runs a command, keeping what it prints in LOG and its exit, time, commit and date in LOG.status
# a miss makes signoff exit 1, so the status is kept and read later, never taken as the verdict
set -uo pipefail

log=$1
shift
mkdir -p "$(dirname "$log")"

date=$(date -u +%Y-%m-%dT%H:%M:%SZ)
commit=$(git describe --always --dirty 2>/dev/null || echo unknown)
start=$(date +%s)
"$@" > "$log" 2>&1
status=$?
seconds=$(( $(date +%s) - start ))

printf 'command = %s\nexit = %d\nseconds = %d\ncommit = %s\ndate = %s\n' \
  "$*" "$status" "$seconds" "$commit" "$date" > "$log.status"
echo "$(basename "$log"): exit $status after $seconds s"
