Design review
=============

The plan was reviewed before any transistor was drawn, by reading the
specification and the plan and working each case by hand from the SG13G2
Process Specification. Two findings came later: R12 from a second reading of
the enable sequence, and R13 from reading the first balun netlist against
equations 4 and 5 of the SBCCI 2015 paper. The first whole circuit was then
reviewed the same way, by running it at each corner, which gave F1 to F7. Each row below gives the failing
case, how much it matters, what we changed, and the run that now shows it.
"Later" marks coverage that needs the corners, the layout or the logic bench,
which are not built yet; those items are also on signoff/pending.

Severity: *blocks* means a row of the specification fails, *margin* means a
row passes with less margin than the budget assumed, *minor* means a
documentation or bookkeeping fault.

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
     - Now: op bench, V_GS - V_th and V_DS - V_dsat of every LNA device at
       every corner (row signal_path_headroom). Later: ac rows closed at
       every corner.
   * - R2
     - At ss_hot the VVA's input noise resistance (about 700 ohm) after an
       LNA gain of 3.6 added 1.3 to F, so NF reached 5.2 dB.
     - blocks
     - Balun A at 7 mA with R_L of about 43 ohm, R_d2 of about 70 ohm, and a
       noise budget that names the VVA.
     - Now: noise bench prints each block's share of the output noise beside
       nf_db. Later: every corner.
   * - R3
     - At ss_cold a DC-coupled lna_out at 0.75 V left 0.17 V across the
       balun tails, and at wake M6's filtered gate lagged lna_out and
       overdrove the baluns for about 100 ns.
     - margin
     - lna_out AC coupled into the input devices of both baluns, AC-ground
       gates biased from one replica node near 0.85 V.
     - Now: op bench (VVA devices at maximum and minimum gain), chain bench
       wake. Later: ss_cold closed.
   * - R4
     - M2B's Miller capacitance put 0.9 to 1.3 pF on X, so S11 reached
       -6.7 dB at 2.5 GHz, and the CG drain pole cost 2.4 dB of gain.
     - blocks
     - Cascode over the combiner, g_m2A of 10 mS with R_d1 of 300 ohm, C at X
       budgeted at 760 fF.
     - Now: ac bench prints c_x_ff at 2.5 GHz beside s11_max_db.
   * - R5
     - The plan counted 0.1 nA/um of off-current. At ff, 85 C and 1.32 V it
       is about 35 nA/um, so the LNA alone leaked 13 uA and a PMOS header 20
       to 30 uA.
     - blocks
     - Leakage budget at 35 and 18 nA/um, two off devices or a load-side
       switch in every vdda-to-vss path, minimum-L switches under long-L
       NMOS.
     - Now: powerdown bench reaches idle through a falling en at vctrl 0 and
       1.0 V, ff_hot. Leakage per block from the block benches.
   * - R6
     - The start-up figure compared the current with its own final value, so
       a bias stuck at zero passed, and a slow supply ramp was never tried.
     - blocks
     - Compare with a forced start, worst of a 1 us ramp, a 1 ms ramp and an
       en toggle, window length printed when it never starts.
     - Now: startup bench, row bias_startup.
   * - R7
     - Wake could be met with keep_bias set, and at the 30 dB setting 1 dB
       of gain error needs the two balun currents within 0.4 %, which took up
       to 464 ns with 40 ns filters.
     - margin
     - Wake measured with the register at reset, at maximum gain and at the
       30 dB setting. Balun B's reference from the same source as A's, bias
       filters below 15 ns.
     - Now: chain bench, row wake.
   * - R8
     - With balun B's full scale at 1.2 times A's the gain rose again past the
       null, only 14 to 20 dB down at 1.0 V.
     - margin
     - Full scale 1.08 times A's, f(vctrl) saturating by 0.9 V, control range
       from 0 V to v_null.
     - Now: ac bench prints v_null_v and far_branch_down_db. Later:
       gain_range_mismatch at every corner.
   * - R9
     - About 155 CPU-minutes of CI, a third of it the detector bench writing
       the register with a 1 GHz tone running.
     - margin
     - Chain tone at 402 MHz, register writes with the tone off, detector
       filter near 10 ns, faults aimed at short benches.
     - Now: wall time of each bench in README.md.
   * - R10
     - The rf_en delay had no register field, reserved bits had no read
       port, and the wake terms added to 439 ns rather than 340 ns.
     - minor
     - rf_delay in bits 7:6, sdo readback, bias start inside rf_delay.
     - Now: chain bench (bias_en_ns, rf_en_ns). Later: logic bench.
   * - R11
     - 1 nH of bond wire against 100 pF of decoupling resonates at 503 MHz
       with a 50 ohm peak.
     - margin
     - At least 100 pF of MIM capacitance with about 3 ohm of rppd in
       series.
     - Now: stability bench prints the peak of abs(Z(vdda)).
   * - R12
     - A receiver lowers en and stops clk for the idle slot. The falling en
       had to pass the clocked synchroniser, so both enables stayed high and
       the chain drew about 17 mA through the slot.
     - blocks
     - en low clears rf_en and bias_en asynchronously (keep_bias holds
       bias_en), the synchroniser acts on the rising edge only.
     - Now: powerdown bench stops clk right after each falling en and prints
       bias_en_off_ns and rf_en_off_ns. Later: logic bench case.
   * - R13
     - The first balun put the AC ground on M5, M6 and M7, so the second pair
       carried half the current with no signal and corrected nothing.
     - margin
     - Each balun as section 2.3 of the paper: input on M4 and M7, AC ground
       on M5 and M6, M5 and M7 drains at vdda, M4 = M6, M5 = M7.
     - Now: VVA block bench prints the amplitude and phase imbalance of each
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
