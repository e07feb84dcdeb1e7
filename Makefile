# necrun: extract, crunch and characterise sg13g2 flip-flops and latches

CELL    ?= sg13g2_dfrbp_1
CORNER  ?= tt
TAU     ?= 8ps
FILL    ?= 0
WORKERS ?= $(shell nproc)
COMPARE_TAU ?= 1ps,8ps
SWEEP   ?= 20ps,30ps,100ps

export RUSTUP_HOME      ?= /root/.rustup
# The crates of the first make are kept for the copies that signoff plants faults in. Their registry
# path enters cargo's fingerprints, so a copy with a registry of its own rebuilds every crate.
export NECRUN_CARGO_HOME ?= $(CURDIR)/build/cargo
export CARGO_HOME       := $(NECRUN_CARGO_HOME)
export CARGO_TARGET_DIR := $(CURDIR)/build/target
export PDK              := ihp-sg13g2

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

NECRUN := $(CARGO_TARGET_DIR)/release/necrun
CARGO  := cargo

# $(call logged,COMMAND,FILE) keeps what COMMAND prints, its errors included, in FILE. The output is
# teed into FILE.partial and moved to FILE only when COMMAND passes, so a failed run leaves no FILE
# that reads as a result. Its output stays in FILE.FAILED with the reason.
logged = rm -f $(2) $(2).FAILED; if $(1) 2>&1 | tee $(2).partial; then mv -f $(2).partial $(2); else status=$$?; mv -f $(2).partial $(2).FAILED; exit $$status; fi

.PHONY: all build run extract crunch char compare compare-all contour contour-plain kit-compare library samples test unit flow signoff pending crunch-cases clean

all: run

build:
	$(CARGO) build --release --locked

# MAIN JOB
run: build
	$(MAKE) flow CELL=$(CELL) CORNER=$(CORNER)

flow: extract crunch char

extract:
	$(NECRUN) extract $(CELL)

crunch:
	mkdir -p build/crunched
	$(call logged,$(NECRUN) crunch build/extract/$(CELL).spice --tau $(TAU) --fill $(FILL) -o build/crunched/$(CELL).spice,build/crunched/$(CELL).table)

# cells whose char also traces the setup and hold tables of every data pin, none by default; make
# library traces those of LIBRARY_CONSTRAINTS
CONSTRAINT_CELLS ?=
# cells of the written library; sg13g2_sdfbbp_1 is left out while its compare misses (signoff/pending)
LIBRARY_CELLS := sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_dlhq_1 sg13g2_dllrq_1
LIBRARY_CONSTRAINTS := $(LIBRARY_CELLS)

char:
	mkdir -p build/char
	$(call logged,$(NECRUN) char $(CELL) --corner $(CORNER) --netlist crunched $(if $(filter $(CELL),$(CONSTRAINT_CELLS)),--constraints) --workers $(WORKERS),build/char/$(CELL).$(CORNER).log)

# crunched against full netlists: every point of COMPARE_TAU is judged, SWEEP is reported at the nominal point
compare:
	mkdir -p build/compare
	$(call logged,$(NECRUN) compare $(CELL) --corner $(CORNER) --tau $(COMPARE_TAU) $(if $(SWEEP),--sweep $(SWEEP)) --workers $(WORKERS),build/compare/$(CELL).$(CORNER).log)

# setup-hold contours of the full and crunched netlists at the nominal slews, with the unseen-skew gate
contour:
	mkdir -p build/contour
	$(call logged,$(NECRUN) contour $(CELL) --corner $(CORNER) --workers $(WORKERS),build/contour/$(CELL).$(CORNER).log)

# the same, and the kit's plain netlist on the kit's constraint index against the kit
contour-plain:
	mkdir -p build/contour
	$(call logged,$(NECRUN) contour $(CELL) --corner $(CORNER) --plain --workers $(WORKERS),build/contour/$(CELL).$(CORNER).log)

# setup and hold of the crunched extraction against the kit's tables, from signoff's comparison
kit-compare:
	signoff run signoff/necrun-constraints.toml --only reference
	$(NECRUN) kit-compare build/signoff/necrun-constraints/models/reference.tt.csv --out build/kit-compare

library: build
	$(call logged,$(NECRUN) library --corner $(CORNER) --cells $(subst $(space),$(comma),$(strip $(LIBRARY_CELLS))) --constraints $(subst $(space),$(comma),$(strip $(LIBRARY_CONSTRAINTS))) --workers $(WORKERS),build/library-$(CORNER).out)

comma := ,
space := $(subst ,, )

ALL_CELLS := sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1

compare-all: build
	for cell in $(ALL_CELLS); do $(MAKE) extract compare CELL=$$cell || exit 1; done

# COMMITTED LIBERTY SAMPLES
samples:
	mkdir -p lib/$(CORNER)
	cp build/lib/$(CORNER)/$(CELL).lib lib/$(CORNER)/$(CELL).lib

# TESTS
unit: build
	$(CARGO) test --release --locked

# The CI sample: one flop at tt, characterised and compared with its full extraction, and the
# setup-hold contours of that flop and of the GATE_N latch. On the converged step control the sample
# with sg13g2_dlhq_1 as well took 46 minutes on two cores, so that latch runs with make library and
# make compare-all. A flop's constraint tables take about 3,000 transients, which the budget below
# does not hold, so they run with make library.
SAMPLE := sg13g2_dfrbp_1
SAMPLE_CONTOUR := sg13g2_dfrbp_1 sg13g2_dllrq_1

# Transients allowed in CI, tighter than the 3,000 of the specification. In the 2-core CI run of the
# sample on the converged step control, build, tests, fault builds and sign-off took 19 of its 41.5
# minutes and the 895 transients 3.0 s of one core each. Keeping CI within 45 minutes leaves 26 for
# transients, 26 x 60 x 2 / 3.0 = 1,040.
TRANSIENT_BUDGET := 1040

test: unit
	rm -rf build/transients.txt build/lib
	for cell in $(SAMPLE); do $(MAKE) flow compare CELL=$$cell CORNER=tt COMPARE_TAU=8ps SWEEP= || exit 1; done
	for cell in $(filter-out $(SAMPLE),$(SAMPLE_CONTOUR)); do $(MAKE) extract crunch CELL=$$cell || exit 1; done
	for cell in $(SAMPLE_CONTOUR); do $(MAKE) contour CELL=$$cell CORNER=tt || exit 1; done
	tests/transient_budget.sh build/transients.txt $(TRANSIENT_BUDGET)
	$(MAKE) crunch-cases
	$(MAKE) signoff

signoff:
	signoff run signoff/necrun.toml

# hand cases of the crunch, the command of the specification faults
crunch-cases:
	$(CARGO) test --profile faults --locked --test crunch_cases

pending:
	tests/pending_gates.sh signoff/pending

clean:
	rm -rf build/run build/cache build/extract build/crunched build/char build/lib build/signoff
