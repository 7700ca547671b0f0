#!/usr/bin/env bash
# Usage: run.sh [CORNER] [STEP]
# One run of held.sp through signoff at CORNER (ff_m20) with a maximum step of STEP (25p), in build/held/.
set -euo pipefail
cd "$(dirname "$0")/../../.."

corner=${1:-ff_m20} step=${2:-25p}
case "$corner" in
  tt_27|ss_85|ff_m20) ;;
  *) echo "run.sh: corner must be tt_27, ss_85 or ff_m20, not $corner" >&2; exit 2 ;;
esac
[[ $step =~ ^[1-9][0-9]*p$ ]] || { echo "run.sh: STEP must be whole picoseconds such as 25p, not $step" >&2; exit 2; }

# TOOLS AND VIEWS
signoff=${SIGNOFF:-signoff}
command -v "$signoff" >/dev/null 2>&1 || { echo "run.sh: $signoff is not on PATH" >&2; exit 1; }
for f in signoff/rect144.toml build/rect144/rect144.spice build/rect144/predicted.spice; do
  [ -f "$f" ] || { echo "run.sh: $f is missing (make emit writes build/rect144)" >&2; exit 1; }
done

# CONFIGURATION AND DECK
dir=build/held
name=${corner}_$step
mkdir -p "$dir"
grep -c '^\.param periods=50 max_step=25p$' tests/cases/held/held.sp | grep -qx 1 \
  || { echo "run.sh: held.sp has no single line '.param periods=50 max_step=25p'" >&2; exit 1; }
sed "s/^\.param periods=50 max_step=25p$/.param periods=50 max_step=$step/" tests/cases/held/held.sp > "$dir/held_$step.sp"
{ cat signoff/rect144.toml; printf '\n[[bench]]\nname = "held"\ndeck = "%s"\n' "$dir/held_$step.sp"; } > "$dir/held_$step.toml"

# RUN
status=0
"$signoff" sim "$dir/held_$step.toml" held --corner "$corner" --samples 0 -j 1 --out "build/sim/held_$name" \
  > "$dir/$name.out" 2>&1 || status=$?

# VERDICT: the run must have reached t_stop and printed both ends
line=$(grep -E "^held $corner:" "$dir/$name.out" | head -n 1 || true)
if [ -z "$line" ]; then
  echo "run.sh: held $corner $step printed no result (see $dir/$name.out)" >&2
  exit 1
fi
if [ "$status" -ne 0 ]; then
  echo "held $corner $step: failed, ${line#held $corner: }"
  exit 1
fi
figure() {
  sed -n -E "s/.*[ ,:]$1=([-+0-9.eE]+)(,|$).*/\1/p" <<<"$line"
}
t_end=$(figure t_end_ns) t_stop=$(figure t_stop_ns)
number='^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
if ! [[ $t_end =~ $number && $t_stop =~ $number ]]; then
  echo "run.sh: held $corner $step printed no number for t_end_ns or t_stop_ns: $line" >&2
  exit 1
fi
if python3 -c "import sys; sys.exit(0 if float('$t_end') >= float('$t_stop') else 1)"; then
  echo "held $corner $step: reached $t_end ns of $t_stop ns"
else
  echo "held $corner $step: stopped at $t_end ns of $t_stop ns"
  exit 1
fi
