Design review
=============

The plan was reviewed before design work by three readers who had no part in it, one on
ordinary operation, one on limits and mode changes, and one recomputing the budgets. They
worked by hand calculation from the kit's model cards and simulated nothing. The table keeps
each fault they could show, the fix carried into the design, and the bench or test that now
covers it. Benches are the decks in ``benches/`` run by ``signoff run signoff/lna.toml`` at
every corner; tests are in ``tests/`` and run by ``make test``. The split bench runs on the
schematic only, through ``signoff sim tools/design.toml split --schematic``, because the
extracted core keeps no device names. The fix column gives the first cut's figures; the
second cut's are in the next table.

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
     - split bench (schematic): ``m2_gm_ms``, ``m2_gm_id``, ``m2_cgg_ff``, ``m2_cgd_ff``; ac
       bench: ``cin_6g_ff`` and the row s11.
   * - R2
     - blocker
     - A 2 pF coupler against 1.5 pF at M2's gate passes only 0.57 of v(X), losing 2.6 dB of
       gain and weakening the cancellation.
     - C_c2 is 5.4 pF against about 0.3 pF at M2's gate. The coupler ratio enters the
       cancelling condition.
     - split bench (schematic): ``coupler_5g5`` (0.93 at typical).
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
     - split bench (schematic): ``copy_m1``, ``copy_m2`` and ``copy_m3`` (16.0, 75.7 and 10.9
       at typical, against 16, 76 and 11), ``i_m2_ma``, ``i_m3_ma``; ac bench: ``bias_s``,
       ``bias_rfout``.
   * - R5
     - minor
     - With ro1 the common-gate input is about 81 ohm, and 58 ohm with R_B.
     - gm1 + gmb1 is set from the match with ro1 and R_B included.
     - ac bench: ``rin_1g_ohm`` (60 ohm at typical on the extracted core, 53 ohm in the
       first cut).
   * - R6
     - blocker
     - With M4's gate at vdd, V_DS4 = V_GS4 - I_L R_L vanishes at slow.
     - vb4 comes from a loop around a copy of M4 and is bypassed, and every resistor is rppd.
       At slow the loop still reaches vdd and M4 is 0.06 V into triode, so the rows gain,
       function and nf stay open at slow.
     - ac bench at every corner: ``margin_m1`` to ``margin_m4``, the corner fast_hot, and
       ``make crossings`` (``doc/crossings.md``).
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
     - noise bench at every corner: ``nf_5g_db``, ``nf_5g5_db``, ``nf_6g_db``; split bench
       (schematic): ``share_m1``.
   * - R9
     - blocker
     - vg1 = V(rfin) + V_GS1 reaches 1.03 V at slow_cold, and the PMOS feeding the M1 replica
       runs out of headroom.
     - I1 near 1.2 mA, R_B = 225 ohm so V(rfin) is about 0.27 V, and vg1 under vdd - 0.15 V
       (0.90 V at slow_cold). The feeder MP1 keeps only 0.08 V of V_SD above V_DSAT at slow
       and slow_cold, because the kit's PMOS V_DSAT stays near 0.09 V even in weak
       inversion. It is saturated, but R_B = 200 ohm would give it 0.11 V at 0.05 dB of NF.
     - every bench: ``bias_vg1`` with its window; ac bench: ``margin_m1`` and ``margin_mp1``;
       split bench (schematic): ``i_m1_ma``.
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
     - At the time, ``make sweep`` (its table, removed with the cascode form, was on the third cut's schematic without
       wire loads, where M2 wider than its 195 um costs the S11 margin that the drawn core
       needs, and a longer R_L costs flatness and M4's margin at fast_hot) and the split
       bench's ``share_*`` figures at typical.

Review of the first cut
-----------------------

The first cut was read again against its own runs, with its benches run unchanged at crossings of
the specification's ranges and with capacitance added at rfin. The findings L1 to L8 and the fixes
carried into the design follow. The change of the bleed from a resistor to a PMOS current source
was then read by a reviewer who had no part in it, working from the plan and a scratch deck, and
its findings are P1 to P6. Figures are runs of the project's benches through ``signoff sim`` on
the extracted core with lna_bias as its schematic, unless a row says schematic. They are the
second cut's (commit 7304e02). The third cut, in the next table, moved them, and its figures are
in the README's results table. The margins
V_DS - V_DSAT take V_DSAT from each device's replica in lna_bias, because the extracted core
keeps no device names.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - blocker
     - At ff, 1.08 V, 85 C with wcs passives M4 sat 0.19 V into triode and gain was 9.1 dB,
       because the resistor bleed's current fell with vdd and pushed more current into R_L.
     - The bleed is a PMOS current source set from iref (MB and its replica MBR), so I_L stays
       near 3.9 mA at every corner, and R_L, V(S) and M4 were retuned together. M4 keeps
       0.064 V above V_DSAT at fast_hot. The least gain is 11.4 dB there and 10.9 dB at slow,
       so the row gain stays open.
     - The corner fast_hot in ``signoff/lna.limits.toml``, the ac bench's ``margin_m2`` to
       ``margin_m4`` and ``margin_mb``, and ``make crossings``.
   * - L2
     - major
     - M4 kept only 54 mV at typical and vb4 sat at vdd at slow, slow_cold and fast_hot, where
       the vb4 loop no longer regulated.
     - RS sets V(S) near 0.32 V, so M2 keeps at least 0.066 V, M3 0.056 V and M4 0.064 V at
       every corner, and the vb4 loop regulates at every corner. With RS 7 % longer the loop
       opened at slow_cold again (see the design failures).
     - ac bench margins at every corner, and the loop bench, which fails when a loop gain never
       reaches unity.
   * - L3
     - major
     - M1 at 120 um put about 70 fF of C_gd on Y.
     - M1 is 40 um at 1.15 mA, with R_d at 290 ohm, R_B at 186 ohm and M3 retuned for the
       cancelling at 6 GHz. vg1 is 0.92 V at slow_cold, with MP1 0.061 V above V_DSAT.
     - At the time, ``make sweep-m1`` (removed with the cascode form, schematic without wire loads), where a
       narrower M1 takes vg1 out of its window at slow_cold, the search recorded in the design
       failures, and the noise split of ``tools/design.toml`` (M1's share 0.016 at typical,
       schematic).
   * - L4
     - major
     - NF rose from 3.56 dB at 1 GHz to 4.64 dB at 6.3 GHz with 0.5 pF at the input.
     - The input is 486 fF at 6 GHz on the extracted core (``cin_6g_ff`` at typical), of
       which about 57 fF is the wiring and coupler plate at g2. NF at typical is 4.78 dB, so
       nf_typical stays open.
     - noise bench ``nf_5g_db`` to ``nf_6g_db`` and the ac bench's ``cin_6g_ff``.
   * - L5
     - major
     - S11 was -7.70 dB at typical and -6.47 dB with 100 fF added at rfin.
     - S11 is -7.62 dB at typical and -7.44 dB at worst (fast_hot). The -8.5 dB aim at typical
       is not reached, so a 50 fF pad would take the row close to -7 dB.
     - ac bench ``s11_max_db``. The bench with 0, 50 and 100 fF at rfin comes with the datasheet.
   * - L6
     - major
     - The stability of the loop that sets vb4 was not shown.
     - ``benches/loop.py`` breaks each bias loop at a gate for AC with its DC point closed and
       prints the phase margins of the vb4, vb2, vb3 and vbb loops. The least is 96 degrees, in
       the vb4 loop at typical.
     - Row loop_stability at every corner.
   * - L7
     - minor
     - The planted fault on M3's coupler is caught by S11, not by the noise that it uncancels.
     - Done once the nf rows were met. With the core drawn, the schematic of lna_core reaches
       the simulation only through the extracted layout, so each circuit fault is entered in
       a schematic, whose netlist the layout takes its sizes from. The noise fault shortens M3's gate
       feed RG3 from 10 um to 0.5 um (about 0.3 kOhm), which loads M3's gate and adds noise
       that nothing cancels: NF rises from 3.97 to 4.22 dB at typical (noise bench), and the
       fault is aimed at the row nf_typical. The gain fault shrinks M1's gate bypass CG1 to
       15 um a side and is aimed at the row gain (11.97 dB at slow). Both are caught by
       ``signoff run signoff/lna.toml --only faults``.
     - The fault's ``fails`` entry in ``signoff/lna.toml``.
   * - L8
     - minor
     - The drawn core's wiring can break the gain row.
     - It does. The drawn core costs about 1.2 dB of least gain, 0.3 dB of NF and 0.9 dB of
       S11 against its schematic without wire loads. The couplers' bottom plates were moved to
       the gate side, which takes them off the nets X and Y, but CC2's 51 fF still reaches X
       through the coupler. M2's gate strap moved to its source side (s to g2 from 7.7 to
       4.9 fF) and the finger bands were spaced (s from 140 to 121 fF in all). Extracted
       capacitance to vss: rfin 10 fF, y 4.5 fF, s 41 fF, rfout 3.6 fF, against the first
       cut's estimates of 20, 10, 15 and 15 fF, plus couplings of s to MB's source (40 fF) and
       to rfout (22 fF).
     - Row core_gain on the extracted core (``signoff/lna_core.toml``) and ``make layout-caps``.
   * - P1
     - blocker
     - A diode-connected replica of the bleed needs vbb below ground at slow, so its NMOS sink
       runs in triode and the bleed falls to about half its current.
     - MB and MBR have their wells tied to their sources, MB is 240 um at L = 0.13 um, and the
       weak-inversion follower MNF drives vbb from the replica's drain, so the sink MNB keeps
       0.058 V above V_DSAT at slow. vbb is 0.067 V at slow_cold and 0.11 V at slow.
     - ac bench ``bias_vbb``, ``margin_mnb`` and ``margin_mbr`` at every corner.
   * - P2
     - blocker
     - No size of the proposed bleed gives both vbb above 0.2 V and NF under 5.0 dB at slow.
     - Not fixed. NF at slow is 5.55 dB and the row nf stays open.
     - noise bench at slow, and ``share_bleed`` from the noise split.
   * - P3
     - major
     - MB was only 0.04 V above V_DSAT at slow at 56 uA/um, and its output conductance doubled
       there.
     - MB runs at 26 uA/um and keeps at least 0.24 V above V_DSAT (replica estimate) at every
       corner.
     - ac bench ``margin_mb``.
   * - P4
     - major
     - The bleed adds 0.18 to 0.23 to F - 1, more than the resistor it replaces.
     - Accepted for the 0.9 dB of gain it brings. Its share is 0.19 at typical and 0.26 at
       slow (schematic).
     - The noise split ``share_bleed`` (``signoff sim tools/design.toml split --schematic``).
   * - P5
     - minor
     - The replica and MB sit at different V_SD, so the bleed errs from its ratio.
     - The bleed carries 6.4 mA, 25.6 times its replica against the drawn ratio of 24, at
       typical, which keeps I_L near 3.9 mA. The mismatch run at slow keeps every sample's operating point in its
       window, but its NF misses (see signoff/pending).
     - ``copy_mb`` in the split bench of ``tools/design.toml`` (schematic), the ac bench's
       ``bias_rfout`` and the mismatch row.
   * - P6
     - minor
     - The bias block grows past its 0.5 mA budget.
     - Accepted at about 0.8 mA. The power row is met with 14.7 mW at typical against 20 mW.
     - tran bench ``power_mw``.

