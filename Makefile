# tulsar: make typ | corners | cal SEED=7 | model-sndr CORNER=tt | test
# Every target runs from the project's root; results land in build/.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
.SHELLFLAGS := -e -o pipefail -c
CONFIG := signoff/tulsar.toml
SEED ?= 7
CORNER ?= tt
CORNERS := tt,ss_cold,ff_hot
BUILD := build

.PHONY: typ corners cal sampler-leg temphold-clocked model-sndr rtl pytest rtltest test pending times clean core-gds core-lvs core-png

# The 8-step staircase on transistors at the typical corner (controller in d_cosim).
typ: core-gds
	signoff sim $(CONFIG) staircase --corner tt --out $(BUILD)/typ

# The same staircase at every corner.
corners: core-gds
	signoff sim $(CONFIG) staircase --corner $(CORNERS) --out $(BUILD)/corners

# Start-up calibration with mismatch at tt: offset before and after the trim. signoff sim draws
# two samples at least; SEED picks them (SEED=7 gives the draws 70001 and 70002).
cal: core-gds
	rm -rf $(BUILD)/cal-$(SEED)
	signoff sim $(CONFIG) cal --corner tt --samples 2 --seed $(SEED) --out $(BUILD)/cal-$(SEED)
	@for f in $(BUILD)/cal-$(SEED)/spec/cal/*/command.log; do \
	    echo "== $$(basename $$(dirname $$f))"; grep -E "^(# trim code|offset_)" $$f; done

# The trim code held over temperature by the clocked comparator, outside CI: on each of 5 draws
# a corner, the controller's search at -40 C, the clocked offset at 85 C with that code forced,
# and the reverse (three ngspice sessions a draw, one seed). Its figures go in the design notes.
temphold-clocked: core-gds
	rm -rf $(BUILD)/temphold-clocked
	for c in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) temphold_clocked --corner $$c --samples 5 --out $(BUILD)/temphold-clocked/$$c; done
	@for f in $(BUILD)/temphold-clocked/*/spec/temphold_clocked/*/command.log; do \
	    echo "== $$(basename $$(dirname $$f))"; grep -E "^(# calibrated|hold_offset_mv)" $$f; done

# The sampling network's choice on one leg (input TG, the MSB leg and its plate), outside CI, at
# ss_cold and ff_hot: C(v) at the bus, Ron and the lag through the 1 kOhm source.
sampler-leg:
	rm -rf $(BUILD)/sampler-leg
	signoff sim $(CONFIG) sampler_leg --corner ss_cold,ff_hot --out $(BUILD)/sampler-leg

# The real-number model at one corner (CORNER=, default tt): its block runs at that corner, 20
# capacitor draws, DNL, INL and SNDR with and without the tracking lag, and the parameters taken.
model-sndr: core-gds
	rm -rf $(BUILD)/model-$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/model-$(CORNER)
	@grep -h "^# " $(BUILD)/model-$(CORNER)/spec/model/*/command.log

# The controller built from source: Icarus, and Yosys (read_slang) synthesis to generic cells.
rtl:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -s tulsar_ctrl -o $(BUILD)/rtl/tulsar_ctrl.vvp rtl/tulsar_ctrl.sv
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang rtl/tulsar_ctrl.sv; synth -top tulsar_ctrl; stat" > /dev/null
	grep -Eq "^ +[0-9]+ cells$$" $(BUILD)/rtl/synth.log

# The comparator core's layout: Magic draws it from the kit's generators (layout/comparator_core.tcl)
# into build/layout/; core-lvs signs it off alone (DRC, LVS, extraction and its own bench);
# core-png draws doc/img/comparator_core.png from that GDS with KLayout.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
core-gds:
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/comparator_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator_core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $(BUILD)/layout/comparator_core.gds
	grep "^comparator_core:" $(BUILD)/layout/magic.log

core-lvs: core-gds
	signoff run signoff/comparator_core.toml

core-png: core-gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_layout.py

# Tests of the project's measurements (python), of the controller and of the cal bench's offset
# search (Icarus).
pytest:
	cd python && python3 -m unittest discover -s tests -v

rtltest:
	bash tests/rtl/run_ctrl.sh $(BUILD)/rtltest
	bash tests/rtl/run_cal_search.sh $(BUILD)/rtltest
	bash tests/rtl/run_model.sh $(BUILD)/rtltest

pending:
	@echo "== signoff/pending =="; cat signoff/pending

# CPU time of every bench run of the last sign-off runs (python/tulsar_meas/cputime.py): runs,
# total and longest seconds of one core a bench, planted faults' runs apart, and their sum.
times:
	@echo "== CPU time by bench (s of one core) =="
	@cd python && python3 -m tulsar_meas.cputime ../$(BUILD)/signoff/comparator_core ../$(BUILD)/signoff/tulsar

# Every configuration in signoff/: the drawn core alone (DRC, LVS, extraction, its row and its
# layout fault), then the macro, whose benches simulate that extracted core.
test: rtl pytest rtltest core-gds
	signoff help > /dev/null
	signoff run signoff/comparator_core.toml 2>&1 | tee $(BUILD)/signoff-core.log
	signoff run $(CONFIG) 2>&1 | tee $(BUILD)/signoff-run.log
	@$(MAKE) --no-print-directory pending
	@$(MAKE) --no-print-directory times
	tail -n 1 $(BUILD)/signoff-core.log | grep -Eq "^SIGNOFF (PASS|OPEN)"
	tail -n 1 $(BUILD)/signoff-run.log | grep -Eq "^SIGNOFF (PASS|OPEN)"

clean:
	rm -rf $(BUILD)
