# ba24 build and checks

CONFIG := signoff/ba24.toml
MAIN_BENCHES := sp branch noise p1db power model
REVIEW_CORNERS := typ,slow_hot,slow_cold,fast_cold
PYTHON ?= python3

.PHONY: install benches model test check wiring currents drawn-checks wiring-record wiring-record-transients review hybrid stage bias power layout plot crossings ground out-of-band mismatch \
	datasheet compression iip3 single-branch

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e .

# Main benches at typical in one run, so that the core is extracted once
BENCH_RUN := build/signoff/benches
BENCH_JOBS ?= 2

benches: layout model
	@signoff sim $(CONFIG) $(MAIN_BENCHES) --corner typ -j $(BENCH_JOBS) --out $(BENCH_RUN); status=$$?; \
	  echo; cat $(BENCH_RUN)/spec/table.md || exit 1; exit $$status

# Core layout, build/core.gds, and its picture in doc/
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	@mkdir -p build
	$(KLAYOUT) -r layout/core.py

plot: layout
	$(KLAYOUT) -r layout/plot.py

# Behavioural model, compiled for ngspice
model: build/model/branch.osdi

build/model/branch.osdi: model/branch.va
	@mkdir -p build/model
	openvaf model/branch.va -o $@

# Wire estimate of the drawn core for the benches
wiring: layout
	$(PYTHON) -m goodmatch.wiring build/core.gds --out benches/wiring.inc

# Terminal currents of the core's devices at every corner, for the density check
CURRENTS_RUN := build/signoff/currents

currents:
	signoff sim $(CONFIG) dc_currents --corner $(REVIEW_CORNERS) --schematic --samples 0 -j 2 --out $(CURRENTS_RUN)
	$(PYTHON) -m goodmatch.currents $(CURRENTS_RUN)/spec/dc_currents --out benches/dc_currents.csv

# Own checks on the drawn core that the sign-off does not make: the committed
# wire estimate and current table, current density, antenna rules, the kit's
# wide-line spaces and the feed of each signal-entry terminal. The last four all
# run, and any failure fails the target.
drawn-checks: layout
	$(PYTHON) -m goodmatch.wiring build/core.gds --out build/wiring.inc
	@diff -u benches/wiring.inc build/wiring.inc || \
	  { echo "benches/wiring.inc differs from the estimate of the drawn core, run make wiring"; exit 1; }
	signoff sim $(CONFIG) dc_currents --corner $(REVIEW_CORNERS) --schematic --samples 0 -j 2 --out $(CURRENTS_RUN)
	$(PYTHON) -m goodmatch.currents $(CURRENTS_RUN)/spec/dc_currents --out build/dc_currents.csv
	@diff -u benches/dc_currents.csv build/dc_currents.csv || \
	  { echo "benches/dc_currents.csv differs from the simulated currents, run make currents"; exit 1; }
	@status=0; \
	  $(PYTHON) -m goodmatch.density build/core.gds || status=1; \
	  $(PYTHON) -m goodmatch.antenna build/core.gds --dir build/antenna || status=1; \
	  $(PYTHON) -m goodmatch.spacing build/core.gds || status=1; \
	  $(PYTHON) -m goodmatch.feeds build/core.gds || status=1; \
	  exit $$status

# Locked rows' benches at every corner with the wire estimate and without it,
# the small-signal benches in one record and the transients in another
WIRING_BENCHES := sp branch noise balance
WIRING_TRANSIENTS := p1db p1db_single power
WIRING_JOBS ?= 2

wiring-record: layout
	@sh tools/record.sh doc/runs/wiring.txt \
	  "$(PYTHON) -m goodmatch.wiring build/core.gds --out build/wiring.inc" \
	  "diff benches/wiring.inc build/wiring.inc && echo 'benches/wiring.inc is the estimate of the drawn core'" \
	  "signoff sim $(CONFIG) $(WIRING_BENCHES) --corner $(REVIEW_CORNERS) --at wiring=0,1 --samples 0 -j $(WIRING_JOBS) --out build/signoff/wiring"

wiring-record-transients: layout
	@sh tools/record.sh doc/runs/wiring_transients.txt \
	  "signoff sim $(CONFIG) $(WIRING_TRANSIENTS) --corner $(REVIEW_CORNERS) --at wiring=0,1 --samples 0 -j $(WIRING_JOBS) --out build/signoff/wiring.transients"

# Unit tests, the core's layout and its own checks, then sign-off of every configuration
test: model
	$(PYTHON) -m pytest -q tests

check: test layout model drawn-checks
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "Running signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Review benches at every corner, recorded in doc/runs/
review: hybrid stage bias power

hybrid stage bias power:
	@sh tools/record.sh doc/runs/$@.txt "signoff sim $(CONFIG) $@ --corner $(REVIEW_CORNERS) --samples 0 -j 4 --out build/signoff/review.$@"

# Crossings of the corners, each block's shortest bench, recorded in doc/runs/
crossings:
	@sh tools/record.sh doc/runs/crossings.txt \
	  "signoff sim review/crossings.toml hybrid branch bias sp power --samples 0 -j 2 --out build/signoff/crossings"

