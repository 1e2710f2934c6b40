Quality Factors of the line driver
==================================

``mast size lv`` predicts the three Quality Factors of "Design guidelines of CMOS class-AB output stages: a tutorial" (section 4.2.2, equations 35a to 35c) with the effective mirror ratio of its closed operating point, and writes them to ``build/size/line_driver.param`` as ``qb``, ``qc`` and ``qd``. It also writes ``beta_no`` and ``beta_po``, the gain factors of MNO and MPO at tt and 27 C (beta per square from the device tables times W/L), which normalise the measured Q_B. The ``gmout`` and ``qf`` benches measure the factors on the line driver, and the rows ``qb_agreement``, ``qc_agreement`` and ``qd_agreement`` hold each error, the magnitude of 100 (simulated - predicted)/predicted, under 30 % at tt.

Measurements
------------

``benches/gmout.sp`` holds a follower at mid-supply for the operating point and a second copy of the line driver whose ``in`` follows the follower's ``in`` through a unity VCVS with an ac source in series, and whose ``out`` is held at mid-supply. The current of the holding source is the output current, so the ac run gives G_Mout(f). The deck prints ``gmout_ms`` at 10 Hz, ``gmout_f3db_mhz`` where G_Mout has fallen 3 dB and ``w2_mrad``, G_Mout over 50 pF.

``benches/qf.tcl`` is a command bench (``lib/mast/qf.tcl``). At every corner it runs the quiescent bench for I_Q and I_DR, the gmout bench, and a loop deck with ``rc`` = 0 whose Tian probe gives the loop's second pole ``p2_mrad``, read where the phase has fallen 45 degrees below the dominant pole's 90. From these it prints the measured factors.

=================  ====================================================================
figure             meaning
=================  ====================================================================
``qc``             I_DR/I_Q, equation (2)
``qb``             G_Mout/((sqrt(2 beta_PO) + sqrt(2 beta_NO)) sqrt(I_TOT)), equation (1),
                   with I_TOT = I_Q + I_DR measured and the betas of ``line_driver.param``
``qb_loop``        the same with p2 times 50 pF in place of G_Mout
``qd``             THD I_TOT/i_L(max), equation (3), at an output peak of 6 I_Q x 500 ohm
``*_error_pct``    magnitude of 100 (measured - predicted)/predicted
=================  ====================================================================

Q_D is measured at tt only, because ``qd_agreement`` holds at tt only. The bench sweeps the stage's DC transfer into 500 ohm in parallel with 50 pF around the ``in`` voltage stored from the closed-loop op, and solves it for the input amplitude whose output fundamental is 4, 6 and 8 times I_Q x 500 ohm. Each open-loop transient drives ``in`` with the stored voltage plus that sine at 10 kHz, with the THD bench's window (2^13 samples over four periods after two of settling) and its FFT, and the measured output fundamental gives i_L(max). The small-signal gain at rest (4.94 at tt) would overshoot the peaks by about two times, because the gain grows with the signal once node B or node A lets go. ``thd_ol_est_db`` is the tutorial's estimate for comparison: the closed-loop THD of the THD bench's follower at the same output peak plus the loop gain at 20 kHz, where HD2 lies.

A missing or garbled ``line_driver.param`` gives no Q_B and no error figures, and the bench exits non-zero. ``mast qf line-driver [-corner C]`` runs the same decks on the schematic netlist and prints them as a table.

Results
-------

The extracted rows come from ``signoff sim signoff/line_driver.toml gmout qf`` on 2026-12-25 (layout of commit 34227b0, 2 min 16 s for the three corners on four cores). The predictions are those of ``make size`` at the Makefile's arguments: Q_B 2.131, Q_C 0.3214 and Q_D 0.01376.

=========  ========  ========  ========  ==========  ========  ========  ========  =========
corner     I_Q uA    I_DR uA   Q_C       Q_C error   G_Mout    Q_B       Q_B       Q_B loop
                                                     mS                  error
