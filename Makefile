# ============================================================================
# Makefile    bonpole build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
KIT     := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC:= $(KIT)/libs.tech/xschem/xschemrc

PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python) python3.12)
KPEX      := build/kpex
KPEX_PY   := $(KPEX)/bin/python

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export KLAYOUT_PYTHONPATH := $(CURDIR)

SWITCH_CELLS := switch_fet_w20 switch_fet_w60
RESONATORS   := resonator_w60
FIT_CELLS    := fit_w16 fit_w48 fit_w96
DRAWN        := $(SWITCH_CELLS) $(RESONATORS)
TOP          := tr_switch

# the whole switch, sized by bonpole size
ROLES        := tx_series tx_shunt rx_series rx_shunt1 rx_shunt2
SHUNT_ROLES  := tx_shunt rx_shunt1 rx_shunt2
TOP_FETS     := $(ROLES:%=build/xschem/switch_fet_%)
TOP_TANKS    := $(SHUNT_ROLES:%=build/xschem/resonator_%)
TOP_PARTS    := $(TOP_FETS:%=%.sch) $(TOP_FETS:%=%.sym) $(TOP_TANKS:%=%.sch) $(TOP_TANKS:%=%.sym)
SIZING       := designs/tr_switch/sizing.toml
PARASITICS   := designs/tr_switch/parasitics.toml
RESIZE       := designs/tr_switch/resize.toml
BENCHES      := build/benches/sparam.spice build/benches/control.spice
XSCHEM_TOP   = HOME=$(CURDIR)/build/xschem-home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/build/xschem:$(CURDIR)/designs/tr_switch \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC)

