PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists layout typical test signoff pytest blocks clean

# the whole regulator at the typical corner, with its figures
all: typical

build: netlists ctrl layout benches/common/frozen.spice build/ctrl/ldo_ctrl_routed.spice

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, and runs that
# start together need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@

# block benches run the leaves standalone, with their subckt lines restored
build/xschem/sub/%.spice: build/xschem/%.spice
	@mkdir -p $(dir $@)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# drawn core: Magic writes build/layout, then EXTBlock goes over the resistors
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# the machine's Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(wildcard /opt/eda/bin/python3),python3)
CORE_CELLS := ota_fc buf_sf pass_pmos

layout: build/layout/ldo_core.gds build/layout/ldo_core.spice build/xschem/sub/bias.spice

build/layout/ldo_core.gds: layout/ldo_core.tcl scripts/extblock.py
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q '^Error\|^invalid\|^can.t' build/layout/magic.log || ! test -s $@; then \
	  tail -20 build/layout/magic.log; exit 1; fi
	$(KLAYOUT_PYTHON) scripts/extblock.py $@

# the schematic that the layout is held to, without wire loads
build/layout/ldo_core.spice: $(CORE_CELLS:%=build/xschem/sub/%.spice) spice/ldo_core.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

doc/ldo_core_layout.png: build/layout/ldo_core.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

build/blocks/.spiceinit:
	@mkdir -p $(dir $@)
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $@
	for model in psp103 psp103_nqs r3_cmc mosvar; do \
	  echo "osdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$$model.osdi" >> $@; done

BLOCK_BENCHES := $(filter-out benches/blocks/ctrl_%,$(wildcard benches/blocks/*.sp))

# every block bench once, outside CI; logs in build/blocks. A deck named *_tt is also
# written at slow_cold, slow_hot and fast_hot by scripts/corner_deck.py and run from build/blocks
blocks: $(LEAVES:%=build/xschem/sub/%.spice) build/blocks/.spiceinit ctrl scripts/corner_deck.py
	@rm -f build/blocks/*.sp
	@for deck in $(BLOCK_BENCHES); do \
	  name=$$(basename $$deck .sp); cp $$deck build/blocks/$$name.sp; \
	  case $$name in *_tt) for corner in slow_cold slow_hot fast_hot; do \
	    python3 scripts/corner_deck.py $$deck $$corner build/blocks/$${name%_tt}_$$corner.sp || exit 1; done;; esac; done
	@for deck in build/blocks/*.sp; do \
	  name=$$(basename $$deck .sp); echo "== $$name"; \
	  (cd build/blocks && SPICE_USERINIT_DIR=$(abspath build/blocks) ngspice -b $$name.sp > $$name.log 2>&1) \
	    || echo "$$name failed, see build/blocks/$$name.log"; \
	  grep -E '^[a-z_0-9]+ += ' build/blocks/$$name.log || true; done

benches/common/frozen.spice: scripts/frozen_code.py
	python3 $<

include mk/ctrl.mk
include mk/flow.mk
include mk/crossings.mk
include mk/model.mk
include mk/plots.mk
include mk/budget.mk

# signoff sim exits non-zero on any missed row, so the verdict comes from the reports: a miss
# passes only when signoff/pending lists it
TYPICAL_BENCHES := function step

typical: build
	@for bench in $(TYPICAL_BENCHES); do \
	  signoff sim signoff/hybrid_ldo.toml $$bench --corner tt --out build/signoff/hybrid_ldo.sim.$$bench || true; done
	python3 -m ermquietrail.typical signoff/hybrid_ldo.toml $(TYPICAL_BENCHES:%=build/signoff/hybrid_ldo.sim.%)

test: build pytest signoff

pytest:
	python3 -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN exits 0 and leaves the misses in signoff/pending
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
