hurdlefree_gm datasheet
=======================

hurdlefree_gm is a rail-to-rail tunable transconductor for SKY130 and the gm cell of the
chip's gm-C filters. It delivers 40 uS, trimmed to within 3% by a 6-bit code held in its
serial trim register gm_trim, and keeps Gm flat from 0.1 V to VDD-0.1 V input common mode at
the trimmed code. It runs from 1.62 V to 1.98 V over -40 C to 85 C, takes a 10 uA reference
current, and drives a 5 pF cap_mim_m3_1 integrating capacitor, which places its unity-gain
frequency near 1.27 MHz.

Complementary nfet_01v8_lvt and pfet_01v8_lvt pairs cover the input range, each device with a
res_high_po resistor of 6.4 kOhm in its source. Two constant-gm current switches, set by
replica references VREFN and VREFP and degenerated like the pairs, steer each pair's tail into
a 1:2 mirror that feeds the other pair's tail as the first pair cuts off. Gm therefore
neither doubles where both pairs conduct nor collapses near a rail. A clamp unit stands under
every mirror unit in both legs, so the mirrors pass at most twice 5/4 or 9/8 of a tail and the
switch loop cannot latch. A cascoded PMOS current DAC
scales both tails by the code and switches its unused units off, and a folded-cascode summing
stage, whose top sources follow the code and whose bottom mirror is degenerated, gives the
single-ended current output.

Block diagram
-------------

::

         IBIAS        CLK RST_N SEN SDI UPD
           |                  |
           |          +-------v--------+
           |          | gm_trim        |---> SDO
           |          | shift, count,  |
           |          | code register  |
           |          +-------+--------+
           |                  | D5..D0
        +--v------------------v-------+   NBIAS, PBIAS: tails, scaled by the code
    PD->| gm_dac                      |------------+--------------------+
        | bias, 6-bit IDAC, PD        |            |                    |
        +-------+---------------------+   +--------v-------+   +--------v--------+
                |                         | gm_inputs      |SN | gm_switch       |
        INP, INN ------------------------>| N pair, tail   |<->| VREFN, VREFP    |
                |                         | P pair, tail   |SP | switches, 1:2   |
                | VBP VBPC VBNC           +----------------+   | clamped mirrors |
                |                          DN1 DN2 DP1 DP2     +-----------------+
                |                               |
              +-v-------------------------------v-+
              | gm_sum                            |---> OUT, Gm (V(INP) - V(INN))
              | folded cascode, bottom mirror     |
              +-----------------------------------+

Pins
----

.. list-table:: Analog cell hurdlefree_gm
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, 0 V
   * - INP, INN
     - input
     - differential input, 0.1 V to VDD-0.1 V common mode
   * - OUT
     - output
     - current Gm (V(INP) - V(INN)) into the integrating capacitor
   * - IBIAS
     - input
     - 10 uA reference current sourced by the chip into an NMOS diode
   * - D5..D0
     - input
     - trim code, D5 the MSB, CMOS levels, from gm_trim
   * - PD
     - input
     - power-down, CMOS level, high turns every branch off, opens the IBIAS path and leaves
       OUT open

.. list-table:: Trim register gm_trim
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - serial clock, 50 MHz at most
   * - RST_N
     - input
     - asynchronous reset, active low, sets the code to 32 and clears the bit counter
   * - SEN
     - input
     - shift enable
   * - SDI
     - input
     - serial data, MSB first, sampled on the rising edge of CLK while SEN is high
   * - UPD
     - input
     - update strobe, sampled on the rising edge of CLK
   * - SDO
     - output
     - last bit of the shift register, for readback and chaining
   * - D[5:0]
     - output
     - trim code to gm_dac

Trim
----

The trim procedure (gmcell/trim.py) measures Gm at VDD/2 common mode with OUT held at VDD/2,
and picks the code whose Gm lies nearest 40 uS by a successive-approximation search followed
by a check of both neighbours, which also covers a non-monotonic carry. A target outside the
DAC's range is reported as an error with the end code. Trim is made at the part's own
temperature and supply. After reset gm_trim holds code 32, which gives 43.0 uS at typical
before trim (whole cell extracted, openloop bench in the CI run of 9b4d1e2).

