Design review
=============

The architecture was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below was fixed in the plan before any circuit was
drawn. DR10 to DR13 come from a second review of the plan's layout, model, register and
configuration sections, made after the first circuit met its rows on the schematic. DR14 to
DR28 come from a third review of the built cell and of the plan's second revision, and DR29
to DR42 from a fourth review of the second revision as built, of the power-down, of the whole
cell's drawing and of the second-order low-pass. The last column names what covers the
finding in the project as it stands, or says that nothing does yet.
The figures in that column for DR1 to DR13 were printed by the CI run of commit a2b0ddd at
the five corners, and those for DR14 to DR23 by the CI run of commit f165433. Those for DR24
to DR42 were printed by the CI run of commit 492c121, the third revision, with gm_inputs,
gm_switch and gm_sum extracted from their layouts, unless the row says otherwise. The rows of
DR22, DR29, DR33, DR34 and DR36 give the whole cell as drawn, from the CI run of 9b4d1e2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss_cold and sf at 1.62 V, -40 C, code 63: the lvt PMOS threshold shift closes the
       gap VREFP - VREFN, both switches conduct and Gm bumps by up to 1.9 times
     - breaks gm_ratio, risks a latched state
     - tails near weak inversion, P pair in the 2 um to 4 um length bin, replica margins of
       about 25 mV. The pairs came out near IC 0.2, so the mirror ratio is k = 5/4 rather
       than the 1.5 planned for IC 0.5 (see the design failures).
     - trim bench figures gap_trim_mv and gap_code63_mv at every corner: smallest gap
       177 mV at ss_cold, code 63, with the core extracted. The crossings give 177 mV at sf,
       1.62 V, -40 C, and 30 mismatch samples at tt at least 400 mV (records outside CI).
   * - DR2
     - ff_hot, Vcm = 0.1 V: SP near 0.37 V while a strong-inversion bottom mirror holds the
       P drains near 0.28 V, so the P pair leaves saturation
     - breaks gm_ratio
     - bottom mirror at V_DSAT of at most 0.13 V at 10 uA, VBNC keeps the P drains below 0.2 V
     - trim bench figures sp_minus_dp1_low_mv and dn1_minus_sn_high_mv at every corner:
       at least 216 mV (ff_hot) and 296 mV (ff_hot)
   * - DR3
     - tt, offset at 0.3 V and 1.5 V measured as a follower: OUT leaves the summing stage's
       range and the loop gain scales the offset down
     - mis-measures the offset row
     - OUT held at VDD/2, offset taken as I(OUT)/Gm at zero differential input
     - offset bench; tests/test_measure.py and tests/test_post.py check the offset
       measurement on a known current and Gm
   * - DR4
     - ss_cold at 1.62 V: a regular-Vt PMOS cascode or DAC switch has no headroom
     - breaks dc_gain margin and the DAC range
     - every PMOS under another PMOS is pfet_01v8_lvt
     - openloop bench at ss_cold; the DAC block bench checks the unit sources' compliance.
       The trim bench does not print the top sources' V_SD yet.
   * - DR5
     - Vcm = 0.1 V at ss_cold and 85 C: a switch of one pair device leaves the tail 0 to
       17 mV above V_DSAT
     - breaks rail headroom
     - each switch is two pair devices
     - trim bench figures sn_low_mv and vdd_minus_sp_high_mv at every corner: at least
       117 mV (ss_cold) and 113 mV (ss_hot)
   * - DR6
     - separate .op points cannot show a latched branch, and the switch loop needs a
       start-up row
     - hides DR1
     - common-mode sweeps by .dc continuation up and down; start-up bench and row
     - trim bench figure gm_hysteresis_us (largest up-down difference, at most 1.1 nS);
       startup bench and the startup row at every corner (largest error 0.031%, ss_cold)
   * - DR7
     - gm_trim loads a partial word on UPD during shifting, and after RST_N mid-load
     - breaks the glitch-free code guarantee
     - bit counter; UPD acts only while SEN is low after exactly six shifts
     - the logic bench: gm_trim's testbench loads a word normally, with UPD during shifting,
       UPD on the last shift edge, five, seven and fourteen shifts, and RST_N during a load,
       and the logic_bench row counts its failed checks (none). The planted fault
       tests/faults/trim_update_without_count.patch, UPD without the count, fails the row
   * - DR8
     - CI time budget left out configurations, extractions and faults
     - breaks the CI time budget
     - a CPU table per configuration with every rerun counted
     - CPU and wall time of each configuration and of the whole CI run in the CPU time
       record, with the extractions, the drawn blocks' configurations, the model bench,
       the register's benches and flow, and the planted faults counted
   * - DR9
     - ss_hot, code 63: with the nominal point at code 27 the trim range stops short of
       44 uS
     - budget margin
     - nominal point near code 24
     - trim bench figures gm_code0_us and gm_code63_us at every corner: code 0 gives at
       most 29.35 uS (ff_cold) and code 63 at least 57.96 uS (ss_hot), and the picked code
       is 22 at tt
   * - DR10
     - an analog configuration that lists all four leaf blocks fails for ever, since gm_dac
       is never drawn; one that lists only its drawn block leaves the trim bench without
       the other subcircuits
     - three locked rows can never pass
     - each analog configuration lists its drawn block alone; the command benches include
       every schematic that the signoff netlist does not define, never the drawn block's
       own (gmcell.bench.missing_cells)
     - signoff run on signoff/gm_inputs.toml, gm_switch.toml and gm_sum.toml, each row met
       on its extracted block at every corner (gm_mid 39.69 uS to 40.27 uS, gm_ratio at
       most 1.179, phase margin at least 83.3 deg). tests/test_bench.py checks the include
       list
   * - DR11
     - lpf with gm_trim in d_cosim inside one libngspice process: Icarus cannot run twice
       in a process, and a path with capitals hangs it
     - lpf rows fail at every corner
     - the co-simulated transient runs as its own ngspice -b process in the run folder,
       with the register linked under a lower-case name
     - the lpf bench compiles gm_trim into the run folder as gm_trim, writes the
       co-simulated low-pass as a deck there and runs it with its own ``ngspice -b``
       (gmcell/cosim.py). lpf_tt and lpf at every corner, with the loaded code read back
       from D0..D5. One run from a checkout under /tmp/CapsTrial/HurdleFree at ss_cold
       loaded code 18 and gave 1.118 MHz in 38 s (records outside CI)
   * - DR12
     - the model's EKV form leaves the current scale free, the switch thresholds ignore the
       code, and the current limit is the top sources' above code 46
     - model_gm may pass while the long records on the model are wrong
     - a large-signal differential sweep in the fit, thresholds linear in ln(32 + code),
       the switch loop's closed-loop share, the smaller of the two current limits
     - the model bench at every corner fits the differential sweep to 0.4 V at codes 0,
       32 and 63 together with the Gm sweeps, with thresholds linear in ln(32 + code), the
       closed-loop share and the smaller of the two current limits (model_gm). The fit's
       tests recover every parameter of a synthetic curve set within 1%, the current scale
       too, from a start scaled by 1.3. The model's HD3 at 100 mVpp, -35.2 dBc, against the
       hd3 bench's -36.2 dBc at tt (records outside CI)
   * - DR13
     - CI time: the configurations ran one after another and the model bench was
       undercounted
     - CI misses its 30-minute aim
     - the four configurations run side by side; long records are make targets
     - make signoff starts the four configurations together and prints the CPU and wall
       time of each, recorded in the CPU time record. The CI run of a2b0ddd, with the whole
       specification built, took 5200 CPU-s in 1071 s of wall time, with 4.9 cores busy on
       average
   * - DR14
     - block benches simulated other circuits than the cells: stale bias sizes, ideal tails
       and drains, 1 MOhm loads on the DAC's biases
     - design work on a block bench misleads
     - block benches built around the real neighbouring cells, or removed
     - removed. The five decks under benches/block copied the first cut's bias legs or fed
       ideal tails, and none was rebuilt, so design work on a block runs the whole-cell
       benches through ``signoff sim --schematic``
   * - DR15
     - the excess phase at 1.273 MHz was credited to the mirror pole; the mirror lags about
       2 deg there and peaks near 32 MHz, and the NMOS cascodes' sources add about 0.65 deg
     - the low-pass's Q error and the model's pole planned on the wrong cause
     - the real sources named; the excess phase must be nearly constant over corners and
       codes
     - follower bench figures excess_code0_deg, excess_code32_deg and excess_code63_deg at
       every corner: from 1.76 deg (ss_cold, code 63) to 4.94 deg (ss_hot, code 0), and 3.03 deg at tt,
       code 32, so the excess phase still spreads by more than the 1 deg that the low-pass's
       series resistor needs. ``make mirror`` records the mirror's own current transfer
       (benches/curves/mirror.sp) at tt and ff_cold, code 63: 1.91 deg of lag at 1.273 MHz at tt and 1.59 deg at ff_cold, no peaking (largest
       magnitude 1.002) and the -3 dB point at 63 MHz and 77 MHz (extracted gm_sum, tree of
       f165433)
   * - DR16
     - the noise row was left as out of reach on a wrong bound, after one attempt
     - a stretch row abandoned on a wrong bound
     - degenerated mirror, code-following top sources, three attempts before a row may
       stand as out of reach
     - noise bench with its contributors at tt, poly resistors included: 54.3 nV/rtHz, with the bottom mirror's devices 42.2% of the output noise power,
       the N pair 20.2% and the top sources 17.1%, so the
       stretch row is met
   * - DR17
     - gain stays above 50 dB only for OUT from 0.31 V to 1.06 V at ss_hot, so a
       single-ended filter never uses the flat Gm near the rails
     - the product's claim does not reach its application
     - the low-pass's lpf2_flat rows and the datasheet's DC range
     - not yet built: the second-order low-pass and its lpf2_flat rows are later work
   * - DR18
     - the P and N tails differ by 7% at tt and 10.5% at ff_hot
     - eats the Gm ratio's margin
     - tails, master and sink agree within 2% at every corner
     - trim bench figures tail_n_ua and tail_p_ua at every corner. Not met: the P tail is
       3% (ss_cold) to 10% (ff_hot) above the N tail. The PBIAS sink now runs at I_DAC / 4. Longer NMOS units
       still move 2% to 3% over the drain voltages that they see, and a cascode on the sink
       has no headroom under PBIAS at ss_cold (see the design failures)
   * - DR19
     - the first code step is 2.8% at every corner, and the DAC dumped 3.05 uA of unused
       units into VSS
     - budget and power
     - budget restated, unused units switched off
     - unused units are switched off at their cascode gates, and the steering and dump
       switches are gone. gm_mid holds at every corner (39.76 uS to 40.19 uS), and the power row gives
       79.6 uW against 96.2 uW before at tt
   * - DR20
     - gm_inputs' pair chains began at a drain, so DP1 had 11.15 fF to SP against DP2's
       4.14 fF
     - systematic offset and Gm skew
     - chains at the shared source in two-finger units, dummies on the body's diffusion
     - ``make matching``, run by CI: every matched pair of nets in the three drawn blocks
       within 10% or 1 fF (the closest pair, SP1 and SP2, at 82% of its limit)
   * - DR21
     - metal-2 tracks stacked in the order that nets first appear, so INN's straps crossed
       INP's track
     - systematic input imbalance
     - explicit track order, matched tracks swapped at the axis
     - ``make matching``: INP and INN 45.50 fF against 44.39 fF
   * - DR22
     - pins inside the blocks, no common boundary or origin, power only on metal-1 rings
     - no whole cell, no macro
     - edge pins on metal 3, a 1.3 um halo, supply straps, the whole cell with a LEF
     - built. Every block has its signal pins on metal 3 at the edge facing the block they
       join and metal-4 VDD and VSS straps with vias onto every tap ring, and the whole cell
       is assembled with metal-4 supply bands and its abstract (``make lef``). gm_top passes
       DRC, LVS and signoff's lef check on the whole cell, and lpf reads 1.103 MHz to 1.406
       MHz at four corners there (CI run of 9b4d1e2, where ss_cold gave no value because
       the kernel ended the bench for memory; the models configuration read 1.088 MHz on the
       same netlist)
   * - DR23
     - switches and replicas drawn at other finger widths than the pairs that they track
     - systematic threshold error
     - the same finger width as the pair
     - drawn at the pairs' finger widths; gm_switch's configuration runs the trim bench on
       the extracted gm_switch (gm_ratio at most 1.164, gap at code 63 at least 137.6 mV at ss_cold)
   * - DR24
     - at wake from power-down VREFP floats low and the switch loop can pass a gain of 1
     - hand-over wrong for microseconds after wake
     - VREFP, VREFN and NFOOT held at their safe sides in power-down
     - built, and pd_wake at every corner (4.13 us to 6.20 us). At wake the
       VREFP replica's NBIAS-gated sinks pull VREFP down before PBIAS arrives, so the hold
       does not keep VREFP on its safe side, and a fault without it is not caught (see the
       design failures). The clamped switch loop recovers, and the wake cases of the start-up
       decks land within 0.014% of the continuation's current
   * - DR25
     - the low-pass's Q cell needs more Gm than code 63 gives at ss_hot
     - lpf2_q fails
     - capacitors sized net of the cells, I_u raised
     - not yet built: the second-order low-pass is later work. I_u is 91 nA (11 reference
       units) for the 6.4 kOhm pairs, and code 63 gives 51.8 uS at ss_hot
   * - DR26
     - lpf2_flat at 5% had no margin
     - a row that fails by design
     - 6% from 0.3 V to VDD-0.5 V, and a stretch row of 8%
     - not yet built: the second-order low-pass is later work
   * - DR27
     - the noise budget left 29 nV/rtHz unexplained
     - stretch row planned as met when it is not
     - every contributor budgeted from the noise bench's list
     - noise bench contributors at tt (56.9 nV/rtHz, with the bottom mirror's devices 42.8% of
       the output noise power, the top sources 16.9% and the N pair 16.8%); the stretch row is
       met, the 55 nV/rtHz target is missed since the third revision raised the top sources and
       the source resistors, and the attempts are in the design failures
   * - DR28
     - with the top sources following the code, near the top rail one N device can take
       more than the top-source current, while the model's limit was fitted at VDD/2
     - model records wrong
     - I_top = a I_DAC + b, fitted from the differential sweep at VDD-0.2 V at codes 0 and 63
     - the model bench repeats the differential sweep at VDD-0.2 V at codes 0 and 63 and
       fits top_ratio and top_offset (0.71 to 1.10 and 1.25 uA to 3.68 uA, model_gm at every
       corner 0.26% to 1.19%, fitted k 1.94 to 2.17). The fit's tests
       recover both from a synthetic curve set, and reject a missing or garbled sweep near
       VDD
   * - DR29
     - the locked rows of gm_dac (gm_mid) and gm_top (lpf) have no configuration and were on
       no list
     - a locked row shown as open by nothing
     - each stands in signoff/pending as NAME:spec:ROW with its reason until its
       configuration runs
     - signoff/gm_dac.toml and gm_top.toml run both locked rows, and signoff/pending no
       longer lists them. gm_dac: SIGNOFF PASS, gm_mid 39.98 uS to 40.28 uS with gm_dac
       extracted (CI run of 9b4d1e2)
   * - DR30
     - HD3 was set aside because k near 2 latched; the latch is the switch loop's unbounded
       mirrored current, not k
     - a stretch row set aside without analysis, the rails' Gm 11% to 12% low
     - a clamp on each mirror, k near 2, longer source resistors, top sources near 1.0 I_DAC
       + 0.5 uA, a loop_recovery row
     - built with a clamp unit under every mirror unit in both legs, k = 2, 6.4 kOhm and top
       sources at 1.0 I_DAC + 0.5 uA. hd3 -40.49 dBc at tt (stretch row met), gm_ratio at most
       1.183 (ss_hot), loop_recovery at most 0.0043% at every corner, offset sigma 4.02 mV
       (50 samples), startup at most 0.061%. Without the clamps a schematic copy latched
       after the pull at ff_cold (61.1%, design failures); no planted fault covers the clamps,
       because its rerun took 35 minutes of CI. The 1.10 Gm ratio target and the rails' 5%
       target are missed at ss_hot, ff_hot and ff_cold, with three attempts in the design failures
   * - DR31
     - the excess-phase target was judged at codes 0, 32 and 63, whose currents differ 3:1
     - a target measured where the filter never runs
     - the lpf bench prints the lag at the trimmed code
     - lpf prints lag_deg at each corner's trimmed code against the voltage across the
       inputs: 2.50 deg (ff_cold) to 3.11 deg (ss_hot) over the five corners, within 1 deg
   * - DR32
     - at ss_cold the mid-supply plateau ends near VDD/2, so the low-pass's single-ended
       swing about REF distorts
     - the filter's distortion at ss_cold
     - REF may sit near 0.45 VDD; the single-ended distortion is recorded
     - not yet built: the second-order low-pass is later work
   * - DR33
     - the whole cell cannot fit 16,000 um^2
     - an area target that fails by arithmetic
     - 25,000 um^2 with gm_switch repacked
     - the whole cell takes 24,505 um^2 (226.23 um x 108.32 um), with gm_switch repacked to
       6,737 um^2 and its bus on metal 4 (CI run of 9b4d1e2)
   * - DR34
     - gm_dac cannot fit 6,000 um^2 at L = 8 um units
     - an area target that fails by arithmetic
     - units W = 1 um, L = 2 um, gate nets on metal 3, 10,000 um^2
     - built with W = 1 um, L = 2 um units in source-cascode columns: gm_dac takes 7,769
       um^2 (CI run of 9b4d1e2). Gm rises at every code step at all five corners, 0.63% to
       2.65% a step (gm_code record on the tree of 9b4d1e2), and pd_wake fell to at most 4.67
       us
   * - DR35
     - charge flows into OUT at wake, so a filter does not keep its state across power-down
     - a false product claim
     - the claim is dropped, pd_wake_lpf bounds the low-pass's settling, the charge is
       recorded
     - pd_wake_lpf at most 5.70 us at every corner; the wake charge (1.52 pC to 1.99 pC on
       the whole cell extracted, ``make powerdown-records`` on the tree of 706ca06) and the
       droop are in the records
   * - DR36
     - with the whole cell extracted, the command benches probe hierarchical inner names
       and a gm_inputs subcircuit that no longer exist
     - every trim row fails
     - flat names and tails found by their terminals
     - built. The command benches take flat names (x1.xsw_vrefp) and find the tails by their
       terminals in a flat cell, with tests on a small flat netlist. Every locked row runs on
       the whole cell extracted flat in signoff/hurdlefree_gm.toml (SIGNOFF PASS, CI run of
       9b4d1e2), and the wire loads left hurdlefree_gm.spice and gm_dac.spice
   * - DR37
     - a switch that held the IBIAS pin at VSS in power-down would sink the chip's 10 uA where
       no bench counts it
     - a row that passes while a branch stays on
     - a series switch opens the IBIAS path and the diode side is held at VSS; the
       powerdown deck feeds IBIAS from a PMOS mirror on VDD and counts it
     - built. pd_idd at most 0.93 nA at every corner and 0.37 nA at tt; the planted fault
       that moves the hold to the pin's side reads about 10 uA at every corner
   * - DR38
     - three chained gm_trim registers never load, and three Icarus instances crash
     - breaks the filter's load path
     - a chain parameter, one wrapper module, an 18-shift case
     - not yet built: the second-order low-pass is later work
   * - DR39
     - lpf2_flat fails by design on the second revision's cell
     - a row that fails by design
     - the row is built on the third revision
     - not yet built: the second-order low-pass is later work. The third revision's rails lie
       from 12.3% below (ss_hot) to 7.2% above (ff_cold) mid-supply, not within 5%
   * - DR40
     - a resistor in series with C2 lifts the stopband to -13 dB
     - breaks the filter
     - no resistor on C2, a stopband row
     - not yet built: the second-order low-pass is later work
   * - DR41
     - Q read at the -90 deg crossing misses what the step shows
     - breaks lpf2_step at ss_hot
     - the filter trim fits a second-order response
     - not yet built: the second-order low-pass is later work
   * - DR42
     - the claimed tuning range does not hold over corners
     - a false datasheet claim
     - the datasheet states about 0.83 to 1.24 of 1.273 MHz
     - not yet built: the second-order low-pass is later work
