# courail build and sign-off

LEAVES := bias_tree input_n input_p summing_stage class_ab output_stage level_shifter mode_switches
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
LAYOUTS := $(filter-out common,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := follow step_normal supply_current loop
CROSSING_BENCHES := input_n_gm input_p_gm summing_stage_bias operating_point level_shifter mode_check \
  bias_monitor step_normal step_p_only
PYTHON_EXE ?= python3
# The tests run on the distribution's Python, with pytest from its package python3-pytest (see .ci/run), whichever
# python3 comes first on PATH; they need Python 3.11 or later (tomllib)
PYTEST ?= /usr/bin/python3 -m pytest
# wall time of a configuration's planted faults, from its sign-off report
PYTHON_TIME := /usr/bin/python3 -c 'import json, sys; print("%.0f s" % json.load(open(sys.argv[1]))["checks"]["faults"]["seconds"])'

.PHONY: all netlist layout logic model views model-records layout-png datasheet-curves datasheet-rows test offsets-200 crossings \
  attempt-figures offset-breakdown clean

all: netlist layout logic model
	@for bench in $(MAIN_BENCHES); do \
	  signoff sim signoff/courail.toml $$bench --corner typical || exit 1; \
	done

netlist: $(NETLISTS) build/netlist/courail_estimated.spice build/netlist/courail_output_sense.spice \
  build/netlist/courail.spice

# The top with the estimated wiring between the blocks, for the benches of the models configuration
build/netlist/courail_estimated.spice: cells/courail.spice cells/wire_loads.spice
	@mkdir -p build/netlist
	awk 'FNR == NR { if ($$0 !~ /^\*/) loads = loads $$0 "\n"; next } /^\.ends courail$$/ { printf "%s", loads } { print }' \
	  cells/wire_loads.spice cells/courail.spice > $@
	@grep -q '^cw_' $@

# The same top with the output stage's supplies brought out as ports vdd_out and vss_out, so that a bench can read
# the output devices' currents in ammeters once the drawn output stage has renumbered them
build/netlist/courail_output_sense.spice: build/netlist/courail_estimated.spice
	sed -e 's/^\.subckt courail \(.*\)$$/.subckt courail_output_sense \1 vdd_out vss_out/' \
	  -e 's/^xout vdd vss /xout vdd_out vss_out /' -e 's/^\.ends courail$$/.ends courail_output_sense/' $< > $@
	@test $$(grep -c '^\.subckt courail_output_sense .* vdd_out vss_out$$\|^xout vdd_out vss_out \|^\.ends courail_output_sense$$' $@) -eq 3

# The macro's schematic for LVS: every leaf as a subcircuit (xschem comments out the top cell's .subckt), then the top
build/netlist/courail.spice: $(NETLISTS) cells/courail.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $(NETLISTS) > $@
	cat cells/courail.spice >> $@

layout: $(LAYOUTS:%=build/layout/%.gds)

# xschem needs a ~/.xschem folder, and parallel starts need the memory undo
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@

# Each script runs in build/layout and writes NAME.gds there; the macro reads the leaves' GDS
build/layout/courail.gds: $(filter-out build/layout/courail.gds,$(LAYOUTS:%=build/layout/%.gds))

# Each script runs in build/layout and writes NAME.gds there
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	@test -s $@

# Register and its tester for the step benches' mode load in d_cosim, one program for each mode frame
logic: build/logic/step_n_only.vvp build/logic/step_p_only.vvp

build/logic/step_n_only.vvp: MODE_FRAME = C2
build/logic/step_p_only.vvp: MODE_FRAME = C1
build/logic/step_%.vvp: benches/step_mode_tester.sv logic/test_mode_register.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -Pstep_mode_tester.MODE=8\'h$(MODE_FRAME) $^

model: build/model/courail.osdi

build/model/courail.osdi: model/courail.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# What an integrator takes: the macro's GDS and LEF abstract, its extracted netlist (capacitance only, from the
# sign-off's own extraction) and the compiled model
views: netlist layout model
	signoff extract signoff/macro.toml courail
	@mkdir -p build/views
	cp build/layout/courail.gds build/layout/courail.lef build/extracted/courail.spice build/model/courail.osdi \
	  build/views/

# Pictures of the layouts for the docs, committed together with render.py
layout-png: $(LAYOUTS:%=doc/layout/%.png)

doc/layout/%.png: build/layout/%.gds layout/render.py
	@mkdir -p doc/layout
	$(PYTHON_EXE) layout/render.py $< $@

# The datasheet's curves at typical and at the worst corners, outside CI, committed together with curves.py (it needs
# matplotlib). The headline figures go to build/datasheet/summary.txt.
datasheet-curves: netlist layout logic
	$(PYTHON_EXE) doc/datasheet/curves.py

# One attempt's figures for doc/attempts/, on the schematic of every block, outside CI
attempt-figures: netlist logic model
	python3 doc/attempts/measure.py

# The datasheet's table of rows from the values of the last runs of every configuration, RUN naming them
datasheet-rows:
	python3 doc/datasheet/rows.py --run "$(RUN)" \
	  $(foreach config,$(CONFIGS),$(config)=build/signoff/$(basename $(notdir $(config)))/spec/values.csv)

# Every configuration and the bench tests run at once, each to its own log, since the amplifier's configuration
# alone nearly fills the 30 minutes that CI may take and the others would leave cores idle after it. The logs are
# printed in order afterwards, each with the configuration's wall time and its planted faults' share.
test: netlist layout logic model
	@start=$$(date +%s); status=0; rm -rf build/test; mkdir -p build/test; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( begin=$$(date +%s); signoff run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status; \
	    echo $$(( $$(date +%s) - begin )) > build/test/$$name.seconds ) & \
	done; \
	( $(PYTEST) -q tests > build/test/pytest.log 2>&1; echo $$? > build/test/pytest.status ) & \
	wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/test/$$name.log; \
	  test "$$(cat build/test/$$name.status)" = 0 || status=1; \
	  faults=$$($(PYTHON_TIME) build/signoff/$$name/report.json) || status=1; \
	  echo "$$name: $$(cat build/test/$$name.seconds) s, of which the planted faults $$faults"; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== bench measurement tests"; cat build/test/pytest.log; \
	test "$$(cat build/test/pytest.status)" = 0 || status=1; \
	echo "wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# Offset sigma of each pair over 200 mismatch samples at typical, outside CI, in its test mode and in normal mode
# where it works alone: with the core extracted, then with every block from its schematic
offsets-200: netlist layout logic
	signoff sim --out build/signoff/offsets-200 --corner typical --samples 200 \
	  signoff/courail.toml offset_n offset_p offset_normal
	signoff sim --out build/signoff/offsets-200-schematic --corner typical --samples 200 --schematic \
	  signoff/courail.toml offset_n offset_p offset_normal

# The normal-mode offset's sigma by device, outside CI: the nominal deck at typical on the schematic, then each
# kit MOS and poly resistor moved by the kit's own sigma either way (doc/attempts/offset_breakdown.py)
offset-breakdown: netlist logic
	signoff sim --out build/offset-breakdown/deck --corner typical --samples 0 --schematic \
	  signoff/courail.toml offset_normal
	python3 doc/attempts/offset_breakdown.py build/offset-breakdown/deck/spec/offset_normal/typical/run.sp \
	  offset_low_mv offset_high_mv --work build/offset-breakdown/runs --jobs $${JOBS:-4} \
	  --csv build/offset-breakdown/contributions.csv

# Long records of the model at typical, outside CI: DC error in 1 mV steps, input noise from 1 Hz to 1 MHz, a
# step sequence through the three modes, and the project's step, DC and noise benches on the model and the
# transistors. The results go to build/model/records.
model-records: netlist layout model
	signoff sim --out build/signoff/model-records model/records.toml records

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: netlist layout logic
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/courail-crossings.toml $$bench || exit 1; \
	done
	signoff sim crossings/courail-crossings.toml loop --at input_side=-1,0,1

clean:
	rm -rf build spec
