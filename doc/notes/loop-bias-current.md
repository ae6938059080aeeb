# Reference current three times too high

The first constant-gm reference used a 36 um rppd resistor and ran at about 15 uA per branch at tt, which tripled every mirrored current in the OTA (loop_op at tt showed 150 uA in the OTA). The resistor was lengthened to 75 um, which brings the reference to about 5 uA per branch at tt (10.5 uA for the whole bias block) and the OTA to 61 uA.
