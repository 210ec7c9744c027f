# ----------------------------------------------------------------------------
# Makefile
# Benches, tests and sign-off of the kolweave stage
# ----------------------------------------------------------------------------

CONFIG  := signoff/kolweave.toml
LIMITS  := signoff/kolweave.limits.toml
CORNERS := $(shell awk '/^\[\[corner\]\]/ {inside = 1} inside && /^name/ {gsub(/"/, "", $$3); print $$3; inside = 0}' $(LIMITS))
CORNER  ?= tt
BENCH   ?= stage

ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error unknown corner '$(CORNER)'; the known corners are: $(CORNERS))
endif

ENGINE := build/engine/sslms_engine.vvp build/engine/sslms_engine_calmode.vvp

.PHONY: typ stage bench engine lms views test check crossed clean

# ---------------------------------------------------------------- main job
typ:
	$(MAKE) stage CORNER=tt

stage: $(ENGINE)
	signoff sim $(CONFIG) stage --corner $(CORNER)

bench: $(ENGINE)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- logic
build/engine/sslms_engine.vvp: rtl/sslms_engine.sv scripts/engine.tcl
	tclsh scripts/engine.tcl $@

# calmode sees a chop toggle in its seven clocks
build/engine/sslms_engine_calmode.vvp: rtl/sslms_engine.sv scripts/engine.tcl
	tclsh scripts/engine.tcl $@ CHOP_START=13

engine: $(ENGINE)

lms:
	tclsh scripts/lms.tcl

# ---------------------------------------------------------------- generated views
views:
	tclsh scripts/logic_view.tcl > rtl/sslms_logic.spice
	tclsh scripts/topcell.tcl > circuits/kolweave.spice

# ---------------------------------------------------------------- tests and sign-off
test: $(ENGINE)
	tclsh tests/all.tcl

check:
	rm -rf build/engine
	$(MAKE) engine
	tclsh scripts/check.tcl

# Outside CI: phase, gain and dac at the crossed corners, into doc/crossed.md
crossed:
	tclsh scripts/crossed.tcl

clean:
	rm -rf build spec
