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

Every figure comes from the schematic (kit devices with junction areas and estimated wire loads), since no block is drawn yet. Each was printed by `signoff sim signoff/hurdlefree_gm.toml BENCH --corner CORNER`, one run per bench and corner, on the tree of this commit. The worst corner is the one nearest its limit. The results by corner (doc/) list every corner.

| Row | Figure | Limit | tt | Worst corner | Run (bench) |
|---|---|---|---|---|---|
| gm_mid | Gm at VDD/2 after trim | 38.8 to 41.2 uS | 40.01 uS (code 22) | 39.68 uS, ff_cold (code 13) | trim |
| gm_ratio | max/min Gm, 0.1 V to VDD-0.1 V | at most 1.4 | 1.050 | 1.169, ff_cold | trim |
| dc_gain | open-loop gain, codes 0, 32, 63 | at least 50 dB | 63.9 dB | 62.4 dB, ss_cold | openloop |
| phase_margin | follower on 5 pF, codes 0, 32, 63 | at least 65 deg | 84.5 deg | 83.2 deg, ff_hot | follower |
| offset | sigma of 50 samples, 0.3, 0.9, 1.5 V | at most 5 mV | 2.61 mV (1.5 V) | tt only | offset |
| power | code 32, worst common mode | at most 200 uW | 95.5 uW | tt only | power |
| startup | supply current error after power-up | at most 5% | 0.0037% | 0.018%, ss_cold | startup |
| lpf_tt | f_3dB of the trimmed gm-C low-pass | 1.209 to 1.337 MHz | 1.276 MHz | tt only | lpf |
| lpf | f_3dB with the capacitor's corner | 1.018 to 1.528 MHz | 1.276 MHz | 1.455 MHz, ff_hot | lpf |
| model_gm | model against transistors | at most 5% | not built | | pending |
| hd3 (stretch) | HD3 at 100 mVpp | at most -40 dBc | -36.2 dBc, unmet | tt only | hd3 |
| noise (stretch) | input noise at 100 kHz | at most 60 nV/rtHz | 106 nV/rtHz, unmet | tt only | noise |
| (none) | Gm drift, code 32, -40 C to 85 C | reported | -20.4% | tt only | drift |

The logic and flow rows (logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack) wait for the trim register. signoff/pending lists every open row and part, and CI prints it.

## Use

    make          # trimmed gm-C low-pass at tt: picked code, Gm at VDD/2, f_3dB
    make test     # pytest, then signoff run on each configuration in signoff/

`make test` is what CI runs (.ci/run installs the rest). It needs ngspice 45 with libngspice, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off tool that this project depends on. The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off. Until every row and part in signoff/pending is done, the run ends SIGNOFF OPEN.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file; gm_dac.spice is typed out by gm_dac_gen.py |
| benches/ | decks, and block decks under block/ (`make block-NAME CORNER=ss TEMP=-40 VDD=1.62`) |
| gmcell/ | trim procedure, measurements, command benches, post scripts |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | design review table, failures, results per corner, CPU times |
| tests/ | pytest suite, cases/ with the project's own trim tables |
