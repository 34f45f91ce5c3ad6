# Wescaf

Wescaf is a self-calibrating current-mode band-pass biquad for the current-output front end of a sensor chip, on SKY130. After a start-up calibration it holds a 2.00 MHz centre frequency within 5 percent at a Q of 1 at the supply and temperature of that calibration, anywhere from 1.71 to 1.89 V and from -40 to 105 C. One current controlled current differencing current copy conveyer (CC-CDCCC) with two grounded 30 pF MIM capacitors forms the filter. At reset the same conveyer and capacitors are rewired into a quadrature oscillator, whose frequency the calibration logic counts while it searches the bias DAC code, so every device that sets f0 is trimmed in place.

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

Figures from the sign-off run of `.ci/run` on a clean clone of commit bf74e2b (configurations `signoff/core.toml` and `signoff/wescaf.toml`). Every bench simulates the core (conveyer and capacitors) from its extracted layout, with the fingers of each device joined as in the schematic, and the other blocks from their schematics. signoff's own tables call these figures "on the schematic", because a configuration of kind models does not tell extracted cells apart. The bench and corner of each figure are given. Corners: tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C, res and cap high), ss_hot (1.71 V, 105 C, res and cap high), ff_cold (1.89 V, -40 C, res and cap low), fs_hot (fs, 1.71 V, 105 C, res and cap low).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | fs_hot | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| f0 after calibration, whole circuit (MHz) | 1.90 to 2.10 | 2.001 | 2.004 | 2.009 | 2.015 | 1.964 | top | met |
| Calibrated code, whole circuit | | 28 | 35 | 54 | 10 | 31 | top | |
| Reset release to done, whole circuit (us) | | 238.49 | 238.48 | 238.48 | 238.48 | 238.48 | top | |
| f0 at the calibrated code (MHz) | 1.90 to 2.10 | 1.994 | 2.008 | 2.016 | 2.001 | 1.974 | trim | met |
| Calibrated code, transistor oscillator | | 28 | 35 | 54 | 10 | 31 | trim | |
| f0 at the calibrated code, 6 mismatch samples (MHz) | 1.90 to 2.10 | 1.963 to 2.053 | | | | | trim | met |
| Q at the calibrated code | 0.8 to 1.25 | 1.085 | 1.067 | 1.115 | 1.096 | 1.129 | trim | met |
| Q, 6 mismatch samples | 0.8 to 1.25 | 1.034 to 1.177 | | | | | trim | met |
| THD of bp at f0, 5 uA peak (%) | at most 2 | 1.35 | 1.81 | 1.61 | 1.32 | 1.71 | trim | met |
| Supply current, filter mode (mA) | at most 0.8 | 0.768 | | | | | trim | met |
| Oscillator to filter frequency ratio | | 0.903 | 0.899 | 0.899 | 0.897 | 0.912 | trim | |
| Largest f0 step for one code (%) | at most 2.5 | 2.26 | 2.42 | 2.20 | 2.33 | 2.20 | step | met |
| Raw f0 at code 32 (MHz) | reported | 2.088 | 1.943 | 1.659 | 2.739 | 1.994 | step | stretch |
| f0 at codes 0 and 63 (MHz) | | 1.264, 2.751 | 1.148, 2.532 | 1.020, 2.141 | 1.633, 3.646 | 1.239, 2.527 | step | |
| Start-up, codes 0 and 63 (us) | at most 10 | 1.10, 1.25 | 1.95, 1.48 | 1.34, 1.19 | 1.34, 0.95 | 0.71, 0.78 | startup | met |
| Start-up, 8 mismatch samples, codes 0 and 63 (us) | at most 10 | 1.03 to 1.68, 0.93 to 1.28 | | | | | startup | met |
| Kick, codes 0 and 63 (mV) | about 150 | 148, 147 | 140, 137 | 176, 176 | 122, 121 | 136, 144 | startup | |
| Least phase margin of the feedback amplifiers (deg) | at least 45 | 58.3 | 60.6 | 60.0 | 55.7 | 57.9 | loops | met |
| vmid output resistance at 2 MHz (ohm) | | 50 | 39 | 68 | 36 | 96 | loops | |
| Input-referred noise at f0 (pA/rtHz) | at most 10 | 23.8 | | | | | noise | stretch, missed |
| Calibration time on the model (us) | at most 400 | 238.47 | 238.47 | 238.47 | 238.47 | 238.47 | model | met |
| Model against transistors, codes 8 and 40 (%) | at most 3 | 0.61 | 1.31 | 0.90 | 0.42 | 1.49 | model | met |
| Model fit, fc (MHz) and k | | 1.870, 0.751 | 1.719, 0.754 | 1.490, 0.712 | 2.422, 0.781 | 1.787, 0.679 | model | |
| Q of the core alone, equal bias currents | 0.8 to 1.25 | 1.078 | 1.043 | 1.063 | 1.097 | 1.120 | core | met |
| Logic testbench failures | 0 | 0 | | | | | logic | met |
| Outputs unknown after reset | 0 | 0 | | | | | logic_reset | met |
| Flow violations | 0 | 0 | | | | | flow | met |
| Worst setup and hold slack, slow and fast corners (ns) | at least 0 | 93.99, 0.142 | | | | | flow | met |

