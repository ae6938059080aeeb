# Phase margin lost to the OTA's inner wiring

The first drawing of the final core was clean in DRC and LVS, but its extraction
(`signoff extract signoff/ldo_core.toml ldo_core`) put 43 fF of wiring on the OTA output and 65 to
78 fF on each folding node. The mirror sat near the top of the cell and the zero resistor at its
foot, so the ota trunk ran 127 um, and for 82 um of that right beside the trunk of the mirror node. The folding nodes had adjacent trunks and adjacent straps
below every pair and sink row, at 0.5 and 0.3 um spacing. The coupling from f1 to f2 came to 32.7 fF
and from ota to x to 12.2 fF. With that extraction, the regulator's stability bench
(`signoff sim signoff/hybrid_ldo.toml stability`, array code 0) gave 38.8 degrees at 2 mA at tt and
31.2 degrees at fast_hot. The OTA output matters most, because its capacitance forms a pole with the
zero resistor.

The rows now follow the signal path (pair, sinks, cascodes, mirror, then the buffer's input devices
beside the zero resistor), and the free ends of the resistor face the rows. Below a row, a strap on
the ring's net runs between f1 and f2, between x and ota and between the buffer's s and t. In the
channel, supply trunks and empty tracks lie between the same nets, and the straps below a row are
0.75 um apart instead of 0.6 um.

| Net or pair | Before | After |
|---|---|---|
| ota, wiring | 42.9 fF | 11.8 fF |
| x, wiring | 29.4 fF | 12.7 fF |
| f1, wiring | 77.5 fF | 41.4 fF |
| f2, wiring | 65.1 fF | 41.1 fF |
| f1 to f2 | 32.7 fF | 0.5 fF |
| ota to x | 12.2 fF | 0.8 fF |

Both columns come from the extraction above. The cell grew from 13516 to 15355 um2, mostly from the
second pair of guard rings and the wider strap pitch. The same stability bench now gives 51.5 degrees
at 2 mA at tt and 43.6 degrees at fast_hot, which is still short of 45 degrees.
