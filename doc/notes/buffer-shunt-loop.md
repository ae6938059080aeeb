# Buffer: a shunt loop in an inverting stage

A follower cannot reach the pass gate's lowest level: at slow_cold and 1.1 V the pass device needs its gate at 0.25 V for 2.6 mA (0.6 mA with the gate at 0.45 V, 0.3 mA at 0.5 V, DC sweep of pass_pmos at slow_cold), and a PMOS follower sits one VSG above the OTA's output floor. The buffer therefore stays an NMOS common-source stage whose PMOS diode is mirrored to the pass device, now at 1:40. A shunt loop senses the pass gate with M3, mirrors its current through M4/M5 and M6/M7 and returns it to the gate, which halves the gate node's resistance. Because that also halves the stage's gain, the input device carries the returned current as well, and a standing current of twelve bias units (M8) keeps its gm up at light load.

With the loop alone, the first sizes (1:20 and a sense device as large as the diode) burned 380 uA at 2 mA. The 1:40 ratio and a half-size sense device bring it to about 150 uA at 2 mA and 60 uA at no load.
