CONFIG ?= signoff/rx.toml
BENCH ?= chain
CORNER ?= tt
PYTHON ?= python3
CORES ?= $(shell nproc)

# every parameter of every chain row at its nominal value, so the nominal chain runs once
NOMINAL = --at ripple_vpp=0 --at gain=1 --at lob1=0 --at lob0=0 --at vdd=1.2 --at temp=27

.PHONY: all chain sim test signoff ci crossings fingers clean

# the crossings of benches/crossings.toml: every process, supply and temperature of the ranges
# that no locked corner runs, the passives against the process, the supply alone at tt, and
# lob1:0 = 11 at both gain settings (their window opening at 300 ns, once v_lo has settled at that
# code, as in the gate rating's run); each runs once with every parameter pinned, side by side
# on one thread each, and every failure is recorded before the target fails
CROSSINGS = ss_cold_high ss_hot_high tt_cold_low tt_hot_low tt_cold_high tt_hot_high \
  ff_cold_low ff_hot_low ff_cold_high tt_low tt_high ss_bcs ff_wcs
CROSSING_BENCHES = s11 stability startup
CHAIN_PINS = --at ripple_vpp=0 --at gain=1 --at lob1=0 --at lob0=0
# the supply and temperature of a crossing, pinned as well, because a row that names a supply or a
# temperature of its own would otherwise add a run at that condition under the crossing's name
CROSSING_CONDITION = import sys, tomllib; corners = tomllib.load(open("benches/crossings.toml", "rb"))["corner"]; \
  c = [c for c in corners if c["name"] == sys.argv[1]][0]; print("--at vdd=%s --at temp=%s" % (c["vdd"], c["temp"]))

all: test

chain: extract
	signoff sim $(CONFIG) chain --corner tt --samples 0 $(NOMINAL) -j 1

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(CORES)

test:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest
	$(PYTHON) -m pytest tests -q

# every configuration side by side, so that the drawn core's checks fill the cores that the
# receiver's last long runs leave idle; each one's output is printed whole once all have ended
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	mkdir -p build
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config -j $(CORES) > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status ) & \
	done; wait
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff_$$name.log; \
	  test "$$(cat build/signoff_$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

# what CI runs within its two hours on 8 cores: the drawn core's whole sign-off, the lock check of the
# receiver's, and every row of the receiver's transistor benches at every corner without the
# mismatch samples, side by side. The mismatch samples of the chain, psrr and lo_drive benches, the
# model bench, whose model_gain misses at slow_hot and is listed, and the receiver's planted faults
# are left to make signoff, which takes about two hours on 8 cores (see ci_time in signoff/pending);
# signoff sim, unlike signoff run, does not read the list of open items
CI_BENCHES = chain s11 noise compression psrr power startup stability lo_drive

ci: extract
	rm -rf build/ci_rx && mkdir -p build
	( signoff run signoff/rx_core.toml -j 2 > build/ci_rx_core.log 2>&1; echo $$? > build/ci_rx_core.status ) & \
	( signoff run signoff/rx.toml --only lock > build/ci_rx_lock.log 2>&1; echo $$? > build/ci_rx_lock.status ) & \
	( signoff sim signoff/rx.toml $(CI_BENCHES) --samples 0 -j $(CORES) --out build/ci_rx > build/ci_rx_rows.log 2>&1; \
	  echo $$? > build/ci_rx_rows.status ) & \
	wait
	status=0; \
	for name in rx_core rx_lock rx_rows; do \
	  echo "== $$name"; cat build/ci_$$name.log; \
	  test "$$(cat build/ci_$$name.status 2>/dev/null)" = 0 || { echo "== $$name failed"; status=1; }; \
	done; \
	exit $$status

# run NAME, OUT, then the arguments of signoff sim; records the run and each missed row in
# build/crossings/NAME.status. signoff sim exits 1 both for a missed row and for a run that failed,
# so a run counts as failed when the exit code is above 1, when its log lacks the closing line,
# when a run printed a fault or when a row was not measured. A failed run fails the target at the
# end; a missed row is printed, because the low gain setting misses the gain rows by design
define crossing_run
	signoff sim benches/crossings.toml $(3) --out build/crossings/$(2) > build/crossings/$(2).log 2>&1; rc=$$?; \
	if [ $$rc -le 1 ] && grep -q '^Not a sign-off' build/crossings/$(2).log \
	  && ! grep -q '^row .*, not measured' build/crossings/$(2).log && ! grep -q 'runs failed\|; see ' build/crossings/$(2).log; then \
	  echo "$(1) $(2): ran, $$(grep -c '^row .*, missed' build/crossings/$(2).log) rows missed" >> build/crossings/$(1).status; \
	else echo "$(1) $(2): FAILED (exit $$rc), see build/crossings/$(2).log" >> build/crossings/$(1).status; fi
	grep '^row .*, missed' build/crossings/$(2).log >> build/crossings/$(1).status || true
endef

crossings:
	rm -rf build/crossings && mkdir -p build/crossings
	$(MAKE) -j $(CORES) $(CROSSINGS:%=crossing-%) crossing-tt_lob11_gain_low crossing-tt_lob11_gain_high
	cat build/crossings/*.status
	test $$(ls build/crossings/*.status | wc -l) -eq $(words $(CROSSINGS) tt_lob11_gain_low tt_lob11_gain_high)
	! grep -q ': FAILED' build/crossings/*.status

crossing-%:
	$(call crossing_run,$*,$*,$(CROSSING_BENCHES) --corner $* --samples 0 -j 1)
	$(PYTHON) -c '$(CROSSING_CONDITION)' $* > build/crossings/$*.pins
	$(call crossing_run,$*,$*_chain,chain --corner $* --samples 0 -j 1 $(CHAIN_PINS) $$(cat build/crossings/$*.pins))

crossing-tt_lob11_gain_%:
	$(call crossing_run,tt_lob11_gain_$*,tt_lob11_gain_$*,chain --corner tt --samples 0 -j 1 --at ripple_vpp=0 \
	  --at gain=$(if $(filter low,$*),0,1) --at lob1=1 --at lob0=1 --at vdd=1.2 --at temp=27 --at window_start=3e-7 --at window_stop=5e-7)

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
