# supply current by block at every corner, from the iq bench's own sign-off decks; outside CI,
# the tables are written to doc/current_budget.rst for the datasheet
BUDGET_CORNERS := tt slow_cold slow_hot fast_hot

.PHONY: budget

# a corner whose row misses still leaves its deck, so signoff's exit status is not what counts here
budget: build
	@mkdir -p build/budget
	@for corner in $(BUDGET_CORNERS); do echo "== iq at $$corner"; \
	  signoff sim signoff/hybrid_ldo.toml iq --corner $$corner --out build/budget/$$corner \
	    > build/budget/$$corner.log 2>&1 || true; done
	python3 -m ermquietrail.budget $(foreach corner,$(BUDGET_CORNERS),build/budget/$(corner)/spec/iq/$(corner)) \
	  --work build/budget/decks -o doc/current_budget.rst
