"""Print the kit header of one corner, as the sign-off runs write it."""

import sys

CORNERS = {
    "tt": ("tt", 1.80, 27, "typical", "typical"),
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ss_hot": ("ss", 1.71, 105, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low"),
    "xs_cold": ("ss", 1.71, -40, "typical", "typical"),
    "xf_hot_low": ("ff", 1.71, 105, "typical", "typical"),
    "xs_rc_low": ("ss", 1.71, -40, "low", "low"),
    "xf_rc_high": ("ff", 1.89, 105, "high", "high"),
    "fs_hot": ("fs", 1.71, 105, "low", "low"),
    "xt_hot_rc_low": ("tt", 1.80, 105, "low", "low"),
    "xsf_cold": ("sf", 1.71, -40, "high", "high"),
    "xsf_hot_rc_low": ("sf", 1.71, 105, "low", "low"),
}

process, vdd, temp, res, cap = CORNERS[sys.argv[1]]
kit = "/opt/pdk/sky130A/libs.tech/combined"
nominal = {"typical": "nom"}
print(f"* {sys.argv[1]}")
for line in (".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"):
    print(line)
print(f".include {kit}/continuous/parameters_fet_{process}.spice")
print(f".include {kit}/continuous/parameters_res_{nominal.get(res, res)}.spice")
print(f".include {kit}/continuous/parameters_cap_{nominal.get(cap, cap)}.spice")
for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
    print(f".include {kit}/continuous/models_{name}.spice")
print(f".include {kit}/corners/{process}.spice")
print(f".include {kit}/corners/{process}/specialized_cells.spice")
print(f".include {kit}/rescap/res_{res}__cap_{cap}.spice")
print(f".include {kit}/rescap/res_{res}__cap_{cap}__lin.spice")
print(".option seed=1")
print(f".temp {temp}")
print(f".param vdd={vdd}")
