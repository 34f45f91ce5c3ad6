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

The datasheet is `doc/datasheet.md`. The design review table is `doc/design_review.rst`, and design failures met so far are in `doc/design_failures.md`.

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit 5a6bbfb (configuration `signoff/wescaf.toml`), all from the schematic: no layout has been drawn yet. The bench and corner of each figure are given. Corners: tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 105 C), ff_cold (1.89 V, -40 C).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| f0 after calibration, whole circuit (MHz) | 1.90 to 2.10 | 1.994 | 1.976 | 1.988 | 2.003 | top | met |
| Calibrated code, whole circuit | | 23 | 31 | 47 | 6 | top | |
| Reset release to done, whole circuit (us) | | 238.47 | 238.47 | 238.47 | 238.47 | top | |
| f0 at the calibrated code (MHz) | 1.90 to 2.10 | 2.010 | 1.994 | 1.999 | 2.022 | trim | met |
| Calibrated code, transistor oscillator | | 24 | 32 | 48 | 7 | trim | |
| f0 at the calibrated code, 6 mismatch samples (MHz) | 1.90 to 2.10 | 1.977 to 2.036 | | | | trim | met |
| Q at the calibrated code | 0.8 to 1.25 | 1.114 | 1.095 | 1.108 | 1.121 | trim | met |
| Q, 6 mismatch samples | 0.8 to 1.25 | 1.052 to 1.171 | | | | trim | met |
| THD of bp at f0, 5 uA peak (%) | at most 2 | 0.51 | 1.33 | 0.49 | 1.45 | trim | met |
| Supply current, filter mode (mA) | at most 0.8 | 0.571 | | | | trim | met |
| Oscillator to filter frequency ratio | | 0.902 | 0.903 | 0.904 | 0.891 | trim | |
| Largest f0 step for one code (%) | at most 2.5 | 2.26 | 2.39 | 2.19 | 2.34 | step | met |
| Raw f0 at code 32 (MHz) | reported | 2.209 | 1.994 | 1.735 | 2.922 | step | stretch |
| f0 at codes 0 and 63 (MHz) | | 1.341, 2.893 | 1.192, 2.521 | 1.076, 2.207 | 1.743, 3.875 | step | |
| Start-up, codes 0 and 63 (us) | at most 10 | 1.63, 1.21 | 1.92, 1.52 | 2.03, 1.59 | 1.26, 0.92 | startup | met |
| Start-up, 8 mismatch samples, codes 0 and 63 (us) | at most 10 | 1.60 to 1.72, 1.20 to 1.59 | | | | startup | met |
| Kick, codes 0 and 63 (mV) | about 150 | 145, 133 | 145, 143 | 174, 172 | 119, 94 | startup | |
| Least phase margin of the feedback amplifiers (deg) | at least 45 | 58.3 | 58.0 | 59.6 | 56.0 | loops | met |
| vmid output resistance at 2 MHz (ohm) | | 47 | 42 | 61 | 38 | loops | |
| Input-referred noise at f0 (pA/rtHz) | at most 10 | 22.5 | | | | noise | stretch, missed |
| Calibration time on the model (us) | at most 400 | 238.47 | 238.47 | 238.47 | 238.47 | model | met |
| Model against transistors, codes 8 and 40 (%) | at most 3 | 0.55 | 1.70 | 1.13 | 0.50 | model | met |
| Model fit, fc (MHz) and k | | 1.971, 0.741 | 1.758, 0.705 | 1.557, 0.688 | 2.561, 0.770 | model | |
| Logic testbench failures | 0 | 0 | | | | logic | met |
| Outputs unknown after reset | 0 | 0 | | | | logic_reset | met |
| Flow violations | 0 | 0 | | | | flow | met |
| Worst setup and hold slack, slow and fast corners (ns) | at least 0 | 93.99, 0.142 | | | | flow | met |

Every row of the specification that has a transistor bench is met on the schematic. The parts not built yet (the drawn core and its layout fault, the runs at the specification's crossings, the second range) are listed with their reasons in `signoff/pending`, which CI prints. The run of the configuration `signoff/wescaf.toml` (kind models, schematic benches) ends SIGNOFF PASS, with lock, spec (19 of 19 items) and faults (3 of 3) passed; that verdict covers only what this configuration checks. The rows of `signoff/pending` are the project's own keys for parts not built, which no check of this configuration judges, so Wescaf as specified is not signed off until they are built and judged. The noise row is a stretch goal, printed and not gated.

## Use

Two commands do all the set-up and work:

| Command | Does |
|---|---|
| `make` | Runs the whole circuit at typical (analog blocks as transistors, the logic in co-simulation through ngspice's d_cosim and Icarus): a full calibration, then the band-pass f0 from three tones. It prints the code, the time to done and f0. |
| `make test` | Runs the tests of the project's own measurement code, then `signoff run signoff/wescaf.toml` whole, prints the wall time of each bench and the pending list. This is what CI runs (`.ci/run`). |

Other targets: `make logic` (logic testbench and reset test), `make flow` (OpenROAD flow of the logic), `make cosim-check` (the logic in co-simulation against a fixed oscillator, run by hand).

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. It judges what the project builds against the locked limits in `signoff/wescaf.limits.toml` (an unchanged copy of the locked file), at the corners tt, ss_cold, ss_hot and ff_cold, with fixed-seed mismatch at tt. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, each with its reason.

## Layout of the repository

| Folder | Holds |
|---|---|
| ip/ | One hand-written subcircuit a file; `dac.spice` is generated by `dac_gen.py` beside it |
| rtl/, model/, tb/ | Calibration logic, real-number model, SystemVerilog testbenches |
| bench/ | ngspice decks, their measurement scripts and the command benches |
| flow/ | OpenROAD configuration and constraints of the logic |
| signoff/ | Configuration, the copied lock and the pending list |
| doc/ | Datasheet, design review table, design failures, headroom table |
| tests/ | Tests of the measurement code, planted faults, cases and fixtures |
| runs/ | Records of design attempts |

## Tools

ngspice 45, Icarus Verilog 13, Yosys with read_slang, the OpenROAD flow scripts, and the sky130A PDK are used where they are installed on the machine. `.ci/run` installs make, patch, NumPy and pytest where they are missing.
