#!/usr/bin/env bash
# runs one block bench in plain ngspice at a named corner, in build/block/BENCH/CORNER
set -euo pipefail
deck=$1
corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)
models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
case $corner in
  tt)        process=tt vdd=1.80 temp=27 ;;
  ss_cold)   process=ss vdd=1.62 temp=-40 ;;
  ff_hot)    process=ff vdd=1.98 temp=125 ;;
  sf_hot)    process=sf vdd=1.62 temp=125 ;;
  fs_cold)   process=fs vdd=1.62 temp=-40 ;;
  ff_cold)   process=ff vdd=1.98 temp=-40 ;;
  sf_hot_hv) process=sf vdd=1.98 temp=125 ;;
  *) echo "blocksim: unknown corner $corner" >&2; exit 2 ;;
esac
name=$(basename "$deck" .sp)
dir=$root/build/block/$name/$corner
mkdir -p "$dir"

# netlist only the leaves that the deck includes
for cell in $(sed -n 's|^\.include \$ROOT/build/cells/\(.*\)\.spice.*|\1|p' "$deck"); do
  mkdir -p "$root/build"
  flock "$root/build/.netlist.lock" make -s -C "$root" "build/cells/$cell.spice"
done

{
  head -n 1 "$deck"
  echo ".lib $models $process"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  tail -n +2 "$deck" | sed "s|\$ROOT|$root|g; s|\$PDK_ROOT|${PDK_ROOT:-/opt/pdk}|g"
} >"$dir/run.sp"
cd "$dir"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' >.spiceinit
ngspice -b run.sp >run.log 2>&1 || { tail -n 30 run.log; echo "blocksim: ngspice failed, see $dir/run.log" >&2; exit 1; }
if grep -qiE '^(error|.*fatal)' run.log; then grep -iE 'error|fatal' run.log | head; echo "blocksim: errors in $dir/run.log" >&2; exit 1; fi
grep -E '^[A-Za-z_0-9]+ *= *[-+0-9.eE]+ *$' run.log || true
