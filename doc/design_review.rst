Design review
=============

The architecture was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below was fixed in the plan before any circuit was
drawn. The last column names what covers the finding in the project as it stands, or says
that nothing does yet.
The figures in that column are from the schematic, printed by ``signoff sim
signoff/hurdlefree_gm.toml BENCH --corner CORNER`` at each of the five corners on the same
tree as the README's results.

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
       178 mV at ss_cold, code 63. The crossings (sf at 1.62 V, -40 C) have not been run,
       and stand in the pending list.
   * - DR2
     - ff_hot, Vcm = 0.1 V: SP near 0.37 V while a strong-inversion bottom mirror holds the
       P drains near 0.28 V, so the P pair leaves saturation
     - breaks gm_ratio
     - bottom mirror at V_DSAT of at most 0.13 V at 10 uA, VBNC keeps the P drains below 0.2 V
     - trim bench figures sp_minus_dp1_low_mv and dn1_minus_sn_high_mv at every corner:
       at least 214 mV (ff_hot) and 457 mV (ff_hot)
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
     - trim bench figure gm_hysteresis_us (largest up-down difference, at most 1.2 nS);
       startup bench and the startup row at every corner (largest error 0.018%, ss_cold)
   * - DR7
     - gm_trim loads a partial word on UPD during shifting, and after RST_N mid-load
     - breaks the glitch-free code guarantee
     - bit counter; UPD acts only while SEN is low after exactly six shifts
     - nothing yet: gm_trim and its bench are not built, and the logic rows stand in the
       pending list
   * - DR8
     - CI time budget left out configurations, extractions and faults
     - breaks the CI time budget
     - a CPU table per configuration with every rerun counted
     - CPU times of each bench per corner and of the whole CI run in the CPU time record.
       Faults, extractions and drawn blocks are not built yet, so
       their share is not measured.
   * - DR9
     - ss_hot, code 63: with the nominal point at code 27 the trim range stops short of
       44 uS
     - budget margin
     - nominal point near code 24
     - trim bench figures gm_code0_us and gm_code63_us at every corner: code 0 gives at
       most 29.3 uS (ff_cold) and code 63 at least 57.8 uS (ss_hot), and the picked code is
       22 at tt
