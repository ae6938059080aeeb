# Threshold taps lagged VOUT after a ramp

With the preamplified comparator, the flags bench at tt put the low flag at +4.8 mV and the high flag at +12.5 mV from their thresholds, although the comparator alone trips within 0.1 mV (cmp_trip_tt.sp). The taps were the cause. The threshold string was compensated for its own resistor ratio only, while the rppd units also carry capacitance to the substrate and the comparator inputs add 128 fF to each tap. The ladder alone, driven with the VOUT waveform of the flags bench, left thi 2.0 mV and tlo 2.2 mV below their DC ratio 1 us into the run, and 3.0 and 3.2 mV with the comparator load. That is about 10 mV at VOUT. The kickback of the first comparator had masked part of this error.

CT was raised from 1.46 to 1.71 pF and CL lowered from 3.0 to 2.72 pF, which brings both tap errors of the same transient below 0.1 mV. The flags bench at tt then gave +1.8 mV for the low flag and +4.6 mV for the high flag. Most of the high figure is ref_cmp, which sits 0.6 mV above 0.3 V during the high ramp (1.9 mV at VOUT), and the rest is the clock period and the preamplifier settling.