A code is loaded by shifting its six bits MSB first into SDI while SEN is high, one bit on
each rising edge of CLK. SEN is then taken low, and a rising edge of CLK that sees UPD high
copies the word into the code register that drives D5..D0. The bit counter counts the shifts
since SEN rose and stops at seven, and UPD acts only where it shows exactly six, so a short,
long or interrupted word never reaches the DAC. UPD sampled on the edge that shifts in the
sixth bit is ignored, because SEN is still high. RST_N sets both registers to 32 and clears
the counter, also in the middle of a load. SDO shows the shift register's MSB for readback and
for chaining cells.

::

    CLK edge      1    2    3    4    5    6    7    8
    SEN       __/-----------------------------\__________
    SDI       ___< D5 >< D4 >< D3 >< D2 >< D1 >< D0 >_______
    UPD       _________________________________/----\___
    D5..D0    ====== held code ====================X== new code

SDI, SEN and UPD change on the falling edge of CLK. The word loads at edge 8, the first edge
after the sixth shift that sees SEN low and UPD high.

.. list-table:: Register timing
   :header-rows: 1

   * - Parameter
     - Value
   * - CLK period
     - 20 ns at least (50 MHz)
   * - SDI, SEN and UPD, launched after a rising edge of CLK
     - 4 ns, with 13.6 ns of setup slack left at the slow corner
   * - hold slack of the same inputs at the fast corner
     - 0.30 ns
   * - RST_N
     - asynchronous, low active, released while CLK is idle

The flow closes timing with the inputs launched 4 ns after a rising edge of CLK by the
chip's logic and the outputs captured 4 ns before the next, both with a 5% derate, at its
slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners. In the flow bench of
the CI run of a2b0ddd gm_trim holds 821 um^2 of sky130_fd_sc_hd cells in a 60 um by 60 um
block (34% utilisation), routed with no violation, and the slacks above come from the same
run.

Power-down
----------

PD high turns the cell off. A series switch opens the path from IBIAS to the input diode and
the diode's side is held at VSS, so the chip's reference sees an open pin and delivers no
current. NBIAS and VBNC are held at VSS, and PBIAS, VBP, VBPC and the DAC's unit and cascode
gates at VDD, so every tail, replica, mirror, clamp, source and cascode is off. gm_switch holds
VREFP at VDD and VREFN and NFOOT at VSS. OUT is left open between two cascodes that are off.
The trim code pins keep their levels, and gm_trim keeps its code. PD and the code pins enter
gm_dac through inverters at L = 0.5 um.

When PD falls the input diode charges within a fraction of a microsecond, the DAC's common
gate slews down from VDD on the reference sink, and the tails and the switch references
follow. The cell is on its operating point 2.2 us to 4.7 us after PD falls. The settling of the
biases drives a charge into OUT, so a gm-C filter does not keep its state across power-down
and settles again after wake within a few of its time constants.

The currents and wake times below come from the CI run of 9b4d1e2, in which the whole cell is
simulated as one netlist extracted flat from its layout. The charge and the droop come from
``make powerdown-records`` on the tree of 706ca06, on the whole cell extracted flat as well.

.. list-table:: Power-down at the five corners
   :header-rows: 1

   * - Parameter
     - Conditions
     - Value
     - Worst corner
   * - current from VDD and the reference
     - PD high, inputs at VDD/2 and at both rails, codes 32 and 63
     - 0.28 nA to 0.91 nA
     - ff_hot
   * - OUT current
     - PD high, OUT at 0.3 V and VDD-0.3 V
     - 41 pA at most
     - ff_hot
   * - wake time
     - supply current within 1%, VREFP, VREFN, SN and SP within 5 mV, codes 32 and 63,
       input at VDD/2 and at each half-steered point
     - 2.2 us to 4.7 us
     - ff_cold, code 32, input at VDD/2
   * - wake time of a first-order low-pass
     - output 0.3 V below VDD/2 in power-down, within 1 mV, code 32
     - 2.46 us to 3.60 us
     - ss_cold
   * - largest charge into OUT after wake
     - OUT held at VDD/2, code 32, input at VDD/2
     - 1.52 pC to 1.99 pC (304 mV to 397 mV on 5 pF)
     - ss_cold
   * - droop of a first-order low-pass
     - 100 us in power-down, code 32, ff_hot
     - 17.5 mV, after a 15.0 mV step as PD rises
     - ff_hot

Electrical characteristics
--------------------------

