# Wind-up of the OTA's R-C branch under a code above the load

With 1.5 mA pushed into VOUT for 1 us at 1 mA load and removed over 400 ns (a stand-in for a forced code and its release, in a design deck of the analog loop alone that is not kept in the repository), the OTA output ran down to 19 mV and charged the 3 pF of its R-C branch there; on release VOUT dipped 176 mV at tt. A clamp in the buffer (M9 to M12) holds the OTA output near the level at which its input device stops conducting (0.22 V at tt), which cut the dip to 135 mV in the same deck without moving VOUT at 0.2 mA by more than 1 mV. The release is also paced at one unit every 11 clock periods. In the ripple bench at tt (`signoff sim signoff/hybrid_ldo.toml ripple --corner tt`, schematic netlist) the release of 28 forced units then dipped VOUT 24 mV below its settled value, and 25 to 44 mV in the five mismatch samples, with no low flag registered; the plan's 10 mV allowance is not met.
