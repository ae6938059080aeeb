# Ripple window opened before the release had finished

The first ripple bench forced 32 units, released them at 200 ns and opened its window at 1 us. At
slow_cold, 32 units of 41 uA carry 1.3 mA, so VOUT rose to 0.957 V, just short of the high flag, and
the controller released the array one unit every 40 ns instead of halving it. The code was still 13 at
1 us and reached zero at 1.53 us, so the window read 16 mVpp and a code of 13. The bench now forces 28
units (still above 1 mA at every corner) and opens its window at 2 us, after the hold, 28 release
steps and five time constants of the OTA's R-C branch.

The same run showed the release ramp pulling VOUT down to 0.855 V at slow_cold while the code fell
through 18, against a budget of 10 mV for the release. The analog loop cannot follow 41 uA every
40 ns through its 112 ns R-C branch. It did not reach the low threshold here, but with offsets it
can, so the release rate R is to be set from the model's map over offsets.
