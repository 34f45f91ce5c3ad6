# Wescaf

Wescaf is a self-calibrating current-mode band-pass biquad for the current-output front end of a sensor chip, on SKY130. After a start-up calibration it holds a 2.00 MHz centre frequency within 5 percent at a Q of 1, from 1.71 to 1.89 V and from -40 to 105 C. One current controlled current differencing current copy conveyer (CC-CDCCC) with two grounded 30 pF MIM capacitors forms the filter. At reset the same conveyer and capacitors are rewired into a quadrature oscillator, whose frequency the calibration logic counts while it searches the bias DAC code, so every device that sets f0 is trimmed in place.

```
               +---------+ copy1 -> nb (filter) / park (osc)
  iin ---------| copier  |--copy2--> hp sum
               +---------+--copy3--> br sum
                                            nb --+-- C1 30p -- vss
  iref --> +------+  ibp, ibn              xp ---+
  10 uA    | DAC  |-------------> +------------------+ zp1  --> bp
           | 6 b  |  +0.2 ibn tap |  CC-CDCCC        | nc   --> lp
           +------+  (osc only)   |                  | pcn  --> hp sum
             ^ code, osc          |                  | zn2  --> br sum
             |                    |                  | zp2  --> nb (osc) / park (filter)
  +----------+---------+          | y           xn   | ncmp --> comparator
  | calibration logic  |          +--+-----------+---+ zn   --> na (run) / park (kick)
  | clk rst_n target   |             |           |
  +--^------+----------+        na --+-- C2 30p  +-- vmid <-- vmid buffer
     |      | osc, kick              |
     |      +----------------> mode switches, kick: na <-- vkick (vmid + 150 mV)
     +-- osc_sq <-- inverter chain <-- regulated-cascode current comparator <-- ncmp
```

The conveyer with its two capacitors (the core) is drawn in Magic and simulated from its extraction in every bench, and the rest stays schematic. The datasheet is `doc/datasheet.md` and the drawn core is described in `doc/layout.md`. The design review table is `doc/design_review.rst`, design failures met so far are in `doc/design_failures.md`, the runs at the specification's crossings are in `doc/crossings.md`, and the CPU time of CI is in `doc/ci_time.md`.

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit b81677a (configurations `signoff/core.toml` and `signoff/wescaf.toml`). Every bench simulates the core (conveyer and capacitors) from its extracted layout, with the fingers of each device joined as in the schematic, and the other blocks from their schematics. signoff's own tables call these figures "on the schematic", because a configuration of kind models does not tell extracted cells apart. The bench and corner of each figure are given. Corners: tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, res and cap high), ss_hot (1.71 V, 105 C, res and cap high), ff_cold (1.89 V, -40 C, res and cap low), fs_hot (fs, 1.71 V, 105 C, res and cap low).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | fs_hot | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| f0 after calibration, whole circuit (MHz) | 1.90 to 2.10 | 1.999 | 2.020 | 2.015 | 2.013 | 1.912 | top | met |
| Calibrated code, whole circuit | | 28 | 38 | 56 | 10 | 30 | top | |
| Reset release to done, whole circuit (us) | | 238.48 | 238.47 | 238.48 | 238.47 | 238.49 | top | |
| f0 at the calibrated code (MHz) | 1.90 to 2.10 | 1.994 | 2.021 | 2.014 | 1.999 | 1.945 | trim | met |
| Calibrated code, transistor oscillator | | 28 | 38 | 56 | 10 | 30 | trim | |
| f0 at the calibrated code, 6 mismatch samples (MHz) | 1.90 to 2.10 | 1.965 to 2.069 | | | | | trim | met |
| Q at the calibrated code | 0.8 to 1.25 | 1.096 | 1.053 | 1.090 | 1.101 | 1.176 | trim | met |
| Q, 6 mismatch samples | 0.8 to 1.25 | 1.045 to 1.150 | | | | | trim | met |
| THD of bp at f0, 5 uA peak (%) | at most 2 | 1.16 | 1.87 | 1.07 | 1.30 | 1.24 | trim | met |
| Supply current, filter mode (mA) | at most 0.8 | 0.706 | | | | | trim | met |
| Oscillator to filter frequency ratio | | 0.901 | 0.892 | 0.898 | 0.896 | 0.927 | trim | |
| Largest f0 step for one code (%) | at most 2.5 | 2.26 | 2.40 | 2.20 | 2.35 | 2.18 | step | met |
| Raw f0 at code 32 (MHz) | reported | 2.087 | 1.903 | 1.650 | 2.738 | 1.984 | step | stretch |
| f0 at codes 0 and 63 (MHz) | | 1.263, 2.742 | 1.136, 2.410 | 1.020, 2.103 | 1.628, 3.644 | 1.243, 2.473 | step | |
| Start-up, codes 0 and 63 (us) | at most 10 | 1.10, 1.27 | 2.00, 1.58 | 1.33, 1.22 | 1.35, 0.96 | 0.68, 0.78 | startup | met |
| Start-up, 8 mismatch samples, codes 0 and 63 (us) | at most 10 | 1.06 to 1.76, 1.25 to 1.30 | | | | | startup | met |
| Kick, codes 0 and 63 (mV) | about 150 | 150, 149 | 149, 149 | 179, 178 | 123, 122 | 247, 266 | startup | |
| Least phase margin of the feedback amplifiers (deg) | at least 45 | 53.7 | 53.4 | 54.9 | 51.4 | 57.5 | loops | met |
| vmid output resistance at 2 MHz (ohm) | | 50 | 39 | 68 | 36 | 98 | loops | |
| Input-referred noise at f0 (pA/rtHz) | at most 10 | 23.1 | | | | | noise | stretch, missed |
| Calibration time on the model (us) | at most 400 | 238.47 | 238.47 | 238.47 | 238.47 | 238.47 | model | met |
| Model against transistors, codes 8 and 40 (%) | at most 3 | 0.59 | 2.08 | 0.72 | 0.55 | 1.25 | model | met |
| Model fit, fc (MHz) and k | | 1.866, 0.747 | 1.664, 0.708 | 1.474, 0.695 | 2.420, 0.777 | 1.809, 0.648 | model | |
| Q of the core alone, equal bias currents | 0.8 to 1.25 | 1.091 | 1.045 | 1.072 | 1.113 | 1.123 | core | met |
| Logic testbench failures | 0 | 0 | | | | | logic | met |
| Outputs unknown after reset | 0 | 0 | | | | | logic_reset | met |
| Flow violations | 0 | 0 | | | | | flow | met |
| Worst setup and hold slack, slow and fast corners (ns) | at least 0 | 93.99, 0.142 | | | | | flow | met |

