# ldo_core layout

The analog loop's core (ota_fc, buf_sf and pass_pmos) is drawn in Magic as one cell, ldo_core, by
`layout/ldo_core.tcl`. Every transistor comes from the kit's device generator, and the script draws
the wiring itself. `make layout` writes `build/layout/ldo_core.mag`, `build/layout/ldo_core.gds` and
the schematic netlist `build/layout/ldo_core.spice` that the layout is held to, and
`signoff/ldo_core.toml` checks both.

![ldo_core](ldo_core_layout.png)

## Floorplan

The rows stand in two columns on either side of a channel of vertical metal3 trunks, one trunk a
net. The PMOS rows are in the left column, which is drawn mirrored, and the NMOS rows with the R-C
branch are in the right one. Each row holds one generated device, or a few side by side, with all
of their fingers, source and drain strips on metal1 and gate contacts on top. Strips drop to metal2
straps below the row and gates rise to one or two straps above it. The left column's straps run on
metal2 to their trunks. The right column's straps rise to metal4 at the column's edge and cross the
channel on metal4, so that they never meet the left column's metal2, and the script stops when two
metal4 lines come within 0.3 um. Neighbouring rows of a column on the same body net share one guard
ring.

| Row | Column | Fingers, from the channel outwards | Finger W/L (um) | Ring |
|---|---|---|---|---|
| pass | left | dummy, 28 of the pass device, dummy | 5 / 0.13 | VIN |
| bufp | left | buf M3, buf M2, buf M7 x2, buf M2, buf M6 | 1.25 / 0.13 | VIN |
| standing | left | buf M8 x5 | 8.8 / 2 | VIN |
| source1 | left | M8, M9 x2, M8 | 3.75 / 1.8 | VIN |
| source2 | left | M8, M9 x2, M8 | 3.75 / 1.8 | VIN |
| bias | left | buf M9, M10 | 4 / 2 | VIN |
| trim | left | M13 | 1.2 / 2 | VIN |
| tail | left | M1 x8 | 6 / 2 | VIN |
| pair1 | left | dummy, M2 x4, M3 x8, M2 x4, dummy | 6.25 / 0.8 | tail |
| pair2 | left | dummy, M3 x4, M2 x8, M3 x4, dummy | 6.25 / 0.8 | tail |
| sink1 | right | dummy, M4 x2, M5 x2, dummy | 4.25 / 2 | VSS |
| sink2 | right | dummy, M5 x2, M4 x2, dummy | 4.25 / 2 | VSS |
| cas | right | M7 x2 | 2.5 / 0.5 | VSS |
| bufn | right | buf M1, buf M12 x2 | 2 / 0.2 | VSS |
| mirn | right | buf M4, buf M5 | 1 / 0.5 | VSS |
| clamps | right | buf M10, then buf M11 x4 | 2 / 0.2 | VSS |
| vcnn | right | M11 x2 | 1.5 / 0.5 | VSS |
| vcnb | right | M12 | 4 / 4 | VSS |

Devices are those of ota_fc unless marked buf (buf_sf). The input pair is a common-centroid array
over two rows, each device in eight pairs of fingers that share a drain. The folding sinks, which
are the fold's mirror (M4 the diode), are a common-centroid array over two rows in the same way. A dummy's gate, source and drain are all on
its ring's net. The two sources of the folded branches are interleaved without dummies over two rows, so that the
output side's drains are shared inside each row and the x side's lie at the row ends, away from the
output node's capacitance. The buffer's M2 is the 1:56 copy of the
pass device, so it is drawn in the row right below it with the same length and orientation.

The rppd of the R-C branch is four 11.25 um segments in series inside its own p-tap ring, beside the
bufn, mirn, clamps and vcn rows, and the 12.5 kOhm rppd in the x-side source's drain is two 12.5 um
segments beside the vcnb row. Its two free ends run down their own segments to the first height where a
metal4 line fits. The cap_cmim (2 x 2 units of 22.35 um) lies on metal5 and TopMetal1 over the sink
rows, which use nothing above metal2 there.

Resizing is an edit of the device table at the top of the script (model, total width, length,
fingers and nets) and, where the finger count changes, of the row patterns below it. A "|" in a
pattern starts a new generated device 1.2 um further out. Within a device the first finger is
turned round when only its drain can be shared with the next finger. A row holds one finger size,
and the script stops when a row mixes sizes, when neighbouring fingers share no strip, when a
device's fingers in the rows do not add up to its count, or when a net has no width class.

## Pass path

