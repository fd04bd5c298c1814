export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LEAVES := $(wildcard leaves/*.mag)
ARRAYS := m1_array_small m1_array
ARRAY_GDS := $(foreach cell,$(ARRAYS),build/$(cell)/$(cell).gds)
SPIRALS := $(sort $(basename $(notdir $(wildcard leaves/spiral_*.mag))))
SPIRAL_GDS := $(foreach cell,$(SPIRALS),build/spirals/$(cell).gds)
SPIRAL_PEX := $(foreach cell,$(SPIRALS),build/spirals/$(cell)_extracted.spice)
DEVICE_TABLES := build/data/sg13_lv_nmos.tcl build/data/sg13_lv_pmos.tcl

.PHONY: all arrays spirals tables leaves device-tables check test calibrate signoff drc lvs bias-study gain-study clean
.SECONDEXPANSION:
.SECONDARY:

all: arrays spirals tables

arrays: $(ARRAY_GDS)

spirals: $(SPIRAL_GDS) $(SPIRAL_PEX)

$(ARRAY_GDS): build/%.gds: layout/$$(notdir $$*).sizes.tcl scripts/tile.tcl $(LEAVES)
	@mkdir -p build
	$(MAGIC) scripts/tile.tcl $< > build/$(notdir $*).tile.log 2>&1 || { cat build/$(notdir $*).tile.log; exit 1; }

# SPIRALS
# Magic's GDS has no inductor marks, so the signed-off layout is the marked copy.
build/spirals/%_magic.gds: leaves/%.mag scripts/leaf_gds.tcl
	@mkdir -p build/spirals
	$(MAGIC) scripts/leaf_gds.tcl $* $@ > build/spirals/$*.gds.log 2>&1 || { cat build/spirals/$*.gds.log; exit 1; }

build/spirals/%.gds: build/spirals/%_magic.gds scripts/mark_devices.py scripts/kit_layers.py
	$(PYTHON_EXE) scripts/mark_devices.py $< $@

build/spirals/%_extracted.spice: build/spirals/%.gds leaves/%.mag leaves/spirals.tcl scripts/pex_spiral.tcl scripts/check_layout.py scripts/kit_layers.py
	$(MAGIC) scripts/pex_spiral.tcl $* $< $@ > build/spirals/$*.pex.log 2>&1 || { cat build/spirals/$*.pex.log; exit 1; }

# DEVICE TABLES
# signoff holds the committed tables in data/ equal to these ([[rebuilt]]).
tables: $(DEVICE_TABLES)

$(DEVICE_TABLES) &: scripts/device_table.tcl scripts/bench.tcl spec/uwb_lna.tcl lib/lnaspec.tcl lib/textfile.tcl
	tclsh scripts/device_table.tcl -out build/data -dir build/device_table

# Rewrites data/sg13_lv_nmos.tcl and data/sg13_lv_pmos.tcl.
device-tables:
	tclsh scripts/device_table.tcl

# Rewrites the spiral leaves, their catalogue and their schematics from leaves/spiral_sizes.tcl.
leaves:
	tclsh scripts/spirals.tcl

check: arrays spirals
	for cell in $(ARRAYS); do $(PYTHON_EXE) scripts/check_layout.py --check guard_ring build/$$cell/$$cell.gds || exit 1; done
	for cell in $(SPIRALS); do $(PYTHON_EXE) scripts/check_layout.py --check spiral_path build/spirals/$$cell.gds || exit 1; done

test: all check
	tclsh tests/all.tcl

# The RF benches on their calibration networks alone.
calibrate:
	tclsh tests/all.tcl sp_bench noise_bench iip3_bench

signoff: all
	signoff run signoff/lna.toml

drc lvs: all
	signoff run signoff/lna.toml --only $@

# Rewrites study/bias_block/results, its summary and data/bias_table.tcl.
bias-study:
	bash study/bias_block/run.sh

# Rewrites study/gain/results and its summary; about 80 min with six workers.
gain-study:
	bash study/gain/run.sh

clean:
	rm -rf build
