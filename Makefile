BUILD := build
RTL := rtl/isabo_cal.sv rtl/isabo_cal_cosim.sv
CONFIG := signoff/isabo.toml
CORNER ?= typical

.PHONY: all clean test column model model-hold signoff blocks layout rest-record crossings datasheet-plots slow-edges slice-calibrated slice-logic

all: $(BUILD)/isabo_cal.so

# vlnggen names its library after the first source ending in .v and refuses to
# run beside an old inputs.h, so it runs in a folder of its own on a link.
# A reset held low from time zero gives a two-state model no edge, so the
# initial X to 0 edge of an event-driven simulator is turned on.
$(BUILD)/isabo_cal.so: $(RTL)
	rm -rf $(BUILD)/isabo_cal
	mkdir -p $(BUILD)/isabo_cal
	ln -s $(abspath rtl/isabo_cal.sv) $(BUILD)/isabo_cal/isabo_cal.v
	cd $(BUILD)/isabo_cal && ngspice vlnggen -- --build-jobs 1 -Wall --x-initial-edge \
		--top-module isabo_cal_cosim isabo_cal.v $(abspath rtl/isabo_cal_cosim.sv)
	mv $(BUILD)/isabo_cal/isabo_cal.so $@

# the same logic eight times in one model, for the calibrated slice only
slice-logic: $(BUILD)/isabo_cal_slice.so

$(BUILD)/isabo_cal_slice.so: $(RTL) rtl/isabo_cal_slice_cosim.sv
	rm -rf $(BUILD)/isabo_cal_slice
	mkdir -p $(BUILD)/isabo_cal_slice
	ln -s $(abspath rtl/isabo_cal.sv) $(BUILD)/isabo_cal_slice/isabo_cal_slice.v
	cd $(BUILD)/isabo_cal_slice && ngspice vlnggen -- --build-jobs 1 -Wall -Wno-DECLFILENAME --x-initial-edge \
		--top-module isabo_cal_slice_cosim isabo_cal_slice.v $(abspath rtl/isabo_cal_cosim.sv) \
		$(abspath rtl/isabo_cal_slice_cosim.sv)
	mv $(BUILD)/isabo_cal_slice/isabo_cal_slice.so $@

# every drawn block, each in a folder of its own because Magic writes its subcells beside it
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/isabo_*.tcl))
LAYOUT_SHARED := $(filter-out layout/isabo_%.tcl,$(wildcard layout/*.tcl))
layout: $(foreach cell,$(LAYOUT_CELLS),$(BUILD)/layout/$(cell)/$(cell).mag)

define drawn
$(BUILD)/layout/$(1)/$(1).mag: layout/$(1).tcl $(LAYOUT_SHARED) layout/extblock.py
	rm -rf $(BUILD)/layout/$(1)
	mkdir -p $(BUILD)/layout/$(1)
	cd $(BUILD)/layout/$(1) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		$(abspath layout/$(1).tcl) </dev/null
	test -f $(BUILD)/layout/$(1)/$(1).mag && test -f $(BUILD)/layout/$(1)/$(1).gds
endef
$(foreach cell,$(LAYOUT_CELLS),$(eval $(call drawn,$(cell))))

# pictures of the drawn blocks, narrow because the blocks are tall
.PHONY: layout-plot
layout-plot: layout
	for cell in $(LAYOUT_CELLS); do python3 layout/plot.py --width 260 $(BUILD)/layout/$$cell/$$cell.gds layout/$$cell.png || exit 1; done

# the column bench at one corner, as signoff runs it
column: all
	signoff sim $(CONFIG) column --corner $(CORNER)

# the column model against the transistors at one corner, with its seeds
model: all
	signoff sim $(CONFIG) model model_prediction --corner $(CORNER)

# the model beside the transistors with CH at 2 pF and at 1 pF in a patched copy of
# the core's schematic, typical, nominal devices; outside CI
HOLD := $(BUILD)/model_hold
model-hold: all
	rm -rf $(HOLD)
	mkdir -p $(HOLD)
	cp -r ip $(HOLD)/ip
	patch -d $(HOLD) -p1 < benches/hold_1pf.patch
	signoff sim benches/model_hold.toml model --corner typical --schematic --out $(HOLD)/2pf
	signoff sim -D cells=$(HOLD)/ip benches/model_hold.toml model --corner typical --schematic --out $(HOLD)/1pf

# datasheet figures from a whole signoff run
datasheet-plots:
	python3 scripts/datasheet_plots.py $(BUILD)/signoff doc/figures

test: all
	python3 -m pip install -q scipy matplotlib pytest klayout
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# block benches at one corner with nominal devices, and the rest-current
# bench with its seeds
BLOCKS := core_loop core_loop_shared core_hold comparator trim_dac level_shifters supply_monitor logic_cosim \
	gamma phase_driver bias_master
blocks: all
	signoff sim $(CONFIG) $(BLOCKS) --corner $(CORNER) --samples 0
	signoff sim signoff/rest.toml rest --corner $(CORNER)

# every bench once at the crossings of the supply, temperature and process
# ranges, outside CI
crossings: all
	signoff run $(if $(JOBS),-j $(JOBS)) benches/crossings.toml

# the slice with every real column calibrating, two draws at three corners, outside CI
slice-calibrated: all slice-logic layout
	signoff sim $(if $(JOBS),-j $(JOBS)) benches/slice_calibrated.toml slice_calibrated \
		--corner typical,slow_cold,fast_hot --samples 2 --out $(BUILD)/slice_calibrated

# 100 seeds of the rest-current bench at five corners, outside CI
RECORD_CORNERS := typical,slow_cold,fast_hot,sf_cold,fs_cold
rest-record:
	signoff sim $(if $(JOBS),-j $(JOBS)) signoff/rest.toml rest --corner $(RECORD_CORNERS) --samples 100 --out $(BUILD)/rest_record
	python3 scripts/rest_record.py $(BUILD)/rest_record/spec/rest

# the column bench with 50 ns phase edges beside the usual 10 ns, at two corners
# with nominal devices, then the times at which T1 and T2 open; outside CI
EDGE_CORNERS := typical,slow_cold
slow-edges: all
	status=0; \
	signoff sim $(if $(JOBS),-j $(JOBS)) $(CONFIG) column --corner $(EDGE_CORNERS) --samples 0 \
		--at phase_edge=10n,50n --out $(BUILD)/slow_edges || status=$$?; \
	for run in $(BUILD)/slow_edges/spec/column/*/; do \
		echo "== $$run"; python3 benches/post_column.py switches $$run/column.txt || status=1; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
