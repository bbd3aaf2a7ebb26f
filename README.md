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

## Results

Every row below was printed by the CI run of commit e02d41d (`make test` on a clean clone, in which `signoff run` runs each configuration in signoff/), and again, unchanged, by that of 4f0ee47. In signoff/hurdlefree_gm.toml gm_inputs, gm_switch and gm_sum are simulated as netlists extracted from their layouts (capacitance only), and gm_dac as its schematic with estimated wire loads, as the Source column says. The worst corner is the one nearest its limit, and doc/results.rst lists every corner.

| Row | Figure | Limit | tt | Worst corner | Source | Bench |
|---|---|---|---|---|---|---|
| gm_mid | Gm at VDD/2 after trim | 38.8 to 41.2 uS | 40.06 uS (code 22) | 39.70 uS, ff_cold (code 13) | extracted core | trim |
| gm_ratio | max/min Gm, 0.1 V to VDD-0.1 V | at most 1.4 | 1.053 | 1.172, ff_cold | extracted core | trim |
| dc_gain | open-loop gain, codes 0, 32, 63 | at least 50 dB | 64.5 dB | 63.1 dB, ss_hot | extracted core | openloop |
| phase_margin | follower on 5 pF, codes 0, 32, 63 | at least 65 deg | 84.5 deg | 83.2 deg, ff_hot | extracted core | follower |
| offset | sigma of 50 samples, 0.3, 0.9, 1.5 V | at most 5 mV | 3.67 mV (0.3 V) | tt only | extracted core | offset |
| power | code 32, worst common mode | at most 200 uW | 96.2 uW | tt only | extracted core | power |
| startup | supply current error after power-up | at most 5% | 0.0040% | 0.031%, ss_cold | extracted core | startup |
| lpf_tt | f_3dB of the trimmed gm-C low-pass | 1.209 to 1.337 MHz | 1.268 MHz | tt only | extracted core | lpf |
| lpf | f_3dB with the capacitor's corner | 1.018 to 1.528 MHz | 1.268 MHz | 1.118 MHz, ss_cold | extracted core | lpf |
| model_gm | model against transistors | at most 5% | not built | | | pending |
| hd3 (stretch) | HD3 at 100 mVpp | at most -40 dBc | -36.2 dBc, unmet | tt only | extracted core | hd3 |
| noise (stretch) | input noise at 100 kHz | at most 60 nV/rtHz | 71.3 nV/rtHz, unmet | tt only | extracted core | noise |
| (none) | Gm drift, code 32, -40 C to 85 C | reported | -20.0% | tt only | extracted core | drift |

The drift figure was printed by `signoff sim signoff/hurdlefree_gm.toml drift --corner tt` on the same tree, since no row runs that bench in CI. The logic and flow rows (logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack) wait for the trim register. signoff/pending lists every open row and part, and CI prints it.

## Drawn blocks

layout/draw_core.py draws gm_inputs, gm_switch and gm_sum with klayout.db from the device sizes in each block's netlist (`make layout`, GDS under build/gds). Each block has its own configuration of kind analog, which checks DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen, extracts the block and runs its own row on it with the other blocks as schematics. The figures below are from the same CI run.

| Block | Area | Wiring capacitance | DRC, LVS | Row on the block alone | Worst corner |
|---|---|---|---|---|---|
| gm_inputs | 1629 um^2 (29.2 um x 55.8 um) | 245.7 fF | clean, matched | gm_mid | 39.69 uS, ff_cold |
| gm_switch | 3863 um^2 | 565.8 fF | clean, matched | gm_ratio | 1.179, ff_cold |
| gm_sum | 1869 um^2 (36.1 um x 51.8 um) | 215.2 fF | clean, matched | phase_margin | 83.3 deg, ff_hot |

The pictures in doc/plots are made by `make plots` (layout/snapshot.py) from the GDS that `make layout` writes. Two faults are planted as patches in tests/faults and must be caught by `signoff run`: a PMOS mirror of the N switch returning its output into its own tail (fails gm_ratio in signoff/hurdlefree_gm.toml) and the P pair's n-well ring tied to VDD instead of SP (fails LVS in signoff/gm_inputs.toml).

## Use

    make          # trimmed gm-C low-pass at tt: picked code, Gm at VDD/2, f_3dB
    make test     # pytest, the layout, then signoff run on each configuration in signoff/
    make layout   # gm_inputs, gm_switch and gm_sum into build/gds
    make plots    # pictures of the drawn blocks into doc/plots
    make crossings mismatch   # records outside CI (doc/records.rst)

`make test` is what CI runs (.ci/run installs the rest). It needs ngspice 45 with libngspice, Magic, netgen, KLayout with its Python module, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off tool that this project depends on. The four configurations run side by side, and each prints its CPU and wall time. The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off. Until every row and part in signoff/pending is done, the run of signoff/hurdlefree_gm.toml ends SIGNOFF OPEN.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; gm_dac.spice is typed out by gm_dac_gen.py |
| layout/ | the drawing script of the core, its device rows and rings, the picture script |
| benches/ | decks, block decks under block/ (`make block-NAME CORNER=ss TEMP=-40 VDD=1.62`), the crossings and mismatch configurations |
| gmcell/ | trim procedure, measurements, command benches, post scripts |
| signoff/ | configurations, locked limits copies, pending list |
| doc/ | design review table, failures, results per corner, records outside CI, CPU times, plots |
| tests/ | pytest suite, cases/ with the project's own trim tables, faults/ with the planted faults |
