#!/usr/bin/env bash
# Usage: summary.sh RUNDIR  -> CPU seconds, time points, memory and figures of one finished run
set -euo pipefail
dir=$1
for f in "$dir/time.txt" "$dir/run.log"; do
  [ -s "$f" ] || { echo "summary.sh: $f is missing or empty" >&2; exit 1; }
done
user=$(awk -F': ' '/User time/ {print $2}' "$dir/time.txt")
sys=$(awk -F': ' '/System time/ {print $2}' "$dir/time.txt")
rss=$(awk -F': ' '/Maximum resident/ {print $2}' "$dir/time.txt")
accepted=$(awk -F'= *' '/^Accepted timepoints/ {print $2}' "$dir/run.log")
rejected=$(awk -F'= *' '/^Rejected timepoints/ {print $2}' "$dir/run.log")
[ -n "$user" ] && [ -n "$accepted" ] || { echo "summary.sh: no timing in $dir" >&2; exit 1; }
echo "cpu_s = $(python3 -c "print(round($user + $sys, 2))") (user $user, sys $sys)"
echo "timepoints_accepted = $accepted, rejected = $rejected, max_rss_kb = $rss"
results=$(grep '^RESULT' "$dir/run.log" | sed 's/^RESULT //')
if [ -z "$results" ] || grep -qE '= *$' <<<"$results"; then
  echo "summary.sh: a figure is missing in $dir/run.log" >&2
  exit 1
fi
echo "$results"
