Design review
=============

The plan was reviewed before any transistor was drawn, by reading the
specification and the plan and working each case by hand from the SG13G2
Process Specification. Two findings came later: R12 from a second reading of
the enable sequence, and R13 from reading the first balun netlist against
equations 4 and 5 of the SBCCI 2015 paper. The first whole circuit was then
reviewed the same way, by running it at each corner, which gave F1 to F7.

The whole circuit with the drawn core extracted was reviewed next, from its
netlists, operating points, noise contributions, a two-tone run per node and
the chain's wake waveforms at tt and ss_hot. Decks written apart from the
benches around the same netlists agreed with the benches' figures within
0.1 dB and 0.1 mW. That review gave R14 to R21, and a reading of the
measurement code against its own rules gave M1 to M7. The circuit fixes went
into the architecture plan, revision 2, and a further reading of that
revision against the specification, by hand and with single-device operating
points, gave R22 to R26.

Each row gives the failing case, how much it matters, what was changed, and
the run that shows it now. A fix marked *open* is not built yet, and its last
column names the run that will hold it. The VVA steering of revision 2 (one
tail current steered between the two baluns) is built, and R20 is left for
the large-signal work after it. Two fixes were built differently from the
plan, R22 and R23, with the reason in their rows.

Severity: *blocks* means the design misses a row of the specification or a
limit of the project's own, *margin* means a row passes with less margin than
the budget assumed, *minor* means a documentation or bookkeeping fault,
*stretch* means that only a stretch row falls short, and *hides* means that
the measurement code could show a failing figure as passing.