The drawn core passes DRC (Magic's full rules and the PDK's KLayout deck) and LVS, and its planted fault fails LVS: `signoff/core.toml` ends SIGNOFF PASS. `signoff/wescaf.toml` ends SIGNOFF OPEN with its three planted faults caught. Its open items are the rows of the second, 200 kHz range, which is not built, and they stand in `signoff/pending`. Wescaf as specified is therefore not signed off. The noise row is a stretch goal, printed and not gated. The run took 92.5 CPU minutes, against 110.6 for commit 3981315 with four corners, run beside it on the same machine (`doc/ci_time.md`). The open cases of the design review (H1 under mismatch at fs_hot, R5, R8 to R13, H3 and H5) stand in `signoff/pending` too.

## Use

Two commands do all the set-up and work:

| Command | Does |
|---|---|
| `make` | Runs the whole circuit at typical (analog blocks as transistors, the logic in co-simulation through ngspice's d_cosim and Icarus): a full calibration, then the band-pass f0 from three tones. It prints the code, the time to done and f0. |
| `make test` | Runs the tests of the project's own measurement and netlist code, draws and extracts the core, then runs `signoff run` whole on `signoff/core.toml` and `signoff/wescaf.toml`, prints the wall time of each bench and the pending list. This is what CI runs (`.ci/run`), which also prints its CPU total. |

Other targets: `make layout` (the core's GDS in build/layout), `make extract` (its extraction with the fingers joined), `make doc/layout.png` (the layout picture), `make crossings` (the shortest benches at the crossings, outside CI), `make logic` (logic testbench and reset test), `make flow` (OpenROAD flow of the logic), `make cosim-check` (the logic in co-simulation against a fixed oscillator, run by hand).

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. It judges what the project builds against the locked limits, at the corners tt, ss_cold, ss_hot, ff_cold and fs_hot, with fixed-seed mismatch at tt. The rows of the second, 200 kHz range run the same benches with the deck parameter range = 1, and every bench stops at range 1 with an error until that range is built. There are two configurations. `signoff/core.toml` (kind analog, including `signoff/core.limits.toml`) checks the drawn core's DRC and LVS, its extraction, its layout fault and the Q of the core alone. `signoff/wescaf.toml` (kind models, including `signoff/wescaf.limits.toml`) holds every other row, with the core simulated from its extraction and the other blocks from their schematics. Both limit files are unchanged copies of the locked ones. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, each with its reason.

## Layout of the repository

| Folder | Holds |
|---|---|
| ip/ | One hand-written subcircuit a file; `dac.spice` is generated by `dac_gen.py` beside it |
| layout/ | Magic Tcl script of the core, its extraction configuration, the finger-joining script and the picture script |
| rtl/, model/, tb/ | Calibration logic, real-number model, SystemVerilog testbenches |
| bench/ | ngspice decks, their measurement scripts and the command benches |
| flow/ | OpenROAD configuration and constraints of the logic |
| signoff/ | Configurations, the copied lock and the pending list |
| doc/ | Datasheet, design review table, design failures, headroom table |
| tests/ | Tests of the measurement code, planted faults, cases and fixtures |
| runs/ | Records of design attempts |

## Tools

ngspice 45, Icarus Verilog 13, Yosys with read_slang, the OpenROAD flow scripts, Magic, Netgen, KLayout and the sky130A PDK are used where they are installed on the machine. `.ci/run` installs make, patch, NumPy and pytest where they are missing.
