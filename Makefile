# ==============================================================================
# Makefile  Twiline build, benches and checks
# ==============================================================================

BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  ?= $(VENV)/bin/python
CONFIG  ?= signoff/twiline.toml
CORNER  ?= typical
VDD     ?=
TEMP    ?=
JOBS    ?=

# The benches' own scripts call python3, so the virtual environment comes
# first on the path of every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# corner names as customers type them
corner_typical := tt
corner_slow    := ss
corner_fast    := ff
corner_tt      := tt
corner_ss      := ss
corner_ff      := ff
corner_sf      := sf
corner_fs      := fs
process        := $(corner_$(CORNER))
vdd_default    := $(if $(filter ss sf fs,$(process)),1.08,$(if $(filter ff,$(process)),1.32,1.2))
temp_default   := $(if $(filter ss,$(process)),-40,$(if $(filter ff sf fs,$(process)),125,27))
vdd            := $(or $(VDD),$(vdd_default))
temp           := $(or $(TEMP),$(temp_default))
at             := --at vdd=$(vdd) --at temp=$(temp)

RTL_SOURCES := rtl/twiline_ctrl.sv
SEQ_SOURCES := benches/twiline_seq.sv

.PHONY: all netlists rtl sequence logic pattern power-split crossings slowclock fit plots test check tile tile-image \
        rules model datasheet clean venv conditions

all: netlists rtl tile

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# Made on first use, so a fresh clone needs no set-up step. Debian marks its
# own Python as externally managed, and stock installs lack NumPy and pytest.

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@command -v python3 >/dev/null 2>&1 || { echo "python3 is not installed"; exit 2; }
	@test -x $(VENV)/bin/python || python3 -m venv $(VENV) \
	  || { echo "python3 can't make a virtual environment (install python3-venv)"; rm -rf $(VENV); exit 2; }
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Operating conditions
# ------------------------------------------------------------------------------
# The macro is specified from 1.08 to 1.32 V and from -40 to 125 C, and a
# run outside that range is refused rather than reported as a figure.

conditions:
	@test -n "$(process)" || { echo "unknown CORNER '$(CORNER)' (typical, slow, fast, tt, ss, ff, sf, fs)"; exit 2; }
	@awk -v v="$(vdd)" 'BEGIN { if (v !~ /^[0-9]*\.?[0-9]+$$/ || v < 1.08 || v > 1.32) exit 1 }' \
	  || { echo "VDD=$(vdd) is outside the specified supply range of 1.08 to 1.32 V"; exit 2; }
	@awk -v t="$(temp)" 'BEGIN { if (t !~ /^-?[0-9]*\.?[0-9]+$$/ || t < -40 || t > 125) exit 1 }' \
	  || { echo "TEMP=$(temp) is outside the specified range of -40 to 125 C"; exit 2; }

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

netlists: venv
	$(PYTHON) scripts/gen_array.py --out cells

rtl: $(BUILD)/rtl/pattern_seq.vvp $(BUILD)/rtl/access_seq.vvp $(BUILD)/rtl/power_seq.vvp $(BUILD)/rtl/reset_seq.vvp \
     $(BUILD)/rtl/slowclock_seq.vvp

$(BUILD)/rtl/%_seq.vvp: benches/%_seq.sv $(SEQ_SOURCES) $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL_SOURCES) $(SEQ_SOURCES) $<

$(BUILD)/rtl/twiline_ctrl_tb.vvp: tests/rtl/twiline_ctrl_tb.sv tests/rtl/twiline_reset_case.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL_SOURCES) tests/rtl/twiline_reset_case.sv $<

$(BUILD)/rtl/twiline_model_tb.vvp: tests/rtl/twiline_model_tb.sv tests/rtl/twiline_reset_case.sv $(RTL_SOURCES) \
                                   model/twiline_model.sv model/params/tt/twiline_model_params.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I model/params/tt -o $@ $(RTL_SOURCES) model/twiline_model.sv \
	  tests/rtl/twiline_reset_case.sv $<

sequence: $(BUILD)/rtl/twiline_ctrl_tb.vvp
	@vvp -n $<

logic: $(BUILD)/rtl/twiline_model_tb.vvp
	@vvp -n $<

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

pattern: conditions venv netlists rtl tile
	signoff sim $(CONFIG) pattern --corner $(process) $(at)

