PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := ota intnet comp dacsw vco_stage vco_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/seivco.toml
JOBS ?= $(shell nproc)
BENCH ?= carrier
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: netlist sim convert-long accuracy signoff test pytest pending plots cost clean

netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the convert bench with 150 counted clocks per input; CI counts fewer
convert-long: netlist
	signoff sim $(CONFIG) convert -D convert_clocks=150 --corner $(CORNER) --out build/signoff/convert-long-$(CORNER)

signoff: netlist
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  /usr/bin/time -f "cpu $$config: %U s user, %e s wall" signoff run $$config -j $(JOBS) || exit 1; \
	done

# every bench at tt with the shared settings and with reltol ten times tighter, the latter in a
# copy of the tree; doc/accuracy.rst records both
ACCURACY := $(abspath build/accuracy)
ACCURACY_BENCHES := loop vco carrier duty startup convert
accuracy: netlist
	rm -rf $(ACCURACY) && mkdir -p $(ACCURACY)
	rsync -a --exclude build --exclude .git ./ $(ACCURACY)/tree/
	sed -i 's/reltol=1e-4/reltol=1e-5/' $(ACCURACY)/tree/benches/settings.spice
	grep -q 'reltol=1e-5' $(ACCURACY)/tree/benches/settings.spice
	sed -i 's/reltol=1e-3/reltol=1e-4/' $(ACCURACY)/tree/benches/startup.sp
	grep -q 'reltol=1e-4' $(ACCURACY)/tree/benches/startup.sp
	$(MAKE) -C $(ACCURACY)/tree netlist
	for bench in $(ACCURACY_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out $(ACCURACY)/shared-$$bench > $(ACCURACY)/shared-$$bench.log 2>&1 & \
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
	python3 doc/cost.py build/signoff/seivco/spec

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build/netlist build/signoff
