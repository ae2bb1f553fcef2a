PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := ota intnet comp dacsw phase_split vco_stage vco_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/seivco.toml
# signoff starts every job at once; each ngspice run waits for a core in benches/pool.py
JOBS ?= 64
BENCH ?= carrier
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: netlist sim agreement vco-dload vco-start held-check crossed duty-range accuracy signoff test pytest pending plots cost clean

netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# outside CI: the agreement runs (adsm and vco with rank A's D inputs, 150 clocks an input)
SETTINGS ?= gear-1e-4
agreement: netlist
	signoff sim $(CONFIG) agreement -D agreement_settings=$(SETTINGS) --corner $(CORNER) \
	  --out build/signoff/agreement-$(CORNER)-$(SETTINGS)

# outside CI: the vco bench with rank A's D inputs in place of the clocked flip-flops, every corner
vco-dload: netlist
	signoff sim $(CONFIG) vco -D vco_rank=dload --corner tt,ss_cold,ss_hot,ff_cold \
	  --out build/signoff/vco-dload

# outside CI: the vco bench from a seeded random start state
SEED ?= 2026
vco-start: netlist
	signoff sim $(CONFIG) vco -D vco_start=$(SEED) --corner $(CORNER) \
	  --out build/signoff/vco-start-$(CORNER)-$(SEED)

# outside CI: carrier and duty with the held ring itself against its switch devices alone, the
# stand-in that the sign-off runs (benches/held.py); doc/accuracy.rst records both
HELD_CORNERS ?= tt,ff_cold
held-check: netlist
	for bench in carrier duty; do \
	  for held in ring switches; do \
	    SEIVCO_HELD=$$held signoff sim $(CONFIG) $$bench --corner $(HELD_CORNERS) --samples 0 \
	      --out build/held/$$bench-$$held > build/held-$$bench-$$held.log 2>&1 & \
	  done; \
	done; wait
	grep -h "^[a-z_]* [a-z_]*:" build/held-*.log

# outside CI: each block's shortest bench at the crossed corners of benches/crossed.toml;
# writes doc/crossed.rst
crossed: netlist
	python3 -m benches.crossed

# outside CI: the duty bench at the supply and temperature crossings of benches/duty_range.toml;
# writes doc/duty_range.rst
duty-range: netlist
	python3 -m benches.crossed duty

signoff: netlist
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  /usr/bin/time -f "cpu $$config: %U s user, %S s system, %e s wall" signoff run $$config -j $(JOBS) || exit 1; \
	done

# every bench at tt with its own settings and with reltol ten times tighter, the latter in a
# copy of the tree; doc/accuracy.rst records both
ACCURACY := $(abspath build/accuracy)
ACCURACY_BENCHES := loop noise hysteresis dacsw vco carrier duty startup convert
accuracy: netlist
	rm -rf $(ACCURACY) && mkdir -p $(ACCURACY)
	rsync -a --exclude build --exclude .git ./ $(ACCURACY)/tree/
	sed -i 's/reltol=1e-4/reltol=1e-5/' $(ACCURACY)/tree/benches/settings.spice
	grep -q 'reltol=1e-5' $(ACCURACY)/tree/benches/settings.spice
	sed -i 's/reltol=1e-5/reltol=1e-6/' $(ACCURACY)/tree/benches/duty_settings.spice
	grep -q 'reltol=1e-6' $(ACCURACY)/tree/benches/duty_settings.spice
	for deck in carrier startup; do \
	  sed -i 's/reltol=1e-3/reltol=1e-4/' $(ACCURACY)/tree/benches/$$deck.sp && \
	  grep -q 'reltol=1e-4' $(ACCURACY)/tree/benches/$$deck.sp || exit 1; \
	done
	for deck in hysteresis dacsw; do \
	  sed -i 's/reltol=1e-4/reltol=1e-5/' $(ACCURACY)/tree/benches/$$deck.sp && \
	  grep -q 'reltol=1e-5' $(ACCURACY)/tree/benches/$$deck.sp || exit 1; \
	done
	$(MAKE) -C $(ACCURACY)/tree netlist
	for bench in $(ACCURACY_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out $(ACCURACY)/own-$$bench > $(ACCURACY)/own-$$bench.log 2>&1 & \
	  (cd $(ACCURACY)/tree && signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out $(ACCURACY)/tight-$$bench > $(ACCURACY)/tight-$$bench.log 2>&1) & \
	done; wait
	grep -h "^[a-z]* tt:" $(ACCURACY)/*.log

pytest:
	python3 -m pytest -q tests

# datasheet plots from the last signoff run
plots:
	python3 doc/plots.py build/signoff/seivco/spec

# cost table of the last sign-off run
cost:
	python3 doc/cost.py build/signoff/seivco

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build/netlist build/signoff
