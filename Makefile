# orrinjectmixer

# Tables written by the sizing target
SIZING_TABLES := sizing/tables/lv_nmos.csv sizing/tables/lv_pmos.csv

.PHONY: sizing

# Sweep the gm/ID tables and print the first-cut points
sizing:
	python3 sizing/gmid.py
	python3 sizing/report.py

# Build the tables when a target needs them and they are missing or stale
$(SIZING_TABLES) &: sizing/gmid.py
	python3 sizing/gmid.py

# Benches run at the typical corner by make sim
BENCHES := convert gain iip3 power loopgain startup feedthrough invariants resistive noise model

# Configurations that make test signs off, every one in signoff/ but the limits
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Python with KLayout's module, for the kit's PCells and the picture
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: sim test tables measure-test signoff layout model

# Compile the Verilog-A model
model: build/model/mixer.osdi

build/model/mixer.osdi: model/mixer.va
	@mkdir -p build/model
	openvaf model/mixer.va -o build/model/mixer.osdi

# Run every bench at the typical corner and print its figures
sim: layout model
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  start=$$(date +%s); \
	  signoff sim signoff/mixer.toml $$bench --corner tt || exit 1; \
	  echo "$$bench took $$(( $$(date +%s) - start )) s at tt"; \
	done

# Rebuild the gm/ID tables and insist that they equal the committed ones
tables:
	python3 sizing/gmid.py
	git diff --exit-code --stat sizing/tables

# Test the measurement package
measure-test:
	python3 -m pytest -q tests

# Draw the core, extract it, merge its fingers and draw its picture
layout:
	python3 layout/core.py
	signoff extract signoff/core.toml core -D merged=
	@mkdir -p build/layout
	python3 layout/merge.py build/extracted/core.spice build/layout/core_merged.spice
	$(PYTHON_EXE) layout/picture.py build/gds/core.gds doc/core.png 600

# Configurations in order of their length, so that the longest start first
LONGEST_FIRST := mismatch quadrature mixer crossings schematic macro lo_quadrature core_iq core bias if_buffer lo_buffer
ORDERED := $(foreach name,$(LONGEST_FIRST),$(filter signoff/$(name).toml,$(CONFIGURATIONS))) $(filter-out $(LONGEST_FIRST:%=signoff/%.toml),$(CONFIGURATIONS))

# Two configurations run side by side on five cores each, which keeps the
# load near the machine's eight cores. Each configuration's output is printed
# whole when it ends.
SIGNOFF_LANES ?= 2
SIGNOFF_CORES ?= 5

# Sign off every configuration; every one runs even when another fails
signoff: model
	@$(MAKE) --no-print-directory -k -j $(SIGNOFF_LANES) --output-sync=target $(ORDERED:signoff/%.toml=signoff-%)

# Sign off one configuration and print its time
# The fault runs call make in copies of the tree; MAKEFLAGS is dropped so
# that they do not look for this make's job server.
signoff-%:
	@echo "== signoff run signoff/$*.toml"
	@start=$$(date +%s); \
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run -j $(SIGNOFF_CORES) signoff/$*.toml; status=$$?; \
	echo "== signoff/$*.toml took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# Fit the model at tt and compare it with the transistors under leakage, outside CI
.PHONY: leakage
leakage: layout model
	python3 benches/leakage.py

# Benches of the quadrature version, run at the typical corner by make sim-quadrature
QUADRATURE_BENCHES := gain iip3 loopgain startup invariants

.PHONY: sim-quadrature

# Run every quadrature bench at the typical corner and print its figures and time
sim-quadrature:
	@for bench in $(QUADRATURE_BENCHES); do \
	  echo "== $$bench"; \
	  start=$$(date +%s); \
	  signoff sim signoff/quadrature.toml $$bench --corner tt --out build/sim/quadrature || exit 1; \
	  echo "$$bench took $$(( $$(date +%s) - start )) s at tt"; \
	done

# Run every bench once at the crossings, outside CI, into doc/crossings.md's table
.PHONY: crossings
crossings: layout
	signoff run sweeps/crossings.toml

# Everything CI runs
test: tables measure-test layout rules signoff

# Drawn core that the rules target checks
RULES_GDS := build/gds/core.gds

.PHONY: rules

# Measure LU.b and the wide-metal spacings on the drawn core
rules: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set, and layout/rules.py needs KLayout's Python"; exit 1; }
	$(PYTHON_EXE) layout/rules.py $(RULES_GDS)

# Run the threshold gradient cases on the drawn core at tt, outside CI
.PHONY: gradient
gradient: layout
	python3 layout/gradient.py --name layout

.PHONY: records curves plots

# Fit the model at tt, run the beat-tone SFDR records on it and plot them
# The plot is drawn even when records failed, and the target then fails.
records: layout model
	@status=0; python3 sweeps/records.py || status=$$?; \
	python3 doc/plots.py sfdr || status=1; \
	exit $$status

# Run the datasheet's transistor curves at tt and plot them
curves: layout
	@status=0; python3 sweeps/curves.py || status=$$?; \
	python3 doc/plots.py gain_vs_if gain_vs_pin im3_vs_pin || status=1; \
	exit $$status

# Draw every datasheet plot from the committed CSVs, with matplotlib 3.9.2 from PyPI
plots:
	python3 doc/plots.py
