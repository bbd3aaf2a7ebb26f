PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
KITLIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lpf test pytest signoff block-%

all: lpf

# trimmed gm-C low-pass at typical: picked code, Gm at VDD/2, f_3dB
lpf:
	signoff sim signoff/hurdlefree_gm.toml lpf --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

block-%: benches/block/%.sp
	mkdir -p build/block/$*-$(CORNER)-$(TEMP)
	sed -e 's|@KITLIB@|$(KITLIB)|' -e 's|@CORNER@|$(CORNER)|' -e 's|@TEMP@|$(TEMP)|' \
	    -e 's|@VDD@|$(VDD)|' -e 's|@ROOT@|$(CURDIR)|' $< > build/block/$*-$(CORNER)-$(TEMP)/deck.sp
	cd build/block/$*-$(CORNER)-$(TEMP) && ngspice -b deck.sp