Review of the drawn core
------------------------

The second cut's layout was read again for its wiring capacitance and for the DC current that
each wire carries, against the kit's average DC current-density limits in its technology LEF
(``libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef``: 1 mA per um on Metal1, 2 mA per um on Metal2
to Metal5, 15 mA per um on TopMetal1, 0.4 mA per cut on Via1 to Via4 and 1.4 mA on TopVia1).
The third cut then retuned the sizes against the new layout (see the design failures). Figures
are from the noise and ac benches at slow through ``signoff sim``, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - major
     - The s band, one metal3 run 0.565 um wide, carried 10.2 mA between MB and M3, nine times
       the kit's limit. The vss, vdd, rfout and sb runs were also over it.
     - The layout script computes every DC path from a current per finger times the finger
       count, with 20 % over the typical current. s runs on a TopMetal1 strap fed by via
       stacks, vss on a metal5 strap that widens towards a 6.8 um spine, and the vdd rail is
       4.44 um. This cost 0.03 dB of NF at slow, and s now carries 45 fF of wiring.
     - The layout script stops the build when a contact column has fewer via cuts than its
       current needs. No check reads the currents back from the extracted layout.
   * - D2
     - major
     - The metal1 of neighbouring source and drain contact columns ran side by side down every
       finger, and was most of the 119 fF of wiring on s (40 fF to MB's source, 22 fF to
       rfout) and of the coupling of y to rfin.
     - The contacts of each column are cut back to a span beside its own band. s fell to
       25 fF before D1, and NF at slow from 5.55 to 5.48 dB.
     - ``make layout-caps``, and the noise and ac benches at slow.
   * - D3
     - minor
     - A cut-back column carries part of its current along the salicided diffusion, which
       adds source and drain resistance. Magic extracts capacitance only, so no bench sees it.
     - Contacts are cut hard only on drains and on both sides of M4 and MB, and M2 and M3
       keep five of seven source contacts. Estimated per finger terminal as
       R_sh d^3 / (3 w_d f^2), with d the uncontacted length, f the finger width and w_d half a
       shared column (0.19 um): 8.8 ohm on M1's drain and M2's drain, 1.4 ohm on M2's source,
       9.4 and 2.1 ohm on M3's drain and source, 9.7 ohm on each side of M4 and 12.6 ohm on
       each side of MB, or 0.1 to 0.9 ohm for a whole device (M3's drain the most). R_sh
       is taken as rsil's 7 ohm/sq, because the kit's MOS models carry no diffusion sheet
       resistance (rsh = 0) and its process specification could not be read here. With these
       resistors on a copy of the extracted core, NF rises by 0.018 dB and gain falls by
       0.057 dB at slow (5.331 and 11.058 dB), and by 0.017 and 0.061 dB at typical (4.571
       and 12.135 dB). At ten times R_sh the cost at slow is 0.19 dB of NF and 0.58 dB of
       gain. Accepted: the cut saves more NF than this (D2). The results table does not
       include it.
     - ``signoff sim`` of the ac and noise benches at slow and typical, ``--schematic`` on a
       copy of the extracted core with a resistor added at each finger's terminals. The short
       script that adds them was scratch work and is not committed.
   * - D4
     - minor
     - The small replicas in lna_bias spread NF over the mismatch samples: the third-worst
       sample stood 0.073 dB above the mean.
     - MR1, MR2, MR3 and MC4 are four times wider at four times their currents, and MBR twice,
       which brings it to 0.051 dB. The bias now draws about 2.1 mA with iref, and the power
       row is met with 16.4 mW at typical.
     - The mismatch row, and the tran bench's ``power_mw``.

Review of the drawn third cut
-----------------------------

The third cut as it landed was read again against its netlists, layout, pending rows and
design failures, and ``signoff run`` on a clean clone. On the extracted core it missed NF at
typical (4.55 dB against 4.0 dB), gain at slow and fast_hot (11.12 and 11.56 dB), NF at slow
(5.31 dB), flatness (1.05 to 1.08 dB) and the mismatch row (13 of 40 samples), and four
recorded attempts on its sizes had closed none of them. So the form itself was tested. Five
other forms of the core were simulated on the schematic, each with the project's lna_bias and
fixture and only the core changed, through a what-if deck of op, ac and noise run by
``signoff sim --schematic``. That deck was scratch work and is not in the project. The figures
in the table are from those runs, as the design review of the LNA plan gives them (section
Review of the drawn third cut).

.. list-table::
   :header-rows: 1
   :widths: 22 18 12 12 8 28

   * - Form
     - Typical: NF / gain / flatness / S11 (dB)
     - Slow: NF / gain (dB)
     - fast_hot: NF / gain (dB)
     - Supply, typical (mA)
     - What limits it
   * - Third cut: cascode M4, PMOS bleed into S
     - 4.22 / 13.07 / 0.84 / -8.26
     - 4.90 / 12.05
     - 4.77 / 12.40
     - 13.7
     - The bleed (0.18 of F - 1) and M4 (0.10) add noise and no signal, and the stack does
       not fit 1.08 V at 85 C.
   * - A: no cascode, no bleed, all current in R_L
     - 3.60 / 11.50 / 0.67 / -8.54
     - 4.29 / 10.14
     - 4.19 / 10.36
     - 8.8
     - R_L near 100 ohm against r_o2 near 390 ohm. M2's Miller capacitance at X caps its
       width.
   * - B1: no cascode, the bleed moved to rfout
     - 3.57 / 12.23 / 0.85 / -8.08
     - 4.25 / 10.88
     - 4.17 / 10.97
     - 14.7
     - The bleed's drain capacitance puts the output pole below 6 GHz.
   * - B2: no cascode, M2 as an NMOS and PMOS pair from X, rfout held by an ideal loop on
       the PMOS gate
     - 3.48 / 13.41 / 0.79 / -8.56
     - 4.20 / 12.18
     - 3.95 / 12.89
     - 9.3
     - Gain against S11 through the Miller capacitance of both devices. At slow the PMOS
       gate runs out of drive.
   * - C: cascode kept, the bleed's gate coupled from X
     - 4.08 / 13.28 / 0.78 / -8.42
     - 4.78 / 12.16
     - 4.58 / 12.78
     - 10.7
     - The PMOS gives half the transconductance of M2 per fF at X and twice the noise per mS.
   * - D: B2 with a cascode on M2N only
     - 3.61 / 14.0 / 1.04 / -8.21
     - 4.81 / 11.2
     - 4.25 / 12.5
     - 10.5
     - V(S) falls to 0.23 V at slow, the third cut's headroom problem again.

In B2, R_B near 320 ohm with M1 at 32 um and 0.74 mA took NF from 3.53 to 3.18 dB at the same
gain and S11 (R_B's share of F - 1 from 0.26 to 0.16), with V(rfin) unchanged at 0.24 V.

B2 is now the design, drawn and extracted. The figures in the fix column below and in the
next table are from the extracted core of the drawing before the margin retune, with lna_bias as
its schematic (``signoff sim signoff/lna.toml BENCH``), unless a figure says schematic. lna_bias
was a hand-written netlist then, and its xschem drawing gives the same figures. Since the
drawing the schematic carries no estimated wire loads, because the drawn core replaces them in
every run that signoff judges. The tables above describe the cascode form. Their entries that
name M4, the bleed MB, vb4, vbb or node S no longer apply, and the benches no longer print the
figures named there for those parts.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - blocker
     - The bleed and the cascode cost about 0.7 dB of NF at typical on the schematic (4.22 dB
       against 3.48 dB for B2 at the same input capacitance), and the stack of R_L, M4 and M2
       does not fit 1.08 V at 85 C. No size of the third cut met the rows nf_typical, nf,
       gain, flatness and mismatch_yield together.
     - The cancelling stage is B2's complementary pair. M4, the PMOS bleed MB with its
       resistor and gate coupler, vb4, vbb and their replicas are removed. In lna_cancel, M2N
       (90 um in 36 fingers, L = 0.13 um) has its gate fed from vb2 through RG2N and M2P (95
       um in 38 fingers) from vbp through RG2P and a 22 ohm rsil in series with its gate
       (RS2P, for Rollett K above the band), and each has its own cap_cmim coupler from X. NF
       is 3.98 dB at typical and 4.78 dB at slow (noise bench). On the schematic F - 1 is
       1.40 at typical, with M2P at 0.42, M2N 0.35, R_B 0.19, R_d 0.17, R_S2P 0.11 and M3
       0.08 (split bench, schematic).
     - noise bench at every corner; split bench at typical and slow (``signoff sim
       tools/design.toml split --schematic``): ``share_m2n``, ``share_m2p`` and the other
       shares.
   * - T2
     - major
     - R_B at 200 ohm carried 0.26 of F - 1. The vg1 window held it there, but a narrower M1
       at a lower current keeps V(rfin) at 0.24 V with R_B near 300 ohm.
     - R_B and I1 are set together against vg1's window at slow_cold. M1 is 44 um in 22
       fingers at 0.9 mA and R_B is rppd, 10 um wide and 10 um long, about 265 ohm
       (lna_cg). M1's replica in
       lna_bias is 1/16 of M1 on 16 times R_B (R_B's length at 1/16 of its width). vg1
       is 0.917 V at slow_cold (ac bench, schematic), and R_B's share of F - 1 is 0.19
       at typical (split bench, schematic). R_B stays near 265 ohm rather than 300 ohm,
       because at 300 ohm vg1 left its window at slow_cold (design failures, vg1 out of
       its window at slow_cold).
     - The bias check that every bench includes (``benches/bias_check.spice``), which
       withholds a bench's figures when vg1 leaves 0.55 V to vdd - 0.15 V or V(rfin) leaves
       0.15 to 0.32 V; split bench: ``share_rb``.
   * - T3
     - major
     - In B2 the DC level of rfout is the balance of M2P's current against M2N, M3 and R_L,
       and no replica can hold it. 50 mV at rfout is 0.23 mA with R_L at 215 ohm, and a
       replica of the bleed let rfout fall from 0.49 V at typical to 0.37 V at fast_hot.
     - A slow loop in lna_bias holds rfout. It senses rfout through a long rppd (xrsense) and
       a filter capacitor (xcf), compares it with a set point at 0.4 vdd (xrs1, xrs2) in a
       small OTA, and drives vbp, M2P's gate feed. The bypass of vbp to vdd (xcbp) is the
       loop's dominant pole. The replicas of M2N and M3 take their V_DS from the set point
       through the cascodes xmc2 and xmc3, whose gate vcas comes from xmcd, so the loop keeps
       its sign for any rfout from 0 V to vdd and starts from either rail. The rfout loop has
       at least 80.5 degrees of phase margin over the five corners, at 0.64 to 1.8 MHz (loop
       bench). Started with xcf at vdd, rfout is within 1 mV of its operating point 8 us
       later at every corner, as it is after the supply ramp (tran bench,
       ``rfout_from_vdd_error`` under 0.001 mV).
     - Row loop_stability at every corner, with the rfout loop broken at the core's vbp
       input; the tran bench, which starts the loop from the supply ramp and again from the
       filter capacitor at vdd; the mc bench (``bias_vbp``, ``margin_m2p``).
   * - T4
     - major
     - At slow M2P's gate must sit at 0.14 V to carry its share, with 0.11 V of V_SD above
       V_DSAT. Raising iref by 30 % there bought only 0.24 dB of gain, because the gate
       reached 0.02 V.
     - M2P's width and the level of rfout are set against the slow corner's gate drive, with
       every RF device at least 0.1 V above V_DSAT at every corner (see V1 and V3). The ac
       bench prints V(rfout), vbp, vg1 and V_DS - V_DSAT of M1, M2N, M2P and M3, the last
       from finger copies of each device beside the circuit, because the extracted core keeps
       no device names. The least margin is 0.151 V (M2N at slow) over the five corners, and
       vbp is 0.147 V at slow (ac bench), short of its 0.25 V budget (design failures,
       budgets of the complementary pair).
     - ac bench at every corner: ``bias_rfout``, ``bias_vbp``, ``bias_vg1``, ``margin_m1``,
       ``margin_m2n``, ``margin_m2p``, ``margin_m3``.
   * - T5
     - major
     - Without a cascode the Miller capacitance of both devices sets most of the input
       capacitance, and it grows with the gain. In B2 the fast corner, where the gain is
       highest, had the worst S11 (-8.21 to -8.28 dB).
     - The input capacitance is budgeted at the fast corner, at most 0.45 pF. The ac bench
       prints it at 6 GHz as ``cin_6g_ff``, 562 fF at fast, with S11 -7.30 dB at worst (fast,
       ac bench). Both miss their budgets (design failures, budgets of the complementary
       pair), and the row s11 holds by 0.30 dB.
     - ac bench at every corner: ``cin_6g_ff`` and the row s11.
   * - T6
     - major
     - The output pole (about 100 ohm against 300 fF, 120 fF of it the mixer model) sets the
       gain at 6 GHz. An R_L above about 250 ohm raised the low-frequency gain by 3 dB but
       the gain at 6 GHz by only 0.3 dB, and tilted the band past 1 dB.
     - The gain is bought with transconductance and a light rfout, not with R_L alone. After
       the drawing R_L was retuned together with M2N's current, M3's current and R_d (design
       failures, gain at slow and Rollett K on the extracted core): it is rppd, 10 um wide
       and 11.5 um long, about 305 ohm (lna_combiner). Gain at 6 GHz is 13.50 dB and flatness
       0.84 dB at typical, and flatness is at most 0.96 dB over the five corners (ac bench).
       rfout is one metal3 sheet between the NMOS row and M2P, combed between the drain
       columns, and carries 13.8 fF of wiring to all nets (``make layout-caps``), over its
       10 fF budget (design failures, rfout wiring over 10 fF, three more drawings).
     - ac bench: ``gain_5g_db``, ``gain_5g5_db``, ``gain_6g_db`` and the rows gain and
       flatness; ``make layout-caps`` for the extracted capacitance of rfout.
   * - T7
     - minor
     - The drawn third cut cost 0.87 dB of gain, 0.33 dB of NF and 0.93 dB of S11 at
       typical, about half of the NF through the couplers' bottom plates (57 fF at M2's
       gate).
     - The couplers' bottom plates were measured both ways on the first drawing (ac and noise
       benches at typical, slow and fast, on two copies of the tree with the plate switches
       at the top of ``layout/lna_core.tcl`` set each way and the couplers' terminal order in
       the netlists swapped to match). With the plates of CC2N and CC2P on X and CC3's on y,
       NF was 0.01 dB lower, gain 0.03 dB higher and S11 at fast 0.05 dB worse than with all
       three on the gates. S11 at fast has the least margin, so the plates stay on the gate
       side, in the schematic's terminal order. Against its schematic without wire loads, the
       drawn core costs 0.49 dB of least gain, 0.13 dB of NF and 0.39 dB of S11 at typical
       (ac and noise benches, extracted core against ``--schematic``), against 0.87, 0.33 and
       0.93 dB for the drawn third cut.
     - The ac and noise benches on the extracted core against ``--schematic``.
   * - T8
     - minor
     - ``tools/datasheet.py`` is 931 lines, the largest file of the project and larger than
       every schematic together, for a generator that reads run reports and fills a few
       tables.
     - ``tools/datasheet.py`` is cut to 376 lines. It reads the run list that ``make
       datasheet`` writes and each run's values, table and log, and fills the tables and
       plots of the datasheet and the README's results table. It judges nothing that signoff
       judges: a figure is marked missed only where its run says so.
     - ``tests/test_datasheet.py``: known answers, the worst of unequal values in both
       orders, and missing or garbled inputs that must fail.

Review of the second plan
-------------------------

The plan for B2 and its bias was then read by one reviewer who had no part in it, by hand
calculation from the what-if figures and the kit's model cards. The faults found are V1 to V5.
The reviewer also found that the cancelling drifts by about 5 % over the corners (under 0.05 dB
of NF) and that the gate feeds add under 0.05 dB, and expected about 3.8 dB of NF at typical
and 4.6 dB at slow once extracted, with S11 at fast near -7.2 dB, only 0.2 dB inside the row.
Figures in the fix column are from the extracted core unless a figure says schematic. Once
extracted, NF came to 3.98 dB at typical and 4.78 dB at slow, and S11 at fast to -7.30 dB.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - blocker
     - B2 gave 12.18 dB at slow on the schematic, 0.18 dB above the row. The output pole
       (about 5.3 GHz) costs 0.16 dB at 6 GHz for every 10 fF at rfout, so 20 fF of wiring
       leaves 11.85 dB, and the third cut's drawing cost would leave 11.3 dB. The crossing
       ss, 1.08 V, 85 C with bcs passives is 0.4 to 0.8 dB lower again, because R_L and R_d
       fall by 18 %. More current at slow is not available, since M2P's gate is already at
       0.135 V.
     - A beta-multiplier in lna_bias near weak inversion, whose current rises with
       temperature, supplies half the current of the M2N and M3 replicas and the iref mirror
       the other half, so that their gm rather than their current holds over temperature:
       gm2n was 35.9, 36.7 and 36.3 mS at -40, 27 and 85 C at the typical process before the
       retune (the ac bench's operating point run by hand at those temperatures, schematic).
       A trickle from the iref mirror (xmpk) starts it and keeps it off its zero-current
       state. It does not hold gm against the resistors' spread, so a beta-multiplier alone
       was dropped (design failures, beta multiplier at M2N's length). The aim of 12.8 dB at
       slow on the schematic was missed after three recorded attempts (design failures,
       budgets of the complementary pair). On the extracted core the gain at slow first came
       to 11.78 dB, and the retune on copies of the extracted netlist brought it to 12.08 dB
       (ac bench; design failures, gain at slow and Rollett K on the extracted core). rfout
       carries 13.8 fF of drawn wiring, over the 10 fF of the plan. The row gain holds at the
       five corners, and at the crossing ss, 1.08 V, 85 C with bcs passives it misses at
       11.71 dB (``make crossings``) and stands in ``signoff/pending``.
     - ac bench at every corner (``gain_min_db``, ``bias_vbp``); ``make crossings`` at ss,
       1.08 V, 85 C with bcs passives; ``make layout-caps`` for the capacitance of rfout.
   * - V2
     - major
     - A resistor from rfout to M2P's gate makes M2P a diode at DC, so V(rfout) = vdd -
       V_SG2P. At slow the current balance solves near V_SG = 0.84 V, which puts rfout at
       0.22 to 0.25 V with M2N and M3 within 0.05 V of V_DSAT, and rfout near 0.7 V at fast.
     - The self-bias form is ruled out, and the loop of T3 holds the DC level of rfout.
     - Loop bench (row loop_stability), and the ac bench's margins at every corner.
   * - V3
     - minor
     - A fixed 0.55 V set point leaves M2P 0.114 V above V_DSAT at slow against 0.35 V for
       M2N. The worst of 40 mismatch samples (sigma(I2N) about 0.2 mA with a 1/25 replica,
       absorbed by M2P) puts vbp near 0.10 V and M2P 0.09 V from triode. A set point made as
       iref times an rppd rises 11 % at slow.
     - The set point is about 0.44 vdd (0.4 vdd before the margin retune) from the rppd
       divider xrs1 and xrs2 and the small current of xmcd, so it follows the supply
       and not the resistors' spread. At slow it moves current from M2P into R_L, so that M2N
       and M2P share the headroom. The replicas take their V_DS from it (T3). Over the 40
       samples at slow, vbp is at least 0.142 V and M2P at least 0.195 V above V_DSAT (mc
       bench, redrawn core), with every sample passing. The 0.25 V budget for vbp gave way
       to the OTA's own margin in the margin plan (M2 below).
     - mc bench at slow: ``bias_vbp`` and ``margin_m2p`` of every sample, and the bias check,
       which withholds a sample's figures when vbp leaves 0.1 V to vdd - 0.25 V.
   * - V4
     - minor
     - M2P is a common-source stage from vdd. The gain from vdd to rfout is about 1.4
       (+2.7 dB) at 5.5 GHz and about 2.2 between the loop's bandwidth and 1 GHz, against
       0.32 through R_L alone. No bench saw it, because vdd is ideal.
     - lna_core carries 30 pF of vdd-to-vss decoupling in ten cap_cmim plates, and vbp is
       bypassed to vdd (xcbp), so that M2P's gate follows the supply. The supply bench puts a
       tone on vdd and prints the gain to rfout. At typical it is -4.6 dB at 1 MHz, -4.3 dB
       at the rfout loop's bandwidth (1.16 MHz), +6.3 dB at 1 GHz and +1.5 dB at 5.5 GHz,
       with a peak of +7.2 dB (supply bench, redrawn core). The wider M2P of the margin
       retune raised it by 1.6 to 1.9 dB above 1 GHz.
     - The supply bench at every corner. No row reads it, and its figures are for the
       datasheet.
   * - V5
     - minor
     - The what-if drew 9.3 mA, of which the RF branches took 7.2 mA, so the bias block took
       2.1 mA, four times its budget, because it still carried the cascode and bleed
       replicas. Shrinking the replicas fourfold doubles the spread in V3.
     - lna_bias is budgeted at 0.6 mA including iref. Its replicas are 1/16 of M1, 1/38 of
       M2N and 1/20 of M3, and V3 is checked with these ratios. It draws 0.55 mA at typical
       (ac bench, ``supply_ma`` less ``i_m1_ma``, ``i_m2n_ma`` and ``i_m3_ma``).
     - The mc bench, and the ac bench's currents at every corner.

Review of the drawn complementary pair
--------------------------------------

The drawn core of B2 met every locked row at the five corners with margins of 0.02 dB on NF at
typical, 0.08 dB on gain at slow and 0.30 dB on S11 at fast, and K of 1.03 at fast. One reviewer
who had no part in the margin plan then read it and the built design, by hand calculation, and
found M1 to M4. The margin retune and the redraw that answer them are in the design failures
(margin budgets on the extracted core, the rfout loop's OTA, and the gain fault). Figures in the
fix column are from the redrawn core, extracted, with lna_bias as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - blocker
     - The first margin budget asked 3.7 dB of NF at typical from R_d against M3 and from a
       damping in place of R_S2P. K at 1.1 needs R_S2P longer, not shorter, and no series RC
       element damps at 28 GHz with less resistance in the band. A shunt RC at M2P's gate
       needs 160 to 190 fF, most of which reaches X.
     - K comes from R_S2P, now 16.5 ohm of rppd (20 um by 1 um) in place of 22 ohm of rsil,
       because rsil's tempco made it least at the cold corners, where K is least, and largest
       at the hot ones, where gain and NF are least. K is at least 1.15 at the five corners
       and 1.13 at ff, 1.32 V, -40 C with wcs passives. R_d rose to about 340 ohm against M3
       at 15.4 um, and R_B fell to about 240 ohm with I1 raised to hold V(rfin). NF at
       typical is 3.89 dB against the budget of 3.75 dB, missed after three recorded attempts
       (best 3.69 dB, at the cost of gain at slow). F - 1 at typical on the schematic is 1.33,
       of which M2P holds 0.43, M2N 0.33, R_B 0.22, R_d 0.13 and R_S2P 0.09.
     - noise and sparam benches at the five corners; ``make crossings`` at ff, 1.32 V, -40 C,
       wcs; split bench (schematic).
   * - M2
     - major
     - Raising gain at slow by 0.42 dB and vbp at the worst mismatch sample by 0.13 V pull
       M2P in opposite directions, and the last 0.11 V of vbp would need 2.7 mA out of M2P,
       which fails a row wherever it goes.
     - Gain is at least 12.26 dB at the five corners (slow). The 0.25 V figure for vbp gave
       way to what it protects, and the mc bench now prints both. The OTA's output device
       xmlb was in triode at slow in every sample (-0.054 V at worst), so its load mirror is
       16 um by 2 um, and vbp rose at slow with M2P at 43 fingers, M2N at 30 fingers and a
       higher density, and the set point at 0.44 vdd. xmlb keeps at least 0.009 V above
       V_DSAT in the worst of 40 samples at slow and 0.018 V at ss, 1.08 V, 85 C with bcs
       passives, and rfout stays within 4 mV of the set point in every sample.
     - mc bench at slow (``margin_ota``, ``rfout_error_mv``, ``bias_vbp`` of each sample); ac
       bench at every corner and under ``make crossings`` (the same two figures).
   * - M3
     - major
     - Once the margins are met, the faulted designs pass every row. CG1 at 15 um moved gain
       at slow by 0.12 dB, and RG3 at 0.5 um NF at typical by 0.24 dB.
     - Each circuit fault moves its figure by more than twice its row's margin, measured on
       the final core. CG1 is entered at 4.5 um a side and moves gain at slow from 12.26 to
       11.63 dB against a margin of 0.26 dB, and the model's fitted gain at typical from
       14.16 to 13.33 dB. RG3 at 0.5 um moves NF at typical from 3.89 to 4.23 dB against a
       margin of 0.11 dB. The layout script draws a CG1 plate that small with a strap to vss.
     - signoff's faults group in CI.
   * - M4
     - major
     - The S11 and K budgets were held at fast (ff with bcs passives), and nothing ran ff at
       1.32 V and -40 C with wcs passives, where higher resistors raise the gain and the Miller
       capacitance.
     - The crossing is in ``make crossings`` with the ac, pad and sparam benches, beside the
       other five crossings. On the redrawn core S11 is -7.45 dB there, -6.92 dB with 50 fF at
       rfin, and K is 1.13.
     - ``make crossings`` (``doc/crossings.md``).
   * - M5
     - minor
     - No document named the device option. With rfmode=1 on the core's transistors, NF at
       typical exceeds 4.0 dB.
     - The datasheet and README name rfmode=0 and state that rfmode=1 fails NF at typical.
     - No bench runs rfmode=1.
