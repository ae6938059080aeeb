# ldo_ctrl controller

The controller sets the number of enabled units of the 64-unit PMOS array while VOUT is outside the band of the analog loop. Every register acts on the falling edge of CLK. The comparators decide on the rising edge and hold their result, so the flag inputs are stable at the falling edge and the next-state logic uses them directly. The registered flags drive the FLAG_LO and FLAG_HI pins only.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz clock |
| RST_N | in | reset, asserted asynchronously, released on the second falling edge |
| FLAG_LO_IN, FLAG_HI_IN | in | comparator results (VOUT below 0.84 V, above 0.96 V) |
| OVERRIDE | in | loads the code from CODE_IN |
| CODE_IN[6:0] | in | forced code, values above 64 are clamped to 64 |
| EN[63:0] | out | thermometer code, EN[i] is high when the code is above i |
| COUNT[6:0] | out | the code, 0 to 64 |
| FLAG_LO, FLAG_HI | out | registered flag inputs |

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| S0 | 4 | first step of a low-flag sequence |
| SMAX | 16 | largest step |
| D | 8 | samples held after the flags clear |
| R | 11 | samples per unit during release, about the light-load recovery of the analog loop |
| W | 1 | samples ignored after each step-up or halving |
| P | 5 | samples between unit steps under a high flag after a hold, about the 50 ns that the array takes to settle |

## Operation

The code changes at each falling edge by the first matching rule below. The wait and pace counters count down by one in every sample in which a rule does not load them.

| Condition | Code | Other state |
|---|---|---|
| OVERRIDE | min(CODE_IN, 64) | step, wait, climbing and pace cleared |
| FLAG_LO_IN, wait zero | min(code + step, 64) | step doubles up to SMAX, wait loaded with W, climbing set |
| FLAG_HI_IN, climbing set, wait zero | code >> 1 | step back to S0, wait loaded with W |
| FLAG_HI_IN, climbing clear, pace zero, code above zero | code - 1 | step back to S0, pace loaded with P - 1 |
| a flag set, none of the above | held | step back to S0 under FLAG_HI_IN |
| no flag, hold timer running | held | timer counts down |
| no flag, hold timer zero, code above zero | code - 1 | timer loaded with R - 1, climbing cleared |

Every sample with a flag or OVERRIDE also loads the hold timer with D, and climbing is cleared whenever the code reaches zero.

A low flag held from code 0 gives 4, 4, 12, 12, 28, 28, 44, 44, 60, 60, 64. A low flag wins over a high flag. After the flags clear, the code is held for D samples, the first unit is removed at sample D + 1 and one more every R samples. Release after OVERRIDE follows the same hold and release from the forced code, so the hand-over has no step.

Climbing records that the code was last raised by a low flag and has not been released since. A high flag halves the code only while climbing is set, so a high flag right after the step-ups to 28 gives 28, 14, 14, 7, 7, 3, 3, 1, 1, 0. A high flag that follows a hold (a forced code, or a code whose hold has run out so that the release has begun) removes one unit at its first sample and one more every P samples instead, so a forced 28 released into a high flag reads 27 for five samples, then 26, 25 and so on. One halving of a held code removes more current than the analog loop can take over while its pass device comes out of cut-off, and VOUT would fall through the low threshold. The pace counter is not cleared when the flag drops, so unit steps stay at least P samples apart through a gap in the flag.

## Registers and clock gating

| Register | Bits | Clock |
|---|---|---|
| reset synchroniser | 2 | free running |
| FLAG_LO, FLAG_HI | 2 | free running |
| code | 7 | gated |
| step exponent | 2 | gated |
| wait counter | 1 | gated |
| hold and release timer | 4 | gated |
| climbing | 1 | gated |
| pace counter | 3 | gated |

The kit has rising-edge flip-flops only, so the registers take the rising edge of the inverted clock. The gate is `sg13g2_lgcp_1` on the inverted clock. Its latch is open while CLK is high, which is when the flag inputs settle after the comparator decision, and closed while the gated clock pulse is high. The enable is OVERRIDE, either raw flag input, or any gated register that is not zero, the climbing bit and the pace counter included. When every term is zero the next state equals the present state, so closing the gate changes no behaviour.

## Views

| View | File | Made by |
|---|---|---|
| RTL | rtl/ldo_ctrl.sv, rtl/ldo_ctrl_clock_gate.sv | hand |
| co-simulation | spice/ldo_ctrl_cosim.spice with build/ctrl/ldo_ctrl.vvp | `make build/ctrl/ldo_ctrl.vvp` |
| gate level | build/ctrl/ldo_ctrl_syn.v | `make build/ctrl/ldo_ctrl_syn.v` (scripts/synth_ctrl.tcl) |
| transistor | build/ctrl/ldo_ctrl_cells.spice | `make build/ctrl/ldo_ctrl_cells.spice` (ermquietrail/cellnet.py) |
| routed, transistor | build/ctrl/ldo_ctrl_routed.spice | `make flow` (flow/flow.py, then ermquietrail/cellnet.py, see doc/flow.rst) |

The co-simulation view references the compiled model as `$ROOT/build/ctrl/ldo_ctrl.vvp`, and `$ROOT` must be replaced by the repository path before ngspice reads it. Its logic levels are 0 and `{vdd}`, referred to ground, so a testbench must tie VSS to ground. `make ctrl` builds every generated view but the routed one, and `pytest tests/test_ctrl_rtl.py tests/test_cellnet.py` runs the directed bench and the netlist converter tests. The reference model, the random bench and the reset test are described in doc/logic.rst.
