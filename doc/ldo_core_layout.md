# ldo_core layout

The analog loop's core (ota_fc, buf_sf and pass_pmos) is drawn in Magic as one cell, ldo_core, by
`layout/ldo_core.tcl`. Every transistor comes from the kit's device generator, and the script draws
the wiring itself. `make layout` writes `build/layout/ldo_core.mag`, `build/layout/ldo_core.gds` and
the schematic netlist `build/layout/ldo_core.spice` that the layout is held to, and
`signoff/ldo_core.toml` checks both.

![ldo_core](ldo_core_layout.png)

## Floorplan

Each row holds one generated device, or a few side by side, with all of their fingers, source and
drain strips on metal1 and gate contacts on top. Strips drop to metal2 straps below the row, gates
rise to one or two straps above it, and every strap runs left to a metal3 trunk in the channel at
the left edge, one trunk for each net. The zero resistor and capacitor connect to their trunks on
metal4. Neighbouring rows on the same body net share one guard ring: an n-tap ring on VIN for the
PMOS rows, an n-tap ring on the input pair's own well (tail), and a p-tap ring on VSS for the NMOS
rows.

The rows follow the signal path, so that the OTA's inner nets stay short. The cascodes sit right
below the folding sinks, which sit right below the input pair, and the mirror follows the cascodes in
a second VIN ring with the bias row. The buffer's input devices, the clamp and the cascode bias come
next in a second VSS ring, beside the zero resistor, so that the OTA output (ota) runs only from the
cascode row down to the resistor.

| Row | Fingers, left to right | Finger W/L (um) | Ring |
|---|---|---|---|
| pass | dummy, 20 of the pass device, dummy | 5 / 0.13 | VIN |
| bufp | buf M3, buf M2, buf M7 x2, buf M2, buf M6 | 1.25 / 0.13 | VIN |
| standing | buf M8 x6 | 8 / 2 | VIN |
| tail | M1 x8 | 6 / 2 | VIN |
| pair1 | dummy, M2 x2, M3 x4, M2 x2, dummy | 7.5 / 1.2 | tail |
| pair2 | dummy, M3 x2, M2 x4, M3 x2, dummy | 7.5 / 1.2 | tail |
| sink1, sink4 | dummy, M4 x2, M5 x2, dummy | 7 / 8 | VSS |
| sink2, sink3 | dummy, M5 x2, M4 x2, dummy | 7 / 8 | VSS |
| cas | M6, then M7 | 4 / 0.5 | VSS |
| mirror | M8, M9 x2, M8 | 6 / 1.2 | VIN |
| bias | buf M9, M10 | 4 / 2 | VIN |
| bufn | buf M1, buf M12 | 2 / 0.2 | VSS |
| mirn | buf M4, buf M5, then buf M10, then buf M11 | 1 / 0.5 | VSS |
| vcnn | M11 | 1 / 8 | VSS |

Devices are those of ota_fc unless marked buf (buf_sf). The input pair is a common-centroid array
over two rows, each device in four pairs of fingers that share a drain. The folding sinks are a
common-centroid array over four rows in the same way. A dummy's gate, source and drain are all on
its ring's net. The mirror pair is interleaved without dummies, because with two fingers a device
the interleaved order puts a drain at each end of the row.

The buffer's M2 is the 1:40 copy of the pass device, so it is drawn in the row right below it with
the same length and orientation. M2 and M7 are interleaved between M3 and M6, and every finger of
that row is 1.25 um, so M2 and M7 are two parallel fingers each. M12, the replica of M1, shares M1's
source strip. M4 and M5 share a source, and the clamp pair M10 and M11 follows in the same row as two
more devices, because they have no strip in common. The rppd of the R-C branch is four 12.5 um
segments in series inside its own p-tap ring, and the cap_cmim is 2 x 2 units of 22.35 um.

## Wiring

