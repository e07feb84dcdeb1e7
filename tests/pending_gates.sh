#!/usr/bin/env bash
# Prints the pending list and fails when a row names an accuracy gate.
set -euo pipefail
file=${1:?usage: pending_gates.sh FILE}
if [ ! -f "$file" ]; then
  echo "pending list $file is missing" >&2
  exit 1
fi
echo "== $file"
grep -v '^[[:space:]]*\(#\|$\)' "$file" || true

# accuracy gates: kit median, off-grid points, crunched against full, timed paths
gates='^(gate:|[^[:space:]]*:reference(:|[[:space:]]|$)|[^[:space:]]*:goals:kit_median)'
rows=$(grep -v '^[[:space:]]*\(#\|$\)' "$file" | grep -E "$gates" || true)
if [ -n "$rows" ]; then
  echo "accuracy gates on the pending list:" >&2
  echo "$rows" >&2
  exit 1
fi
while read -r key reason; do
  if [ -z "${reason:-}" ]; then
    echo "pending row '$key' has no reason" >&2
    exit 1
  fi
done < <(grep -v '^[[:space:]]*\(#\|$\)' "$file")
