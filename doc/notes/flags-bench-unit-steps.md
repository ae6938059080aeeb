# Flags bench: unit steps under the high flag

With the high flag's unit steps after a hold in the controller, the flags bench at tt (`signoff sim signoff/hybrid_ldo.toml flags --corner tt`, extracted core, other blocks schematic, controller co-simulated from the RTL) read the codes 0, 4, 12, 28, 44, 60, 64 while the low flag held and 58, 57, 56, 55 while the high flag held, and its row flag_steps counted 3 codes against 0. The trip figures were unchanged (1.90 and 5.27 mV).

The bench ramps VOUT out through 0.96 V about 600 ns after the low flag clears, so the hold of D samples has run out and the release has begun (64 down to 59) before the high flag comes. The controller then removes one unit every P samples, as it must, while `measure.step_errors` still expects every new code under the high flag to be half the last. The controller is right and the measurement is not: it must expect halving only for a high flag that comes within D samples of the step-ups, and otherwise one unit down every P samples (or the bench must reach the high threshold within the hold, which its slow ramp for the trip figure does not allow). Until the measurement changes, the row stays missed.

Fix. The count-pin check now follows the rule sample by sample (`measure.step_errors`): halving for a high flag within the hold after step-ups, one unit every P samples after a hold. With it, the flags bench at tt on the merged controller gives flag_steps 0 and no flag inside the band (`signoff sim signoff/hybrid_ldo.toml flags --corner tt`, commit 8b48e8f).
