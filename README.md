# ermquietrail hybrid LDO

A hybrid low-dropout regulator hard IP for IHP SG13G2 (sg13_lv devices only). It supplies 0.9 V at
0.2 to 2 mA from a 1.1 to 1.32 V rail over -20 to 85 C, for a DSP domain beside an electrode front end.
Two loops share one output node and a 200 pF cap_cmim bank, and they are separated by voltage error
rather than by frequency. An output-pole-dominant analog loop regulates alone while VOUT lies within
60 mV of 0.9 V. Outside that band, two clocked StrongARM comparators set a flag and a 100 MHz
controller steps a 64-unit PMOS array until VOUT returns, then releases it one unit at a time.

```
 VIN ──┬──────────────┬────────────────────────────┬────────────┐
       │         ┌────┴────┐                  ┌────┴────┐       │
 VREF ─┤R        │  bias   │                  │ 64-unit │◄── EN[63:0] ──┐
 0.3 V │         └──┬───┬──┘                  │  array  │       │       │
       ├─RC─► OTA ──┴──►buffer──► pass PMOS ──┴────┬────┴──► VOUT ─┴─ 200 pF
       │      ▲ fb                                 │               │
       │      └──── fb divider (rppd) ◄────────────┤               │
       │                                           │               │
       │      ┌──── threshold ladder (rppd) ◄──────┘               │
       │      │ tlo            │ thi                               │
       ├─RC─► cmp_lo           cmp_hi ◄──                          │
       │        │ FLAG_LO_IN      │ FLAG_HI_IN                     │
 CLK ──┴─► clk_buf ─────► ldo_ctrl (SystemVerilog) ────────────────┘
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

## Results

FIGURES

## Use

Two commands do everything on a fresh machine of this project's kind (ngspice 45, xschem, Icarus
Verilog, Yosys and the ihp-sg13g2 kit under `PDK_ROOT`, as the machine provides them):

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics, builds the controller's views, and runs the whole regulator at the typical corner through the function and step benches, printing their figures |
| `make test` | builds everything, runs the Python tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what the tests need and calls `make test`.

The sign-off tool `signoff` is required. It is installed on the machine and is not part of this
repository. It runs every bench of `signoff/hybrid_ldo.toml` at the corners and mismatch samples
that the locked limits name, and holds each figure to the specification. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which also lists every part of the specification that is not built yet.

Other targets: `make blocks` runs every block bench of `benches/blocks` once at its own corner, with
logs in `build/blocks`; `make ctrl` builds the controller's co-simulation and gate-level views.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, ota_fc, buf_sf, pass_pmos, ladder, cap_out, cmp_sa, clk_buf, array_unit |
| `spice/` | ldo_core, pmos_array, ldo_analog and hybrid_ldo, and the controller's co-simulation view |
| `rtl/` | the controller ldo_ctrl |
| `benches/` | sign-off benches; `benches/common/` holds their shared sources and fixtures |
| `benches/blocks/` | block benches used while designing |
| `ermquietrail/` | waveform measurements for the benches, and the gate-level netlist writer |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, simulator throughput and design notes |
