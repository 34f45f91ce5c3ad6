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

Figures from the sign-off run of `.ci/run` on a clean clone (configuration `signoff/wescaf.toml`), all from the schematic: no layout has been drawn yet. The bench and corner of each figure are given. Corners: tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 105 C), ff_cold (1.89 V, -40 C).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| f0 after calibration, whole circuit (MHz) | 1.90 to 2.10 | 2.037 | 2.031 | 2.061 | TOP_FF | top | met |
| Calibrated code, whole circuit | | 26 | 36 | 56 | CODE_FF | top | |
| f0 at the calibrated code (MHz) | 1.90 to 2.10 | 2.032 | 2.036 | 2.074 | 2.031 | trim | met |
| f0 at the calibrated code, 6 mismatch samples (MHz) | 1.90 to 2.10 | 1.939 to 2.081 in 5, no figure in 1 | | | | trim | pending |
| Q at the calibrated code | 0.8 to 1.25 | 1.074 | 1.045 | 1.065 | 1.073 | trim | met |
| Q, 6 mismatch samples | 0.8 to 1.25 | 1.041 to 1.098 in 5, no figure in 1 | | | | trim | pending |
| THD of bp at f0, 5 uA peak (%) | under 2 | 0.54 | 1.16 | 0.22 | 1.12 | trim | met |
| Supply current, filter mode (mA) | under 0.8 | 0.549 | | | | trim | met |
| Oscillator to filter frequency ratio | | 0.952 | 0.957 | 0.940 | 0.950 | trim | |
| Largest f0 step for one code (%) | under 2.5 | 2.26 | 2.40 | 2.19 | 2.34 | step | met |
| Raw f0 at code 32 (MHz) | reported | 2.178 | 1.956 | 1.705 | 2.880 | step | stretch |
| f0 at codes 0 and 63 (MHz) | | 1.323, 2.843 | 1.171, 2.456 | 1.062, 2.144 | 1.717, 3.817 | step | |
| Start-up, codes 0 and 63 (us) | under 10 | 1.61, 1.20 | 1.93, 1.52 | 2.01, 1.58 | 1.24, 0.90 | startup | met |
| Start-up, 8 mismatch samples, codes 0 and 63 (us) | under 10 | 1.19 to 1.71 in 12 of 16, 1000 in 4 | | | | startup | pending |
| Kick, codes 0 and 63 (mV) | about 150 | 145, 133 | 145, 143 | 174, 172 | 119, 94 | startup | |
| Least phase margin of the feedback amplifiers (deg) | at least 45 | 58.3 | 58.0 | 59.6 | 56.0 | loops | met |
| vmid output resistance at 2 MHz (ohm) | | 47 | 42 | 61 | 38 | loops | |
| Input-referred noise at f0 (pA/rtHz) | under 10 | 22.2 | | | | noise | stretch, missed |
| Calibration time on the model (us) | under 400 | 238.47 | 238.47 | 238.47 | 238.47 | model | met |
| Model against transistors, codes 8 and 40 (%) | under 3 | 0.67 | 1.79 | 1.27 | 0.52 | model | met |
| Model fit, fc (MHz) and k | | 2.050, 0.740 | 1.829, 0.714 | 1.591, 0.676 | 2.697, 0.775 | model | |
| Logic testbench failures | 0 | 0 | | | | logic | met |
| Outputs unknown after reset | 0 | 0 | | | | logic_reset | met |
| Flow violations | 0 | 0 | | | | flow | met |
| Worst setup and hold slack, slow and fast corners (ns) | at least 0 | 93.99, 0.142 | | | | flow | met |

The model figures come from `signoff sim signoff/wescaf.toml model` at the four corners after its oscillator runs were lengthened to 12 us, because in the clean-clone run the 8 us window held only 8 of the 9 edges needed at ss_hot, code 0. Unmet rows and parts not built yet are listed with their reasons in `signoff/pending`, which CI prints. The run ends SIGNOFF OPEN.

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
