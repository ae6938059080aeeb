# each block's shortest bench at the corners that the specification's ranges allow but the block
# benches' own corners (tt, slow_cold, fast_hot) do not visit; outside CI, logs in build/crossings
CROSSINGS ?= slow_cold_1v32 fast_hot_1v1 slow_passives_bcs fast_passives_wcs slow_hot fast_cold
CROSSING_BENCHES := buf_sf_tt ladder_ac cmp_clocked_tt array_unit_tt

.PHONY: crossings

crossings: $(LEAVES:%=build/xschem/sub/%.spice) build/blocks/.spiceinit scripts/corner_deck.py
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  name=$${bench%_tt}_$$corner; echo "== $$name"; \
	  python3 scripts/corner_deck.py benches/blocks/$$bench.sp $$corner build/crossings/$$name.sp || exit 1; \
	  (cd build/crossings && SPICE_USERINIT_DIR=$(abspath build/blocks) ngspice -b $$name.sp > $$name.log 2>&1) \
	    || echo "$$name failed, see build/crossings/$$name.log"; \
	  grep -E '^[a-z_0-9.]+ += ' build/crossings/$$name.log || true; done; done
