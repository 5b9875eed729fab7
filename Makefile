PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all tables gds model check test rules signoff sim clean review-runs

all: tables gds model

# GM/ID TABLES
tables: build/gmid/nmos_l130.csv

build/gmid/nmos_l130.csv: tools/gmid.py tools/spice.py
	$(PYTHON) tools/gmid.py --corner tt --out build/gmid

# LAYOUT
gds: build/gds/noolin_core.gds

build/gds/noolin_core.gds: layout/noolin_core.py layout/pcells.py
	$(PYTHON) layout/noolin_core.py --out $@

# MODEL
model: build/model/noolin.osdi

build/model/noolin.osdi: model/noolin.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# CHECKS
check: test rules signoff

test:
	$(PYTHON) -m pytest -q -rxXs tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

rules: build/gds/noolin_core.gds
	$(PYTHON) layout/rules.py $<

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ONE BENCH AT ONE CORNER
sim:
	signoff sim signoff/noolin.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# RECORDED RUNS
review-runs:
	$(PYTHON) tools/review_runs.py --out build/review --report doc/runs/review_cases.md

# Each block's shortest bench at the crossings of the specification's ranges, two runs at a time
.PHONY: crossings iip3-sweep
crossings: gds model
	$(PYTHON) tools/crossings.py --out build/crossings --report doc/runs/crossings.md --workers 2

# Transistor IIP3 at every code and signed-off corner, four corners at a time
iip3-sweep: gds model
	$(PYTHON) tools/iip3_sweep.py --out build/sweep --report doc/runs/iip3_sweep.md --workers 4

# The mismatch bench's 30 samples at ss_cold, two samples at a time
.PHONY: mismatch-ss-cold
MISMATCH_OUT ?= build/mismatch_ss_cold
mismatch-ss-cold: gds model
	$(PYTHON) tools/mismatch_corner.py --out $(MISMATCH_OUT) --report doc/runs/mismatch_ss_cold.md --cores 2

# The gain of a tone through the wake-up from en at tt and ss_cold, two corners at a time
.PHONY: wake-envelope
wake-envelope: gds model
	$(PYTHON) tools/wake_envelope.py --out build/wake_envelope --report doc/runs/wake_envelope.md --workers 2

# DATASHEET
# The frequency curves take each corner's trim code from a sign-off run, or from
# CODES=tt=6,ss_hot=10,... where given.
SIGNOFF_RUN ?= build/signoff/noolin
CODES ?=
.PHONY: frequency power-sweep plots
frequency: gds
	$(PYTHON) tools/datasheet_plots.py frequency --signoff $(SIGNOFF_RUN) $(if $(CODES),--codes $(CODES)) \
		--out build/frequency --report doc/runs/frequency.md

# Two-tone and single-tone levels against input power at tt, two runs at a time
power-sweep: gds
	$(PYTHON) tools/power_sweep.py --out build/power_sweep --report doc/runs/power_sweep.md --workers 2

plots:
	$(PYTHON) tools/datasheet_plots.py plots --signoff $(SIGNOFF_RUN) $(if $(COMMIT),--commit $(COMMIT)) --out doc/plots
