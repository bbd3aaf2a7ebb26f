PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all lpf test pytest signoff layout plots crossings mismatch code-step powerdown-records

all: lpf

# trimmed gm-C low-pass at typical: picked code, Gm at VDD/2, f_3dB
# every sign-off simulation extracts the drawn blocks, so it needs their GDS first
lpf: layout
	signoff sim signoff/hurdlefree_gm.toml lpf --corner tt

test: pytest layout lef matching model signoff

# the four blocks, then the whole cell from them, into build/gds
layout:
	$(KLAYOUT_PYTHON) layout/draw_core.py build/gds

# the whole cell's abstract, written by Magic from its GDS
.PHONY: lef

lef: layout
	mkdir -p build/lef
	rm -f build/lef/hurdlefree_gm.lef
	GDS=build/gds/hurdlefree_gm.gds CELL=hurdlefree_gm LEF=build/lef/hurdlefree_gm.lef \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl > build/lef/magic.log
	grep -q "^MACRO hurdlefree_gm" build/lef/hurdlefree_gm.lef

# extracted wiring capacitance of each matched pair of nets in the drawn blocks
.PHONY: matching

DRAWN := gm_inputs gm_switch gm_sum

matching: layout
	@for block in $(DRAWN); do \
	    rm -f build/extracted/$$block.spice; \
	    signoff extract signoff/$$block.toml $$block || exit 1; \
	done
	@rm -f build/extracted/hurdlefree_gm.spice
	signoff extract signoff/gm_top.toml hurdlefree_gm
	$(PYTHON) -m gmcell.matching build/extracted $(DRAWN) hurdlefree_gm

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side on the machine's cores; each keeps its own log and time.
# A command bench holds the whole extracted cell and the kit's models in about 1 GB, so each block's
# configuration runs one simulation at a time and the cell's own eight, 13 at once in 24 GiB
signoff:
	@rm -rf build/ci && mkdir -p build/ci
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    jobs=$$(case $$name in hurdlefree_gm) echo 8;; *) echo 1;; esac); \
	    ( /usr/bin/time -f "$$name: cpu %U s user, %S s system, wall %e s" -o build/ci/$$name.time \
	        signoff run -j $$jobs $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "==== signoff run $$config"; cat build/ci/$$name.log; \
	    [ "$$(cat build/ci/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "==== time of each configuration"; cat build/ci/*.time; exit $$status

# pictures of the drawn blocks
plots: layout
	$(KLAYOUT_PYTHON) layout/snapshot.py build/gds doc/plots

# records outside CI: shortest benches at the crossings, hand-over under mismatch
CROSSINGS := sf_cold,fs_cold,ff_hot_low,ss_cold_lowrc,ff_cold_highrc,ss_cold_high

crossings: layout
	signoff sim benches/crossings/crossings.toml trim follower startup startup_code63 --corner $(CROSSINGS) --out build/crossings

mismatch: layout
	signoff sim benches/mismatch/mismatch.toml trim startup startup_code63 --corner tt --samples 30 --out build/mismatch

# gm_trim moves the code by one step while the low-pass settles
code-step: layout
	signoff sim benches/codestep/codestep.toml codestep --corner tt -j 1 --out build/codestep

# datasheet curves outside CI, extracted, each bench at its row's corners (benches/curves/curves.toml)
.PHONY: curves datasheet-plots

curves: layout
	signoff sim benches/curves/curves.toml gm_code gain_out cin_cm drift_temp -j 2 --out build/curves

# bottom mirror's current transfer at code 63, tt and ff_cold, extracted
.PHONY: mirror

mirror: layout
	signoff sim benches/curves/curves.toml mirror --corner tt,ff_cold --out build/mirror

# plots of the datasheet from the last signoff run of hurdlefree_gm and from the curves
datasheet-plots:
	$(PYTHON) -m gmcell.plots build/signoff/hurdlefree_gm build/curves doc/plots

# behavioural model: compiled by openvaf, and the long records run on its fit at tt
MODEL_RUN := build/model_tt/spec/model/tt

.PHONY: model model-fit records-model records-hd3 records-map records-lowpass

model: build/model/hurdlefree_gm.osdi

build/model/hurdlefree_gm.osdi: model/hurdlefree_gm.va
	mkdir -p build/model
	openvaf $< -o $@

model-fit: layout
	signoff sim signoff/hurdlefree_gm.toml model --corner tt --out build/model_tt

$(MODEL_RUN)/params.json:
	$(MAKE) model-fit

records-model: records-hd3 records-map records-lowpass

records-hd3 records-map records-lowpass: records-%: model $(MODEL_RUN)/params.json
	$(PYTHON) -m gmcell.records $* $(MODEL_RUN) build/records

# charge into OUT at wake at every corner, and the low-pass's droop in power-down at ff_hot
.PHONY: powerdown-records

powerdown-records: layout
	signoff sim benches/powerdown/records.toml wake_charge --out build/powerdown_charge
	signoff sim benches/powerdown/records.toml droop --corner ff_hot --out build/powerdown_droop
