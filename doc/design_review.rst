Design review
=============

The plan was reviewed before design work by three readers who had no part in it, one on
ordinary operation, one on limits and mode changes, and one recomputing the budgets. They
worked by hand calculation from the kit's model cards and simulated nothing. The table keeps
each fault they could show, the fix carried into the design, and the bench or test that now
covers it. Benches are the decks in ``benches/`` run by ``signoff run signoff/lna.toml`` at
every corner; tests are in ``tests/`` and run by ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - Taking gm2 = 80 mS from 5.5 mA puts M2 at gm/ID 14.5, where fT is near 10 GHz. Its
       gate capacitance then brings about 1 pF to the input node and S11 to about -3.5 dB at
       6 GHz.
     - M2 runs near gm/ID 7.5 (63 mS at 8.4 mA). The input capacitance is still about
       0.5 pF against the 0.45 pF budget, so S11 is about -7.7 dB at typical.
     - ac bench: ``m2_gm_ms``, ``m2_gm_id``, ``m2_cgg_ff``, ``m2_cgd_ff``, ``cin_6g_ff`` and
       the row s11.
   * - R2
     - blocker
     - A 2 pF coupler against 1.5 pF at M2's gate passes only 0.57 of v(X), losing 2.6 dB of
       gain and weakening the cancellation.
     - C_c2 is 5.4 pF against about 0.3 pF at M2's gate. The coupler ratio enters the
       cancelling condition.
     - ac bench: ``coupler_5g5`` (0.94 at typical).
   * - R3
     - major
     - The gain budget left out the poles at Y and rfout and the current split at S, and gave
       about 12.6 dB at 6 GHz.
     - Budget lines for C_Y, the output pole and S. The bleed at S lets R_L rise to 115 ohm
       (see the design failures).
     - ac bench: ``gain_5g_db``, ``gain_5g5_db``, ``gain_6g_db``, ``phase_y_5g5_deg``,
       ``phase_y_6g_deg`` and the rows gain and flatness.
   * - R4
     - major
     - Diode replicas of M2 and M3 at 0.45 V of V_DS, against V(S) in the core, made I2 about
       25 % above its copy.
     - The replicas MR2 and MR3 sit under copies of M4 at M4's current density, with their
       gates tied to the top of the stack, so their drains sit at V(S).
     - ac bench: ``copy_m1``, ``copy_m2`` and ``copy_m3`` (24.3, 72.0 and 12.0 at typical,
       against 24, 72 and 12), ``i_m2_ma``, ``i_m3_ma``, ``bias_s``, ``bias_rfout``.
   * - R5
     - minor
     - With ro1 the common-gate input is about 81 ohm, and 58 ohm with R_B.
     - gm1 + gmb1 is set from the match with ro1 and R_B included.
     - ac bench: ``rin_1g_ohm`` (53 ohm at typical).
   * - R6
     - blocker
     - With M4's gate at vdd, V_DS4 = V_GS4 - I_L R_L vanishes at slow.
     - vb4 comes from a loop around a copy of M4 and is bypassed, and every resistor is rppd.
       At slow the loop still reaches vdd and M4 is 0.06 V into triode, so the rows gain,
       function and nf stay open at slow.
     - ac bench at every corner: ``margin_m1`` to ``margin_m4``. The crossing run (ff at
       1.08 V and 85 C with wcs passives) is not built yet and is listed as open.
   * - R7
     - blocker
     - An ideal DC block starts uncharged at power-up and a failed op leaves ac and noise on
       a false point.
     - Finite blocks of 20 pF and 5 pF in the benches, a gain window after the bias settles,
       and every bench withholds its figures when a bias node is out of its window.
     - tran bench: ``rfin_window``, ``y_window``, ``s_window`` beside their op values, with
       no figure when they differ by more than 20 mV. This check caught vb4 still slewing at
       the window in the first bias, which was fixed (see the design failures).
   * - R8
     - major
     - At slow the pole at Y falls to 5 to 6 GHz, the M3 path lags by about 45 degrees and
       much of M1's noise survives.
     - The Y budget and the complex cancelling ratio are watched at 6 GHz.
     - noise bench at every corner: ``nf_5g_db``, ``nf_5g5_db``, ``nf_6g_db`` and
       ``share_m1``.
   * - R9
     - blocker
     - vg1 = V(rfin) + V_GS1 reaches 1.03 V at slow_cold, and the PMOS feeding the M1 replica
       runs out of headroom.
     - I1 near 1.2 mA, R_B = 225 ohm so V(rfin) is about 0.27 V, and vg1 under vdd - 0.15 V
       (0.90 V at slow_cold). The feeder MP1 keeps only 0.08 V of V_SD above V_DSAT at slow
       and slow_cold, because the kit's PMOS V_DSAT stays near 0.09 V even in weak
       inversion. It is saturated, but R_B = 200 ohm would give it 0.11 V at 0.05 dB of NF.
     - every bench: ``bias_vg1`` with its window; ac bench: ``i_m1_ma``, ``margin_m1`` and
       ``margin_mp1``.
   * - R10
     - major
     - rsil's tempco moves R_L by -21 % to +18 % and costs gain at fast and headroom at slow.
     - rppd for every resistor, and drops budgeted at each corner's temperature.
     - ac bench at slow and fast: margins and ``gain_min_db``.
   * - R11
     - minor
     - A failed measure keeps the previous level's value, so a3 could be fitted from a
       repeated point.
     - One run per compression level, and a fit that refuses missing, repeated and
       non-monotonic points.
     - ``tests/test_fit_a3.py`` (a repeated level, a missing level, a falling output and a
       garbled file must fail).
   * - R12
     - major
     - The noise budget adds to about 4.2 dB against the 4.0 dB row, with no fix on paper.
     - A sweep of M2's gm/ID and R_L at typical. The best point with S11 under -7 dB is
       4.46 dB, and the design sits at 4.55 dB with 0.7 dB of S11 margin. The row
       nf_typical stays open.
     - ``make sweep`` (table in ``doc/sweep_r12.md``) and the noise bench's ``share_*``
       figures at typical.