NETLISTS := $(DRAWN:%=build/netlist/%.spice) $(FIT_CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(DRAWN:%=build/gds/%.gds) build/gds/$(TOP).gds
CELL_EXTRACTS := $(DRAWN:%=build/extract/%.spice)
EXTRACTS := $(CELL_EXTRACTS) build/extract/$(TOP).spice
# The whole switch as kpex wrote it; benches and signoff take its reduction
FULL     := build/extract/$(TOP)_full.spice
ISOLATION:= build/isolation
LINES    := build/extract/$(TOP).lines.toml
FIT      := designs/tr_switch/fit.toml
FIT_DRAWN:= designs/tr_switch/fit_drawn.toml
WIRING   := designs/tr_switch/extraction.toml
TUNING   := designs/tr_switch/tuning.toml
RESONANCE:= designs/tr_switch/resonance.toml
MODEL    := models/inductor2.lib
FIT_SIZES:= $(FIT_CELLS:%=designs/tr_switch/fit/%.toml)

.PHONY: all test unit lvs-deck rings signoff size resize rescaled isolation clean
.DELETE_ON_ERROR:
.SECONDARY:

all: $(MODEL) $(NETLISTS) $(LAYOUTS) $(FIT) $(FIT_DRAWN) $(TUNING) $(EXTRACTS) $(LINES) $(WIRING) $(RESONANCE) build/netlist/tr_switch.spice $(BENCHES)

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Schematics and netlists
# ----------------------------------------------------------------------------

build/xschem/switch_fet_%.sch: designs/tr_switch/switch_fet.sch designs/tr_switch/cells/switch_fet_%.toml bonpole/annotate.py bonpole/sizes.py $(VENV)/done
	$(PY) -m bonpole annotate $< designs/tr_switch/cells/switch_fet_$*.toml $@

build/xschem/resonator_%.sch: designs/tr_switch/resonator.sch $(TUNING) bonpole/annotate.py bonpole/tuning.py $(VENV)/done
	$(PY) -m bonpole annotate-resonator $< $(TUNING) $@

build/xschem/fit_%.sch: designs/tr_switch/switch_fet.sch designs/tr_switch/fit/fit_%.toml bonpole/annotate.py bonpole/sizes.py $(VENV)/done
	$(PY) -m bonpole annotate $< designs/tr_switch/fit/fit_$*.toml $@

# xschem needs its own user folder, and undo in memory when many start at once
build/netlist/%.spice: build/xschem/%.sch designs/tr_switch/inductor2.sym
	mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/designs/tr_switch \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< > build/netlist/$*.out 2>&1
	grep -q '^\.subckt $* ' $@

# The top takes one annotated copy of the device and resonator cells for each
# role, each with a symbol of its own name, so every role is its own subcircuit.
$(TOP_FETS:%=%.sch): build/xschem/switch_fet_%.sch: designs/tr_switch/switch_fet.sch $(SIZING) bonpole/annotate.py bonpole/sizes.py $(VENV)/done
	$(PY) -m bonpole annotate-sized $< $(SIZING) $@

$(TOP_TANKS:%=%.sch): build/xschem/resonator_%.sch: designs/tr_switch/resonator.sch $(SIZING) bonpole/annotate.py bonpole/tuning.py $(VENV)/done
	$(PY) -m bonpole annotate-resonator $< $(SIZING) $@

$(TOP_FETS:%=%.sym): build/xschem/%.sym: designs/tr_switch/switch_fet.sym
	mkdir -p build/xschem
	cp $< $@

$(TOP_TANKS:%=%.sym): build/xschem/%.sym: designs/tr_switch/resonator.sym
	mkdir -p build/xschem
	cp $< $@

build/xschem/tr_switch.sch: designs/tr_switch/tr_switch.sch $(SIZING) bonpole/annotate.py $(VENV)/done
	$(PY) -m bonpole annotate-top $< $(SIZING) $@

build/xschem/tr_switch.sym: designs/tr_switch/tr_switch.sym
	mkdir -p build/xschem
	cp $< $@

build/netlist/tr_switch.spice: build/xschem/tr_switch.sch build/xschem/tr_switch.sym $(TOP_PARTS) designs/tr_switch/inductor2.sym
	mkdir -p build/netlist build/xschem-home/.xschem
	$(XSCHEM_TOP) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $< > build/netlist/tr_switch.out 2>&1
	grep -q '^\.subckt tr_switch ANT TX RX TXEN VDD VSS$$' $@

# testbenches are decks, not subcircuits
build/benches/%.spice: benches/*/%.sch build/netlist/tr_switch.spice
	mkdir -p build/benches build/xschem-home/.xschem
	$(XSCHEM_TOP) --tcl 'set undo_type memory' -o build/benches $< > build/benches/$*.out 2>&1
	grep -q '^xtransmit ' $@ && grep -q '^xreceive ' $@

# ----------------------------------------------------------------------------
# Whole switch sizing
# ----------------------------------------------------------------------------

# CI never resizes: make builds from the committed sizing.toml, and a unit
# test holds it to a fresh run of bonpole size
size: $(FIT) $(FIT_DRAWN) $(WIRING) $(RESONANCE) $(VENV)/done
	$(PY) -m bonpole size tr_switch --limits signoff/tr_switch.limits.toml --fit $(FIT) --fit-drawn $(FIT_DRAWN) \
	  --extraction $(WIRING) --resonance $(RESONANCE) --parasitics $(PARASITICS) --start $(SIZING) --output $(SIZING)

# The sizing closed against the drawn switch: each pass measures the
# parasitics of the committed sizing's own layout, sizes on them from the
# committed sizing, and stops once nothing moves; at most three passes, each
# recorded in resize.toml
resize: $(VENV)/done
	@mkdir -p build/resize; status=3; for pass in 1 2 3; do \
	  $(MAKE) all || exit 1; \
	  $(PY) -m bonpole parasitics tr_switch --extracted $(FULL) --lines $(LINES) \
	    --output $(PARASITICS) || exit 1; \
	  cp $(SIZING) build/resize/before.toml; \
	  $(MAKE) size || exit 1; \
	  $(PY) -m bonpole resize-pass --number $$pass --before build/resize/before.toml --after $(SIZING) \
	    --parasitics $(PARASITICS) --record $(RESIZE); status=$$?; \
	  if [ $$status -eq 0 ]; then break; fi; \
	  if [ $$status -ne 3 ]; then exit 1; fi; \
	done; \
	if [ $$status -ne 0 ]; then echo "resize: not settled in three passes, see $(RESIZE)"; exit 1; fi; \
	$(MAKE) all || exit 1; \
	$(PY) -m bonpole resize-check --netlist $(FULL) --lines $(LINES) --schematic build/netlist/$(TOP).spice \
	  --deck build/benches/sparam.spice --limits signoff/tr_switch.limits.toml --record $(RESIZE) --runs build/resize/check

# A what-if of a changed sizing.toml on the drawn wiring: the schematic is
# annotated again and the switch devices of the built extraction take the new
# sizes, with nothing redrawn. The sizing faults build with it, which spares
# each a kpex run.
rescaled: build/netlist/$(TOP).spice $(BENCHES) $(VENV)/done
	@test -s build/extract/$(TOP).spice && test -s $(FULL) || { echo "rescaled: no extraction of $(TOP); run make first"; exit 1; }
	$(PY) -m bonpole rescale --sizing $(SIZING) build/extract/$(TOP).spice $(FULL)

# ----------------------------------------------------------------------------
# Device fit
# ----------------------------------------------------------------------------

$(FIT): $(FIT_SIZES) $(FIT_CELLS:%=build/netlist/%.spice) signoff/tr_switch.limits.toml \
        bonpole/fit.py bonpole/ngspice.py bonpole/sizes.py bonpole/twoport.py bonpole/tomlfile.py
	$(PY) -m bonpole fit $(FIT_SIZES) --limits signoff/tr_switch.limits.toml \
	  --netlists build/netlist --runs build/fit --output $@

# The same cells at pre_layout=0, as the extraction writes them, with the
# isolbox ring, body and gate as ports of their own
$(FIT_DRAWN): $(FIT_SIZES) $(FIT_CELLS:%=build/netlist/%.spice) signoff/tr_switch.limits.toml \
              bonpole/drawn_fit.py bonpole/fit.py bonpole/ngspice.py bonpole/sizes.py bonpole/twoport.py bonpole/tomlfile.py
	$(PY) -m bonpole fit-drawn $(FIT_SIZES) --limits signoff/tr_switch.limits.toml \
	  --netlists build/netlist --runs build/fit_drawn --output $@

# ----------------------------------------------------------------------------
# Inductor model and resonator tuning
# ----------------------------------------------------------------------------

$(MODEL): bonpole/inductor.py $(VENV)/done
	$(PY) -m bonpole inductor --output $@

$(TUNING): $(RESONATORS:%=designs/tr_switch/resonators/%.toml) $(FIT) bonpole/tuning.py bonpole/inductor.py bonpole/fit.py
	$(PY) -m bonpole tune $(RESONATORS:%=designs/tr_switch/resonators/%.toml) --fit $(FIT) --output $@

# ----------------------------------------------------------------------------
# Wiring of the extracted device cells
# ----------------------------------------------------------------------------

$(WIRING): $(CELL_EXTRACTS) $(SWITCH_CELLS:%=build/netlist/%.spice) signoff/tr_switch.limits.toml \
           benches/wiring/resistance.spice benches/wiring/sparam.spice \
           bonpole/wiring.py bonpole/spice.py bonpole/ngspice.py bonpole/fit.py bonpole/tomlfile.py $(VENV)/done
	$(PY) -m bonpole wiring $(SWITCH_CELLS) --limits signoff/tr_switch.limits.toml \
	  --schematics build/netlist --extracted build/extract --runs build/wiring --output $@

# ----------------------------------------------------------------------------
# Resonance of the extracted resonators
# ----------------------------------------------------------------------------

# The resonator cell, and each shunt node of the extracted whole switch
$(RESONANCE): $(TUNING) $(MODEL) $(NETLISTS) $(CELL_EXTRACTS) $(RESONATORS:%=build/gds/%.gds) signoff/tr_switch.limits.toml \
              $(SIZING) $(FULL) $(LINES) build/netlist/$(TOP).spice \
              benches/resonator/resonance.spice benches/resonator/top.spice bonpole/resonance.py bonpole/inductor.py \
              bonpole/tuning.py bonpole/wiring.py bonpole/lines.py bonpole/ngspice.py $(VENV)/done
	$(PY) -m bonpole resonance --tuning $(TUNING) --limits signoff/tr_switch.limits.toml \
	  --schematics build/netlist --extracted build/extract --leads build/gds --runs build/resonance \
	  --sizing $(SIZING) --top $(FULL) --lines $(LINES) --top-schematic build/netlist/$(TOP).spice \
	  --output $@

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder and deletes them, so KLayout runs side by side
# (signoff's fault copies) race on them; each run that loads the library
# gets a temporary folder of its own. Outputs are removed first, so a run
# that fails leaves none behind for the test after it.
OWN_TMP = tmp=$$(mktemp -d) && export TMPDIR=$$tmp &&
END_TMP = ; status=$$?; rm -rf $$tmp; exit $$status

build/gds/switch_fet_%.gds: designs/tr_switch/switch_fet_layout.py designs/tr_switch/cells/switch_fet_%.toml bonpole/sizes.py bonpole/drawing.py
	mkdir -p build/gds
	rm -f $@
	$(OWN_TMP) klayout -zz -r $< -rd sizes=designs/tr_switch/cells/switch_fet_$*.toml -rd gds=$@ $(END_TMP)
	test -s $@

build/gds/resonator_%.gds: designs/tr_switch/resonator_layout.py $(TUNING) bonpole/tuning.py bonpole/inductor.py bonpole/drawing.py
	mkdir -p build/gds
	rm -f $@ build/gds/resonator_$*.leads.toml
	$(OWN_TMP) klayout -zz -r $< -rd tuning=$(TUNING) -rd cell=resonator_$* -rd gds=$@ \
	  -rd leads=build/gds/resonator_$*.leads.toml $(END_TMP)
	test -s $@ && test -s build/gds/resonator_$*.leads.toml

# The whole switch from sizing.toml; the lines file holds the inductance of
# every drawn RF line, lead and ground strap, which an RC extraction lacks
build/gds/$(TOP).gds $(LINES) &: designs/tr_switch/tr_switch_layout.py $(SIZING) designs/tr_switch/switch_fet_layout.py \
                       designs/tr_switch/resonator_layout.py bonpole/drawing.py bonpole/inductor.py bonpole/tuning.py \
                       bonpole/sizes.py bonpole/annotate.py
	mkdir -p build/gds build/extract
	rm -f build/gds/$(TOP).gds $(LINES)
	$(OWN_TMP) klayout -zz -r $< -rd sizing=$(SIZING) -rd gds=build/gds/$(TOP).gds -rd lines=$(LINES) $(END_TMP)
	test -s build/gds/$(TOP).gds && test -s $(LINES)

# ----------------------------------------------------------------------------
# Parasitic extraction
# ----------------------------------------------------------------------------

# kpex needs Python 3.12, so it gets a venv of its own
$(KPEX)/done: extract/kpex.toml
	$(PYTHON312) -m venv $(KPEX)
	$(KPEX_PY) -m pip install --quiet --disable-pip-version-check \
	  "klayout-pex==$$($(KPEX_PY) -c 'import tomllib; print(tomllib.load(open("extract/kpex.toml", "rb"))["version"])')"
	touch $@

$(CELL_EXTRACTS): build/extract/%.spice: build/gds/%.gds build/netlist/%.spice extract/pex.py extract/deck_lvs.py \
                  bonpole/spice.py extract/kpex.toml $(KPEX)/done
	$(OWN_TMP) $(KPEX_PY) extract/pex.py --gds build/gds/$*.gds --netlist build/netlist/$*.spice --cell $* \
	  --folder build/extract/$* --output $@ $(END_TMP)

# The whole switch is reduced by TICER, and the full netlist kept for the
# wire nodes that bonpole parasitics reads. A matched layout's netlist is also
# written as the extraction as drawn, so the isolation check of a clean copy
# needs no kpex run of its own.
build/extract/$(TOP).spice $(FULL) &: build/gds/$(TOP).gds build/netlist/$(TOP).spice extract/pex.py extract/deck_lvs.py \
                                     bonpole/spice.py extract/kpex.toml $(KPEX)/done
	$(OWN_TMP) $(KPEX_PY) extract/pex.py --gds build/gds/$(TOP).gds --netlist build/netlist/$(TOP).spice --cell $(TOP) \
	  --folder build/extract/$(TOP) --full $(FULL) --output build/extract/$(TOP).spice \
	  --drawn-output $(ISOLATION)/$(TOP).spice $(END_TMP)

# ----------------------------------------------------------------------------
# Isolation of the switch as drawn
# ----------------------------------------------------------------------------

# signoff takes only an extraction that matches the schematic, so a layout
# open never reaches its isolation row there. This check extracts the layout
# as drawn into a netlist of its own, which leaves build/extract/$(TOP).spice
# to signoff, and runs the sparam bench on it at the slow corner and 125 C.
$(ISOLATION)/$(TOP).spice: build/gds/$(TOP).gds build/netlist/$(TOP).spice extract/pex.py extract/deck_lvs.py \
                           bonpole/spice.py extract/kpex.toml $(KPEX)/done
	$(OWN_TMP) $(KPEX_PY) extract/pex.py --as-drawn --gds build/gds/$(TOP).gds --netlist build/netlist/$(TOP).spice \
	  --cell $(TOP) --folder $(ISOLATION)/pex --full $(ISOLATION)/$(TOP)_full.spice --output $@ $(END_TMP)

isolation: $(ISOLATION)/$(TOP).spice $(LINES) $(BENCHES) $(MODEL) build/netlist/$(TOP).spice signoff/tr_switch.limits.toml \
           benches/sparam/isolation.py bonpole/lines.py bonpole/ngspice.py $(VENV)/done
	$(PY) benches/sparam/isolation.py --netlist $(ISOLATION)/$(TOP).spice --deck build/benches/sparam.spice \
	  --lines $(LINES) --schematic build/netlist/$(TOP).spice --model $(MODEL) --limits signoff/tr_switch.limits.toml \
	  --corner ss --temp 125 --folder $(ISOLATION)/run

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit lvs-deck rings signoff

unit: all $(VENV)/done
	$(PY) -m pytest -q tests

# signoff 1.6c reads no isolbox in a schematic, so the kit's deck stands in
lvs-deck: $(LAYOUTS) $(DRAWN:%=build/netlist/%.spice) build/netlist/$(TOP).spice $(VENV)/done
	@tmp=$$(mktemp -d) && export TMPDIR=$$tmp; status=0; for cell in $(DRAWN) $(TOP); do \
	  $(PY) extract/deck_lvs.py --gds build/gds/$$cell.gds --netlist build/netlist/$$cell.spice \
	    --cell $$cell --folder build/lvs/$$cell || status=1; \
	done; rm -rf $$tmp; exit $$status

# every switch device sits in its own substrate ring, shunt or not
rings: $(LAYOUTS) $(VENV)/done
	@status=0; for cell in $(SWITCH_CELLS) $(TOP); do \
	  $(PY) extract/substrate_rings.py --gds build/gds/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

signoff: all
	signoff run signoff/tr_switch.toml
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
