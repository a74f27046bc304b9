# ==============================================================================
# Makefile    Build, simulate and sign off indigo-vref
# ==============================================================================

CONFIG   = signoff/indigo_vref.toml
CORNER  ?= typ_1p20V_27C
CORNERS  = typ_1p20V_27C slow_1p08V_m40C fast_1p32V_125C fs_1p08V_125C fs_1p08V_m40C
BUILD    = build
VENV     = $(BUILD)/venv
PYTHON   = $(VENV)/bin/python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CELLS    = vref_core vref_mirror
MODEL    = $(BUILD)/model/indigo_vref.osdi
CARD     = $(BUILD)/model/card/indigo_vref_typ.lib

export PYTHONPATH := $(CURDIR)/src

.PHONY: run derive sim test unit gds extract model card model-card rules png plots signoff \
        benches ladder trim-corners crossings mismatch-200 clean

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

# The system python3 may refuse installs (PEP 668), so the tests run in a
# virtual environment of their own.
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# ------------------------------------------------------------------------------
# Main job: derivation, then the whole reference at one corner
# ------------------------------------------------------------------------------

run: derive sim

# sizes from ip/design_point.toml
derive:
	python3 -m indigo_vref.derivation

# both layouts, the core's extraction and the compiled model it loads
sim: extract model
	signoff sim $(CONFIG) vref --corner $(CORNER) --samples 0 --out $(BUILD)/sim

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

gds: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/draw.py ip/design_point.toml src/indigo_vref/derivation.py
	@mkdir -p $(BUILD)/gds
	$(LAYOUT_PYTHON) layout/draw.py $* $@

# The core's extraction gets back the schematic's selft=0 on each npn13G2,
# which no layout carries.
extract: gds
	signoff extract signoff/vref_core.toml vref_core -D core_extracted=
	python3 src/indigo_vref/extraction.py $(BUILD)/extracted/vref_core.spice \
	  $(BUILD)/extracted/vref_core_selft0.spice

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

model: $(MODEL)

$(MODEL): model/indigo_vref.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# production model card, fitted by the model bench at the typical corner
card: extract model
	signoff sim $(CONFIG) model --corner typ_1p20V_27C --samples 0 --out $(BUILD)/model/card
	python3 -m indigo_vref.model $(BUILD)/model/card/spec/model/typ_1p20V_27C/indigo_vref_fit.lib $(CARD)

model-card: card
	cp $(CARD) model/indigo_vref_typ.lib

# ------------------------------------------------------------------------------
# Layout rules and pictures
# ------------------------------------------------------------------------------

rules: gds $(PYTHON)
	@for cell in $(CELLS); do \
	  $(PYTHON) layout/rules.py $(BUILD)/gds/$$cell.gds $$cell || exit 1; \
	done

# pictures for the datasheet, committed
png:
	@for cell in $(CELLS); do \
	  $(LAYOUT_PYTHON) layout/draw.py $$cell $(BUILD)/gds/$$cell.gds --png doc/$${cell}_layout.png || exit 1; \
	done

# datasheet plots from bench runs at the five corners and make mismatch-200
plots: extract model $(PYTHON)
	$(PYTHON) doc/plots.py

# ------------------------------------------------------------------------------
# Tests: unit tests, layout rules, then the sign-off of every configuration
# ------------------------------------------------------------------------------

test: unit rules signoff

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# Each configuration's CPU time, its simulations included, is printed after
# its run, so the cost of CI is known per configuration.
signoff: extract model
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  /usr/bin/time -f "$$config: %e s elapsed, %U s user, %S s system" \
	    signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Longer runs, outside CI
# ------------------------------------------------------------------------------

# every bench at the five corners, nominal sample only
benches: extract model
	@for bench in vref tempco stability psrr noise idd startup derivation trim ladder model; do \
	  for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 \
	      --out $(BUILD)/benches/$$bench/$$corner || exit 1; \
	  done; \
	done

trim-corners: extract model
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) trim --corner $$corner --samples 0 \
	    --out $(BUILD)/trim/$$corner || exit 1; \
	done

# every block's shortest bench at the 40 crossings of the ranges, nominal
# sample, and the trim bench over 20 samples at the ten process and passive
# pairs, written to doc/crossings.rst
crossings: extract model
	python3 benches/crossings.py --jobs 6

# trimmed error over 200 mismatch samples at two corners
mismatch-200: extract model
	python3 benches/mismatch.py --samples 200

# VREF spread and trimmed error with the mismatch of one block at a time, 20
# samples at typ, two at a time
.PHONY: mismatch-budget
mismatch-budget: extract model
	python3 benches/mismatch_budget.py --jobs 2

# AC rejection at 100 Hz beside a 100 Hz ripple (about 20 ms of transient) at
# the five corners, nominal sample; no row uses the bench, so signoff run
# leaves it out
.PHONY: psrr-100hz
psrr-100hz: extract model
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) psrr_100hz --corner $$corner --samples 0 \
	    --out $(BUILD)/psrr_100hz/$$corner || exit 1; \
	done

# node capacitances, transconductances and poles of the loop at the five
# corners, nominal sample
.PHONY: loop-budget
loop-budget: extract model
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) loop_budget --corner $$corner --samples 0 \
	    --out $(BUILD)/loop_budget/$$corner | head -n 1 || exit 1; \
	done

LADDER_DIR     ?= $(BUILD)/ladder
LADDER_CORNERS  = tt,typ,27,1.20 ss,wcs,-40,1.08 ff,bcs,125,1.32

# trim ladder across its 32 codes at three corners
ladder:
	@for corner in $(LADDER_CORNERS); do \
	  set -- $$(echo $$corner | tr , ' '); \
	  dir=$(LADDER_DIR)/$$1_$$3C; mkdir -p $$dir; \
	  cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; \
	  echo 'set num_threads=1' >> $$dir/.spiceinit; \
	  printf '* ladder at %s, %s C, %s V\n.lib cornerMOSlv.lib mos_%s\n.lib cornerRES.lib res_%s\n.temp %s\n.param vdd=%s\n.include %s/ip/vref_trim.spice\n.include %s/benches/ladder.sp\n' \
	    $$1 $$3 $$4 $$1 $$2 $$3 $$4 $(CURDIR) $(CURDIR) > $$dir/run.sp; \
	  (cd $$dir && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || exit 1; \
	  if grep -vE '^[a-z0-9_]+ = ' $$dir/run.log | grep -qiE 'error|failed|not available'; then cat $$dir/run.log; exit 1; fi; \
	  test $$(grep -cE '^[a-z0-9_]+ = ' $$dir/run.log) -eq 10 || exit 1; \
	  echo "$$1, $$3 C, $$4 V"; grep -E '^[a-z0-9_]+ = ' $$dir/run.log; \
	done

clean:
	rm -rf $(BUILD)
