# Release of a held code: halving drops VOUT through the low threshold

Released from the settled forced state at 1 mA (`benches/release.sp`, extracted core), the
controller of `rtl/ldo_ctrl.sv` halves the held code on the high flag. At tt, code 28 went 28, 14, 7
and 3 within 40 ns. The units' current fell from about 1.12 to 0.12 mA faster than the analog loop
could take it over, so VOUT fell from 1.04 V to 0.810 V, 90.2 mV below the analog loop's own 0.8998 V at the load,
and three low flags stepped the array back to 15 units before the hold and the release at one unit
every 11 cycles. Code 40 gave 98.1 mV and three low flags in the same way, and its release reached
zero and stayed there (`signoff sim signoff/hybrid_ldo.toml release --corner tt --at code=28` and
`code=40`, commit 6a0efbe).

Fix. A high flag after a hold steps the code down one unit every 5 cycles instead of halving it
(parameter P of the controller), so that the analog loop takes over the units' current at the pace
at which it can recover from its clamp. The rows release_dip, release_low_flags and their mismatch
forms were listed in `signoff/pending` until that controller was merged; the paced step-down and what it leaves are in `release-paced-step-down.md`.
