# Release of a held code: the paced step-down still dips 30 to 41 mV

With the paced step-down (one unit every P = 5 cycles on a high flag that follows a hold,
`release-halving-from-held-code.md`) and the buffer clamp on the R-C node (`buffer-clamp-level.md`),
no release from a held code registers a low flag, but the dip below the analog loop's own settled
VOUT stays above the 25 mV of the row release_dip. In the clean-clone run of commit 56dd2e3 (extracted
core) the six corner runs dipped 13.4 to 40.9 mV, the worst code 28 at fast_hot, and the five tt
samples of code 28 dipped 27.2 to 29.9 mV.

Cause. At fast_hot, code 28 holds VOUT at 1.197 V at 1 mA. As the code steps down, VOUT follows
slowly while the units sit in triode, then, once the units left carry less than the load near their
replica current, it falls at the shortfall over the 200 pF output capacitor: 0.7 to 1.2 mV/ns
through the band edge (`signoff sim signoff/hybrid_ldo.toml release --corner fast_hot --at code=28`,
VOUT sampled every 10 ns). The analog loop then starts from its clamp with the pass device off and
needs about 30 to 40 ns to take over, so VOUT passes its settled value at that rate.

Third attempt: a slower pace. Copies of that run with the controller compiled for P = 10 and
P = 16 (design decks under build/, not kept) dipped 34.8 mV and 30.6 mV, against 40.8 mV with
P = 5, with no low flag. The pace sets how many units are removed while VOUT travels from the point
where the array matches the load to the high threshold, but the fall through the band is set by the
units' current-source behaviour and the loop's recovery time, so even one step per 160 ns leaves
VOUT falling at 0.76 mV/ns when it enters the band. P = 16 would also lengthen the release of code 40
at fast_hot from about 1.2 to 3.8 us, and with it the release bench's share of CI. P stays at 5.

What is left: a unit whose current rises as VOUT falls (full gate drive, or a replica level that puts
the unit in triode at the regulated VOUT) would let VOUT settle where the array meets the load at any
code instead of falling through the band, at the cost of the unit current's spread over the corners
(`array-unit-driver-release.md`). It has not been simulated in the regulator. The rows release_dip
and release_dip_mismatch stay in `signoff/pending` with these figures.
