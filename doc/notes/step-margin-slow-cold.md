# Specified step below the sample's own trip level at slow_cold

The step_short bench ends each run with a slow ramp that finds the sample's own low trip level (VOUT
taken from 0.86 V down through 0.84 V at 0.1 mV/ns by a bench source joined only for the ramp, the
trip read at the clock edge that decided the first registered low flag). The margin is the lowest
VOUT of the two specified steps minus that level. Five fixed-seed samples at tt and five at slow_cold
(`signoff sim signoff/hybrid_ldo.toml step_short`, extracted core, commit 6a0efbe) gave:

| Sample | tt droop | tt trip | tt margin | slow_cold droop | slow_cold trip | slow_cold margin |
|---|---|---|---|---|---|---|
| 1 | 54.8 mV | 0.8373 V | +9.5 mV | 63.0 mV | 0.8380 V | -1.3 mV |
| 2 | 53.9 mV | 0.8324 V | +16.3 mV | 62.0 mV | 0.8331 V | +5.6 mV |
| 3 | 52.7 mV | 0.8403 V | +8.0 mV | 60.3 mV | 0.8410 V | -2.6 mV |
| 4 | 53.7 mV | 0.8422 V | +7.0 mV | 61.7 mV | 0.8430 V | -3.7 mV |
| 5 | 56.5 mV | 0.8334 V | +13.1 mV | 65.0 mV | 0.8351 V | +0.4 mV |

No sample registered a low flag, so the flag count passes all ten, while three slow_cold samples
take VOUT up to 3.7 mV below the level at which their own comparator trips on a slow ramp; the
comparator's lag alone keeps them unflagged. The cause is the droop of the analog loop, 60 to 65 mV
at slow_cold, which must come down to about 40 mV (row droop_band) through more light-load loop
transconductance. The row step_margin is listed in `signoff/pending` until then.

The nominal runs read the low trip 1.5 to 2 mV lower here than the flags bench does (0.8364 against
0.8381 V at tt), where VOUT is held at 0.86 V for 150 ns before the ramp instead of being taken
there in 20 ns from the load steps' state.
