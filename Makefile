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

# The configurations run side by side, each into its own log, printed in turn when all are done.
signoff:
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/logs/signoff_$$name.log 2>&1 & echo $$! > build/logs/signoff_$$name.pid; \
	done; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat build/logs/signoff_$$name.pid) || { echo "signoff run $$config failed"; status=1; }; \
		cat build/logs/signoff_$$name.log; \
	done; \
	exit $$status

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

# IIP3 at three pairs of tones across the band and the -35 dBm two-tone at tt against the time
# step. The single-ended macro runs extracted at every signed-off corner and the differential's
# schematic at tt in both gain modes, two runs at a time.
.PHONY: iip3-band
iip3-band: gds
	$(PYTHON) tools/iip3_band.py --out build/iip3_band --report doc/runs/iip3_band.md \
		--plot doc/plots/iip3_band.png --workers 2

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