# The power bench at tt, then a copy of its run with every block on a supply of
# its own (build/power_split/split.txt). The bench exits 1 while its row is
# missed, so its status is left to the split, which needs its printed figure.
power-split: venv netlists rtl tile
	rm -rf $(BUILD)/power_tt $(BUILD)/power_split
	-signoff sim $(CONFIG) power --corner tt -j 1 --out $(BUILD)/power_tt
	$(PYTHON) -m twiline.power_split $(BUILD)/power_tt/spec/power/tt --out $(BUILD)/power_split

crossings: venv netlists rtl tile
	crossings/run_crossings.sh $(or $(JOBS),4)

# Stretched first cycles at fs and ff, 125 C. STRETCH_WRITE and STRETCH_READ
# are the lengths of the stretched cycles in seconds.
STRETCH_WRITE ?= 5e-6
STRETCH_READ  ?= 1e-6

slowclock: venv netlists rtl tile
	$(PYTHON) scripts/gen_slowclock.py --write-stretch $(STRETCH_WRITE) --read-stretch $(STRETCH_READ)
	@mkdir -p results
	@status=0; for corner in fs ff; do \
	  command="signoff sim crossings/crossings.toml slowclock --corner $$corner --at temp=125 -j 1 --out $(BUILD)/slowclock/$$corner"; \
	  echo "== $$command (write cycle $(STRETCH_WRITE) s, read cycle $(STRETCH_READ) s)" >> results/slowclock.txt; \
	  $$command > $(BUILD)/slowclock/$$corner.log 2>&1 || status=1; \
	  grep -E "^slowclock |^Error|SIGNOFF" $(BUILD)/slowclock/$$corner.log >> results/slowclock.txt || tail -n 5 $(BUILD)/slowclock/$$corner.log >> results/slowclock.txt; \
	  echo >> results/slowclock.txt; \
	done; tail -n 12 results/slowclock.txt; exit $$status

fit: venv netlists tile
	@test -n "$(TEMP)" || { echo "usage: make fit TEMP=125"; exit 2; }
	@awk -v t="$(TEMP)" 'BEGIN { if (t !~ /^-?[0-9]*\.?[0-9]+$$/ || t < -40 || t > 125) exit 1 }' \
	  || { echo "TEMP=$(TEMP) is outside the specified range of -40 to 125 C"; exit 2; }
	$(PYTHON) -m twiline.fit --temp $(TEMP) $(if $(JOBS),--jobs $(JOBS))

# Datasheet plots in doc/ from runs in build/plots and the grid table of
# make fit TEMP=125. REUSE=1 reads finished runs back instead of rerunning them.
plots: venv netlists rtl tile
	$(PYTHON) scripts/plots.py $(if $(REUSE),--reuse)

# Stock ORFS flow on the controller, with its slow and fast timing. Logs and
# results go to build/flow.
.PHONY: flow
flow:
	flow/run.sh

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: venv sequence
	$(PYTHON) -m pytest -q tests

check: all test rules
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The drawing needs the klayout module, which the kit's Python has.

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

tile: venv
	$(LAYOUT_PYTHON) layout/twiline_tile.py --out $(BUILD)/layout

tile-image: venv
	$(LAYOUT_PYTHON) layout/twiline_tile.py --out $(BUILD)/layout --png doc/twiline_tile.png

rules: venv tile
	$(PYTHON) -m twiline.rules $(BUILD)/layout/twiline_tile_cells.gds
	$(PYTHON) -m twiline.rules $(BUILD)/layout/twiline_tile.gds

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# The model bench runs the block decks at the corner, derives the parameters,
# runs the model and the transistor read access, and prints both. The
# parameters are kept in model/params/CORNER, where the logic bench takes the
# typical set.
model: conditions venv netlists rtl tile
	@rm -rf $(BUILD)/model/$(process)
	signoff sim $(CONFIG) model --corner $(process) $(at) -j 1 --out $(BUILD)/model/$(process)
	@mkdir -p model/params/$(process)
	@cp $(BUILD)/model/$(process)/spec/model/*/model/twiline_model_params.svh model/params/$(process)/
	@cat model/params/$(process)/twiline_model_params.svh
	@grep -E "^(parameter|[a-z_]+ = )" $(BUILD)/model/$(process)/spec/model/*/command.log

datasheet: venv
	$(PYTHON) scripts/datasheet.py --out doc/datasheet.rst

clean:
	rm -rf $(BUILD)
