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
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout/vdelay.gds

# every run of the whole stage simulates the drawn delay core
STAGE_NEEDS := $(ENGINE) $(LAYOUT)

.PHONY: typ stage bench reference window hold offsets trip reset_time kickback engine lms flow views core cal loop datasheet test check crossed clean

# ---------------------------------------------------------------- main job
typ:
	$(MAKE) stage CORNER=tt

stage: $(STAGE_NEEDS)
	signoff sim $(CONFIG) stage --corner $(CORNER) --samples 0

bench: $(STAGE_NEEDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- recorded runs
# The stage at the codes in tests/cases/reference_codes.txt with reltol 1e-5
# (0.1 ns), 1e-3 and 1e-4 (0.2 ns) and 1e-4 (0.1 ns), at the nominal corner,
# then at its mismatch samples. A sample without codes there stops at once
# and makes signoff report a failed run, so the second line's status is
# ignored and its runs are read from their logs. `make window` runs the stage
# with a 1.0 us IRR window.
reference: $(STAGE_NEEDS)
	signoff sim scripts/records.toml reference held tight fine --corner $(CORNER) --samples 0 --out build/reference_$(CORNER)
	-signoff sim scripts/records.toml reference held tight fine --corner $(CORNER) --out build/reference_$(CORNER)_samples

window: $(STAGE_NEEDS)
	signoff sim scripts/records.toml window --corner tt --samples 0

# regressor comparator offsets of 0.5 to 3 times the regressor amplitude
# in the model's calibration at ss_hot (D5), about 20 minutes
offsets: $(STAGE_NEEDS)
	signoff sim scripts/records.toml offset_sweep --corner ss_hot --samples 0 --out build/offsets

# CMP_E's trip code by a binary search on a fast characterisation clock
# against the same search at 5 MHz, at typical, about 12 minutes
trip: $(STAGE_NEEDS)
	signoff sim scripts/records.toml trip_check --corner tt --samples 0 --out build/trip

# one comparator on the antialias output's impedance at the burst's clock:
# the differential residual that its decisions leave on the next one, at
# the four corners, about a minute
kickback:
	signoff sim scripts/records.toml kickback --samples 0 --out build/kickback

# the same search with each code held and only the reset phase before the
# decision set to 12, 30 and 200 ns at the stage's step, then 30 and 200 ns
# at a 0.05 ns step, about 90 minutes
reset_time: $(STAGE_NEEDS)
	signoff sim scripts/records.toml trip_reset_12 trip_reset_30 trip_reset_200 \
		trip_reset_30_fine trip_reset_200_fine --corner tt --samples 0 --out build/reset_time

# the model's codes held on the transistors in calibration for 128 clocks
# at typical (D1), about 45 minutes
hold: $(STAGE_NEEDS)
	signoff sim scripts/records.toml hold_codes --corner tt --samples 0 --out build/hold

# ---------------------------------------------------------------- logic
build/engine/sslms_engine.vvp: rtl/sslms_engine.sv scripts/engine.tcl scripts/cosim.tcl
	tclsh scripts/engine.tcl $@

# calmode sees a chop toggle in its seven clocks
build/engine/sslms_engine_calmode.vvp: rtl/sslms_engine.sv scripts/engine.tcl scripts/cosim.tcl
	tclsh scripts/engine.tcl $@ CHOP_START=13

engine: $(ENGINE)

lms:
	tclsh scripts/lms.tcl

# the engine through the kit's stock OpenROAD flow (sky130hd, slow and fast)
flow:
	signoff sim $(CONFIG) flow

# ---------------------------------------------------------------- drawn delay core
$(LAYOUT): layout/vdelay.tcl
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vdelay.tcl > /dev/null
	test -s $@

core: $(LAYOUT)
	signoff run signoff/vdelay.toml

# ---------------------------------------------------------------- behavioural model
# The stage's characterisation windows at the corner, then the model's
# calibration with the engine over 6000 clocks. `make loop` runs the
# calibration alone on the model's hand-set typical figures.
cal: $(STAGE_NEEDS)
	signoff sim $(CONFIG) cal --corner $(CORNER) --samples 0 --out build/cal_$(CORNER)

loop:
	tclsh scripts/model.tcl build/model_loop

# ---------------------------------------------------------------- generated view
views:
	tclsh scripts/logic_view.tcl > rtl/sslms_logic.spice
	tclsh scripts/logic_view.tcl codes > rtl/sslms_codes.spice

# ---------------------------------------------------------------- datasheet
# tables and plots from the last sign-off run (make check), gnuplot needed
datasheet:
	tclsh scripts/datasheet.tcl

# ---------------------------------------------------------------- tests and sign-off
test: $(ENGINE)
	tclsh tests/all.tcl

check:
	rm -rf build/engine build/layout
	$(MAKE) engine $(LAYOUT)
	tclsh scripts/check.tcl

# Outside CI: phase, gain, dac and calmode at the crossed corners, into README section 1
crossed: $(STAGE_NEEDS)
	tclsh scripts/crossed.tcl

clean:
	rm -rf build spec