# Ground inductance, common (sp, branch) and under the core alone (core_ground)
GROUND_SWEEP := 0,2p,5p,10p,15p,20p
GROUND_STEPS := 0,1p,2p,2.5p,3p,3.5p,4p,5p,6p,8p
GROUND_LOOP := 4p,5p,7p,9p,10p,12p,15p,20p

ground:
	@sh tools/record.sh doc/runs/ground.txt \
	  "signoff sim $(CONFIG) sp branch core_ground --corner typ,fast_cold --at lground=$(GROUND_SWEEP) --samples 0 -j 4 --out build/signoff/ground" \
	  "signoff sim $(CONFIG) sp branch core_ground --corner typ,slow_hot,slow_cold,fast_cold --at lground=$(GROUND_STEPS) --samples 0 -j 4 --out build/signoff/ground.steps" \
	  "signoff sim $(CONFIG) core_ground_wide --corner typ,slow_hot,slow_cold,fast_cold --at lground=$(GROUND_LOOP) --samples 0 -j 4 --out build/signoff/ground.loop"

# Stability to 150 GHz, with the benches' ground and with none
out-of-band:
	@sh tools/record.sh doc/runs/out_of_band.txt \
	  "signoff sim $(CONFIG) sp_wide branch_wide --corner typ,fast_cold --samples 0 -j 2 --out build/signoff/out_of_band" \
	  "signoff sim $(CONFIG) sp_wide branch_wide --corner typ,fast_cold --at lground=0 --samples 0 -j 2 --out build/signoff/out_of_band.no_ground"

# Gain in 30 mismatch samples at slow_hot
mismatch:
	@sh tools/record.sh doc/runs/mismatch_slow_hot.txt \
	  "signoff sim review/mismatch.toml sp -j 2 --out build/signoff/mismatch"

# Datasheet plots from the extracted core at every corner, in doc/datasheet/
DATASHEET_RUN := build/signoff/datasheet
DATASHEET_BENCHES := sp branch noise noise_band p1db power
DATASHEET_JOBS ?= 4
DATASHEET_REVISION := $(shell git describe --always --dirty 2>/dev/null || echo unknown)

datasheet: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  { echo "make datasheet: matplotlib 3 is not installed (python3 -m pip install matplotlib)"; exit 1; }
# signoff sim exits non-zero when a row misses at a corner that its row does not
# name (pdc at fast_cold, say), so the plots go on and stop only on missing output
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --corner $(REVIEW_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_RUN) || \
	  echo "make datasheet: signoff sim reported a missed row or a failed run; the plots use what it wrote"
	PNG=$(DATASHEET_RUN)/core_layout.png PNG_WIDTH=1000 $(KLAYOUT) -r layout/plot.py
	$(PYTHON) -m goodmatch.datasheet $(DATASHEET_RUN) --out doc/datasheet --layout $(DATASHEET_RUN)/core_layout.png \
	  --revision $(DATASHEET_REVISION)

# Long records on the model at every corner, each with the transistor run at typ
RECORDS := review/records.toml
TONE_LEVELS := -35,-30

compression: model
	@sh tools/record.sh doc/runs/compression.txt \
	  "signoff sim $(RECORDS) compression --corner $(REVIEW_CORNERS) --samples 0 -j 1 --out build/signoff/compression" \
	  "$(PYTHON) -m goodmatch.records tables build/signoff/compression" \
	  "signoff sim $(CONFIG) p1db --corner typ --samples 0 --out build/signoff/compression.transistors"

iip3: model
	@sh tools/record.sh doc/runs/iip3.txt \
	  "signoff sim $(RECORDS) iip3 --corner $(REVIEW_CORNERS) --samples 0 -j 1 --out build/signoff/iip3" \
	  "$(PYTHON) -m goodmatch.records tables build/signoff/iip3" \
	  "signoff sim $(RECORDS) two_tone --corner typ --at tone_dbm=$(TONE_LEVELS) --samples 0 -j 2 --out build/signoff/iip3.transistors" \
	  "$(PYTHON) -m goodmatch.linearity sweep build/signoff/iip3.transistors/spec/two_tone/typ_*"

single-branch: model
	@sh tools/record.sh doc/runs/single_branch.txt \
	  "signoff sim $(RECORDS) single_branch --corner $(REVIEW_CORNERS) --samples 0 -j 1 --out build/signoff/single_branch" \
	  "$(PYTHON) -m goodmatch.records tables build/signoff/single_branch" \
	  "signoff sim $(CONFIG) sp p1db_single --corner typ --at vdd=1.2 --at ena_level=0 --at enb_level=1 --samples 0 -j 2 --out build/signoff/single_branch.ena_low" \
	  "signoff sim $(CONFIG) sp p1db_single --corner typ --at vdd=1.2 --at ena_level=1 --at enb_level=0 --samples 0 -j 2 --out build/signoff/single_branch.enb_low"