Plan and first circuit
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss_cold and 1.08 V, M3 and M2B gated from X at 0.5 V with R_3 to
       vdda put M1's gate at 1.24 V. X collapses and the boost is lost. M2B's
       current also tracked V_X and rose several-fold at ff_hot.
     - blocks
     - X near 0.3 V with R_s1 of about 500 ohm, gates of M3, M2B and M2A AC
       coupled and mirror biased, R_3 returned to a replica node.
     - op bench, V_GS - V_th and V_DS - V_dsat of every LNA device at
       every corner (row signal_path_headroom), and the ac rows at every
       corner.
   * - R2
     - At ss_hot the VVA's input noise resistance (about 700 ohm) after an
       LNA gain of 3.6 added 1.3 to F, so NF reached 5.2 dB.
     - blocks
     - Balun A at 7 mA with R_L of about 43 ohm, R_d2 of about 70 ohm, and a
       noise budget that names the VVA.
     - noise bench, each block's share of the output noise beside nf_db at
       every corner, and the band maximum of R14.
   * - R3
     - At ss_cold a DC-coupled lna_out at 0.75 V left 0.17 V across the
       balun tails, and at wake M6's filtered gate lagged lna_out and
       overdrove the baluns for about 100 ns.
     - margin
     - lna_out AC coupled into the input devices of both baluns, AC-ground
       gates biased from one replica node near 0.85 V.
     - op bench (VVA devices at maximum and minimum gain) and chain bench
       wake, at every corner, ss_cold included.
   * - R4
     - M2B's Miller capacitance put 0.9 to 1.3 pF on X, so S11 reached
       -6.7 dB at 2.5 GHz, and the CG drain pole cost 2.4 dB of gain.
     - blocks
     - Cascode over the combiner, g_m2A of 10 mS with R_d1 of 300 ohm, C at X
       budgeted at 760 fF.
     - ac bench prints c_x_ff at 2.5 GHz beside s11_max_db.
   * - R5
     - The plan counted 0.1 nA/um of off-current. At ff, 85 C and 1.32 V it
       is about 35 nA/um, so the LNA alone leaked 13 uA and a PMOS header 20
       to 30 uA.
     - blocks
     - Leakage budget at 35 and 18 nA/um, two off devices or a load-side
       switch in every vdda-to-vss path, minimum-L switches under long-L
       NMOS.
     - powerdown bench reaches idle through a falling en at vctrl 0 and
       1.0 V, ff_hot. Leakage per block from the block benches.
   * - R6
     - The start-up figure compared the current with its own final value, so
       a bias stuck at zero passed, and a slow supply ramp was never tried.
     - blocks
     - Compare with a forced start, worst of a 1 us ramp, a 1 ms ramp and an
       en toggle, window length printed when it never starts.
     - startup bench, row bias_startup.
   * - R7
     - Wake could be met with keep_bias set, and at the 30 dB setting 1 dB
       of gain error needs the two balun currents within 0.4 %, which took up
       to 464 ns with 40 ns filters.
     - margin
     - Wake measured with the register at reset, at maximum gain and at the
       30 dB setting. Balun B's reference from the same source as A's, bias
       filters below 15 ns.
     - chain bench, row wake.
   * - R8
     - With balun B's full scale at 1.2 times A's the gain rose again past the
       null, only 14 to 20 dB down at 1.0 V.
     - margin
     - Full scale 1.08 times A's, f(vctrl) saturating by 0.9 V, control range
       from 0 V to v_null.
     - ac bench prints v_null_v and far_branch_down_db, and
       gain_range_mismatch runs 10 samples at every corner (R19, R26).
   * - R9
     - About 155 CPU-minutes of CI, a third of it the detector bench writing
       the register with a 1 GHz tone running.
     - margin
     - Chain tone at 402 MHz, register writes with the tone off, detector
       filter near 10 ns, faults aimed at short benches.
     - wall time of each bench in README.md.
   * - R10
     - The rf_en delay had no register field, reserved bits had no read
       port, and the wake terms added to 439 ns rather than 340 ns.
     - minor
     - rf_delay in bits 7:6, sdo readback, bias start inside rf_delay.
     - chain bench (bias_en_ns, rf_en_ns), and the logic bench, which
       checks every rf_delay setting and the sdo readback (row logic_bench).
   * - R11
     - 1 nH of bond wire against 100 pF of decoupling resonates at 503 MHz
       with a 50 ohm peak.
     - margin
     - At least 100 pF of MIM capacitance with about 3 ohm of rppd in
       series.
     - stability bench prints the peak of abs(Z(vdda)).
   * - R12
     - A receiver lowers en and stops clk for the idle slot. The falling en
       had to pass the clocked synchroniser, so both enables stayed high and
       the chain drew about 17 mA through the slot.
     - blocks
     - en low clears rf_en and bias_en asynchronously (keep_bias holds
       bias_en), the synchroniser acts on the rising edge only.
     - powerdown bench stops clk right after each falling en and prints
       bias_en_off_ns and rf_en_off_ns (row sleep_without_clk). The logic
       bench stops clk before en falls, with keep_bias and without it (row
       logic_bench).
   * - R13
     - The first balun put the AC ground on M5, M6 and M7, so the second pair
       carried half the current with no signal and corrected nothing.
     - margin
     - Each balun as section 2.3 of the paper: input on M4 and M7, AC ground
       on M5 and M6, M5 and M7 drains at vdda, M4 = M6, M5 = M7.
     - VVA block bench prints the amplitude and phase imbalance of each
       balun at 1 and 2.5 GHz. The noise bench prints the VVA's share.
   * - F1
     - Gain over the band fell from 14.9 dB at 0.4 GHz to 10.4 dB at 2.5 GHz
       at tt, because R_d2 worked against the VVA's input capacitance.
     - blocks
     - A 16 nH coil in R_d1's branch and a shunt-peaking coil in
       R_d2's (now 7.5 nH, see F6), both outside the core.
     - ac bench, gain_min_db at every corner (row max_gain).
   * - F2
     - M6 and M7 of both baluns had their gates at vb, so that pair carried
       half of each balun's current with no signal.
     - margin
     - The balun of R13.
     - VVA block bench, amplitude and phase imbalance of each balun at 1 and
       2.5 GHz.
   * - F3
     - The null sat at 1.05 V at tt, and at ss_cold there was none, so the
       range row failed there.
     - blocks
     - Steering reference at 0.2 vdda and a weak-inversion steering pair that
       saturates by 0.9 V.
     - ac bench, v_null_v and far_branch_down_db at every corner, and 10
       mismatch samples at every corner (row gain_range_mismatch).
   * - F4
     - NF was 4.17 dB at 1 GHz at tt and rose to 6.8 dB at ss_hot, with the
       VVA's loads and devices about 20 % of the output noise.
     - margin
     - The bias rebuild of F6, a wider M2B with a larger R_d1 and L_d2, and
       R_L raised to 85 ohm with balun A at 7.8 mA.
     - noise bench with block shares at every corner (row noise_figure).
   * - F5
     - Wake took 436 ns at the 30 dB setting, because the output drifted for
       about 300 ns after rf_en.
     - margin
     - Every bias and coupling time constant between 4 and 15 ns, M2B's gate
       bias kept up while the bias runs, M3's gate precharged.
     - chain bench, worse of maximum gain and the 30 dB setting with the
       register at reset, at every corner (row wake).
   * - F6
     - Gain and NF collapsed at the slow corners. M2B's bias passed an NMOS
       series switch with no overdrive at ss_cold, and the beta multiplier's
       strong-inversion unit did not hold the weak-inversion signal devices'
       g_m. At ff_hot the combiner cascode was in triode.
     - blocks
     - The series switch removed (power-down moved to a load-side switch),
       and the beta multiplier's unit made one M2B finger at M2B's current
       density, cascoded. M2B then runs at 0.70 to 1.41 times its tt
       current, which is what holding g_m times rppd needs, rather than
       within 20 % of tt. At ff, 1.08 V and 85 C the cascode then kept
       25 mV, so R_d2 was lowered to 67 ohm with L_d2 raised to 7.5 nH and a
       wider load switch (88 mV).
     - op bench, V_GS - V_th and V_DS - V_dsat of every signal device at
       every corner (row signal_path_headroom) and at ff_hot with 1.08 V
       (row headroom_low_supply_hot).
   * - F7
     - ngspice put a resistor written with temp=16.85 at 317 K at every
       corner, so the noise deck's source was 27 K too hot.
     - minor
     - A silent source (noisy=0) and F = 1 + v_n^2 / (4 k 290 K 50 ohm).
     - tests/test_noise_reference.py: a lone 50 ohm load at 290 K gives
       3.01 dB, a kit rppd load gives 1 + R_s/R_L, and a noisy source
       4.77 dB.

