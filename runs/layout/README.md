# Drawn core runs

Runs made while drawing the core with `layout/core.tcl`. No circuit in ip/ changed in them except the capacitor units of `ip/core.spice` (18 of 28.7 um in place of 16 of 30.5 um), so they carry no patches. Each step is a change of the layout script, checked with the commands below.

| Step | Command | Figures |
|---|---|---|
| First drawing | `make layout`, `signoff extract signoff/core.toml core` | LVS: two nb units unconnected, because the nb bar started above the two lowest array rows |
| nb bar down to the lowest row | same | LVS match |
| First DRC | `signoff run signoff/core.toml --only drc` | 157 LU.3 (pmos more than 15 um from an n-tap), 760 diff/tap.10 |
| n-tap columns between the pmos | same | 752 diff/tap.10 at the p-taps of the isolated p-wells |
| Deep n-well and ring drawn before the taps | same | 0 errors |
| Core Q, Magic's netlist | `signoff sim signoff/core.toml core --corner C`, with `--schematic` | see the Checks table of doc/layout.md |
| Startup at tt, code 0, one run | `signoff sim CONFIG startup --corner tt --samples 0 --at code=0 -j 1` on copies of signoff/wescaf.toml under build/ | 199 s on Magic's netlist, 157 s with joined fingers, 117 s schematic; toggle 1.781 us on both extractions, 1.621 us schematic |
| Trim, joined fingers, target 115 | `signoff sim CONFIG trim --corner C --samples 0 -j 1 --out DIR` | tt: code 34, f0 2.133 MHz, Q 1.157, THD 0.89 %, ratio 0.849. ss_cold: 45, 2.152, 1.137, 1.89 %, 0.842. ss_hot: 63, 2.104, 1.144, 0.58 %, 0.857. ff_cold: 15, 2.177, 1.172, 1.07 %, 0.830 |
| zu, zl and zp2 stitched at their own drops | same, target 115 | tt: code 31, f0 2.096, Q 1.142, THD 1.48 %, ratio 0.859. ss_cold: 41, 2.106, 1.122, 2.18 %, 0.855. ss_hot: 60, 2.098, 1.131, 1.19 %, 0.863. ff_cold ran past 20 minutes on the loaded machine |
| ncmp tracks between vdd and vss | same, target 115 | tt: code 31, f0 2.073, Q 1.166, THD 0.96 %, ratio 0.868. ss_cold: 41, 2.092, 1.139, 1.80 %, 0.861 |

The target count moved to 111 from the last two rows. All figures are from the extracted core unless marked schematic, and every trim run above shared the machine with other simulations.
