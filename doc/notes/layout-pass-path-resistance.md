# Pass device on signal-width wires

The first drawing of the core wired every net alike, as a 0.3 um strap and a 0.3 um trunk. The
pass device's sources therefore reached the VIN port over a metal3 trunk 154 um long and a metal2
strap through one via2, and its drains left over a metal2 strap and one via2. At 2 mA that strap ran
at 6.7 mA/um, where the kit allows 0.6 mA on metal2 of 0.2 to 0.3 um. The regulator's benches
simulate a capacitance-only extraction, so none of them saw the drop. On an extraction with wire
resistance (`parasitics = "rc"`), `python3 -m ermquietrail.pathres` gives 49.7 Ohm from the VIN port
to the pass sources and 17.2 Ohm from the drains to the VOUT port. The core alone on
`benches/ldo_core_load.sp` then moved -38.4 mV at tt, -270.9 mV at slow_cold and -8.5 mV at
fast_hot from 0.2 to 2.6 mA (`signoff sim signoff/ldo_core.toml core_load`).

The script now gives every net a width class and stops when a wire is drawn narrower than its class.
Devices on the load path get VIN and VOUT buses on metal3 to metal5 over their fingers, with cut
arrays at every change of layer and a TopMetal1 pin on each bus, sized for 4.5 mA against the kit's
current limits (`doc/ldo_core_layout.md`). The same measures give 0.76 and 0.80 Ohm, and the core
moves -3.31, -8.02 and -3.94 mV at tt, slow_cold and fast_hot, against -3.12, -6.90 and -3.88 mV for
the schematic. The core's own configuration now extracts wire resistance and holds that change
within ±10 mV at every corner (row load_regulation).
