export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LEAVES := $(wildcard leaves/*.mag)
ARRAYS := m1_array_small m1_array
ARRAY_GDS := $(foreach cell,$(ARRAYS),build/$(cell)/$(cell).gds)

.PHONY: all arrays check test signoff drc lvs bias-study clean
.SECONDEXPANSION:

all: arrays

arrays: $(ARRAY_GDS)

$(ARRAY_GDS): build/%.gds: layout/$$(notdir $$*).sizes.tcl scripts/tile.tcl $(LEAVES)
	@mkdir -p build
	$(MAGIC) scripts/tile.tcl $< > build/$(notdir $*).tile.log 2>&1 || { cat build/$(notdir $*).tile.log; exit 1; }

check: arrays
	for cell in $(ARRAYS); do $(PYTHON_EXE) scripts/check_layout.py build/$$cell/$$cell.gds || exit 1; done

test: all check
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/lna.toml

drc lvs: all
	signoff run signoff/lna.toml --only $@

# Rewrites study/bias_block/results, its summary and data/bias_table.tcl.
bias-study:
	bash study/bias_block/run.sh

clean:
	rm -rf build
