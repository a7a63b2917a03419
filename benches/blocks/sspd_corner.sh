#!/bin/bash
# Aperture and phase walk of ks_sspd at one corner: sspd_corner.sh CORNER EARLY_NS LATE_NS RUNDIR
# EARLY/LATE place the two ramps of each direction around the expected sampling instant.
set -e
corner=$1; early=$2; late=$3; run=$4
case $corner in
  tt) supply=1.8; temp=27;;
  ss) supply=1.71; temp=125;;
  ff) supply=1.89; temp=-40;;
  *) echo "corner must be tt, ss or ff" >&2; exit 1;;
esac
here=$(cd "$(dirname "$0")" && pwd)
cells=$(cd "$here/../../cells" && pwd)
mkdir -p "$run"
cp "$here/.spiceinit" "$run/"
cd "$run"
edit="s#\.\./\.\./cells#$cells#; s#^\.lib \(.*\) tt#.lib \1 $corner#; s#^\.temp .*#.temp $temp#"
edit="$edit; s#supply=1.8#supply=$supply#; s#write \([a-z_]*\)\.raw#write \1_$corner.raw#"

sed -e "$edit; s#early=0.80n late=0.90n#early=${early}n late=${late}n#" "$here/sspd_tap_tb.sp" > tap_$corner.sp
start=$(date +%s.%N)
ngspice -b tap_$corner.sp > tap_$corner.log 2>&1
echo "tap_run_s $(echo "$(date +%s.%N) - $start" | bc)"
crossings=$(python3 -c "
tref = 8.163265
print(*['%.4fe-9' % (0.154 + k * tref + d) for k, d in ((1, $early), (2, $late), (3, $early), (4, $late))])")
tap_line=$(python3 "$here/sspd_measure.py" tap sspd_tap_$corner.raw $crossings)
echo "$tap_line"
tap=$(echo "$tap_line" | awk '{print $6}')

sed -e "$edit; s#tap=0.823n#tap=${tap}p#; s#cm=0.9 #cm={supply/2} #" "$here/sspd_walk_tb.sp" > walk_$corner.sp
start=$(date +%s.%N)
ngspice -b walk_$corner.sp > walk_$corner.log 2>&1
echo "walk_run_s $(echo "$(date +%s.%N) - $start" | bc)"
python3 "$here/sspd_measure.py" walk sspd_walk_$corner.raw "$tap"
grep "^idd" walk_$corner.log
python3 "$here/sspd_stress.py" walk_$corner.sp sspd_walk_$corner.raw "$cells"/ks_bootsw.spice \
  "$cells"/ks_pulser.spice "$cells"/ks_sscp.spice "$cells"/ks_sspd.spice
