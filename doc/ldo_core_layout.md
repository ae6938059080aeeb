# ldo_core layout

The analog loop's core (ota_fc, buf_sf and pass_pmos) is drawn in Magic as one cell, ldo_core, by
`layout/ldo_core.tcl`. Every transistor comes from the kit's device generator, and the script draws
the wiring itself. `make layout` writes `build/layout/ldo_core.mag`, `build/layout/ldo_core.gds` and
the schematic netlist `build/layout/ldo_core.spice` that the layout is held to, and
`signoff/ldo_core.toml` checks both.

![ldo_core](ldo_core_layout.png)

## Floorplan

Each row is one generated device with all of its fingers, source and drain strips on metal1 and gate
contacts on top. Strips drop to metal2 straps below the row, gates rise to one or two straps above
it, and every strap runs left to a metal3 trunk in the channel at the left edge, one trunk for each
net. The zero resistor and capacitor connect to their trunks on metal4. Neighbouring rows on the
same body net share one guard ring: an n-tap ring on VIN for the PMOS rows, an n-tap ring on the
input pair's own well (tail), and a p-tap ring on VSS for the NMOS rows.

| Row | Fingers, left to right | Finger W/L (um) | Ring |
|---|---|---|---|
| pass | dummy, 20 of the pass device, dummy | 5 / 0.13 | VIN |
| bufp | buffer PMOS | 5 / 0.13 | VIN |
| mirror | dummy, M8 x2, M9 x4, M8 x2, dummy | 0.75 / 1 | VIN |
| vcnp | M10 | 4 / 2 | VIN |
| tail | M1 x8 | 4 / 2 | VIN |
| pair1 | dummy, M2 x2, M3 x4, M2 x2, dummy | 5 / 0.8 | tail |
| pair2 | dummy, M3 x2, M2 x4, M3 x2, dummy | 5 / 0.8 | tail |
| bufn | buffer NMOS | 2 / 0.2 | VSS |
| casp, casn | M6, M7 | 4 / 0.5 | VSS |
| vcnn | M11 | 1 / 4 | VSS |
| sink1 | dummy, M4 x2, M5 x2, M4 x2, dummy | 4 / 4 | VSS |
| sink2 | dummy, M5 x2, M4 x2, M5 x2, dummy | 4 / 4 | VSS |

The input pair is a common-centroid array over two rows, each device in four pairs of fingers that
share a drain. The folding sinks and the mirror pair are interdigitated in the same way. A dummy's
gate, source and drain are all on its ring's net. The rppd of the R-C branch is four 27.5 um
segments in series inside its own p-tap ring, and the cap_cmim is 2 x 2 units of 18.25 um.

Resizing is an edit of the device table at the top of the script (model, total width, length,
fingers and nets) and, where the finger count changes, of the row patterns below it. A row holds
one finger size, and the script stops when a row mixes sizes or when a device's fingers in the rows
do not add up to its count.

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

From `signoff run signoff/ldo_core.toml`: DRC has no error in the kit's KLayout decks, LVS matches
the schematic (16 devices after parallel fingers are merged and shorted dummies dropped, 7 ports),
and the cell covers 7820 um2 (77.1 um by 101.4 um). The bench `benches/ldo_core_offset.sp` closes
the extracted core through a 1:3 divider with the ladder's 46 kOhm at 1 mA. Over 20 fixed-seed
mismatch samples at tt, fb minus REF lies between -1.32 and +1.66 mV, within the row's ±3.6 mV.
The planted fault `tests/faults/layout_dummy_gates_open.patch` leaves the dummy gates open, and
LVS catches it.

## Kit workarounds

Magic writes rppd without EXTBlock (111/0), so `scripts/extblock.py` adds it over each resistor's
SalBlock, as the kit's PCell draws it. The cap_cmim generator joins array units only within a column,
so the script bridges the columns on metal5 and TopMetal1. The generator's cell with gate contacts on
top only is not symmetric in height, so rows are placed by the top of the cell.
