# Comparator layout: drawn by layout/comparator.tcl into build/layout. Its DRC, LVS and extraction
# are signoff's (signoff/comparator.toml), and every bench simulates the extracted netlist.

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
BUILD ?= build
LAYOUT := $(BUILD)/layout
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout

layout: $(LAYOUT)/comparator.gds

$(LAYOUT)/comparator.gds: layout/comparator.tcl
	@mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/comparator.*
	$(MAGIC_BATCH) layout/comparator.tcl < /dev/null > $(LAYOUT)/build.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT)/build.log; echo "$@: Magic wrote no layout"; exit 1; }
