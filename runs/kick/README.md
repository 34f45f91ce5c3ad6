# Kick at fs_hot

The startup bench prints kick_mv as na less vmid 0.1 us before the switch-over. At fs_hot it reads 262 and 280 mV at codes 0 and 63 against about 150 mV elsewhere (design review H3). vkick is the park line plus 10 uA in a res_high_po (ip/vmid.spice), so park was read beside it.

The run.sp of the startup bench at code 0 (`signoff sim signoff/wescaf.toml startup --corner CORNER --samples 0`, extracted core) was cut to 0.45 us at an 8 ns largest step, with v(xdut.park) and v(xdut.vkick) saved and measured at 0.4 us, and run in plain ngspice with signoff's start-up file (`SPICE_USERINIT_DIR` set to the run's spice folder).

| Corner | na (V) | vkick (V) | park (V) | vmid (V) | vkick less park (mV) | park less vmid (mV) | kick_mv |
|---|---|---|---|---|---|---|---|
| tt | 1.0324 | 1.0324 | 0.8817 | 0.8830 | 150.7 | -1.2 | 149.5 |
| fs_hot | 1.1051 | 1.1051 | 0.9705 | 0.8432 | 134.6 | 127.3 | 262.0 |

The resistor's drop is as designed at both corners (135 mV with low resistors at 105 C). At fs_hot the park line stands 127 mV above vmid during the kick, so the kick is measured from a park follower that has left regulation there. Why the follower leaves regulation at fs_hot, and whether it does so in filter mode too, was not examined.
