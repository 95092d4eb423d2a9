Design review
=============

The plan was reviewed twice before design work started, by reading and hand arithmetic only. The table keeps each failing case, how bad it was, what we changed, and the test, run or pending row that holds it. A part that is not built yet is held by its row in signoff/pending until the part lands with its own check.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 32 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The stage drew more than 4 mA at fast_cold: IBIAS was counted twice once the bias generator joined, the fixed branches were whole units, and IBIAS follows the absolute rppd value (about 1.124 of typical at bcs and -40 C).
     - blocks stage_current
     - IBIAS counted once (VDD plus VDDB from 0.3 on), fixed branches at 1/8 unit or less, tail near 3.3 mA at tt, current budget printed at fast_cold.
     - pending gain_stage:spec:stage_current and project:sizing:gain_stage
   * - 2
     - Gain fell to about 4.3 dB at slow_hot on the 6.75 GHz channel, from the lower frequency, the wcs capacitors, IBIAS at 0.90, slow gm and the largest switch's loss.
     - blocks gain_top
     - Tank inductance raised to about 1.4 to 1.5 nH, each switch scaled with its capacitor, off-switch capacitance counted in the fixed part, gain budget printed at slow_hot on 6.75 GHz.
     - pending gain_stage:spec:gain_top, gain_stage:spec:gain_top_mc and project:sizing:gain_stage
   * - 3
     - The VREF sensitivity to a delta-VBE error was ten times too high in the plan, and N = 8 with k = 8 already gives 0.9 % spread from the HBTs alone.
     - blocks vref_spread
     - Corrected sensitivities (0.85 % per mV at N = 8, 0.56 % at N = 24), N = 24 with k of 16 or more (or N = 8 with 3:1 currents), opamp input devices near 340 um2, total budget 0.65 %, checked at 85 C too.
     - pending bias_reference:spec:vref_spread and project:yield:mc500
   * - 4
     - The co-simulation expected zero current from the fixed branches, so every PD-clear word below a weight sum of 10 was counted wrong.
     - blocks register_words
     - Each word is compared with I0 + n·u from the same run, within half a unit, and PD drives both the stage and the bias generator.
     - pending gain_stage:spec:register_words and project:register:cosim
   * - 5
     - The VCM replica fixed VGS but not the tail voltage, so the input pair fell into triode, and a self-biased cascode reference needs about 0.7 V.
     - blocks gain_top
     - The replica source is held near 0.23 V by an rppd carrying a copy of IBIAS (a resistor ratio), and the tail cascodes get a wide-swing bias.
     - pending gain_stage:spec:gain_top and project:corners:crossings
   * - 6
     - The inductor model kept one Rs at every corner and temperature, and its Q bound missed the skin effect, so a Q twice too high passed.
     - false pass at slow_hot
     - Rs scaled by the high-end TopMetal2 ratio and aluminium's temperature coefficient, Q bound with the skin effect, and a test in which a doubled Q fails.
     - pending project:inductor:model
   * - 7
     - The start-up could release into an offset-held low-current state at -40 C, and CI ran start-up without mismatch.
     - blocks start_time
     - Release on 70 % of the nominal core current, row start_time_mc over 20 mismatch samples, and a testbench case with a forced plus and minus 3 sigma opamp offset at -40 C.
     - pending bias_reference:spec:start_time and bias_reference:spec:start_time_mc
   * - 8
     - The CI budget had no line for the co-simulation, and the model test needed sign-off output while running before sign-off.
     - blocks sign-off
     - The co-simulation has its own budget line and is timed on 16 words first, the model checks run after sign-off, 12 minutes of slack, and .ci/run prints each part's time. ``make test`` needs no sign-off result.
     - .ci/run part times; pending project:register:cosim

Second review
-------------

These cases came with the issue "Cases from a second review of the plan". None of the three parts exists yet, so no simulation could show them. Each rule is written into the reason of the pending row that stands for the part, and that row stays until the part and its check land.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 32 24

   * - #
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - 1
     - The reference start-up is never simulated with slow devices in the cold. slow_cold (ss, wcs, 1.08 V, -40 C) has the highest VBE and the least PMOS headroom, but the crossings run only ref_dc, which can still converge to the on state when the part would not start.
     - blocks start_time at a crossing corner
     - The crossings run ref_start with both ramps at every crossing corner, and with mismatch samples at slow_cold, before the corners count as closed.
     - pending project:corners:crossings (not built yet)
   * - 2
     - The 4 mA budget has no room for mismatch. At fast_cold the tail (3.82 mA), the fixed branches (0.09 mA) and the bias generator's Rb branch (0.03 mA) give 3.94 mA, and a 2.5 % VREF spread at 3 sigma adds about 0.1 mA, while the 1/8-unit tail reference adds roughly 3 % of tail current per sigma. stage_current runs without mismatch.
     - blocks stage_current on real parts
     - The budget carries the VDDB current, the VREF spread and the reference unit's mismatch, the tail and its reference are sized to close it, and supply_current_ma also runs over mismatch at fast_cold, 1.32 V.
     - pending gain_stage:spec:stage_current (not built yet)
   * - 3
     - A replica at 1/8 unit and the pair's density is about 0.33 um by 0.13 um, so its VGS has a sigma near 19 mV, which moves VCM and the tail node. The tail window at slow corners and 1.08 V is about plus and minus 30 mV, so about one part in ten loses headroom, and gain_top_mc runs only at tt.
     - blocks gain_top on real parts
     - The replica is sized for a VGS sigma under 10 mV (about 1.2 um at 0.1 mA), outside the 1/8-unit rule and counted in the current budget, and gain_top_db also runs over mismatch at slow_hot.
     - pending gain_stage:spec:gain_top_mc (not built yet)