The pass device's sources and drains carry the load, so they do not use straps. Every strip of the
pass row carries a metal2 strip over its metal1 with via1 along its length. Over the upper half of
the fingers a VIN bus and over the lower half a VOUT bus are stacked on metal3, metal4 and metal5,
each strip reaches its bus through via2, and via3 and via4 arrays cover the whole bus. Each bus
ends in a TopMetal1 pin of 11.5 um by 2.6 um over it, joined by a row of TopVia1, where the level
above connects VIN and VOUT. The rest of the core takes VIN from the pass row's VIN strap, which the
VIN strips also reach, so the VIN trunk carries only the core's own current.

A device is on the load path when it is listed in the script's load table with the current that
its buses are sized for, the overload mode's 4.5 mA. The script draws the buses over every row that
holds such a device, counts the cuts that Magic will draw, and stops when a bus, a strip or a cut
array would carry more than the kit allows at that current. Its log (`build/layout/magic.log`,
lines starting `load path`) gives the sizes below.

The kit's current limits are in the SG13G2 Process Specification (Rev. 1.2), section 2.15, Maximum
Current Densities. They hold for 11 years at 105 C, so they hold with margin at the specification's
85 C. The kit's layout rules (SG13G2 Layout Rules, Rev. 0.4) have no current-density section. The
table gives each layer of the VIN side at 2.6 mA. The VOUT side is drawn alike and has 10 strips
instead of 11.

