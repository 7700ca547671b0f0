#!/usr/bin/env bash
# Usage: run.sh NAME CORNER NETDIR TD PW NSETTLE NMEAS TMAX_PS VOUT0
# One run of the stand-in with NETDIR's swn, swp and drv in build/size-standin/NAME, one ngspice thread.
set -euo pipefail
caller=$PWD
cd "$(dirname "$0")/../../.."

if [ $# -ne 9 ]; then
  echo "usage: run.sh NAME CORNER NETDIR TD PW NSETTLE NMEAS TMAX_PS VOUT0" >&2
  exit 2
fi
name=$1 corner=$2 netdir=$3 td=$4 pw=$5 nsettle=$6 nmeas=$7 tmax_ps=$8 vout0=$9
[[ $netdir = /* ]] || netdir=$caller/$netdir
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2
here=tests/cases/size
dir=build/size-standin/$name

case "$corner" in
  tt_27) mos=mos_tt res=res_typ temp=27 ;;
  ss_85) mos=mos_ss res=res_wcs temp=85 ;;
  ff_m20) mos=mos_ff res=res_bcs temp=-20 ;;
  *) echo "run.sh: corner must be tt_27, ss_85 or ff_m20, not $corner" >&2; exit 2 ;;
esac

# ARGUMENTS
for pair in "TD:$td" "PW:$pw"; do
  [[ ${pair#*:} =~ ^[0-9]+$ ]] && [ "${pair#*:}" -le 15 ] || { echo "run.sh: ${pair%%:*} must be a code 0 to 15, not ${pair#*:}" >&2; exit 2; }
done
[[ $nsettle =~ ^[0-9]+$ ]] || { echo "run.sh: NSETTLE must be a whole count, not $nsettle" >&2; exit 2; }
[[ $nmeas =~ ^[0-9]+$ ]] && [ "$nmeas" -ge 2 ] || { echo "run.sh: NMEAS must be a whole count of at least 2, not $nmeas" >&2; exit 2; }
[[ $tmax_ps =~ ^[0-9]+([.][0-9]+)?$ ]] || { echo "run.sh: TMAX_PS must be a number of ps, not $tmax_ps" >&2; exit 2; }
[[ $vout0 =~ ^[0-9]+([.][0-9]+)?$ ]] || { echo "run.sh: VOUT0 must be a number of volts, not $vout0" >&2; exit 2; }
[[ $name =~ ^[A-Za-z0-9_.-]+(/[A-Za-z0-9_.-]+)*$ ]] || { echo "run.sh: NAME may hold letters, digits, _ . - and /, not $name" >&2; exit 2; }
for f in "$netdir/swn.spice" "$netdir/swp.spice" "$netdir/drv.spice" "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"; do
  [ -f "$f" ] || { echo "run.sh: $f is missing" >&2; exit 1; }
done
grep -qiE '^\.subckt +drv +IN +G +VDDD +VSS *$' "$netdir/drv.spice" || { echo "run.sh: $netdir/drv.spice has no .subckt drv IN G VDDD VSS" >&2; exit 1; }

rm -rf "$dir"
mkdir -p "$dir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
cp "$here/standin.spice" "$dir/"
cp "$netdir/swn.spice" "$netdir/swp.spice" "$netdir/drv.spice" "$dir/"

# CHANNEL CURRENT FROM LEG TO VOUT
. "tests/cases/runcost/channel.sh"
channel_current "$dir/swp.spice" || exit 1

# WINDOWS in whole cycles; the drift compares the first and last halves of the measured cycles
read -r period t1 t2 th1 th2 < <(python3 -c "
T = 1/144e6; s, m = $nsettle, $nmeas; h = m // 2
print(T, s*T, (s+m)*T, (s+h)*T, (s+m-h)*T)")
sed -e "s|@MOS@|$mos|; s|@RES@|$res|; s|@TEMP@|$temp|" \
    -e "s|@TD@|$td|; s|@PW@|$pw|; s|@VOUT0@|$vout0|" \
    -e "s|@TMAX@|${tmax_ps}p|g; s|@TSTOP@|$t2|; s|@TSTART@|$t1|; s|@T1@|$t1|g; s|@T2@|$t2|g; s|@TH1@|$th1|; s|@TH2@|$th2|" \
    -e "s|@ICHSAVE@|$save|; s|@ICH@|$sum|; s|@NMEAS@|$nmeas|g" \
    "$here/steady.sp" > "$dir/steady.sp"
if grep -n '@[A-Z0-9]*@' "$dir/steady.sp" >&2; then
  echo "run.sh: a placeholder of steady.sp was left unfilled" >&2
  exit 1
fi

cd "$dir"
status=0
/usr/bin/time -v -o time.txt ngspice -b steady.sp > run.log 2>&1 || status=$?
if [ $status -ne 0 ] || ! python3 "$OLDPWD/$here/summary.py" --log run.log; then
  echo "run.sh: ngspice failed in $dir (exit $status)" >&2
  exit 1
fi
python3 "$OLDPWD/$here/edges.py" waves.txt "$t1" "$period" "$nmeas" > edges.txt
echo "run $name: $corner, $netdir, td $td, pw $pw, $nsettle + $nmeas cycles, tmax $tmax_ps ps, vout0 $vout0 V, gear"
python3 "$OLDPWD/$here/summary.py" .
