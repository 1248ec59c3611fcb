CONFIG ?= signoff/rx.toml
BENCH ?= chain
CORNER ?= tt
PYTHON ?= python3
CORES ?= $(shell nproc)

# every parameter of every chain row at its nominal value, so the nominal chain runs once
NOMINAL = --at ripple_vpp=0 --at gain=1 --at lob1=0 --at lob0=0 --at vdd=1.2 --at temp=27

.PHONY: all chain sim test signoff crossings fingers clean

# crossing:vdd:temp, each run once with every parameter pinned, failures recorded too
CROSSINGS = ss_cold_high:1.32:-20 ff_hot_low:1.08:85 tt_hot_low:1.08:85 tt_low:1.08:27 tt_high:1.32:27 ss_bcs:1.08:-20 ff_wcs:1.32:85
CROSSING_BENCHES = s11 stability startup
CHAIN_PINS = --at ripple_vpp=0 --at gain=1 --at lob1=0 --at lob0=0

all: test

chain: extract
	signoff sim $(CONFIG) chain --corner tt --samples 0 $(NOMINAL) -j 1

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(CORES)

test:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest
	$(PYTHON) -m pytest tests -q

signoff:
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config -j $(CORES) || status=1; done; \
	exit $$status

crossings:
	status=0; \
	for crossing in $(CROSSINGS); do \
	  set -- $$(echo $$crossing | tr ':' ' '); \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$1 --samples 0 -j $(CORES) \
	    --at vdd=$$2 --at temp=$$3 --out build/crossings/$$1 || status=1; \
	  signoff sim benches/crossings.toml chain --corner $$1 --samples 0 -j $(CORES) \
	    $(CHAIN_PINS) --at vdd=$$2 --at temp=$$3 --out build/crossings/$$1_chain || status=1; \
	done; \
	signoff sim benches/crossings.toml chain --corner tt --samples 0 -j $(CORES) \
	  --at ripple_vpp=0 --at gain=0 --at lob1=1 --at lob0=1 --at vdd=1.2 --at temp=27 \
	  --out build/crossings/tt_lob11_gain_low || status=1; \
	exit $$status

# the kit's gate capacitance of the LNA device, fingers merged and one by one, once
fingers:
	signoff sim benches/fingers.toml fingers --corner tt --samples 0 -j 1 --out build/fingers

clean:
	rm -rf build

# drawn core
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_LVS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: layout extract picture kit-lvs plots

layout:
	mkdir -p build
	$(KLAYOUT_ENV) klayout -zz -r layout/rx_core.py

# Magic's extraction, with the fingers of each device merged back as the schematic has them
extract: layout
	signoff extract signoff/rx_core.toml rx_core -D extracted=
	$(PYTHON) layout/reduce.py build/extracted/rx_core.spice spice/rx_core.sp build/rx_core.reduced.spice

picture: layout
	$(KLAYOUT_ENV) klayout -zz -r layout/plot.py

# the datasheet's plots from the last sign-off run; the gain plot needs the model's run
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/signoff/rx

# the kit deck reads CDL element letters, so the x calls of kit devices are renamed
kit-lvs: layout
	rm -rf build/kit_lvs && mkdir -p build/kit_lvs
	cat spice/lna.sp spice/mixer_iq.sp spice/tia_cg.sp spice/rx_core.sp | grep -v '^\.include' \
	  | sed -E 's/ *\$$.*//; s/^x(\S+ .* sg13_lv_[np]mos )/M\1/; s/^x(\S+ .* rsil )/R\1/; s/^x(\S+ .* cap_cmim )/C\1/' \
	  > build/kit_lvs/rx_core.cdl
	python3 $(KIT_LVS) --layout=build/rx_core.gds --netlist=build/kit_lvs/rx_core.cdl \
	  --topcell=rx_core --run_mode=deep --run_dir=build/kit_lvs > build/kit_lvs/run.log 2>&1
	grep -E '\| (Status|Outcome) ' build/kit_lvs/run.log
	grep -q '| Status *| PASS' build/kit_lvs/run.log