The 200 kHz range (range 1), from the same run:

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | fs_hot | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| f0 at the calibrated code (MHz) | 0.190 to 0.210 | 0.2040 | 0.1996 | 0.2005 | 0.2085 | 0.1927 | trim | met |
| Calibrated code and count | | 18, 150 | 53, 149 | 31, 149 | 8, 150 | 9, 149 | trim | |
| f0 at the calibrated code, 6 mismatch samples | 0.190 to 0.210 | two samples stop oscillating | | | | | trim | not met |
| Q at the calibrated code | 0.8 to 1.25 | 1.015 | 1.024 | 1.005 | 1.048 | 0.889 | trim | met |
| Q, 6 mismatch samples | 0.8 to 1.25 | two samples stop oscillating | | | | | trim | not met |
| Oscillator to filter frequency ratio | | 1.042 | 1.071 | 1.068 | 1.023 | 1.113 | trim | |
| Largest f0 step for one code (%) | at most 2.5 | 1.79 | 1.77 | 1.80 | 1.75 | 2.19 | step | met |
| Raw f0 at code 32 (MHz) | reported | 0.2409 | 0.1623 | 0.2027 | 0.2832 | 0.2708 | step | stretch |
| f0 at codes 0 and 63 (MHz) | | 0.1548, 0.3184 | 0.1044, 0.2172 | 0.1300, 0.2697 | 0.1830, 0.3766 | 0.1611, 0.3712 | step | |
| Whole circuit, calibration time and model agreement | | | | | | | top, model | not built |

The drawn core passes DRC (Magic's full rules and the PDK's KLayout deck) and LVS, and its planted fault fails LVS: `signoff/core.toml` ends SIGNOFF PASS. `signoff/wescaf.toml` ends SIGNOFF OPEN with its three planted faults caught and 22 of its 27 rows met. The open rows are those of range 1 whose logic and model are not built (function_low_typical, calibration_time_low, model_agreement_low) and its two mismatch rows, in which two of six samples at tt stop oscillating. They stand in `signoff/pending`, and Wescaf as specified is therefore not signed off. The noise row is a stretch goal, printed and not gated. The run took 90.1 CPU minutes, against 81.2 for commit 3981315 with four corners and range 0 alone, run beside it on the same machine (`doc/ci_time.md`). The open cases of the design review (H1 under mismatch at tt, R5, R8 at two crossings, R9 to R13, and THD at the crossing xsf_cold of H5) stand in `signoff/pending` too. The runs at the crossings of the specification's ranges are in `doc/crossings.md`, and the records of range 1 outside CI in `runs/lowrange/README.md`.

## Use

Two commands do all the set-up and work:

| Command | Does |
|---|---|
| `make` | Runs the whole circuit at typical (analog blocks as transistors, the logic in co-simulation through ngspice's d_cosim and Icarus): a full calibration, then the band-pass f0 from three tones. It prints the code, the time to done and f0. |
| `make test` | Runs the tests of the project's own measurement and netlist code, draws and extracts the core, then runs `signoff run` whole on `signoff/core.toml` and `signoff/wescaf.toml`, prints the wall time of each bench and the pending list. This is what CI runs (`.ci/run`), which also prints its CPU total. |

Other targets: `make layout` (the core's GDS in build/layout), `make extract` (its extraction with the fingers joined), `make doc/layout.png` (the layout picture), `make crossings` (the shortest benches at the crossings, outside CI), `make logic` (logic testbench and reset test), `make flow` (OpenROAD flow of the logic), `make cosim-check` (the logic in co-simulation against a fixed oscillator, run by hand). The 200 kHz range has its records outside CI: `make startup-low`, `make thd-low` (the trim bench with a tone), `make headroom-low` and `make ratio-mismatch-low`, each at range 1 (`runs/lowrange/README.md`).

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. It judges what the project builds against the locked limits, at the corners tt, ss_cold, ss_hot, ff_cold and fs_hot, with fixed-seed mismatch at tt. The rows of the second, 200 kHz range run the same benches with the deck parameter range = 1. The trim and step benches run there, and the top and model benches stop at range 1 with an error until the range's logic and model are built. There are two configurations. `signoff/core.toml` (kind analog, including `signoff/core.limits.toml`) checks the drawn core's DRC and LVS, its extraction, its layout fault and the Q of the core alone. `signoff/wescaf.toml` (kind models, including `signoff/wescaf.limits.toml`) holds every other row, with the core simulated from its extraction and the other blocks from their schematics. Both limit files are unchanged copies of the locked ones. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, each with its reason.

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
