# Kick at fs_hot

The startup bench prints kick_mv as na less vmid 0.1 us before the switch-over. At fs_hot it reads 262 and 280 mV at codes 0 and 63 against about 150 mV elsewhere (design review H3). vkick is the park line plus 10 uA in a res_high_po (ip/vmid.spice), so park was read beside it.

The run.sp of the startup bench at code 0 (`signoff sim signoff/wescaf.toml startup --corner CORNER --samples 0`, extracted core) was cut to 0.45 us at an 8 ns largest step, with v(xdut.park) and v(xdut.vkick) saved and measured at 0.4 us, and run in plain ngspice with signoff's start-up file (`SPICE_USERINIT_DIR` set to the run's spice folder).

| Corner | na (V) | vkick (V) | park (V) | vmid (V) | vkick less park (mV) | park less vmid (mV) | kick_mv |
|---|---|---|---|---|---|---|---|
| tt | 1.0324 | 1.0324 | 0.8817 | 0.8830 | 150.7 | -1.2 | 149.5 |
| fs_hot | 1.1051 | 1.1051 | 0.9705 | 0.8432 | 134.6 | 127.3 | 262.0 |

The resistor's drop is as designed at both corners (135 mV with low resistors at 105 C). At fs_hot the park line stands 127 mV above vmid during the kick, so the kick is measured from a park follower that has left regulation there. Why the follower leaves regulation at fs_hot is shown below.

## Park currents

`park_currents.py FOLDER` writes park.sp beside the run.sp of a startup run at code 63: the same cut, with the park line, vmid and the drain currents of the park follower's sink (xpsink), shunt (xpshunt) and input (xpin) measured at 0.4 us. It runs as above: `ngspice -b park.sp` in that folder, with SPICE_USERINIT_DIR set to the spice folder of the run. The current that the parked outputs and the kick push into park is the sink's less the shunt's and the input's.

| Corner | Sink (uA) | park (V) | vmid (V) | Sink current (uA) | Shunt (uA) | Input (uA) | Pushed into park (uA) |
|---|---|---|---|---|---|---|---|
| tt | 25 | 0.8813 | 0.8832 | 26.0 | 56.1 | 4.85 | -35.0 |
| fs_hot | 25 | 0.9737 | 0.8428 | 25.1 | 2.07 | 0.36 | 22.7 |
| tt | 75 | 0.8801 | 0.8832 | 78.0 | 107.4 | 4.88 | -34.3 |
| fs_hot | 75 | 0.8442 | 0.8417 | 74.7 | 21.6 | 4.37 | 48.8 |

The park follower can only sink what its sink carries: its shunt pmos sources current into park and its input passes the 5 uA of its source. At tt the parked outputs draw about 45 uA from park during the kick, so the shunt carries it. At fs_hot, where the kit's pmos copies run strong and hot, the parked outputs push about 39 uA into park, and the kick's 10 uA comes on top. With a 25 uA sink the shunt turned off (2 uA) and the input nearly off (0.36 uA), and park rose until the outputs' own impedance took the rest. That is a design failure of the follower's sizing, not of the kick.

## Attempts

Each attempt ran the startup bench on the extracted core, `signoff sim signoff/wescaf.toml startup --corner tt,fs_hot --samples 0 -j 2 --out build/kick/NAME`. The sink is xpsink of the park follower in ip/vmid.spice, a mirror of the 10 uA ibias. The patches against ip/ of commit 4169060 are `attempt1_sink50.patch` and `attempt2_sink75.patch`, and `kept_sink75_cap157.patch` adds the follower's capacitor below.

| Attempt | Sink | fs_hot kick_mv, codes 0 and 63 | toggle_us | tt kick_mv | toggle_us |
|---|---|---|---|---|---|
| before (core of 4169060) | 25 uA, w=20 l=2 | 247, 266 | | about 150 | |
| 1 | 50 uA, w=40 l=2 nf=2 | 155.43, 178.13 | 0.694, 0.796 | 148.77, 148.13 | 1.099, 1.27 |
| 2 | 75 uA, w=60 l=2 nf=3 | 135.15, 138.23 | 0.692, 0.810 | 148.19, 147.61 | 1.099, 1.269 |

Attempt 2 is kept: with 75 uA the follower stays in regulation at fs_hot (park 2.5 mV above vmid at 0.4 us). It costs 50 uA of supply (0.706 to 0.761 mA at tt, trim bench, against the limit of 0.8 mA).

The larger sink raised the shunt's standing current, hence its gm, and the park loop's unity-gain frequency with it: the loops bench then gave the park loop 32.9 to 39.5 degrees at the five sign-off corners (`signoff sim signoff/wescaf.toml loops --corner tt,ss_cold,ss_hot,ff_cold,fs_hot --samples 0`), against the specification's 45, and 33.3 to 46.9 at the crossings. The follower's compensation capacitor xpcc, on the drain of its input, was then widened (same command on the extracted core, with each width in turn):

| xpcc | Park loop phase margin (deg), tt | ff_cold | ss_cold | fs_hot | Park loop unity gain (MHz), tt to ff_cold |
|---|---|---|---|---|---|
| w=15 l=15, 0.45 pF | 35.5 | 32.9 | 39.5 | 35.3 | 82.6 to 101 |
| w=18.7, 0.70 pF | 43.3 | 40.7 | 46.6 | 42.8 | 64.6 to 79.4 |
| w=21.2, 0.90 pF | 48.0 | 45.4 | 50.9 | 47.5 | 55.2 to 68.1 |
| w=25, 1.25 pF | 54.2 | 51.5 | 56.7 | 53.7 | 44.2 to 54.8 |
| w=28, 1.57 pF | 58.3 | 55.7 | 60.6 | 57.9 | 37.5 to 46.8 |

w=28 is kept. With it the startup bench gives kick_mv of 147.8 and 147.2 at tt, 135.8 and 143.9 at fs_hot, 121.5 and 120.9 at ff_cold, 139.8 and 136.9 at ss_cold and 176.4 and 175.9 at ss_hot (codes 0 and 63), and toggles within 0.70 to 1.95 us. `make crossings` on the same design gives 99 to 193 mV and 56.0 degrees or more at the seven crossings (`doc/crossings.md`).
