# ermquietrail hybrid LDO

A hybrid low-dropout regulator hard IP for IHP SG13G2 (sg13_lv devices only). It supplies 0.9 V at
0.2 to 2 mA from a 1.1 to 1.32 V rail over -20 to 85 C, for a DSP domain beside an electrode front end.
Two loops share one output node and a 200 pF cap_cmim bank, and they are separated by voltage error
rather than by frequency. An output-pole-dominant analog loop regulates alone while VOUT lies within
60 mV of 0.9 V. Outside that band, two clocked StrongARM comparators behind static preamplifiers set
a flag and a 100 MHz controller steps a 64-unit PMOS array until VOUT returns, then releases it one
unit at a time.

```
 VIN ──┬──────────────┬──────────────────────────────────┬─────────────┐
       │         ┌────┴────┐                        ┌────┴────┐        │
 VREF ─┤R        │  bias   ├──► array_bias ─ VLOW ─►│ 64-unit │◄── EN[63:0] ──┐
 0.3 V │         └──┬───┬──┘                        │  array  │        │       │
       │   ┌────────┴───┴── ldo_core (drawn) ──┐    └────┬────┘        │       │
       ├─RC┼─► OTA ──► shunt-feedback ──► pass ┼─────────┴──► VOUT ────┴─ 200 pF
       │   │   ▲ fb    buffer          PMOS    │              │                │
       │   └───┼───────────────────────────────┘              │                │
       │       └──── fb divider (rppd) ◄──────────────────────┤                │
       │      ┌───── threshold ladder (rppd) ◄────────────────┘                │
       │      │ tlo            │ thi                                           │
       ├─RC─► cmp_lo           cmp_hi      (preamplifier and StrongARM each)   │
       │        │ FLAG_LO_IN      │ FLAG_HI_IN                                 │
 CLK ──┴─► clk_buf ─────► ldo_ctrl (SystemVerilog) ────────────────────────────┘
                          OVERRIDE, CODE_IN[6:0] ─► COUNT[6:0], FLAG_LO, FLAG_HI
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.1 to 1.32 V, also the controller's supply |
| VSS | supply | ground |
| VOUT | output | 0.9 V, 0.2 to 2 mA |
| VREF | input | 0.3 V reference, from a source of about 10 kOhm |
| CLK | input | 100 MHz controller and comparator clock |
| RST_N | input | asynchronous reset, active low, released synchronously |
| OVERRIDE | input | loads CODE_IN into the array code every cycle |
| CODE_IN[6:0] | input | forced code, 0 to 64; 65 to 127 clamp to 64 |
| COUNT[6:0] | output | array code in use |
| FLAG_LO, FLAG_HI | output | registered comparator flags, VOUT below 0.84 V and above 0.96 V |

## Blocks

| Block | Form | Design |
|---|---|---|
| ldo_core | SPICE, drawn in Magic | ota_fc, buf_sf and pass_pmos as one cell, 9,107 um2, with the pass device on wide buses and TopMetal1 pins (`doc/ldo_core_layout.md`); every bench of the regulator but the saturation bench simulates its extracted netlist |
| ota_fc | xschem | PMOS-input folded cascode, input pair 100u/0.8u, the fold's NMOS sinks as its mirror so that the output is referred to VSS and the pass gate follows VIN, sources of 15u/1.8u from the bias with 12.5 kOhm in the x side's drain, a 0.3-unit trim source into the diode, an output cascode biased from a sink and cascode replica stack, and an R-C branch of 22.5 kOhm and 3 pF that sets the mid-band gain (`doc/notes/psrr-gate-against-vin.md`) |
| buf_sf | xschem | NMOS common-source stage into a PMOS diode at 1:56 of the pass device, with a shunt loop that senses the pass gate and returns current to it, a standing current for light-load gm and a clamp that holds the OTA's R-C branch 0.15 V below its no-load level |
| pass_pmos | xschem | 140u/0.13u in 28 fingers |
| ladder | xschem | compensated rppd divider, fb at 1/3 (23 kOhm at the tap) and a separate threshold string for 0.84 and 0.96 V |
| cmp_sa | xschem | static PMOS preamplifier before a PMOS-input StrongARM and SR latch |
| array_unit, array_bias | xschem | PMOS unit and driver; the drivers' low level comes from a replica unit, 35 to 42 uA a unit over the corners (operating point check of the noise bench with code 28, `doc/notes/array-unit-current-after-bias.md`) |
| bias | xschem | a narrow NMOS diode at high current density against a weak-inversion NMOS over rppd, with start-up, for a unit current that holds the loop's crossover within 1.2 times over the corners at 0.2 mA (`doc/notes/bias-loop-gm-spread.md`) |
| clk_buf, cap_out | xschem | clock inverter chain, 199 pF of cap_cmim |
| pmos_array, ldo_analog, hybrid_ldo | SPICE | the levels above the leaves |
| ldo_ctrl | SystemVerilog | step, wait, halve after step-ups, one unit every 5 cycles under a high flag after a hold, hold and release (one unit every 11 cycles), override with clamp |

## Results

The datasheet, `doc/datasheet.rst`, holds the full results with their curves. The table below is
its results table, written by `scripts/datasheet_table.py --markdown` from the report of the sign-off
run that `.ci/run` made on 2026-12-24 in a fresh clone of commit aa81bf6 with an empty HOME
(`signoff run signoff/hybrid_ldo.toml`, corners tt, slow_cold, slow_hot and fast_hot, mismatch
samples as the rows name them; verdict SIGNOFF OPEN, every failure on the pending list; the three
planted faults were caught; 20.5 minutes of wall time and 130.0 CPU-minutes of user and system time
on 8 cores). In every bench of the regulator the core (OTA, buffer and pass device) is its extracted
layout, capacitance only, and every other block is its schematic netlist with estimated wire loads;
the quiescent bench simulates the routed controller as kit cells, and the saturation bench the
core's schematic. The model row compares the Python model with a transistor step at each corner
(`doc/model.rst`); the logic rows run in Icarus (`doc/logic.rst`) and the flow rows come from the
kit's OpenROAD flow (`doc/flow.rst`).

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt | within ±30 mV | 1.25 mV | tt | extracted core, other blocks schematic | pass |
| function | within ±30 mV | 3.115 mV | fast_hot | extracted core, other blocks schematic | pass |
| droop | at most 180 mV | 51.9 mV | fast_hot | extracted core, other blocks schematic | pass |
| overshoot | at most 180 mV | 48.02 mV | fast_hot | extracted core, other blocks schematic | pass |
| ripple | at most 3 mVpp | 0.06154 mVpp | fast_hot | extracted core, other blocks schematic | pass |
| ripple_mismatch | at most 3 mVpp | 0.01225 mVpp | tt sample 5 | extracted core, other blocks schematic | pass |
| noise | at most 80 uVrms | 65.69 uVrms | slow_hot | extracted core, other blocks schematic | pass |
| dc_error | within ±30 mV | -6.077 mV | slow_cold vdd=1.1 sample 1 | extracted core, other blocks schematic | pass |
| psrr | at least 30 dB | 48.18 dB | fast_hot vdd=1.1 | extracted core, other blocks schematic | pass |
| phase_margin | at least 45 deg | 50.76 deg | fast_hot | extracted core, other blocks schematic | pass |
| quiescent | at most 250 uA | 214.7 uA | tt | extracted core, other blocks schematic | pass |
| startup | at most 5 us | 0.1364 us | fast_hot | extracted core, other blocks schematic | pass |
| readback | at most 0 codes | 0 codes | tt | extracted core, other blocks schematic | pass |
| flag_low | within ±10 mV | -2.373 mV | tt | extracted core, other blocks schematic | pass |
| flag_high | within ±10 mV | 4.261 mV | tt | extracted core, other blocks schematic | pass |
| model_droop | at most 20 % | 6.516 % | tt | model against transistors | pass |
| logic_bench | at most 0 checks | 0 checks | tt | RTL in Icarus | pass |
| logic_reset | at most 0 outputs | 0 outputs | tt | RTL and netlist in Icarus | pass |
| setup_slack_slow | at least 0 ns | 0.1525 ns | tt | routed netlist (OpenROAD) | pass |
| setup_slack_fast | at least 0 ns | 1.696 ns | tt | routed netlist (OpenROAD) | pass |
| hold_slack_slow | at least 0 ns | 0.4046 ns | tt | routed netlist (OpenROAD) | pass |
| hold_slack_fast | at least 0 ns | 0.1345 ns | tt | routed netlist (OpenROAD) | pass |
| route_violations | at most 0 violations | 0 violations | tt | routed netlist (OpenROAD) | pass |
| droop_stretch | at most 120 mV | 51.9 mV |  | extracted core, other blocks schematic | met, stretch |
| recovery | at most 300 ns | 96.66 ns |  | extracted core, other blocks schematic | met, stretch |
| array_acts_tt | at least 1 changes | 0 changes | tt | extracted core, other blocks schematic | fail, pending |
| release_acts_tt | at least 1 changes | 27 changes | tt code=40 | extracted core, other blocks schematic | pass |
| ripple_code | at most 0 units | 0 units | tt code=28 | extracted core, other blocks schematic | pass |
| release_low_flags | at most 0 flags | 0 flags | tt code=28 | extracted core, other blocks schematic | pass |
| release_low_flags_mismatch | at most 0 flags | 0 flags | tt code=28 to_zero=0 sample 1 | extracted core, other blocks schematic | pass |
| release_dip | at most 25 mV | 35.22 mV | fast_hot code=40 | extracted core, other blocks schematic | fail, pending |
| release_dip_mismatch | at most 25 mV | 29.44 mV | tt code=28 to_zero=0 sample 1 | extracted core, other blocks schematic | fail, pending |
| step_low_flags | at most 0 flags | 0 flags | tt | extracted core, other blocks schematic | pass |
| droop_band | at most 40 mV | 51.9 mV | fast_hot | extracted core, other blocks schematic | fail, pending |
| step_short_droop | at most 180 mV | 49.27 mV | slow_hot sample 1 | extracted core, other blocks schematic | pass |
| step_short_overshoot | at most 180 mV | 31.66 mV | tt sample 1 | extracted core, other blocks schematic | pass |
| step_short_low_flags | at most 0 flags | 0 flags | tt sample 1 | extracted core, other blocks schematic | pass |
| step_margin | at least 0 mV | 11.13 mV | slow_hot sample 4 | extracted core, other blocks schematic | pass |
| flag_steps | at most 0 codes | 0 codes | tt | extracted core, other blocks schematic | pass |
| flag_inband | at most 0 flags | 0 flags | tt | extracted core, other blocks schematic | pass |
| psrr_aim | at least 36 dB | 48.18 dB | fast_hot vdd=1.1 | extracted core, other blocks schematic | pass |
| noise_aim | at most 70 uVrms | 65.69 uVrms | slow_hot | extracted core, other blocks schematic | pass |
| phase_margin_aim | at least 50 deg | 50.76 deg | fast_hot | extracted core, other blocks schematic | pass |
| gate_follow | at least 0.65 V/V | 1.021 V/V | slow_hot vdd=1.1 | extracted core, other blocks schematic | pass |
| quiescent_corners | at most 250 uA | 247.3 uA | fast_hot | extracted core, other blocks schematic | pass |
| saturation | at least 30 mV | 33.13 mV | fast_hot | schematic core and blocks | pass |
| pass_saturation | at least 0 mV | -55.39 mV | slow_hot | schematic core and blocks | fail, pending |

Five rows are listed misses in `signoff/pending`: array_acts_tt (a specified step stays inside the
band by design), droop_band (39.5 to 51.9 mV over the four corners against 40 mV,
`doc/notes/droop-band-40mv.md`), release_dip and release_dip_mismatch (0.3 to 35.2 mV at the
corners and 22.0 to 29.4 mV over the five tt samples, against 25 mV, with no low flag anywhere,
`doc/notes/release-paced-step-down.md`), and pass_saturation (the pass device is 55.4 mV into triode
at slow_hot and 13.6 mV at slow_cold at 2 mA and the 0.2 V dropout,
`doc/notes/pass-device-triode-at-dropout.md`). PSRR at 10 kHz and 1.1 V is 48.2 to 51.9 dB at the
four corners, with the pass gate following VIN by 0.83 to 1.02 V/V
(`doc/notes/psrr-gate-against-vin.md`); the quiescent current is 214.7 uA at tt and at most
247.3 uA (fast_hot) at every corner.

In the same run the drawn core on its own (`signoff run signoff/ldo_core.toml`, SIGNOFF PASS,
extracted with wire resistance) passes DRC and LVS with an area of 9,107 um2, its input offset in
closed loop lies within -1.57 to +2.52 mV over 20 mismatch samples, and its VOUT moves -2.2, -3.1, -7.3 and -2.9 mV from
0.2 to 2.6 mA at tt, slow_cold, slow_hot and fast_hot (row load_regulation, at most 10 mV).
Every unmet row and every part not built yet is listed with its reason in `signoff/pending`.

## Use

Two commands do everything on a fresh machine of this project's kind (ngspice 45, xschem, Icarus
Verilog, Yosys and the ihp-sg13g2 kit under `PDK_ROOT`, as the machine provides them):

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics, builds the controller's views, and runs the whole regulator at the typical corner through the function and step benches, printing each of their rows with its figures; it exits 0 when every row was measured and each missed row is listed in `signoff/pending` (now array_acts_tt and droop_band), and non-zero otherwise |
| `make test` | builds everything (the controller's OpenROAD flow too), runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what the tests need and calls `make test`.

The sign-off tool `signoff` is required. It is installed on the machine and is not part of this
repository. It runs every bench of `signoff/hybrid_ldo.toml` at the corners and mismatch samples
that the locked limits name, and holds each figure to the specification. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which also lists every part of the specification that is not built yet.

Other targets: `make blocks` runs every block bench of `benches/blocks` once, and each `*_tt` deck also at slow_cold, slow_hot and fast_hot through `scripts/corner_deck.py`, with
logs in `build/blocks`; `make crossings` runs each block's shortest bench at the corner crossings
that the sign-off corners leave out (`doc/crossings.rst`); `make ctrl` builds the controller's co-simulation and gate-level views;
`make layout` draws the analog loop's core in Magic (`doc/ldo_core_layout.md`), and
`signoff run signoff/ldo_core.toml` checks it.
`make flow` takes the controller through the kit's OpenROAD flow (`doc/flow.rst`) and converts the
routed netlist for the quiescent bench, and `make build` runs it. `make model-map` runs the model
bench at each corner and maps the release and the droop with the fitted model (`doc/model.rst`).
`make budget` splits the quiescent current by block at the four corners into
`doc/current_budget.rst`, which the datasheet includes.
`make plots` draws the datasheet curves into `doc/plots` from the last whole sign-off run in
`build/signoff/hybrid_ldo`, and `scripts/datasheet_table.py` writes the datasheet's results table
from that run's report.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, ota_fc, buf_sf, pass_pmos, ladder, cap_out, cmp_sa, clk_buf, array_unit, array_bias |
| `spice/` | ldo_core, pmos_array, ldo_analog and hybrid_ldo, and the controller's co-simulation view |
| `layout/` | the Magic script that draws ldo_core |
| `rtl/` | the controller ldo_ctrl |
| `benches/` | sign-off benches; `benches/common/` holds their shared sources and fixtures |
| `benches/blocks/` | block benches used while designing |
| `ermquietrail/` | waveform measurements for the benches, the wire resistance of the core's load path, the gate-level netlist writer, the model of both loops and its characterisation, and the controller's reference model and logic benches |
| `flow/` | the controller's OpenROAD configuration, constraints and flow script |
| `scripts/` | block deck corners, the layout picture, the datasheet curves and table |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, model, logic and flow descriptions, simulator throughput and design notes |
