CARGO ?= cargo
SIGNOFF ?= signoff
LOCKED := $(if $(wildcard Cargo.lock),--locked)
KAGSTACK := target/release/kagstack
SWEEP := tests/cases/sweep.toml
RANDOM := tests/cases/random_points.toml
SIZES := sizing/ota_sizes.toml
CORNERS := tt slow_hot fast_cold
VENV := .venv
PYTHON := $(VENV)/bin/python
RUNS := primitives ota
LOGS := build/logs

# run $(2) and keep its time in $(LOGS)/$(1).seconds
timed = mkdir -p $(LOGS); start=$$(date +%s); $(2); status=$$?; \
	echo $$(($$(date +%s) - start)) >$(LOGS)/$(1).seconds; exit $$status

# one sign-off run, its output kept for printing after all runs end
signoff_run = (start=$$(date +%s); \
	$(SIGNOFF) run signoff/$(1).toml >$(LOGS)/$(1).out 2>&1; echo $$? >$(LOGS)/$(1).status; \
	echo $$(($$(date +%s) - start)) >$(LOGS)/signoff-$(1).seconds)

.PHONY: all release sweep blocks test sizing-test bench-test margins against-sizing m4-current crossings clean

all: sweep blocks

release:
	@echo "$(CARGO) build --release $(LOCKED)"
	@$(call timed,cargo-build,$(CARGO) build --release $(LOCKED))

sweep: release
	@echo "$(KAGSTACK) sweep $(SWEEP) --out build, and the same for $(RANDOM)"
	@$(call timed,sweep,$(KAGSTACK) sweep $(SWEEP) --out build && $(KAGSTACK) sweep $(RANDOM) --out build)

blocks: release
	@echo "$(KAGSTACK) build ota --sizes $(SIZES) --out build"
	@$(call timed,blocks,$(KAGSTACK) build ota --sizes $(SIZES) --out build)

# the sizing's own packages, pinned in its requirements
$(PYTHON): sizing/requirements.txt
	@echo "python3 -m venv $(VENV) and pip install -r sizing/requirements.txt"
	@$(call timed,sizing-setup,python3 -m venv $(VENV) && \
		$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r sizing/requirements.txt)
	@touch $(PYTHON)

SIZING_TESTS := $(PYTHON) -m pytest sizing -q -p no:cacheprovider
BENCH_TESTS := $(PYTHON) -m pytest tests/benches -q -p no:cacheprovider
MARGINS := $(PYTHON) -m benches.margin$(foreach corner,$(CORNERS), --corner $(corner))
AGAINST_SIZING := $(PYTHON) -m benches.against_sizing$(foreach corner,$(CORNERS), --corner $(corner))
M4_CURRENT := $(PYTHON) -m benches.m4_current$(foreach corner,$(CORNERS), --corner $(corner))
# a missed goal exits 1 and stands only while signoff/pending lists it; a run that can't be judged exits 2
M4_LISTED := grep -q '^kagstack:goal:m4_min_ua ' signoff/pending && echo m4 current missed its goal and is listed in signoff/pending
M4_JUDGED = $(M4_CURRENT) || { [ $$? = 1 ] && $(M4_LISTED); }
# JOBS runs at once, by default as many as the cores that make may use
CROSSINGS := $(PYTHON) -m benches.crossings$(if $(JOBS), --jobs $(JOBS))

# one timed step of a recipe: its stage name, then its command
define step
	@echo "$(2)"
	@$(call timed,$(1),$(2))
endef

sizing-test: $(PYTHON)
	$(call step,sizing-test,$(SIZING_TESTS))

bench-test: $(PYTHON)
	$(call step,bench-test,$(BENCH_TESTS))

# the saturation margin of every device, from a deck with device probes on the schematic
margins: blocks $(PYTHON)
	$(call step,margins,$(MARGINS))

# the benches on the schematic beside the sizing's predictions, held at tt
against-sizing: blocks $(PYTHON)
	$(call step,against-sizing,$(AGAINST_SIZING))

# the least M4 current of the step, from a deck with device probes on the schematic
m4-current: blocks $(PYTHON)
	$(call step,m4-current,$(M4_JUDGED))

# the benches at every crossing of signoff/crossings.toml, outside CI; a miss stands only while signoff/pending lists it
crossings: blocks $(PYTHON)
	$(call step,crossings,$(CROSSINGS))

# signoff reads the cells that the sweep wrote, so the sweep comes first
test: all $(PYTHON)
	$(call step,cargo-test,$(CARGO) test --release $(LOCKED))
	$(call step,sizing-test,$(SIZING_TESTS))
	$(call step,bench-test,$(BENCH_TESTS))
	$(call step,margins,$(MARGINS))
	$(call step,against-sizing,$(AGAINST_SIZING))
	$(call step,m4-current,$(M4_JUDGED))
	@mkdir -p $(LOGS)
	@for run in $(RUNS); do rm -f $(LOGS)/$$run.out $(LOGS)/$$run.status; done
	@if [ "$$(nproc)" -gt 4 ]; then \
		for run in $(RUNS); do \
			echo "$(SIGNOFF) run signoff/$$run.toml >$(LOGS)/$$run.out (in parallel)"; \
			$(call signoff_run,$$run) & \
		done; \
		wait; \
	else \
		for run in $(RUNS); do \
			echo "$(SIGNOFF) run signoff/$$run.toml >$(LOGS)/$$run.out"; \
			$(call signoff_run,$$run); \
		done; \
	fi
	@failed=; \
	for run in $(RUNS); do \
		echo; echo "signoff run signoff/$$run.toml"; \
		cat $(LOGS)/$$run.out; \
		status=$$(cat $(LOGS)/$$run.status 2>/dev/null || echo none); \
		echo "exit status $$status"; \
		passed=$$status; \
		case "$$(tail -n 1 $(LOGS)/$$run.out)" in \
		"SIGNOFF PASS" | "SIGNOFF PASS "* | "SIGNOFF OPEN" | "SIGNOFF OPEN "*) ;; \
		*) passed=no;; \
		esac; \
		[ "$$passed" = 0 ] || failed="$$failed $$run"; \
	done; \
	echo; echo "signoff/pending"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no such file, so nothing is pending)"; fi; \
	if [ -n "$$failed" ]; then echo; echo "sign-off failed:$$failed"; exit 1; fi

clean:
	rm -rf build target $(VENV)
	rm -f spec/table.md spec/values.csv
