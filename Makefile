PYTHON := build/venv/bin/python
CONFIG := signoff/incalna.toml
SIM := signoff sim $(CONFIG)

.PHONY: all venv table test pytest signoff model iip3 logic flow sizing crossings plots clean gds layout-png sensor-png comparator-png

# BUILD
# make builds what the benches need; make table runs rf and cal at typical and prints the table.
all: venv cosim gds model

# WHOLE CIRCUIT AT TYPICAL
table: venv cosim gds model
	$(SIM) rf --corner tt
	$(SIM) cal --corner tt --samples 0
	@cat build/signoff/incalna.sim.cal/spec/table.md 2>/dev/null || true

# PYTHON ENVIRONMENT
venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# TESTS AND SIGN-OFF, AS CI RUNS THEM
test: pytest signoff

pytest: venv cosim gds model
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and any failure fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: venv cosim gds model
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	@failed=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; signoff run $$config || failed=1; \
	done; exit $$failed

# LONGER RUNS
iip3: venv cosim gds model
	$(SIM) iip3 --corner tt

# CALIBRATION LOGIC
logic: venv cosim
	$(SIM) logic --corner tt
	$(SIM) reset --corner tt

# STOCK FLOW OF THE LOGIC
flow: venv
	$(SIM) flow --corner tt

sizing: venv
	$(PYTHON) -m incalna.sizing $(SIZING_ARGS)

# RANGE CROSSINGS
# Kept out of CI. Every signoff sim empties its own folder, so each run's output
# and run folder are copied to build/crossings before the next run starts.
CROSSING_CONFIG := crossings/incalna.toml
CROSSINGS := ss_cold_high ff_hot_low ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := rf cal margin
CROSSING_DIR := build/crossings

crossings: venv cosim gds model
	rm -rf $(CROSSING_DIR)
	mkdir -p $(CROSSING_DIR)/runs
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			options=; [ $$bench = cal ] && options="--samples 0"; \
			{ signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner $$options 2>&1; \
				echo "signoff sim exit status $$?"; } | tee $(CROSSING_DIR)/$${bench}_$$corner.log; \
			cp -r build/signoff/incalna_crossings.sim.$$bench/spec/$$bench/$$corner \
				$(CROSSING_DIR)/runs/$${bench}_$$corner 2>/dev/null || true; \
		done; \
	done
	$(PYTHON) -m incalna.crossings $(CROSSING_DIR) $(CROSSINGS) --commit "$$(git describe --always --dirty)"

clean:
	rm -rf build

# VERILOG-A MODEL
MODEL_OSDI := build/model/incalna_lna.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/incalna_lna.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

COSIM_DIR := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/sar_logic_cosim.so
COSIM_SOURCES := rtl/sar_logic_cosim.sv rtl/sar_logic.sv

.PHONY: cosim cosim-noclock

# CO-SIMULATION LIBRARY
# vlnggen names its output after the first *.v argument and writes ".so" for
# *.sv sources, so the library is renamed. ngspice exits 0 even when the
# Verilator build fails, hence the test for the file.
cosim: $(COSIM_LIBRARY)

$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --x-initial-edge --top-module sar_logic_cosim \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	test -f $(COSIM_DIR)/.so || (cat $(COSIM_DIR)/vlnggen.log; false)
	mv $(COSIM_DIR)/.so $@

# RESET WITHOUT A CLOCK
cosim-noclock: $(COSIM_LIBRARY)
	mkdir -p $(COSIM_DIR)/noclock
	sed -e 's|\$$ROOT|$(CURDIR)|g' -e '1a .param vdd=1.2' benches/cosim_noclock.sp > $(COSIM_DIR)/noclock/deck.sp
	cd $(COSIM_DIR)/noclock && echo 'set num_threads=1' > .spiceinit && \
		SPICE_USERINIT_DIR=. ngspice -b deck.sp > deck.log 2>&1 || (cat deck.log; false)
	grep -E '^[a-z_]+ = ' $(COSIM_DIR)/noclock/deck.log

# PLOTS FOR THE DOCUMENTS
# Made from the rf folders and the typical cal folder of the last whole sign-off run.
PLOT_RUN := build/signoff/incalna/spec

plots: venv
	$(PYTHON) -m incalna.plots rf $(PLOT_RUN)/rf doc/rf_corners.png
	$(PYTHON) -m incalna.plots rf_hb $(PLOT_RUN)/rf_hb doc/rf_hb_corners.png
	$(PYTHON) -m incalna.plots cal $(PLOT_RUN)/cal/tt doc/calibration.png

# DRAWN BLOCKS
# The kit's PCells load only with KLAYOUT_PATH on its klayout folder. The
# pictures are committed, so they are made on request, from the built GDS.
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := lna_core gm_sensor strongarm
DRAW = KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd gds=$(word 1,$^)

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	rm -f $@
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd gds=$@ -r $<
	test -s $@

layout-png: build/gds/lna_core.gds layout/lna_core.py
	$(DRAW) -rd png=doc/lna_core_layout.png -r $(word 2,$^)

sensor-png: build/gds/gm_sensor.gds layout/gm_sensor.py
	$(DRAW) -rd png=doc/gm_sensor_layout.png -r $(word 2,$^)

comparator-png: build/gds/strongarm.gds layout/strongarm.py
	$(DRAW) -rd png=doc/strongarm_layout.png -r $(word 2,$^)

# RECORDS KEPT OUT OF CI
# The model-forms and linearity benches print rows only, and CI leaves them out for time
# (records/incalna.toml). make records runs all three at their rows' corners.
RECORD_CONFIG := records/incalna.toml
RECORD_DIR := build/records

.PHONY: forms p1db blocker records

forms: venv gds model
	signoff sim $(RECORD_CONFIG) forms

p1db: venv cosim gds model
	signoff sim $(RECORD_CONFIG) p1db --corner tt

blocker: venv cosim gds model
	signoff sim $(RECORD_CONFIG) blocker --corner tt

records: venv cosim gds model
	signoff sim $(RECORD_CONFIG) forms p1db blocker -j 8 --out $(RECORD_DIR)

# MISMATCH AT TYPICAL
# Kept out of CI. Each bench in MISMATCH_BENCHES is sampled on its own into its own folder,
# and its summary is written beside it. A bench's rows come from mismatch/incalna.toml through
# -D bench=NAME. signoff sim exits 1 when any row is missed, so its status is only logged, and
# the summary, which fails on a missing or garbled sample, decides the target.
.PHONY: mismatch

MISMATCH_CONFIG := mismatch/incalna.toml
MISMATCH_BENCHES := rf rf_hb
MISMATCH_SAMPLES := 24
MISMATCH_DIR := build/mismatch

mismatch: venv cosim gds model
	rm -rf $(MISMATCH_DIR)
	mkdir -p $(MISMATCH_DIR)
	set -e; for bench in $(MISMATCH_BENCHES); do \
		{ signoff sim $(MISMATCH_CONFIG) $$bench -D bench=$$bench --corner tt \
			--samples $(MISMATCH_SAMPLES) -j 2 --out $(MISMATCH_DIR)/$$bench 2>&1; \
			echo "signoff sim exit status $$?"; } > $(MISMATCH_DIR)/$$bench.log; \
		tail -n 12 $(MISMATCH_DIR)/$$bench.log; \
		$(PYTHON) -m incalna.mismatch $(MISMATCH_DIR)/$$bench/spec/$$bench --bench $$bench \
			--samples $(MISMATCH_SAMPLES) --commit "$$(git describe --always --dirty)" \
			--out $(MISMATCH_DIR)/$$bench.rst; \
	done
