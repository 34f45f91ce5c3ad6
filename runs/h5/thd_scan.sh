# THD at the calibrated code of each corner for the conveyer with x3 (and x1 at the same ratio)
# at w=18 (the design), 22, 26 and 30, on the schematic core. Run from the project's root after
# runs/h5/scan.sh (which writes the variants into build/h5/scan), the trim bench at the locked
# corners and `make crossings` (for xsf_cold):
#   signoff sim signoff/wescaf.toml trim --corner tt,fs_hot,ff_cold,ss_cold,ss_hot --samples 0 -j 4 --out build/h5/trim
# The codes are those that the trim bench found on the extracted core.
set -eu
trim=build/h5/trim/spec/trim
{
  for variant in replica075 x3_22 x3_26 x3_30; do
    core=build/h5/scan/$variant.spice
    echo "--core $core build/crossings/trim/spec/trim/xsf_cold 42 1.71"
    echo "--core $core $trim/fs_hot 31 1.71"
    echo "--core $core $trim/ff_cold 10 1.89"
    echo "--core $core $trim/ss_cold 35 1.71"
    echo "--core $core $trim/ss_hot 53 1.71"
  done
} | xargs -P "${JOBS:-3}" -L 1 python3 runs/h5/thd_tone.py | sort
