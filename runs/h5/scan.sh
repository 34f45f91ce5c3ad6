# The H5 scans on the schematic core: each variant of the conveyer netlist at four points
# (sf 1.71 V -40 C res and cap high at codes 32 and 63, fs 1.71 V 105 C res and cap low at
# code 30, tt 1.80 V 27 C at code 32). Run from the project's root after
#   signoff sim runs/crossings/wescaf_crossings.toml headroom --corner xsf_cold --samples 0 --out build/h5/headroom
# The rest of the circuit comes from the headroom run's cells, as in the tree (the park
# follower's sink at 75 uA); the vmid replica xtop's length is the last argument of each
# point: 0.75 as at commit 4169060, 0.5 as in the design now.
set -eu
run=build/h5/headroom/spec/headroom/xsf_cold
out=build/h5/scan
mkdir -p $out
git show 4169060:ip/cdccc.spice > $out/base.spice
# attempt 1: every pmos line unit, and the replica line input, at l=0.5
sed -E 's/(pfet_01v8_lvt w=[0-9.]+) l=0.75 /\1 l=0.5 /' $out/base.spice > $out/lines05.spice
# attempt 2: the same with the replica line input kept at l=0.75 (the design now)
sed -E 's/^(xrm .* w=12) l=0.5 /\1 l=0.75 /' $out/lines05.spice > $out/replica075.spice
# x2 and x4 together at 1.5 and 2 times their width, on attempt 2
sed -E 's/^(x4_[pn] .*pfet_01v8_lvt) w=84 l=1 nf=6 /\1 w=126 l=1 nf=9 /; s/^(x2_[pn] .*pfet_01v8_lvt) w=56 l=1 nf=4 /\1 w=84 l=1 nf=6 /' $out/replica075.spice > $out/x2x4_15.spice
sed -E 's/^(x4_[pn] .*pfet_01v8_lvt) w=84 l=1 nf=6 /\1 w=168 l=1 nf=12 /; s/^(x2_[pn] .*pfet_01v8_lvt) w=56 l=1 nf=4 /\1 w=112 l=1 nf=8 /' $out/replica075.spice > $out/x2x4_20.spice
# x3 with x1 at the same ratio, on attempt 2
for w in 22 26 30; do
  x1=$(python3 -c "print(round(11 * $w / 18, 2))")
  sed -E "s/^(x3_[pn] .*) w=18 l=2 /\1 w=$w l=2 /; s/^(x1_[pn] .*) w=11 l=2 /\1 w=$x1 l=2 /" $out/replica075.spice > $out/x3_$w.spice
done
points() {
  name=$1 xtop=${2:-}
  echo "$out/$name.spice sf high -40 1.71 32 $out/${name}_sf32${xtop:+ $xtop}"
  echo "$out/$name.spice sf high -40 1.71 63 $out/${name}_sf63${xtop:+ $xtop}"
  echo "$out/$name.spice fs low 105 1.71 30 $out/${name}_fs30${xtop:+ $xtop}"
  echo "$out/$name.spice tt typical 27 1.80 32 $out/${name}_tt32${xtop:+ $xtop}"
}
{
  points base 0.75
  points lines05 0.75
  points lines05_vmid 0.5 | sed "s#$out/lines05_vmid.spice#$out/lines05.spice#"
  points replica075 0.5
  points x2x4_15 0.5
  points x2x4_20 0.5
  for w in 22 26 30; do points x3_$w 0.5; done
} | xargs -P "${JOBS:-6}" -L 1 python3 runs/h5/ac_point.py $run | sort
