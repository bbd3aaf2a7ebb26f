# hurdlefree_gm

hurdlefree_gm is a rail-to-rail tunable transconductor on SKY130, the gm cell of gm-C filters. It delivers 40 uS, trimmed to within 3% by a 6-bit code, and holds Gm flat from 0.1 V to VDD-0.1 V input common mode. It runs from 1.62 V to 1.98 V over -40 C to 85 C, takes a 10 uA reference current, and drives a 5 pF cap_mim_m3_1 integrating capacitor, which places its unity-gain frequency near 1.27 MHz.

Complementary lvt pairs cover the input range. Two constant-gm current switches hand each pair's tail to the other pair as it cuts off, through 1:5/4 mirrors whose ratio follows the pairs' inversion level, so Gm neither doubles in the middle of the range nor collapses near a rail. A cascoded PMOS current DAC scales both tails by the code, and a folded-cascode summing stage gives the single-ended current output.

```
  IBIAS   D5..D0
    |        |
 +--v--------v---+   NBIAS, PBIAS: tails, scaled by the code
 | gm_dac        |-----------------+--------------------+
 | bias, 6b IDAC |                 |                    |
 +-------+-------+        +--------v-------+   +--------v--------+
         |                | gm_inputs      |SN | gm_switch       |
 INP, INN --------------->| N pair, tail   |<->| VREFN, VREFP    |
         |                | P pair, tail   |SP | switches, 1:5/4 |
         | VBP VBPC VBNC  +----------------+   | mirrors         |
         |                 DN1 DN2 DP1 DP2     +-----------------+
         |                      |
       +-v----------------------v-+
       | gm_sum                   |---> OUT, Gm (V(INP) - V(INN))
       | folded cascode, mirror   |
       +--------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 V |
| INP, INN | input | Gm holds from 0.1 V to VDD-0.1 V |
| OUT | output | current Gm (V(INP) - V(INN)) into the integrating capacitor |
| IBIAS | input | 10 uA sourced by the chip into an NMOS diode |
| D5..D0 | input | trim code, D5 the MSB, CMOS levels, static while Gm is measured |

The code is held by the serial trim register gm_trim (logic/gm_trim.sv: CLK, RST_N, SEN, SDI, UPD in, SDO and D[5:0] out), which loads a word MSB first and passes it to D5..D0 only after exactly six shifts. Its ports, timing and the trim procedure are in the datasheet. A Verilog-A model of the cell (model/hurdlefree_gm.va, compiled by OpenVAF) is fitted at each corner from the extracted core.

## Results

Every row below was printed by the CI run of commit a2b0ddd (`make test` on a clean clone with an empty HOME, in which `signoff run` runs each configuration in signoff/), and again, unchanged, by that of 6e6b8fe. In signoff/hurdlefree_gm.toml gm_inputs, gm_switch and gm_sum are simulated as netlists extracted from their layouts (capacitance only), and gm_dac as its schematic with estimated wire loads, as the Source column says. The worst corner is the one nearest its limit, and doc/results.rst lists every corner. The datasheet (doc/datasheet.rst) gives the cell's characteristics and curves.

| Row | Figure | Limit | tt | Worst corner | Source | Bench |
|---|---|---|---|---|---|---|
| gm_mid | Gm at VDD/2 after trim | 38.8 to 41.2 uS | 40.06 uS (code 22) | 39.70 uS, ff_cold (code 13) | extracted core | trim |
| gm_ratio | max/min Gm, 0.1 V to VDD-0.1 V | at most 1.4 | 1.053 | 1.172, ff_cold | extracted core | trim |
| dc_gain | open-loop gain, codes 0, 32, 63 | at least 50 dB | 64.5 dB | 63.1 dB, ss_hot | extracted core | openloop |
| phase_margin | follower on 5 pF, codes 0, 32, 63 | at least 65 deg | 84.5 deg | 83.2 deg, ff_hot | extracted core | follower |
| offset | sigma of 50 samples, 0.3, 0.9, 1.5 V | at most 5 mV | 3.67 mV (0.3 V) | tt only | extracted core | offset |
| power | code 32, worst common mode | at most 200 uW | 96.2 uW | tt only | extracted core | power |
| startup | supply current error after power-up | at most 5% | 0.0040% | 0.031%, ss_cold | extracted core | startup |
| model_gm | model's Gm against the transistors at the trimmed code | at most 5% | 1.26% | 1.76%, ff_hot | model against extracted core | model |
| lpf_tt | f_3dB of the trimmed gm-C low-pass, code loaded by gm_trim | 1.209 to 1.337 MHz | 1.268 MHz | tt only | extracted core, gm_trim in Icarus | lpf |
| lpf | f_3dB with the capacitor's corner | 1.018 to 1.528 MHz | 1.268 MHz | 1.118 MHz, ss_cold | extracted core, gm_trim in Icarus | lpf |
| logic_bench | failed checks of gm_trim's testbench | 0 | 0 | one corner | RTL in Icarus | logic |
| logic_reset | unknown outputs after reset | 0 | 0 | one corner | RTL in Icarus | logic |
| flow_violations | routing, DRC and antenna violations | 0 | 0 | slow and fast | stock OpenROAD flow, sky130hd | flow |
| flow_setup_slack | worst setup slack, 20 ns clock, 5% derate | at least 0 | 13.61 ns | slow | stock OpenROAD flow, sky130hd | flow |
| flow_hold_slack | worst hold slack, 5% derate | at least 0 | 0.302 ns | fast | stock OpenROAD flow, sky130hd | flow |
| hd3 (stretch) | HD3 at 100 mVpp | at most -40 dBc | -36.2 dBc, unmet | tt only | extracted core | hd3 |
| noise (stretch) | input noise at 100 kHz | at most 60 nV/rtHz | 71.3 nV/rtHz, unmet | tt only | extracted core | noise |
| (none) | Gm drift, code 32, -40 C to 85 C | reported | -20.0% | tt only | extracted core | drift |

The flow rows come from one run of the flow, which reports its slow and fast corners itself, so the tt column holds their worst. The drift figure was printed by `signoff sim signoff/hurdlefree_gm.toml drift --corner tt` on the tree of a2b0ddd, since no row runs that bench in CI. signoff/pending lists every open row and part, and CI prints it.

## Drawn blocks

layout/draw_core.py draws gm_inputs, gm_switch and gm_sum with klayout.db from the device sizes in each block's netlist (`make layout`, GDS under build/gds). Each block has its own configuration of kind analog, which checks DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen, extracts the block and runs its own row on it with the other blocks as schematics. The figures below are from the same CI run.

| Block | Area | Wiring capacitance | DRC, LVS | Row on the block alone | Worst corner |
|---|---|---|---|---|---|
| gm_inputs | 1629 um^2 (29.2 um x 55.8 um) | 245.7 fF | clean, matched | gm_mid | 39.69 uS, ff_cold |
| gm_switch | 3863 um^2 | 565.8 fF | clean, matched | gm_ratio | 1.179, ff_cold |
| gm_sum | 1869 um^2 (36.1 um x 51.8 um) | 215.2 fF | clean, matched | phase_margin | 83.3 deg, ff_hot |

The pictures in doc/plots are made by `make plots` (layout/snapshot.py) from the GDS that `make layout` writes.

## Planted faults

Four faults are planted as patches in tests/faults, each a slip that a designer could make, and `signoff run` must catch every one of them.

| Fault | Part | Caught by |
|---|---|---|
| switch_mirror_on_own_tail | the N switch's PMOS mirror returns its output into its own tail, in the schematic and the drawing | gm_ratio, signoff/hurdlefree_gm.toml |
| switch_vrefn_foot_unit_missing | one of the four foot units of the VREFN replica is missing, in the schematic and the drawing | model_gm at ss_cold, signoff/hurdlefree_gm.toml |
| inputs_pair_well_on_vdd | the P pair's n-well ring is tied to VDD instead of SP | LVS, signoff/gm_inputs.toml |
| trim_update_without_count | UPD loads the code register without the six-shift check | logic_bench, signoff/hurdlefree_gm.toml |

## Use

    make          # trimmed gm-C low-pass at tt with gm_trim loading the code: f_3dB
    make test     # pytest, the layout, the model, then signoff run on each configuration in signoff/
    make layout   # gm_inputs, gm_switch and gm_sum into build/gds
    make matching # extracted wiring capacitance of each matched pair of nets in the drawn blocks
    make model    # model/hurdlefree_gm.va compiled by OpenVAF into build/model
    make plots    # pictures of the drawn blocks into doc/plots
    make crossings mismatch code-step curves records-model   # records outside CI (doc/records.rst)
    make datasheet-plots   # the datasheet's curves from build/signoff/hurdlefree_gm and build/curves

`make test` is what CI runs (.ci/run installs the rest). It needs ngspice 45 with libngspice and its XSPICE code models, Icarus Verilog 13, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Magic, netgen, KLayout with its Python module, the sky130A kit under $PDK_ROOT, NumPy, matplotlib, and `signoff`, the sign-off tool that this project depends on. The four configurations run side by side, and each prints its CPU and wall time. The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off. In the CI run of 6e6b8fe all four configurations ended SIGNOFF PASS, with the two stretch rows printed as unmet, and every planted fault was caught.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; gm_dac.spice is typed out by gm_dac_gen.py |
| layout/ | the drawing script of the core, its device rows and rings, the picture script |
| model/ | the Verilog-A model of the cell |
| logic/ | gm_trim, its testbench and reset test, the OpenROAD flow's configuration |
| benches/ | decks (the start-up decks are typed out by startup_gen.py), the configurations of the records outside CI |
| gmcell/ | trim procedure, measurements, command benches, model fit, co-simulation, post scripts, plots |
| signoff/ | configurations, locked limits copies, pending list |
| doc/ | datasheet, design review table, failures, results per corner, records outside CI, CPU times, plots |
| tests/ | pytest suite, cases/ with the project's own inputs, faults/ with the planted faults |
