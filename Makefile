# ba24 build and checks

CONFIG := signoff/ba24.toml
MAIN_BENCHES := sp branch noise p1db power
REVIEW_CORNERS := typ slow_hot slow_cold fast_cold
PYTHON ?= python3

.PHONY: install benches test check review hybrid stage bias power layout plot

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e .

# Main benches at typical, one table each
benches:
	@for bench in $(MAIN_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner typ || exit 1; \
	  cat build/signoff/ba24.sim.$$bench/spec/table.md; echo; \
	done

# Core layout, build/core.gds, and its picture in doc/
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	@mkdir -p build
	$(KLAYOUT) -r layout/core.py

plot: layout
	$(KLAYOUT) -r layout/plot.py

# Unit tests, then sign-off of every configuration
test:
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "Running signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Review benches at every corner, recorded in doc/runs/
review: hybrid stage bias power

hybrid stage bias power:
	@sh tools/record.sh doc/runs/$@.txt $(foreach corner,$(REVIEW_CORNERS),"signoff sim $(CONFIG) $@ --corner $(corner)")
