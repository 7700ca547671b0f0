#!/usr/bin/env bash
# Usage: run.sh NAME TMAX_PS NSETTLE NMEAS extracted|extracted20|merged [TD PW VOUT0]
# One run of the stand-in steady bench in build/runcost/NAME, one ngspice thread, timed by /usr/bin/time.
set -euo pipefail
cd "$(dirname "$0")/../../.."

name=$1 tmax_ps=$2 nsettle=$3 nmeas=$4 variant=$5
td=${6:-3} pw=${7:-7} vout0=${8:-2.054}
method=${METHOD:-gear}
case "$method" in gear|trap) ;; *) echo "run.sh: METHOD must be gear or trap, not $method" >&2; exit 2 ;; esac
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2
here=tests/cases/runcost
dir=build/runcost/$name

case "$variant" in
  extracted) swn=$here/swn.extracted.spice; swp=$here/swp.extracted.spice ;;
  extracted20) swn=$here/swn.extracted20.spice; swp=$here/swp.extracted20.spice ;;
  merged) swn=build/rect144/swn.merged.spice; swp=build/rect144/swp.merged.spice ;;
  *) echo "run.sh: variant must be extracted, extracted20 or merged, not $variant" >&2; exit 2 ;;
esac
for f in "$swn" "$swp" "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"; do
  [ -f "$f" ] || { echo "run.sh: $f is missing" >&2; exit 1; }
done

rm -rf "$dir"
mkdir -p "$dir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
cp "$here/standin.spice" "$dir/"
cp "$swn" "$dir/swn.spice"
cp "$swp" "$dir/swp.spice"

# CHANNEL CURRENT FROM LEG TO VOUT
. "$here/channel.sh"
channel_current "$dir/swp.spice" || exit 1

period=$(python3 -c "print(1/144e6)")
t1=$(python3 -c "print($nsettle/144e6)")
t2=$(python3 -c "print(($nsettle+$nmeas)/144e6)")
sed -e "s|@TD@|$td|; s|@PW@|$pw|; s|@VOUT0@|$vout0|; s|^\.options method=gear$|.options method=$method|" \
    -e "s|@TMAX@|${tmax_ps}p|g; s|@TSTOP@|$t2|; s|@TSTART@|$t1|; s|@T1@|$t1|g; s|@T2@|$t2|g" \
    -e "s|@ICHSAVE@|$save|; s|@ICH@|$sum|; s|@NMEAS@|$nmeas|" \
    -e "s|@WAVES@|${WAVES:+wrdata waves.txt v(rfp) v(rfn) v(out) v(xdut.ga) v(xdut.gb) i(vmout) ich v(xdut.q) v(xdut.xdlya.x) v(xdut.pna)}|" \
    "$here/steady.sp" > "$dir/steady.sp"

cd "$dir"
status=0
/usr/bin/time -v -o time.txt ngspice -b steady.sp > run.log 2>&1 || status=$?
if [ $status -ne 0 ] || grep -qiE '^(error|.*fatal)|failed|not found|no such' run.log; then
  echo "run.sh: ngspice failed in $dir (exit $status)" >&2
  grep -iE 'error|fail|not found' run.log | head >&2
  exit 1
fi
echo "run $name: tmax ${tmax_ps} ps, $nsettle + $nmeas cycles, $variant, $method, td $td, pw $pw, period $period"
"$OLDPWD/$here/summary.sh" .
