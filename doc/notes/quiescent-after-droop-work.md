# Quiescent current above its earlier figure after the droop work

The droop work (`droop-band-40mv.md`) raised the loop transconductance with longer, wider folding
sinks, a replica cascode bias, a wider pass device and a standing current in the buffer of 11 bias
units. The quiescent bench gave 229.7 uA at tt with the paced controller and before that work. In the clean-clone run of commit 2443b40 the quiescent row
gives 236.0 uA at tt, within the specification's 250 uA but 6.3 uA above the 229.7 uA that the
design was to keep. The added current was not broken down by block; the new bias branches (the
cascode replica stack and the buffer's standing current) are where it can come from. The row is met,
and the excess is not mended here. A smaller standing current in the buffer is the first place to
look, since it also sets the gate pole's margin at
fast_hot, which the stability bench (50.6 degrees) leaves little room for.