The figures below hold from 1.62 V to 1.98 V and -40 C to 85 C with a 10 uA reference current,
a 5 pF cap_mim_m3_1 load and the code picked by the trim procedure at each corner, unless the
conditions say otherwise. Min and max are taken over the five corners of the specification
(tt at 1.80 V and 27 C, ss at 1.62 V and -40 C or 85 C, ff at 1.98 V and -40 C or 85 C, with
the kit's R and C corners), and the tt column is typical. The run column names what printed
each figure. CI is the CI run of commit 9b4d1e2, in which the whole cell is simulated as one
netlist extracted flat from its layout (capacitance only), its four blocks and the wiring
between them included, and model is the model bench in that run. gm_code is ``signoff sim
benches/curves/curves.toml gm_code`` at each corner on the tree of 9b4d1e2, on the whole cell
too. curves is ``make curves`` (benches/curves, outside CI) on the tree of 492c121, which was
not repeated on the whole cell, so in those rows only gm_inputs, gm_switch and gm_sum are
extracted and gm_dac is its schematic with wire loads.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 8 16

   * - Parameter
     - Conditions
     - Min
     - tt
     - Max
     - Unit
     - Run
   * - Gm after trim
     - VDD/2 common mode, OUT at VDD/2
     - 39.70
     - 40.17
     - 40.17
     - uS
     - CI, trim
   * - trimmed code
     -
     - 14
     - 26
     - 34
     -
     - CI, trim
   * - Gm at code 0
     - VDD/2 common mode
     - 22.99
     - 25.82
     - 30.30
     - uS
     - CI, openloop
   * - Gm at code 32 (after reset)
     - VDD/2 common mode
     - 39.12
     - 43.04
     - 50.41
     - uS
     - CI, openloop
   * - Gm at code 63
     - VDD/2 common mode
     - 51.84
     - 56.12
     - 74.25
     - uS
     - CI, openloop
   * - Gm step from one code to the next
     - codes 0 to 63
     - 0.63
     -
     - 2.65
     - %
     - gm_code
   * - Gm over common mode
     - 0.1 V to VDD-0.1 V, trimmed code
     - 35.10
     -
     - 43.62
     - uS
     - CI, trim
   * - Gm ratio, max over min
     - 0.1 V to VDD-0.1 V, trimmed code
     -
     - 1.126
     - 1.184
     -
     - CI, trim
   * - open-loop DC gain
     - VDD/2, worst of codes 0, 32, 63
     - 52.8
     - 57.8
     -
     - dB
     - CI, openloop
   * - output resistance
     - codes 0, 32, 63
     - 8.4
     - 13.8 to 31.4
     - 35.7
     - MOhm
     - CI, openloop
   * - output range with 50 dB gain
     - code 32, input at VDD/2, 50 mV grid, at tt, ss_hot and ff_cold
     - 0.41 to 0.91 (ss_hot)
     - 0.35 to 1.10
     -
     - V
     - curves, gain_out
   * - unity-gain frequency
     - follower on 5 pF, code 32, input at VDD/2
     - 1.04
     - 1.28
     - 1.68
     - MHz
     - CI, follower
   * - phase margin
     - follower on 5 pF, worst of codes 0, 32, 63, input at VDD/2
     - 86.4
     - 87.0
     -
     - deg
     - CI, follower
   * - excess phase at 1.273 MHz
     - follower loop gain, codes 0, 32, 63 (tt: code 32), input at VDD/2
     - 1.47
     - 2.84
     - 4.67
     - deg
     - CI, follower
   * - lag of the output current at 1.273 MHz
     - trimmed code, against the voltage across the inputs
     - 2.56
     - 2.80
     - 3.14
     - deg
     - CI, lpf
   * - f_3dB of the first-order gm-C low-pass
     - INN on OUT, 5 pF, code loaded by gm_trim, input at VDD/2
     - 1.088
     - 1.260
     - 1.406
     - MHz
     - CI, lpf
   * - input offset, sigma
     - untrimmed, 50 samples, worst of 0.3 V, 0.9 V, 1.5 V
     -
     - 3.98
     -
     - mV
     - CI, offset
   * - supply current into VDD
     - code 32, over the common mode, without IBIAS
     -
     - 32.2 to 40.3
     -
     - uA
     - CI, power
   * - power, IBIAS counted at VDD
     - code 32, worst common mode
     -
     - 90.5
     -
     - uW
     - CI, power
   * - start-up supply current error
     - 10 us supply ramp and wake from power-down, codes 32 and 63
     -
     - 0.011
     - 0.012
     - %
     - CI, startup
   * - input capacitance at INP
     - 1 kHz, INN at AC ground, code 32, at tt, VDD/2 and worst common mode
     -
     - 324
     - 527
     - fF
     - curves, cin_cm
   * - HD3 of the output current
     - 100 mVpp differential, 10 kHz, code 24
     -
     - -40.51
     -
     - dBc
     - CI, hd3
   * - input noise
     - 100 kHz, follower, code 24
     -
     - 56.8
     -
     - nV/rtHz
     - CI, noise
   * - Gm drift
     - code 32, -40 C to 85 C, against 27 C
     -
     - -12.4
     -
     - %
     - curves, drift_temp
   * - model's Gm against the transistors
     - 0.1 V to VDD-0.1 V, trimmed code
     - 0.26
     - 0.72
     - 1.14
     - %
     - model

The specification's rows hold at every corner (README.md, doc/results.rst). Noise and HD3 meet
their stretch limits of 60 nV/rtHz and -40 dBc. Gm at a fixed code
falls with temperature because the reference current is fixed, and trim at the part's own
temperature takes this out. The open-loop gain stays above 50 dB only over part of the output
range (0.41 V to 0.91 V at ss_hot), so the cell is meant to drive filter nodes that sit near
VDD/2. A follower or a first-order low-pass follows its input only while OUT stays within that
range, and it fails with its input near either rail.

Typical curves
--------------

Each plot is drawn by gmcell/plots.py (``make datasheet-plots``). Gm against common mode, the
loop gain and the low-pass step come from the run folders of the CI run of commit 9b4d1e2, and
Gm against code from ``signoff sim benches/curves/curves.toml gm_code`` at each corner on its
tree, all on the whole cell extracted. The gain, input capacitance and drift curves come from
``make curves`` on the tree of 492c121, in which gm_inputs, gm_switch and gm_sum are extracted
and gm_dac is its schematic with wire loads. Each PNG's metadata names its generator and its
input folder.

.. figure:: plots/gm_cm.png

   Gm against input common mode at the trimmed code of each corner, OUT held at VDD/2,
   up and down .dc sweeps (trim bench).

.. figure:: plots/gm_code.png

   Gm at VDD/2 against code at each corner (gm_code curve bench).

.. figure:: plots/loop_gain.png

   Loop gain of the unity-gain follower on 5 pF at tt, codes 0, 32 and 63 (follower bench).

.. figure:: plots/lpf_step.png

   First-order gm-C low-pass on 5 pF at each corner. gm_trim is reset at 20 ns, loads the
   trimmed code by 0.6 us, and a 20 mV step comes at 3 us (lpf bench).

.. figure:: plots/gain_out.png

   Open-loop DC gain against output voltage at code 32 and at the trimmed code, input at
   VDD/2 (gain_out curve bench).

.. figure:: plots/cin_cm.png

   Capacitance into INP against common mode at code 32 and tt (cin_cm curve bench).

.. figure:: plots/drift_temp.png

   Gm at VDD/2 and code 32 against temperature at tt (drift_temp curve bench).

Layout
------

hurdlefree_gm is drawn whole and placed as one block of 226.23 um x 108.32 um (24,505 um^2),
with its origin at the lower left and metal 5 free. gm_dac stands on the left at full height.
gm_switch lies along the top right, over gm_inputs and gm_sum, which abut so that DN1, DN2, DP1
and DP2 pass straight from one to the other. The biases leave gm_dac on its right edge and climb
metal-4 spines in the gap beside it, and the summing stage's biases cross a 3 um channel under
gm_switch on metal 2. VDD and VSS run as metal-4 bands along the top and bottom edges and are
pinned over their whole length. gm_trim is a block of its own, laid out by the stock flow.

Magic writes the cell's abstract (``make lef``, build/lef/hurdlefree_gm.lef) as CLASS BLOCK,
with every pin on its metal and obstructions on the layers drawn. cells/hurdlefree_gm.sym is
the xschem symbol, with the subcircuit's pins in its order.

.. list-table:: Pin placement of hurdlefree_gm
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Place
   * - VDD
     - top
     - metal 4
     - the whole edge, y 106.32 um to 108.32 um
   * - VSS
     - bottom
     - metal 4
     - the whole edge, y 0 to 2.00 um
   * - PD, IBIAS, D5, D4, D3, D2, D1, D0
     - left
     - metal 3
     - y 39.40 um to 44.30 um at a 0.7 um pitch, in that order upward
   * - INP, INN
     - bottom
     - metal 3
     - x 114.16 um and 116.76 um
   * - OUT
     - bottom
     - metal 3
     - x 192.40 um

layout/draw_core.py draws each block with klayout.db from the device sizes and nets in its
netlist, then the whole cell from the blocks' GDS and the instance lines of
cells/hurdlefree_gm.spice (``make layout``). Each block has a boundary 1.3 um outside its
devices, its signal pins on metal 3 at the edge that faces the block they join, and VDD and VSS
straps on metal 4 along its top and bottom. The four blocks and the whole cell pass DRC (the
kit's KLayout deck and Magic's full rules) and LVS (Magic and netgen) in their own
configurations. In the CI run of 9b4d1e2 the whole cell's own configuration (gm_top) also
passed its abstract check, but its lpf bench at ss_cold was ended by the kernel for want of
memory and gave no value. The same whole-cell netlist gave 1.088 MHz there in
signoff/hurdlefree_gm.toml.

The areas, which include the 1.3 um border to each boundary, and the wiring capacitance
extracted by Magic come from the CI run of 9b4d1e2, and gm_trim's from that of a2b0ddd.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Wiring capacitance
   * - gm_dac
     - 7,769 um^2 (76.29 um x 101.84 um)
     - 1,183 fF
   * - gm_inputs
     - 3,295 um^2 (57.94 um x 56.87 um)
     - 377 fF
   * - gm_switch
     - 6,737 um^2 (139.05 um x 48.45 um)
     - 1,130 fF
   * - gm_sum
     - 3,318 um^2 (81.80 um x 40.56 um)
     - 305 fF
   * - hurdlefree_gm, the four blocks and their wiring
     - 24,505 um^2 (226.23 um x 108.32 um)
     - 3,087 fF
   * - gm_trim (stock flow, sky130hd)
     - 3,600 um^2 block, 821 um^2 of cells
     -

.. figure:: plots/hurdlefree_gm.png

   hurdlefree_gm: gm_dac on the left, gm_switch along the top right, gm_inputs and gm_sum
   abutting under it, the bias spines in the gap beside gm_dac, and the supply bands along the
   top and bottom edges.

.. figure:: plots/gm_dac.png

   gm_dac: the 13 x 9 array of unit source and cascode columns in its ring of dummies, the
   bits' logic to its left, the pbias diode, the PMOS bias legs and the power-down logic to its
   right, and the other bias legs below.

.. figure:: plots/gm_inputs.png

   gm_inputs: the N pair (A A B B B B A A) and the P pair (A A B B B B A A A A B B B B A A)
   in two-finger units with dummies, their source resistors interleaved beside them, and the
   tails.

.. figure:: plots/gm_switch.png

   gm_switch: the switches at the pairs' finger widths, each with its replica device between
   its halves, the P switch in three wells along the top and the N switch row over its source
   resistors. The two mirrors stand one over the other to the left, each in one row with a
   clamp unit under every mirror unit, with the replica tails beside the lower one, the
   power-down switches at the top left, and the bus on metal 4.

.. figure:: plots/gm_sum.png

   gm_sum: the top sources, cascodes and bottom mirror with its resistors as matched pairs on
   the block's axis.

Model
-----

model/hurdlefree_gm.va is the cell's Verilog-A model for system simulation, compiled by
OpenVAF (``make model``), with the cell's pins. The code pins and PD read as logic levels
against VDD/2, PD high takes Gm and the output conductance to zero, and IBIAS is a 65 kOhm
load whose current scales the tails. The N tail carries
I_B = i_b0 (32 + code + leak_units)/(56 + leak_units), where leak_units is the DAC current
that does not follow the code, and the P tail carries tail_ratio I_B. Each tail rises by
lambda_n or lambda_p per volt as its common source follows the input away from its switch's
threshold.

The switch shares are logistic functions of the common mode about thresholds that follow the
tail current through a logarithmic and a linear term, and their widths spread with the current
on their side. Each mirror returns k times its switch's current to the other pair, and its
input clamp (clamp_n I_B for the NMOS mirror, clamp_p tail_ratio I_B for the PMOS mirror)
bounds that switch current, so the loop stays finite where its gain k^2 s_N s_P reaches 1.
Because the widths follow the loop's currents, the loop is closed twice. Under a large
differential input the N pair's common source follows the higher input and the P pair's the
lower one, and the shares follow them.

Each pair's Gm is the EKV relation of one device at half its tail current, degenerated by its
source resistance (r_n, r_p) through its source-side slope factor (ns_n, ns_p), with a roll-off
at the far rail. Each pair steers its own current as a tanh of its Gm. The N pair's share stops
at 2 I_top - I_N, where one of its folding nodes collapses, with the top sources' current
I_top = top_ratio 2 I_B + top_offset. The output current reaches OUT through one pole f_p2,
with an output conductance that follows the tail current, and the inputs carry c_in each.

gmcell/fit.py fits the parameters at each corner in the model bench from the transistors' Gm
sweeps at codes 0, 32 and 63, the differential sweeps to 0.4 V at VDD/2 at those codes and at
VDD-0.2 V at codes 0 and 63, the open-loop gain and the follower's loop gain. The small-signal
Gm does not change when i_b0, the slope factors and the specific currents are scaled together,
so the Gm sweeps are fitted first with the current scale held, and the differential sweeps then
fix that scale and the top sources. The source resistances are not fitted, since the bench
measures the schematic's own resistor at the corner, and the two clamps keep their design ratios
of 5/4 and 9/8. The figures below are the fit on the whole cell extracted flat, from the model
bench in the CI run of 9b4d1e2.

.. list-table:: Fitted parameters at tt, whole cell extracted
   :header-rows: 1

   * - Parameter
     - Value
     - Parameter
     - Value
   * - i_b0, leak_units
     - 2.457 uA, -0.04
     - k
     - 2.000
   * - tail_ratio
     - 1.034
     - lambda_n, lambda_p
     - 0.056 /V, 0.063 /V
   * - n_n, ns_n
     - 1.513, 1.595
     - n_p, ns_p
     - 1.950, 1.461
   * - i_spec_n
     - 4.38 uA
     - i_spec_p
     - 9.51 uA
   * - r_n
     - 6435 Ohm
     - r_p
     - 6435 Ohm
   * - v_swn, dv_swn, dvi_swn
     - 0.741 V, -0.091 V, 0.079 V
     - v_swp, dv_swp, dvi_swp
     - 0.530 V, -0.003 V, 0.060 V
   * - w_n, dw_n
     - 44.7 mV, 0.264
     - w_p, dw_p
     - 53.4 mV, 0.156
   * - v_hn, dv_hn, w_hn
     - -0.118 V, -0.000 V, 18 mV
     - v_hp, dv_hp, w_hp
     - -0.115 V, 0.002 V, 18 mV
   * - top_ratio, top_offset
     - 0.982, 1.250 uA
     - g_out0, g_out1
     - 9.56 nS, 36.1 nS
   * - f_p2
     - 27.5 MHz
     - c_in
     - 0.355 pF

.. list-table:: The fit at every corner, whole cell extracted
   :header-rows: 1

   * - Corner
     - Trimmed code
     - model_gm
     - k
     - tail_ratio
     - leak_units
     - top_ratio, top_offset
   * - tt
     - 26
     - 0.72%
     - 2.000
     - 1.034
     - 0.0
     - 0.982, 1.25 uA
   * - ss_cold
     - 20
     - 1.14%
     - 1.939
     - 0.999
     - -1.3
     - 0.983, 1.41 uA
   * - ss_hot
     - 34
     - 0.26%
     - 2.177
     - 1.025
     - -2.2
     - 0.981, 1.27 uA
   * - ff_cold
     - 14
     - 0.79%
     - 2.133
     - 1.008
     - -0.9
     - 1.105, 1.32 uA
   * - ff_hot
     - 22
     - 0.61%
     - 2.021
     - 0.884
     - 5.8
     - 0.699, 3.73 uA

At the trimmed code the model's Gm stays within 1.14% of the transistors' over the whole
common-mode range at every corner. The fitted k lies within 9% of the mirrors' ratio of 2, and
tail_ratio within 4% of 1 at four corners. At ff_hot the fit gives tail_ratio 0.884 and
top_ratio 0.699 where the trim bench reads the P tail 10% above the N tail, so its ff_hot
parameters are not physical, although its Gm holds within 0.61%. About 5.8 units' worth of the
DAC current does not follow the code there. The large-signal current follows the differential
sweeps within 10.0% (tt) to 36.5% (ff_hot) of their largest current, so slew and distortion beyond 100 mVpp from the
model are estimates.

On the tree of f165433 (``make records-model``, doc/records.rst) the model's HD3 at 100 mVpp
is -36.8 dBc at tt against -38.05 dBc from the transistors, and its first-order low-pass at
code 24 has its f_3dB at 1.241 MHz against 1.257 MHz from the lpf bench.
