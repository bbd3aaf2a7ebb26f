PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
KITLIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lpf test pytest signoff crossings mismatch block-%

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

# records outside CI: shortest benches at the crossings, hand-over under mismatch
CROSSINGS := sf_cold,fs_cold,ff_hot_low,ss_cold_lowrc,ff_cold_highrc,ss_cold_high

crossings:
	signoff sim benches/crossings/crossings.toml trim follower startup --corner $(CROSSINGS) --out build/crossings

mismatch:
	signoff sim benches/mismatch/mismatch.toml trim startup --corner tt --samples 30 --out build/mismatch

block-%: benches/block/%.sp
	mkdir -p build/block/$*-$(CORNER)-$(TEMP)
	sed -e 's|@KITLIB@|$(KITLIB)|' -e 's|@CORNER@|$(CORNER)|' -e 's|@TEMP@|$(TEMP)|' \
	    -e 's|@VDD@|$(VDD)|' -e 's|@ROOT@|$(CURDIR)|' $< > build/block/$*-$(CORNER)-$(TEMP)/deck.sp
	cd build/block/$*-$(CORNER)-$(TEMP) && ngspice -b deck.sp
