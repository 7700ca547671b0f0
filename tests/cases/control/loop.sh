#!/usr/bin/env bash
# Usage: loop.sh CORNER TD PW NETDIR
# One run of loop.sp at fixed codes with NETDIR's cells, in build/control-loop/CORNER_TD_PW.
set -euo pipefail
cd "$(dirname "$0")/../../.."
[ $# -eq 4 ] || { echo "usage: loop.sh CORNER TD PW NETDIR" >&2; exit 2; }
corner=$1 td=$2 pw=$3 netdir=$4
case "$corner" in
  tt_27) mos=mos_tt res=res_typ cap=cap_typ temp=27 ;;
  ss_85) mos=mos_ss res=res_wcs cap=cap_wcs temp=85 ;;
  ff_m20) mos=mos_ff res=res_bcs cap=cap_bcs temp=-20 ;;
  *) echo "loop.sh: corner must be tt_27, ss_85 or ff_m20, not $corner" >&2; exit 2 ;;
esac
for code in "$td" "$pw"; do
  [[ $code =~ ^[0-9]+$ ]] && [ "$code" -le 15 ] || { echo "loop.sh: a code must be 0 to 15, not $code" >&2; exit 2; }
done
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
dir=build/control-loop/${corner}_${td}_${pw}
rm -rf "$dir"; mkdir -p "$dir"
for cell in swn swp drv bias cmp dly; do
  [ -f "$netdir/$cell.spice" ] || { echo "loop.sh: $netdir/$cell.spice is missing" >&2; exit 1; }
  cp "$netdir/$cell.spice" "$dir/"
done
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
sed -e "s/@MOS@/$mos/; s/@RES@/$res/; s/@CAP@/$cap/; s/@TEMP@/$temp/; s/@TD@/$td/; s/@PW@/$pw/" tests/cases/control/loop.sp > "$dir/loop.sp"
cd "$dir"
PDK=ihp-sg13g2 ngspice -b loop.sp > run.log 2>&1 || { echo "loop.sh: ngspice failed in $dir" >&2; exit 1; }
n=$(grep -c '^RESULT' run.log || true)
[ "$n" -eq 9 ] || { echo "loop.sh: $dir/run.log holds $n of 9 results" >&2; exit 1; }
grep -q 'failed\|Error' run.log && { echo "loop.sh: a measure failed in $dir/run.log" >&2; exit 1; }
echo "$corner td $td pw $pw: $(grep '^RESULT' run.log | sed 's/RESULT //' | tr '\n' ' ')"
