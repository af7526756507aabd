BUILD := build
RTL := rtl/isabo_cal.sv rtl/isabo_cal_cosim.sv
CONFIG := signoff/isabo.toml
CORNER ?= typical

.PHONY: all clean test column signoff blocks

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

# the column bench at one corner, as signoff runs it
column: all
	signoff sim $(CONFIG) column --corner $(CORNER)

test: all
	python3 -m pip install -q scipy matplotlib pytest
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# block benches, outside sign-off
BLOCKS := $(wildcard benches/blocks/*.sp)
blocks: all
	@for deck in $(BLOCKS); do echo "== $$deck $(CORNER)"; scripts/blocksim $$deck $(CORNER) || exit 1; done

clean:
	rm -rf $(BUILD)