Extracted design
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - With the specification's row at 1 GHz passing (4.12 dB at ss_hot and
       maximum gain), the noise figure at ss_hot rose to 5.17 dB at 0.4 GHz
       and 5.09 dB at 2.4 GHz, so the 402 MHz and 2.4 GHz bands missed 5 dB.
       At 0.4 GHz the VVA made 37 % of the output noise. A tenth of that came
       from the PMOS that sources vb, whose 2.2 pF of decoupling is about
       180 ohm at that frequency.
     - blocks
     - Fixed in part. vb is decoupled with 20 pF (XCVB in design/vva.spice,
       20 ohm at 402 MHz), and a 1.2 nH coil is placed between the pad and
       the input DC block (lnvga_input in design/lnvga.spice). The largest
       noise figure over the band is now 4.20 dB at tt, 4.26 dB at ss_cold,
       4.84 dB at ff_hot and 5.31 dB at ss_hot, where it falls at 2.5 GHz
       (``signoff sim signoff/lnvga.toml noise --corner`` at each corner,
       extracted core).

       At ss_hot the row misses 5 dB by 0.31 dB, and at the crossing of ff
       with 1.08 V and 85 C by 0.07 dB (``make crossings``), and it is on
       signoff/pending.
       The LNA's output pole sets it there, R_d2 against about 1.1 pF at
       lna_out (about 0.8 pF of it the VVA's input), together with the low
       g_m of M2B at ss_hot.
     - noise bench, nf_band_max_db from 0.4 to 2.5 GHz in 0.1 GHz steps and
       at 402 MHz, 608 MHz and 2.45 GHz, at every corner (row
       noise_figure_band).
   * - R15
     - S11 at ss_hot and 2.5 GHz was -7.14 dB against the -7 dB limit. The
       kit's cap_cmim has no bottom plate, and the plates of Cdc and of M2B's
       10 pF coupling capacitor (about 55 and 36 fF) alone brought it to
       -6.71 dB. A 0.25 nH ground return pulled it back to -7.25 dB, so the
       result hung on parts the benches did not model.
     - blocks
     - Every deck now returns vss to the bench ground through 0.3 nH and
       0.1 ohm (benches/common/fixture.inc), and every cap_cmim outside the
       core carries a bottom-plate estimate. With both, S11 at ss_hot was
       -6.84 dB. The 1.2 nH input coil of R14 then brought it to -11.0 dB.
     - ac bench, s11_max_db over the band and every vctrl step at every
       corner (row s11).
   * - R16
     - Balun B's tails drew current on top of balun A's, so at tt the supply
       power was 31.7 mW at the 30 dB setting against 22.9 mW at maximum
       gain. The null ran from 0.61 V at ss_cold to 0.80 V at ff_hot. At
       vctrl 0.6 V the gain therefore spread from -19 to +8 dB over the
       corners, and a gain loop clamped below the lowest null kept only
       15 dB of range at ff_hot.
     - blocks
     - Fixed. One tail current I_T is steered between the two baluns' tail
       mirrors by a degenerated NMOS pair that balances at vctrl = vdda / 2
       (vctrl / 2 + vdda / 3 against 7 vdda / 12, matched 10 kohm units).
       The supply power stays within 0.7 mW of its maximum-gain value over
       vctrl from 0 to 1.2 V, and the null sits at 0.513 to 0.518 vdda at
       every corner (design notes, VVA steering).
     - power bench at every 0.1 V step of vctrl (row power_any_gain), ac
       bench v_null_ratio at every corner and sample (rows null_ratio and
       null_ratio_mismatch, fault divider_unit).
   * - R17
     - At tt the differential output jumped by -105 mV 40 ns after rf_en,
       more than ten times the 9.25 mV tone. vb and the AC-coupled balun
       inputs started from 0 V, and lna_out dropped from 1.17 to 0.76 V
       through the coupling capacitor. At the 30 dB setting the tone was
       still 8.8 dB above its final level at 380 ns.
     - margin
     - Fixed. The LNA, the VVA's mirrors, the steering and a second vb
       replica run from ctrl's precharge output, the balun tails start
       through 10 kohm over about 20 ns, and bias_en rises with en, so the
       bias has started when precharge begins. The step is now 15 mV at
       worst (ss_cold), against 105 mV before (design notes, VVA steering).
     - chain bench, wake_step_mv, worst of maximum gain and the 30 dB
       setting from power-down and from standby (row wake_step).
   * - R18
     - In keep_bias standby at tt the analog supply drew 366 uA. Of that,
       149 uA were bias currents for the VVA, buffer and detector, sunk in
       the clamps of blocks that were asleep.
     - margin
     - Fixed. Each bias output is switched at its mirror by the enable of
       the block that it feeds (precharge or rf_en for the LNA and VVA,
       rf_en for the buffer, det_en for the detector). Standby draws 179 uA
       at tt.
     - chain bench standby records at both settings (row
       standby_current).
   * - R19
     - At ss_cold, mismatch samples 4 and 10 lost the ac bench's operating
       point at one vctrl step each, with every node at NaN, vdda included.
       DC sweeps of vctrl upward and downward through the same point
       converge and agree within 3 uV, so the circuit has an operating point
       there. The fault lay in the cold start of each ac analysis, not in a
       second solution or in signoff.
     - blocks
     - Fixed. ngspice starts every operating point from 0 V, and two
       undamped Newton steps threw the powered-down nets to 1e8 V, where the
       PSP model of the bias block's enable switch returned NaN. The ac bench
       now sweeps vctrl once in 10 mV steps and sets nodesets on the named
       nets from the nearest step before each analysis, so every operating
       point converges in the direct iteration and the figures of the samples
       that ran before move by 0.001 dB at most. gain_range_mismatch is met at
       every sample and corner (37.2 dB worst, ss_cold sample 7).
     - ac bench with samples = 10 at every corner (row
       gain_range_mismatch).
   * - R20
     - IIP3 at tt was -14.0 dBm against the -10 dBm stretch limit. IM3 is
       -45 dBc at the VVA's input and -31 dBc at its output, so the balun
       pairs set it, with 68 mV per tone at their gates and g_m/I_D near 15.
       None of the three attempts in the design notes linearised the pairs
       or moved gain from ahead of the VVA to behind it, so they do not show
       that the limit is out of reach.
     - stretch
     - Open, for the large-signal work that follows the VVA steering. Two
       changes are to be tried, each recorded with its noise figure and
       power: degenerated balun pairs with R_L raised to keep the gain, and
       less LNA gain made up after the VVA. Until then the row is on
       signoff/pending at -14.0 dBm at tt.
     - iip3 bench (row iip3, stretch).
   * - R21
     - The model's noise figure read 0.8 to 1.3 dB below the whole
       circuit's, and M1's noise residual in the whole circuit was 0.24 where
       the low-frequency condition gives 0.05. At 1 GHz the CG drain lags X
       by 29 degrees, and with e = -0.108 that alone accounts for 0.26.
     - margin
     - Fixed. The model takes M1's residual from the cancellation at the
       frequency, with the CG drain's complex response and the impedances
       at X and at the drain, and carries every noise source above 3 % of
       the output noise as a noise current through its node's
       transimpedance, with the VVA's input-referred noise from its own
       block run. Its noise figure reads 0.09 to 0.12 dB below the whole
       circuit's at the four corners, and its residual 0.23 to 0.25 against
       0.20 to 0.22 (design notes). The drain's lag comes mostly from the
       boosted G_m1, so e / (2 - e) with the lagging e overstates the
       residual.
     - model bench (row model_noise, at most 0.5 dB, every corner).
   * - R22
     - At ss_cold and 1.08 V, a steering pair comparing vctrl with vref_c
       near 0.54 V would need its common node at 0.54 + 0.46 + 0.20 V, and
       0.12 V more for the tail and header, 1.32 V in all. Near the null the
       tail would starve, I_T would no longer hold, and about 5 uA would be
       left to charge 6.45 pF of tail gate.
     - blocks
     - Fixed differently. The pair is NMOS on matched fractions that sit
       vdda / 3 above vctrl / 2 and vdda / 4, with PMOS loads that copy its
       currents into the tail mirrors. Cascodes over the pair did not fit at
       ss_cold and 1.08 V (design notes). The stack keeps at least 93 mV of
       margin there at vctrl 0 and at the null.
     - op bench at ss_cold and 1.08 V, at vctrl 0 and at the null (row
       signal_path_headroom).
   * - R23
     - The degeneration's I R follows the bias current while vref_c follows
       vdda, so at ss_hot and maximum gain balun B would keep a share f(0) of
       about 0.055, and 0.11 at the ff, 1.08 V, 85 C crossing. That costs
       1.3 dB of gain and about 0.3 dB of noise figure.
     - margin
     - Fixed differently. The steering tail stays on the constant-g_m
       mirror, since (vdda - V_GS) / R would move the balun current by
       -35 % to +30 %. The pair runs in weak inversion with 27 mV of
       degeneration, so it is fully switched well before 0.1 vdda: f(0) is
       at most 0.003 and f(0.1 V) at most 0.012 on the schematic.
     - op bench printing steer_f0 from the balun tails at every corner (the
       ac deck cannot name the extracted core's renumbered devices), and the
       model bench's steer_f0.
   * - R24
     - Holding vb in keep_bias standby with its 324 uA source, on top of the
       217 uA left after R18, would draw 0.54 mA against 250 uA. A 10 kohm
       keeper on 20 pF would instead need 200 ns, longer than the 125 ns of
       rf_delay.
     - blocks
     - Fixed. ctrl's precharge output runs a second vb replica (about
       11 ns with vb's 20 pF) only in that window, and in standby the bias
       block's 10 uA keeper output holds vb through a 1/32 replica.
     - chain bench standby record, and the logic bench.
   * - R25
     - At ss_cold and the 30 dB setting each tail mirror would get half the
       reference, about 20 uA. Slewing 6.45 pF by 0.40 V then takes 129 ns,
       and balancing to 0.2 % about 55 ns more, so the wake would come to
       about 400 ns against the 319 ns budgeted.
     - margin
     - Fixed. The steering and the tail mirrors run from precharge, and the
       30 dB setting wakes in 288 to 430 ns (430 ns at ss_cold), against
       257 to 275 ns at maximum gain. The wider loads that the headroom
       needed slowed it from 302 ns at ss_cold (design notes).
     - chain bench at ss_cold and the 30 dB setting (row wake).
   * - R26
     - A clamp at f = 0.55 past the null would leave the far branch only
       19.6 to 20.3 dB below maximum, and 18 dB with a 1 % clamp error. A
       detector loop that overshoots the null would settle at the clamp.
     - minor
     - Fixed. A series PMOS of 13 of I_T's 25 fingers in balun B's side of
       the pair clamps f at 0.52 to 0.53, and the far branch is 25.7 to
       27.9 dB down.
     - ac bench, far_branch_down_db at every corner (row far_branch).

Measurement code
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The datasheet table gave gain_range_mismatch as open and not run at
       every corner, though 38 of the 40 samples had run (worst 50.2, 37.3,
       48.9 and 52.6 dB). signoff writes no value for a row whose run was
       voided, and the table read the missing value as a run that never
       took place.
     - minor
     - The table reads the figures of the samples that ran from their run
       folders and shows the worst of them with how many ran, at the corner
       that is open (benches/spec_table.py).
     - tests/test_spec_table.py, with its cases in tests/cases/spec_samples,
       spec_samples_all_ran and spec_samples_garbled.
   * - M2
     - tests/test_logic.py asserted that the logic bench reports no failures
       and no unknown outputs. Those are the rows logic_bench and logic_reset,
       which signoff judges.
     - minor
     - The assertion is gone, and the tests of the log readers remain.
     - tests/test_logic.py, and the two rows in the sign-off run.
   * - M3
     - ``make crossings`` ran with ``|| true``, and the crossings table listed
       only the rows that had values. A row that failed at a crossing, and so
       had no values there, dropped out while the table still said that every
       row holds.
     - hides
     - The table takes the expected rows from the configuration and its
       includes for the benches run and marks a missing one, and ``make
       crossings`` fails when the run or a row does.
     - tests/test_crossings_table.py.
   * - M4
     - For a row with two bounds the datasheet table took the minimum as the
       worst value, so noise_cancellation at 0.36 and -0.22 showed -0.22,
       not in bold. It also printed the conditions of the last value instead
       of those of the worst.
     - hides
     - The worst value is the one with the least margin to either bound, and
       it is shown with its own conditions.
     - tests/test_spec_table.py, with both bounds and the conditions tried in
       either order.
   * - M5
     - benches/noise_shares.py took every name that begins with a kept name
       as a part of it, so rfloat10 to rfloat13 were counted into rfloat1.
     - minor
     - A device's part is its name cut at an underscore, so a name matches
       only up to a separator.
     - tests/test_noise_shares.py, with r1 beside r10
       (tests/cases/noise_contributions_r1_r10.txt).
   * - M6
     - layout/merge_fingers.py passed over m= and any parameter it did not
       know. Fingers with m=2 and m=1 came out as one device with m=2, and
       the merge still exited 0.
     - hides
     - The merge refuses a transistor that already has m, an unknown
       parameter, pre_layout other than 0 or a continuation line, and prints
       nothing when it fails.
     - tests/test_merge_fingers.py, with the extracted_with_m,
       extracted_unknown_parameter, extracted_pre_layout and
       extracted_continued cases in tests/cases.
   * - M7
     - tests/cases/flow_slack_*.log held absolute paths of one machine, and
       tests/test_noise_reference.py fell back on a fixed kit path. The model
       records named -j 4 where their make target runs -j 2, README.md gave
       the v_null range without the run behind it, and README.md called
       every circuit figure extracted although the startup bench runs the
       bias schematic alone.
     - minor
     - The slack logs name the Liberty files under $FLOW_HOME, and the noise
       reference takes the kit from PDK_ROOT and fails when it is unset. The
       model records name the command of ``make model-records``, README.md
       names the ac run behind the v_null range, and README.md and
       doc/datasheet.rst keep the word extracted for the figures of the
       whole circuit with the extracted core.
     - tests/test_flow.py and tests/test_noise_reference.py.
       ``make model-records`` writes the records' command line from the
       Makefile.