| Layer or cut | Drawn | At 2.6 mA | Kit limit |
|---|---|---|---|
| TopMetal1 pin | 11.48 um by 2.6 um | 1.0 mA/um across its 2.6 um side | 15 mA/um |
| TopVia1 | 13 cuts | 0.20 mA a cut | 1.4 mA |
| Metal5, metal4, metal3 bus | 2.35 um by 11.48 um, each | 1.11 mA/um if all of it ran along the bus | 2 mA/um |
| Via4, via3 | 120 cuts each | 0.022 mA a cut | 0.4 mA |
| Via2 | 5 cuts a strip | 0.052 mA a cut | 0.4 mA |
| Metal2 strip | 0.26 um | 0.26 mA a strip | 0.6 mA (widths 0.2 to 0.3 um) |
| Via1 | 11 cuts a strip | 0.024 mA a cut | 0.4 mA |
| Metal1 strip | 0.26 um, beside the metal2 strip | at most 0.26 mA | 0.36 mA (widths 0.16 to 0.36 um) |
| Contact | 14 a strip (the generator's) | 0.019 mA a contact | 0.3 mA |

A strip between two fingers carries a tenth of the current, and the two strips beside the dummies
carry a twentieth. At 4.5 mA the bus runs at 1.91 mA/um and a metal2 strip at 0.45 mA, both within
the limits. The metal1 strip would exceed its 0.36 mA there if it carried a strip's whole current,
but the metal2 strip beside it and the via1 along its length take most of it.

## Width classes

Every net has a width class in the script's tables, and every strap, trunk and metal4 line is drawn
by one procedure that takes its width from the class. It stops with an error when a wire of a net
is drawn narrower than its class asks on that layer.

| Class | Nets | Metal2 strap | Metal3 trunk | Metal4 line |
|---|---|---|---|---|
| signal | every inner net, REF, FB, VBP | 0.3 um | 0.3 um | 0.3 um |
| supply | VIN, VSS, VOUT | 0.6 um | 1.0 um | 0.6 um |

VOUT has no strap or trunk. It leaves only on its bus and pin.

## Wells

The VIN well (pass device, buffer, mirror, bias and tail rows) and the input pair's own well (tail)
are 2.00 um apart, with a VSS p-tap strip 0.6 um wide between them, strapped to the VSS trunk. The
kit's rule NW.b1 asks 1.8 um between wells on different nets. The script places such a strip and
spacing wherever two neighbouring ring groups of a column are PMOS groups on different nets, keeps
a list of the wells that it draws, and stops with an error when two wells on different nets are
closer than 1.8 um. That error makes `make layout` fail.

The kit's KLayout deck cannot be relied on for this rule. Its connectivity joins n-wells through
transistor channels, and the tail device joins the VIN well to the tail well. In a scratch copy of
the script with its check taken out and the two wells drawn 1.2 um apart,
`signoff run signoff/ldo_core.toml --only drc` reported no error.

## Wiring

The two folding nodes (f1, f2) must not couple, nor must the mirror node and the OTA output (x,
ota), because f1 and f2 carry opposite signals and a capacitor from x to ota bypasses the mirror.
Below a row, straps are sorted by net, and a strap on the ring's net runs between two such nets as
far as the longer of them. In the channel a VSS trunk separates f1 from f2 and a VIN trunk separates
x from ota, and an empty track lies between each of f1, f2 and ota and the supply trunk beside it.
Straps below a row are 0.45 um apart, which takes a third off the coupling of neighbours at the
0.3 um spacing of the gate straps.

## Ports

| Port | Pin | Net |
|---|---|---|
| VIN | TopMetal1, 11.48 um by 2.6 um over the pass device's source bus | supply, sources of the pass device and every PMOS well but the input pair's |
| VOUT | TopMetal1, 11.48 um by 2.6 um over the drain bus | pass device drain |
| VSS | metal3 trunk | ground and substrate |
| REF | metal3 trunk | OTA non-inverting input |
| FB | metal3 trunk | OTA inverting input |
| VBP | metal3 trunk | bias from the bias block |

## Results

`signoff run signoff/ldo_core.toml` ends SIGNOFF PASS. DRC has no error in the kit's KLayout decks,
LVS matches the schematic (6 ports), and the cell covers 9,107 um2 (run of commit aa81bf6). The planted
fault `tests/faults/layout_dummy_gates_open.patch` leaves the dummy gates open, and LVS catches it,
because the 8 NMOS and 6 PMOS dummies no longer drop out.

The configuration extracts wire resistance as well as capacitance (`parasitics = "rc"`), and both
of its rows simulate that extraction. The bench `benches/ldo_core_load.sp` closes the core through
a 1:3 divider of three equal rppd resistors (23 kOhm at fb, as from the ladder) and sweeps the load
from 0.2 to 2.6 mA at the operating point. The row load_regulation holds the change of VOUT within
±10 mV at every corner. The schematic column comes from
`signoff sim signoff/ldo_core.toml core_load --corner CORNER --schematic`, which has no wiring.

| Corner | VOUT change, RC extraction | Schematic |
|---|---|---|
| tt | -2.25 mV | not run |
| slow_cold | -3.08 mV | not run |
| slow_hot | -7.31 mV | not run |
| fast_hot | -2.91 mV | not run |

The RC column comes from the clean-clone run of commit aa81bf6; the schematic column was not rerun
for this design. The change is largest at slow_hot, where the pass device is in triode at 2.6 mA and
1.1 V (`doc/notes/pass-device-triode-at-dropout.md`). On the same extraction (`signoff extract signoff/ldo_core.toml
ldo_core --to build/extracted`, then `python3 -m ermquietrail.pathres build/extracted/ldo_core.spice`),
the resistance from the VIN port to the pass device's sources is 0.575 Ohm, and from its drains to
the VOUT port 0.596 Ohm, with the current shared equally by the 28 fingers.

The row offset runs `benches/ldo_core_offset.sp`, which closes the core through a 1:3 divider with
the ladder's 23 kOhm at 1 mA. Over 20 fixed-seed mismatch samples at tt, fb minus REF lies between
-1.57 and +2.52 mV in the run of commit aa81bf6, within the row's ±3.6 mV.

The capacitance-only extraction that the regulator's benches simulate
(`signoff extract signoff/hybrid_ldo.toml ldo_core`) gives the wiring capacitance below on the
OTA's inner nets, summed over its capacitors.

| Net | Wiring | Largest parts | Coupling to its partner |
|---|---|---|---|
| x | 61.2 fF | 24.6 fF to VSS, 10.9 fF to tail, 4.6 fF to xr | 9.8 fF to f2 |
| f2 | 32.0 fF | 8.2 fF to VSS, 5.5 fF to tail, 3.3 fF to FB | 9.8 fF to x |
| ota | 16.9 fF | 4.9 fF to VSS, 3.7 fF to xr, 2.0 fF to VIN, 2.0 fF to nz | 0.1 fF to x |
| xr | 21.3 fF | 6.6 fF to VIN, 4.6 fF to x, 3.2 fF to VSS | 3.7 fF to ota |

x, the diode of the fold's mirror, carries the sinks' gate straps through both sink rows beside the
output sink's drain straps, which gives most of its coupling to f2. With this drawing the
regulator's stability bench gives its lowest margin, 50.8 degrees, at fast_hot, 2 mA and code 0
(clean-clone run of commit aa81bf6), against the specification's 45 degrees.

## Kit workarounds

Magic writes rppd without EXTBlock (111/0), so `scripts/extblock.py` adds it over each resistor's
SalBlock, as the kit's PCell draws it. The cap_cmim generator joins array units only within a column,
so the script bridges the columns on metal5 and TopMetal1. The generator's cell with gate contacts on
top only is not symmetric in height, so rows are placed by the top of the cell.
