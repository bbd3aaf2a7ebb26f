PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
KITLIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: block-%

block-%: benches/block/%.sp
	mkdir -p build/block/$*-$(CORNER)-$(TEMP)
	sed -e 's|@KITLIB@|$(KITLIB)|' -e 's|@CORNER@|$(CORNER)|' -e 's|@TEMP@|$(TEMP)|' \
	    -e 's|@VDD@|$(VDD)|' -e 's|@ROOT@|$(CURDIR)|' $< > build/block/$*-$(CORNER)-$(TEMP)/deck.sp
	cd build/block/$*-$(CORNER)-$(TEMP) && ngspice -b deck.sp
