CONFIG ?= signoff/rx.toml
BENCH ?= chain
CORNER ?= tt

.PHONY: all chain sim test signoff clean

all: test

chain:
	signoff sim $(CONFIG) chain --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	python3 -m pytest tests -q

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# drawn core
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_LVS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: layout picture kit-lvs

layout:
	mkdir -p build
	$(KLAYOUT_ENV) klayout -zz -r layout/rx_core.py

picture: layout
	$(KLAYOUT_ENV) klayout -zz -r layout/plot.py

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