=========  ========  ========  ========  ==========  ========  ========  ========  =========
tt         101.46    31.55     0.3110    3.2 %       10.27     2.053     3.7 %     0.550
slow_hot   101.35    33.61     0.3316    3.2 %       8.04      1.596     25.1 %    0.422
fast_cold  117.17    31.95     0.2726    15.2 %      14.95     2.823     32.5 %    0.717
=========  ========  ========  ========  ==========  ========  ========  ========  =========

Q_B is normalised by the betas at tt at every corner, so it follows G_Mout over the corners: 1.60 at slow_hot misses the stretch row ``qb`` (at least 2). ``qb_loop`` is a quarter of ``qb``, because the loop's second pole (55 Mrad/s at tt) is the driver's internal node and not G_Mout/C_L (205 Mrad/s), as design review R5 found. G_Mout falls 3 dB at 1.91, 1.65 and 2.03 MHz.

===============  ==========  ==========  ==========  ==========
open loop, tt    peak V      THD dB      HD2 dB      HD3 dB
===============  ==========  ==========  ==========  ==========
4 I_Q            0.2027      -8.06       -9.50       -14.31
6 I_Q            0.3045      -8.25       -9.15       -17.26
8 I_Q            0.4062      -11.62      -13.95      -41.03
===============  ==========  ==========  ==========  ==========

At 6 I_Q this gives Q_D = 0.0844 against the predicted 0.01376, an error of 513.5 %, and ``qd_agreement`` stays open. The DC transfer shows why. Around the stored voltage its gain is 4.94, but 15 mV above it node B lets go and the gain rises fivefold toward the sink limit, while node A lets go only 45 mV below it. The open-loop output swings from 0.09 to 0.74 V at 6 I_Q, and HD2 rules. Equation (34) rests on a symmetric stage in which HD3 rules (section 4.2.2 of the tutorial). The closed loop holds the same peak at -69.18 dB, and the estimate from it and the loop gain of 40.58 dB at 20 kHz, -28.60 dB, would give Q_D = 0.0081, 41 % under the prediction.

Against the tutorial
--------------------

The tutorial's LV stage (alpha 0.2, n 50, gamma 5, Tables 6 to 8) was designed for Q_C 0.32 and measured 0.33. Its Q_B of 4.68 was read from the loop's second pole, and its Q_D of 11.59e-3 from a closed-loop THD of -85.18 dB plus 60 dB of loop gain.

=========  ====================  ====================  ============================
factor     tutorial, simulated   tutorial, equation    line driver at tt
=========  ====================  ====================  ============================
Q_C        0.33                  0.32                  0.311 (0.321 predicted)
Q_B        4.68                  4.35                  2.053 (2.131 predicted)
Q_D        11.59e-3              13.75e-3              84.4e-3 (13.76e-3 predicted)
=========  ====================  ====================  ============================

The line driver's Q_B is lower by design: alpha 0.5 and gamma 3 give sqrt(gamma n/(alpha (n + 1) + 3)) = 2.02 at n = 15, where the tutorial's point gives 4.35.

Tests
-----

``tests/qf.test`` holds the error either side of the prediction and at 29.9 and 30.1 %, equations (1) to (3) against hand numbers, the second pole of a two-pole loop, the amplitude solver on a linear and a polynomial transfer, missing and garbled predictions, and the bench at tt on the schematic of commit 34227b0. There G_Mout of the gmout bench (10.234 mS) agrees with the sum of the stage's path gains at the same op, gm_MI/g_mir (gm_M2 gm_MPO/g_A + gm_M3 gm_MNO/g_B), within 0.01 %, and the open-loop THD at 6 I_Q agrees with the quasi-static THD of the DC transfer within 0.01 dB. ``mast qf`` refuses an unknown configuration, an unknown corner, a missing sizing and a missing or garbled prediction with exit 2 and writes nothing.
