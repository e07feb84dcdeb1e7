#!/usr/bin/env bash
# Sums the transient counts that necrun char appends, one line a run: CELL CORNER NETLIST COUNT.
set -euo pipefail
file=${1:?usage: transient_budget.sh FILE LIMIT}
limit=${2:?usage: transient_budget.sh FILE LIMIT}
if [ ! -s "$file" ]; then
  echo "transient budget: $file is missing or empty" >&2
  exit 1
fi
total=0
while read -r cell corner netlist count extra; do
  if [ -z "${count:-}" ] || [ -n "${extra:-}" ] || ! [[ "$count" =~ ^[0-9]+$ ]]; then
    echo "transient budget: cannot read the line '$cell $corner $netlist ${count:-} ${extra:-}'" >&2
    exit 1
  fi
  printf '%-20s %-4s %-9s %6d\n' "$cell" "$corner" "$netlist" "$count"
  total=$((total + count))
done < "$file"
echo "transients: $total of at most $limit"
if [ "$total" -gt "$limit" ]; then
  echo "transient budget: $total transients exceed $limit" >&2
  exit 1
fi
