Design review
=============

The architecture was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below was fixed in the plan before any circuit was
drawn. DR10 to DR13 come from a second review of the plan's layout, model, register and
configuration sections, made after the first circuit met its rows on the schematic. The last
column names what covers the finding in the project as it stands, or says that nothing does
yet.
The figures in that column were printed by the CI run of commit a2b0ddd at the five corners,
with gm_inputs, gm_switch and gm_sum extracted from their layouts, unless the row says
otherwise.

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