The two folding nodes (f1, f2) must not couple, nor must the mirror node and the OTA output (x,
ota), because f1 and f2 carry opposite signals and a capacitor from x to ota bypasses the mirror.
Below a row, straps are sorted by net, and a strap on the ring's net runs between two such nets as
far as the longer of them. In the channel a VSS trunk separates f1 from f2 and a VIN trunk separates
x from ota, and an empty track lies between each of f1, f2 and ota and the supply trunk beside it.
Straps below a row are 0.75 um apart, which takes a third off the coupling of neighbours at the
0.6 um pitch of the gate straps. The zero resistor's two free ends are at its top, so the ota trunk
ends near the lowest row that it serves.

Resizing is an edit of the device table at the top of the script (model, total width, length,
fingers and nets) and, where the finger count changes, of the row patterns below it. A "|" in a
pattern starts a new generated device 1.2 um to the right. Within a device the first finger is
turned round when only its drain can be shared with the next finger. A row holds one finger size,
and the script stops when a row mixes sizes, when neighbouring fingers share no strip, or when a
device's fingers in the rows do not add up to its count.

## Ports

Every port is labelled on its metal3 trunk in the top cell.

| Port | Net |
|---|---|
| VIN | supply, sources of the pass device and every PMOS well but the input pair's |
| VSS | ground and substrate |
| REF | OTA non-inverting input |
| FB | OTA inverting input |
| VOUT | pass device drain |
| VBN, VBP | bias from the bias block |

## Results

From `signoff run signoff/ldo_core.toml --only drc,lvs`: DRC has no error in the kit's KLayout
decks, LVS matches the schematic (26 devices after parallel fingers are merged and shorted dummies
dropped, 7 ports), and the cell covers 15355 um2 (90.9 um by 168.9 um).

The extraction (`signoff extract signoff/ldo_core.toml ldo_core`) gives the wiring capacitance below
on the OTA's inner nets, summed over the capacitors of `build/extracted/ldo_core.spice`.

| Net | Wiring | Largest parts | Coupling to its partner |
|---|---|---|---|
| f1 | 41.4 fF | 23.3 fF to VSS, 6.8 fF to tail, 6.6 fF to VBN | 0.5 fF to f2 |
| f2 | 41.1 fF | 22.2 fF to VSS, 6.6 fF to tail, 5.5 fF to VBN | 0.5 fF to f1 |
| x | 12.7 fF | 8.6 fF to VIN, 2.4 fF to VSS | 0.8 fF to ota |
| ota | 11.8 fF | 4.0 fF to VSS, 2.9 fF to VIN, 1.5 fF to the buffer's d | 0.8 fF to x |

Most of the folding nodes' load is the four sink rows, where each of them has a strap of 24 to 44 um
beside the VSS strap. With this drawing the regulator's stability bench
(`signoff sim signoff/hybrid_ldo.toml stability`) gave 43.6 degrees at fast_hot and 2 mA with the
OTA's mid-band resistor at 30 kOhm, below the specification's 45. The resistor was then cut to
25 kOhm, and the same bench at fast_hot gives the margins below.

| Load | Code 0 | Release-start code | Crossover at code 0 |
|---|---|---|---|
| 0.2 mA | 63.2 deg | 64.7 deg (1) | 21.6 MHz |
| 1 mA | 54.5 deg | 66.1 deg (19) | 34.6 MHz |
| 2 mA | 50.9 deg | 66.9 deg (41) | 40.5 MHz |

The bench `benches/ldo_core_offset.sp` closes the extracted core through a 1:3 divider with the
ladder's 23 kOhm at 1 mA. Over 20 fixed-seed mismatch samples at tt
(`signoff sim signoff/ldo_core.toml core_offset --corner tt --samples 20`), fb minus REF lies
between -1.27 and +0.77 mV (sigma 0.57 mV), within the row's ±3.6 mV.

The planted fault `tests/faults/layout_dummy_gates_open.patch` leaves the dummy gates open, and
LVS catches it, because the 8 NMOS and 6 PMOS dummies no longer drop out.

## Kit workarounds

Magic writes rppd without EXTBlock (111/0), so `scripts/extblock.py` adds it over each resistor's
SalBlock, as the kit's PCell draws it. The cap_cmim generator joins array units only within a column,
so the script bridges the columns on metal5 and TopMetal1. The generator's cell with gate contacts on
top only is not symmetric in height, so rows are placed by the top of the cell.
