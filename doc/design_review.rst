Design review findings
======================

The line driver was reviewed before any design work and again on its first landed stage. The design review of the line-driver plan found ten faults in the plan (R1 to R10) and three in the first landed ``ab_stage`` (R11 to R13). Every fix is written into the line driver's architecture, and none changed a limit of the specification. A second review, made by reading the plan and the specification without simulation, found three cases in the benches and the crossings study. A review of the landed drive fix ran the netlists of commit c13d236 at the worst corners and found two more faults (R22, R23), and a race between KLayout runs (R21) was found in CI.

The fixes that belong to ``mast`` itself are built and tested. These are the closed operating point, the stability rule with the chosen sizing, the stage's own loop bench, the order of the SDI headroom and rating checks, the sizing of the bias generator, the resistor check of the layout, and the fault entries against the tool's own tests. The bias generator, the ``line_driver`` cell and its ``quiescent``, ``startup``, ``drive``, ``loop``, ``thd``, ``swing``, ``gmout``, ``qf``, ``trim``, ``mc`` and ``psrr`` benches are built. The rows of ``quiescent`` and ``startup`` are met on the extracted line driver (Bias generator, section Extracted line driver), and so are ``pm``, ``thd`` and ``swing`` (Benches of the line driver) and ``qb_agreement`` and ``qc_agreement`` (Quality Factors of the line driver, section Results). Rows ``trim_step`` (Benches of the line driver, section Trim bench) and ``iq_out_mismatch`` (Monte Carlo of the line driver) are met too, and row ``qd_agreement`` is not. The findings that need more stay open on ``signoff/pending``.

Equation, section and table numbers refer to "Design guidelines of CMOS class-AB output stages: a tutorial". A test id names a test in ``tests/*.test``. A fault names an entry of ``signoff/line_driver.toml``, whose command runs the named tests or ``make size``, or whose build makes the line driver, on a copy of the tree with the patch applied.

Findings on the plan
--------------------

====  ==============================================  ========  ==============================================  ==================================================
id    failing case                                    severity  fix                                             test or run
====  ==============================================  ========  ==============================================  ==================================================
R1    Sized by equations (22) to (27) at L = 0.5 um,  high      ``mast size lv`` closes the operating point     ``tests/size.test`` size-1.2 (I_Q within 2 % in
      the stage with ideal bias gave an I_Q of                  with one ngspice op of ``ab_stage`` under       the tool's operating point), size-2.1 (I_Q within
      175 uA, and 252 uA with the drain error of M2,            ideal bias, scales I_B until I_Q lies within    10 % in a follower that the tool did not write)
      against 100 uA. Every error in IB2 - IB1                  2 % of ``-iq``, and predicts the Quality        and size-6.4 (1 mV on M2 moves I_Q by gm/ID x
      reaches I_Q multiplied by 1/(2 alpha), which              Factors with the effective ratios at every      1 mV/(2 alpha) within 30 %). The stretch rows
      is 2.5 at alpha 0.2.                                      corner. The sizing study chose alpha 0.5,       ``stage_iq_out`` and ``stage_qc`` read 99.3 to
                                                                which halves the sensitivity, and M2, M3 and    103.5 uA and 0.313 to 0.328 on ``ab_stage`` with
                                                                the IB mirrors are given the area for a         ideal bias after extraction. Rows ``iq_out`` and
                                                                sigma(I_Q)/I_Q estimate of 0.054.               ``idd_total`` are met on the extracted
                                                                                                                ``line_driver`` (R2). Row ``qc_agreement`` is met
                                                                                                                at tt with Q_C 0.3110 against 0.3214 predicted, an
                                                                                                                error of 3.2 %
                                                                                                                (``signoff sim signoff/line_driver.toml gmout qf``
                                                                                                                on the extracted netlist, 2026-12-25, layout of
                                                                                                                commit 34227b0). Row ``iq_out_mismatch`` is met
                                                                                                                with 40 samples a corner by the ``mc`` bench, and
                                                                                                                ``make mc`` (seed 1) keeps all 1200 samples
                                                                                                                within 60 to 160 uA. Closed.
R2    A K = 4 beta multiplier on ``rhigh`` (about     high      The bias generator is built on ``rppd`` (about  Rows ``iq_out``, ``idd_total`` and ``qc`` are met
      -2300 ppm/K) gave an I_B of 9.65 uA at 27 C               +170 ppm/K), which the review expected to       at the three corners on the extracted line driver
      and 19.1 uA at 125 C. Trimmed at 27 C, the ss             bring I_Q to 0.90 to 1.12 of tt over the        (I_Q 99.1 to 120.1 uA, total 150.8 to 170.2 uA).
      and wcs part then reaches an I_Q of 184 uA and            locked corners, and the bias branch is          The bias study (``doc/bias.rst``) gives I_Q over
      a total of 280 uA at 125 C.                               budgeted at its slow_hot current.               the locked corners of 0.97 to 1.18 of tt. The
                                                                                                                crossings study (``make crossings``, extracted
                                                                                                                line driver) gives 170.96 and 184.19 uA of I_Q and
                                                                                                                246.27 and 263.71 uA in all at ff and 125 C with
                                                                                                                ``res_bcs`` at 1.14 and 1.26 V, and 222.99 uA in
                                                                                                                all at tt and 125 C with ``res_bcs``, beyond 160
                                                                                                                uA and 220 uA, with the generator of commit
                                                                                                                702997a. The generator of R24 (``rppd`` and
                                                                                                                ``rsil`` in series) meets both limits at every
                                                                                                                crossing. Closed.
R3    Halving the width of MNO moves I_Q by only a    high      The expected misses of ``spec:iq_out`` and      Fault ``mno_w_halved`` runs ``tests/size.test``
      third. Half of n_N gives 67 uA from 100 uA                ``spec:swing`` are kept and listed with the     size-3.1 on the patched copy, and
      (runs gave 62 to 96 uA over the corners), all             figures reached. An entry against               ``mno_w_halved_sizing`` shows ``make size``
      inside 60 to 160 uA, and the halved MNO still             ``spec:qc_agreement`` is added, for which the   refusing MNO halved in the netlist of
      meets the swing.                                          review expected Q_C near 0.45, a 40 % miss.     ``mast size lv``. Faults ``mno_w_halved_iq``,
                                                                The tool is tested for W_MNO/W_MND = n in the   ``mno_w_halved_swing`` and ``mno_w_halved_qc``
                                                                emitted netlist, and a patch that halves MNO    build the line driver with MNO halved, which still
                                                                after every check of ``mast size bias``         meets rows ``iq_out``, ``swing`` and
                                                                carries the fault into the built line driver.   ``qc_agreement``, so no entry is caught. Q_C
                                                                The design is not weakened to catch the fault.  misses its prediction by 18.7 %, not by the 40 %
                                                                                                                of the review (``signoff sim`` of ``qf`` on the
                                                                                                                patched copy, section Planted faults). The hand
                                                                                                                figure of I_Q is given below the table.
R4    A patch to the VBN rule of ``mast size lv``     high      ``mast size lv`` writes the VBN and VBP         Fault ``vbn_off`` runs ``tests/equations.test``
      changed only the printed value, because VBN is            targets to ``line_driver.param``, and           equations-22a.1 on the patched copy.
      made by the replica in ``bias_gen``. Through              ``mast size bias`` sizes the replicas MRN and   ``tests/bias.test`` bias-2.1 shows that a VBN
      the replica, a VBN one VDSsat low gives about             MRP, through their feeds MP3 and MN3, until     target 20 mV higher moves the built VBN by 20 mV
      145 uA at tt and is caught only near slow_hot.            VBN and VBP lie within 2 mV of them. The        within 2 mV. The patched ``mast size lv`` refuses
                                                                tool's test of equation (22a) is planted as a   to size with exit 3, because MND sits at a VDS of
                                                                fault command.                                  39.6 mV at fast_cold, under its floor of 50 mV. No
                                                                                                                design is built from it, so no spec row can show
                                                                                                                the fault. Fault ``vbn_off_sizing`` runs ``make
                                                                                                                size`` on the patched copy and must print "below
                                                                                                                the floor of 50 mV", and the miss is listed as
                                                                                                                ``miss:vbn-off-spec``.
R5    With ``out`` held at 0.6 V, G_Mout fell by 3    high      Measured Q_B follows equation (1) with the DC   ``tests/size.test`` size-9.1 (predicted poles and
      dB at 8.7 MHz (55 Mrad/s), because gm_MPD                 G_Mout of the ``gmout`` bench, and the ``qf``   G_Mout at tt within 20 % of an ac run of the
      drives the gate of the 143 um MPO, while                  bench prints ``qb_loop`` beside ``qb``.         stage), and the stage's own loop bench with rows
      G_Mout/C_L is 916 Mrad/s. Q_B taken from the              ``mast size lv`` predicts the driver-node and   ``stage_pm``, ``stage_ring`` and
      loop's second pole is about 0.5 against the               mirror poles and G_Mout at every corner, and    ``stage_pm_local``. The ``loop`` bench on
      4.35 predicted.                                           the Miller network of 6 pF and 500 ohm leaves   ``line_driver`` meets row ``pm`` (R11). Row
                                                                a unity-gain frequency of 2.8 to 2.9 MHz,       ``qb_agreement`` is met at tt with Q_B 2.053
                                                                below them.                                     against 2.131 predicted (3.7 %), from a G_Mout of
                                                                                                                10.27 mS. ``qb_loop`` reads 0.550, about a quarter
                                                                                                                of ``qb``, because the loop's second pole lies at
                                                                                                                the driver's internal node (55.0 Mrad/s) and not
                                                                                                                at G_Mout/C_L (205 Mrad/s). The stretch row ``qb``
                                                                                                                reads 2.053, 1.596 and 2.823 at tt, slow_hot and
                                                                                                                fast_cold, and misses its least of 2 at slow_hot,
                                                                                                                where G_Mout falls to 8.04 mS and the betas stay
                                                                                                                those of tt. These figures come from
                                                                                                                ``signoff sim signoff/line_driver.toml gmout qf``
                                                                                                                on the extracted netlist (2026-12-25, layout of
                                                                                                                commit 34227b0). On the schematic at tt,
                                                                                                                ``tests/qf.test`` qf-6.1 compares the G_Mout of
                                                                                                                the ``gmout`` bench, 10.234 mS, with the stage's
                                                                                                                path gains at the same op, and the two agree
                                                                                                                within 0.01 %. Closed.
R6    ``linearize`` over a 4-period window returns    high      Exactly 2^N samples are taken, with the vector  ``tests/thd.test`` thd-1.1 to thd-1.4 run the
      4097 points and ``fft`` pads them to 8192. A              cut if needed. The bench prints no figure       bench's own control lines on sine sources with HD2
      test sine with HD2 at -60 dB and HD3 at -70 dB            unless bin 4 lies at the test frequency within  at -60 dB and HD3 at -70 dB, which read -60.000
      read +269 dB and +1.6 dB, and -59.9 dB and                0.1 % and the spectrum has 2^(N-1) + 1 points.  and -70.000 dB. thd-2.1 to thd-2.8 refuse 2^N + 1
      -69.9 dB only with exactly 4096 points.                   ``benches/thd.sp`` takes 2^13 samples over      samples and a spectrum one point short, give no
                                                                four periods after two of settling, and its     figure for a source 0.101 % off the window and a
                                                                post step (``lib/mast/thd.tcl``) cuts a window  figure for 0.099 %, and hold the limits of the
                                                                that ``linearize`` returns one sample long and  grid and the sample count. thd-3.x refuse missing
                                                                holds both checks.                              and garbled files, thd-4.x hold the amplitude and
                                                                                                                bins against hand values, and thd-5.1 holds the
                                                                                                                FFT within 1 dB of ngspice's ``fourier`` on the
                                                                                                                schematic at tt (-69.26 dB from both). Row ``thd``
                                                                                                                is met with -69.20, -65.01 and -75.32 dB at tt,
                                                                                                                slow_hot and fast_cold
                                                                                                                (``signoff sim signoff/line_driver.toml thd`` on
                                                                                                                the extracted netlist, 2026-12-25). Closed.
R7    XSPICE ``d_dff`` cells change state only on     high      ``trim`` is a transient that shifts each code   Row ``trim_step`` is met with 3.848, 3.841 and
      clock edges in a transient. In an op every                in with four clock edges, waits for settling    4.488 uA at tt, slow_hot and fast_cold (``signoff
      code sees the register's initial state, so                and averages I(vddo) over a window              sim signoff/line_driver.toml trim``, 2026-12-25).
      ``min_step_ua`` is 0 and ``trim_step`` fails              (``benches/trim.sp``, a register of XSPICE      trim-4.5 holds that a bench whose strobe never
      for a reason outside the circuit.                         ``d_dff`` cells).                               rises reads code 8 at every code and prints no
                                                                                                                ``min_step_ua``. The ratio of code 15 to code 0 is
                                                                                                                1.949 at tt, within 5 % of the DAC's 1.882, but
                                                                                                                2.111 at fast_cold
                                                                                                                (``miss:trim-ratio-fast-cold``). Closed.
R8    At 400 mVpp into 500 ohm, i_L(max) is 0.4 mA,   medium    ``qf`` measures the open-loop THD at output     The ``qf`` bench reads an open-loop THD of -8.06,
      about 4 I_Q. Equation (34) before its                     peaks of 4, 6 and 8 times I_Q x 500 ohm, and    -8.25 and -11.62 dB at 4, 6 and 8 I_Q at tt, and
      approximation gives 0.021 there, half of the              the row takes the value at 6 times, as section  Q_D at 6 I_Q is 0.0844 against 0.01376 predicted,
      0.042 that equation (35c) assumes, so                     5.2 of the tutorial does. Row ``thd`` stays at  an error of 513.5 % (``signoff sim
      ``qd_agreement`` would fail for a reason of               400 mVpp.                                       signoff/line_driver.toml gmout qf``, 2026-12-25).
      method.                                                                                                   Row ``qd_agreement`` fails, but not for a reason
                                                                                                                of method. Node B lets go 15 mV of input above the
                                                                                                                stored voltage and node A only 45 mV below it, so
                                                                                                                HD2 rules, while equation (35c) rests on a
                                                                                                                symmetric stage in which HD3 rules. The tutorial's
                                                                                                                estimate from the closed-loop THD (-69.18 dB) and
                                                                                                                the loop gain at 20 kHz (40.58 dB) would give
                                                                                                                0.0081, 41 % under the prediction (Quality Factors
                                                                                                                of the line driver, section Results). The finding
                                                                                                                stays open.
R9    The worst-corner SDI minimum supply lies above  medium    ``mast size sdi`` checks headroom before the    ``tests/sdi.test`` sdi-1.1 to sdi-3.3, among them
      the rating of the LV devices, so a supply just            1.65 V rating, and refuses 1.2 V with exit 3    sdi-2.4 (headroom before rating), sdi-2.2 and
      past the headroom limit would be refused for              and the minimum supply. The accept side is      sdi-2.3 (1 mV either side of 2.4641 V) and sdi-3.1
      its rating and the SDI sizing never reached.              tested with the 0.35 um process of the          (sizing within 5 % of the SDI column of Table 2).
      With the 0.5 um tables, ``-vov`` 0.12 and                 tutorial's Table 1 as a technology table        ``tests/arguments.test`` arguments-sdi-4.1 to
      gamma 5 the minimum is 1.6422 V at ss and                 (``tests/fixtures/tutorial_035um.tech``),       arguments-sdi-4.19. ``tests/size.test`` size-5.22
      -40 C.                                                    whose minimum is 2.4641 V.                      (``-vdd 1.26`` accepted by ``mast size lv``).
R10   A PSP transient of about 140 devices cost       medium    A budget for each part of CI (the line          ``.ci/run`` prints the time of each stage. On a
      1.35 ms a point, so a THD run of the extracted            driver's architecture, section CI time), a      clean clone of commit 8357ac9 pinned to two cores
      netlist takes about 50 s and a swing bisection            swing search of at most 6 short transients a    (``taskset -c 0,1``) it took 38 min 6 s: 3 s to
      at three corners with its fault run about                 corner with one full FFT, faults planted        install, 827 s for ``make test`` (the tcltest
      50 CPU minutes, against 60 minutes of CI on               against the cheapest row that catches them,     suite and ``make``, against 5 min), and 1456 s for
      2 cores.                                                  and the 400-sample Monte Carlo outside CI.      ``signoff run``, of which DRC, LVS and extraction
                                                                                                                took under a minute, the spec rows 659 s (against
                                                                                                                25 min) and the planted faults 796 s (against 12
                                                                                                                min). The transients use KLU, which cut the drive
                                                                                                                bench at fast_cold from 369 s to 158 s.
====  ==============================================  ========  ==============================================  ==================================================

The hand figure of R3 follows from the closed loop, in which I_NO = I_PO and I_ND + I_PD = 2 alpha I_B, so I_Q = 2 alpha I_B/(1/n_P + 1/n_N). With n_P = n_N = n this is n alpha I_B. With n_N = n/2 it becomes 2 alpha I_B/(3/n), two thirds of that, so 100 uA falls to 67 uA. The built line driver with MNO halved keeps 0.73 to 0.76 of its I_Q over the corners (section Planted faults), more than the two thirds of the hand figure.

Findings on the first landed stage
----------------------------------

The landed ``ab_stage`` (alpha 0.2, n 50, gamma 5, output pair and drivers at L = 1 um) was run at tt with ideal bias in a follower at 50 pF without a load resistor. Its netlist is kept as ``tests/cases/loop/landed``.

====  ==============================================  ========  ==============================================  ==================================================
id    failing case                                    severity  fix                                             test or run
====  ==============================================  ========  ==============================================  ==================================================
R11   The stage oscillates inside its own Miller      high      ``mast size lv`` predicts the driver-node and   ``tests/size.test`` size-8.6 and size-8.7 (the
      loop at 50 pF without a load resistor. The                mirror poles and G_Mout/(2 pi C_L) at every     tutorial sizing is reported as expected to
      poles at nodes A and B (2.3 and 8.1 MHz at tt,            corner and judges them by the stability rule    oscillate, the chosen one meets the rule) and
      as predicted) lie far below G_Mout/(2 pi C_L)             (Sizing of the low-voltage stage, section       size-9.1 (predicted poles against an ac run).
      (51 MHz), and the follower oscillated with                Mirror poles and stability). The sizing study   ``tests/loop.test`` loop-1.1 to loop-1.6 (the
      every Miller network tried.                               chose alpha 0.5, n 15, gamma 3 and L = 0.35 um  landed netlist rings by 176 to 684 mV at three
                                                                for the output pair and its drivers.            corners and prints no ``pm_deg``) and loop-7.1 to
                                                                                                                loop-7.3 (the tutorial's default sizing built as a
                                                                                                                line driver rings by 767, 827 and 667 mV at tt,
                                                                                                                slow_hot and fast_cold and prints no ``pm_deg``).
                                                                                                                The stretch rows ``stage_pm``, ``stage_ring`` and
                                                                                                                ``stage_pm_local`` are met after extraction. Row
                                                                                                                ``pm`` is met on the extracted line driver with
                                                                                                                83.89, 80.03 and 87.02 deg, one crossing at each
                                                                                                                corner and a ring under 1e-7 mV
                                                                                                                (``signoff sim signoff/line_driver.toml loop``,
                                                                                                                2026-12-25, layout of commit 34227b0). Closed.
R12   A phase margin read from an ac run passes an    high      ``benches/stage_loop.sp`` unwraps the phase,    ``tests/loop.test`` loop-1.1 to loop-1.6 on the
      unstable loop. The landed stage with the                  reads the margin at the last unity-gain         landed netlist, loop-2.1 to loop-2.3 against the
      tutorial's network (2 pF, 60 ohm) crosses                 crossing, counts the crossings and runs a 10    hand calculation of a two-pole loop within 1
      unity once, and its unwrapped phase there                 mV closed-loop step in the same deck.           degree, loop-3.1 on the same loop with a
      gives a margin that means nothing while the               ``pm_deg`` is printed only for one crossing     right-half-plane pole pair, loop-4.0 to loop-4.13
      follower oscillates.                                      and a ring under 1 mV over the last             on missing and garbled output, refused decks and a
                                                                microsecond. ``benches/loop.sp`` does the same  missing or short ``closed.txt``, and loop-5.1 to
                                                                on ``line_driver`` and reads the margin a       loop-5.6 on the procedures. loop-6.1 to loop-6.4
                                                                second time from the closed-loop gain           hold the closed-loop gain's margin of the hand
                                                                (``pm_closed_deg``).                            loop within 0.1 degree, read a loop of the wrong
                                                                                                                sign more than 50 degrees off, give no second
                                                                                                                margin for a gain under 1/2 and refuse a sweep
                                                                                                                that ends short. loop-7.1 to loop-7.3 run
                                                                                                                ``benches/loop.sp`` on the tutorial's sizing
                                                                                                                (R11), and loop-7.4 on the schematic of the
                                                                                                                present line driver at tt gives one crossing, a
                                                                                                                settled step and 84.04 deg from both readings.
                                                                                                                Fault ``pm_without_step`` runs ``tests/loop.test``
                                                                                                                with the step check removed.
R13   signoff's LVS does not compare the bodies of    medium    ``mast layout`` reads every ``rppd`` body of    ``tests/layout.test`` layout-4.1 to layout-4.11,
      resistors. A bias resistor drawn with half its            ``bias_gen`` and ``ab_stage`` (RZ) back from    among them layout-4.4 (a body 0.95 % long passes),
      squares passes LVS and doubles the beta                   the GDS, also inside ``line_driver``, and       layout-4.5 (a body 1.05 % long fails on length and
      multiplier's current through 1/R^2.                       compares its width, length and squares with     squares), and layout-4.6 and layout-4.8 (half the
                                                                the netlist within 1 %. A failing check exits   squares fails, in a list of bodies and in a GDS
                                                                with 3 and leaves no GDS.                       drawn from an edited netlist), and layout-6.8 to
                                                                                                                layout-6.12 for RZ. The ``quiescent`` rows are met
                                                                                                                (R2). Closed.
====  ==============================================  ========  ==============================================  ==================================================

Planted faults
--------------

The faults below stand for R3, R4 and R12, for the exchange of IB1 and IB2 that the line driver's architecture lists among its planted faults, and for the removal of the start-up branch. Each patch under ``tests/faults/`` touches ``mast`` only. A fault command runs the tool's own tests or ``make size``, and an entry without a command builds the line driver from the patched tool and must fail its spec row.

Several spec entries that the review asked for could not be shown. With ``ib_swapped`` or ``vbn_off`` applied, ``mast size lv`` refuses to size, so no design is built for a spec row to fail. Without its start-up branch, the extracted line driver still starts in 4.3 to 9.3 us against 100 us, because the K = 4 core leaves its zero-current state through its own subthreshold gain, so row ``startup`` can't fail either. Each of these faults is therefore caught by a command entry, and each miss is listed on ``signoff/pending``. The entries of R3 through ``iq_out``, ``swing`` and ``qc_agreement`` do reach the built line driver, but it meets all three rows. R3 expected the first two to be met, and expected Q_C near 0.45 and a 40 % miss of the third. The three entries are kept and listed on ``signoff/pending`` as ``line_driver:faults:mno_w_halved_iq``, ``line_driver:faults:mno_w_halved_swing`` and ``line_driver:faults:mno_w_halved_qc``, and the fault itself is caught by size-3.1. MND's floor in ``make size`` caught it too until the generator of the operating range, with which MND keeps 54.9 mV at fast_cold with MNO halved, so the entry ``mno_w_halved_sizing`` is listed as ``line_driver:faults:mno_w_halved_sizing``.

``tests/faults/mno_w_halved_built.patch`` makes ``mast size bias`` write MNO at half width into ``ab_stage.spice`` and ``line_driver.spice`` after every check, so the line driver built by ``make size && make layout`` carries it. On that copy, ``signoff sim`` of ``quiescent`` gives an I_Q of 75.7, 77.3 and 85.5 uA at tt, slow_hot and fast_cold, which is 0.75, 0.76 and 0.73 of the 101.5, 101.4 and 117.2 uA of the unpatched copy. ``signoff sim`` of ``swing`` gives 1.036, 0.946 and 1.067 Vpp, against 1.069, 1.020 and 1.116 Vpp unpatched (R14). ``signoff sim`` of ``qf`` gives Q_C 0.3815 at tt, against 0.3110 unpatched and the predicted 0.3214, an error of 18.7 % that stays under the row's 30 %. ``tests/faults/mno_w_halved_netlist.patch`` halves MNO where ``mast size lv`` writes ``ab_stage.spice``, and ``make size`` on that copy stops in ``mast size bias`` at MND's VDS of 43.2 mV at fast_cold.

The ``signoff run signoff/line_driver.toml`` of 2026-12-25 that gave the figures of Bias generator, section Extracted line driver, caught all nine fault entries that the file then held. Its report names size-3.1, equations-22a, equations-23 and bias-5.1 for the four tool faults, ``loop.test`` for ``pm_without_step``, the two refusals of ``make size`` for ``ib_swapped_sizing`` and ``vbn_off_sizing``, and LVS and DRC of ``ab_stage`` for the layout faults ``out_short`` and ``cut_spacing``, which the table below leaves out.

=======================  =======  ================================  ==================================  ========================================
fault                    finding  patch                             fault command runs                  spec entry through the built design
=======================  =======  ================================  ==================================  ========================================
``mno_w_halved``         R3       MNO drawn with half the width     ``tests/size.test`` size-3.1        through ``mno_w_halved_iq``,
                                  that n times MND asks for                                             ``mno_w_halved_swing`` and
                                                                                                        ``mno_w_halved_qc``
``mno_w_halved_sizing``  R3       MNO drawn at half width in the    ``make size``, which must print     none, no design is built
                                  ``ab_stage.spice`` that           "below the floor of 50 mV" (MND's
                                  ``mast size lv`` writes           VDS at fast_cold in
                                                                    ``mast size bias``)
``mno_w_halved_iq``      R3       MNO written at half width by      none, the line driver is built by   ``iq_out``, still met, so the entry is
                                  ``mast size bias`` after every    ``make size && make layout``        not caught
                                  check
``mno_w_halved_swing``   R3       as ``mno_w_halved_iq``            none, as ``mno_w_halved_iq``        ``swing``, still met, so the entry is
                                                                                                        not caught
``mno_w_halved_qc``      R3       as ``mno_w_halved_iq``            none, as ``mno_w_halved_iq``        ``qc_agreement``, met with an error of
                                                                                                        18.7 %, so the entry is not caught
``vbn_off``              R4       VBN = VTn + VDSsat in             ``tests/equations.test``            none, no design is built
                                  ``mast size lv``                  equations-22a.1                     (``miss:vbn-off-spec``)
``vbn_off_sizing``       R4       as ``vbn_off``                    ``make size``, which must print     none, as ``vbn_off``
                                                                    "below the floor of 50 mV" (MND's
                                                                    VDS at fast_cold, R18)
``ib_swapped``           none     IB1 and IB2 mirror units          ``tests/equations.test``            ``qc`` can't be reached, no design is
                                  exchanged in ``mast size lv``     equations-23.1 to equations-23.5,   built (``miss:ib-swapped-spec``)
                                                                    of which 23.4 and 23.5 check the
                                                                    mirror units
``ib_swapped_sizing``    none     as ``ib_swapped``                 ``make size``, which must print     none, as ``ib_swapped``
                                                                    "operating point at tt did not
                                                                    settle"
``startup_removed``      none     MS1, MS2 and MS3 left out of      ``tests/bias.test`` bias-5.1        ``startup`` is still met
                                  ``bias_gen`` by                   (``-match bias-5.*``, must print    (``miss:startup-removed-spec``)
                                  ``mast size bias``                "==== bias-5.1")
``pm_without_step``      R12      ``pm_deg`` printed without the    ``tests/loop.test``                 none, because the patch touches the loop
                                  step check                                                            bench's own procedure
=======================  =======  ================================  ==================================  ========================================

Second review
-------------

====  ============================================  ========  ==============================================
case  failing case                                  status    rule and where it is kept
====  ============================================  ========  ==============================================
1     A start-up branch too weak at ss and -40 C    closed    ``benches/startup.sp`` and its post step
      leaves the beta multiplier off. I(vddo)                 (``mast::startup::figures`` in
      settles at leakage, the bench measures the              ``lib/mast/startup.tcl``) print ``startup_us``
      time to 10 % of that leakage, prints about              only when I_Q at the end of each ramp lies
      0 us and passes the 100 us limit.                       within 10 % of the ``quiescent`` figure and
                                                              inside 60 to 160 uA. Otherwise nothing is
                                                              printed and the row fails.
                                                              ``tests/startup.test`` startup-1.1 to
                                                              startup-3.6 cover the rule, startup-2.1 to
                                                              startup-2.8 the band and the window. Row
                                                              ``startup`` is met on the extracted line
                                                              driver (2.52, 2.64 and 2.96 us). Start-up at
                                                              ss and -40 C is left to the crossings study.
2     The crossings study runs only ``quiescent``   closed    crossings at ss and 1.14 V (-40 C and 125 C)
      and ``startup``. A driver that just meets               and at ff and 1.26 V, each running ``swing``,
      0.8 Vpp at slow_hot and 1.2 V loses about               ``thd`` and ``loop`` as well as ``quiescent``.
      60 mV of gate drive at 1.14 V and clips                 ``make crossings`` runs them on the extracted
      below 0.7 mA.                                           line driver, and the swing is 1.033 Vpp at ss,
                                                              -40 C, 1.14 V and 0.952 Vpp at ss, 125 C,
                                                              1.14 V (Crossings of the operating range).
3     ``qb_error_pct``, ``qc_error_pct`` and        closed    each error is the magnitude abs(100
      ``qd_error_pct`` with a sign pass the                   (simulated - predicted)/predicted), printed by
      ``max = 30`` rows however far the simulated             the ``qf`` bench. ``tests/qf.test`` qf-1.1 and
      value falls below the prediction.                       qf-1.2 hold the magnitude with the simulated
                                                              value above and below the prediction and at
                                                              errors of 29.9 and 30.1 %. Rows
                                                              ``qb_agreement`` and ``qc_agreement`` are met
                                                              (R5, R1), and ``qd_agreement`` is not (R8).
====  ============================================  ========  ==============================================

Case 2 was checked in part with the sizing alone. ``mast size lv`` estimates the swing that the output pair can carry with the gate drive of its driver nodes at slow_hot. At the default arguments it gives 0.97 Vpp at 1.2 V and 0.90 Vpp when the stage is sized at 1.14 V. Both lie above 0.8 Vpp, but the estimate is first-order and ignores the bias generator, so the crossings must run the swing bench itself.

Findings on the drive
---------------------

The review of the line driver's landing (R14, R15) and the review of the drive fix (R16 to R20) ran the landed netlist and the same netlist with MN4 and MP4 at half width. Their fixes are the release check of ``mast size lv`` and ``mast size bias``, MND's floor, the VBN share of the sigma estimate, the ``drive`` bench and the first stage of the benches (``doc/sizing.rst``, sections Release of node B and Drive bench). The half-width cascode was not taken: the line driver uses MN4 at a tenth of MND with VBN raised by 0.13 V and a damping RC on node B.

====  ========  ==========================================================  ==========================================================
id    severity  fix                                                         test or run
====  ========  ==========================================================  ==========================================================
R14   high      MN4 at ``-cascode 0.1`` with ``-lift 0.13``; the release    ``tests/release.test`` release-1.x (either side of 1.3,
                check refuses a ratio below 1.3, and the swing estimate     both orders), release-4.1 to release-4.3 (the line driver
                takes the levels of the released nodes                      passes, the landed stage reads 0.749 at tt);
                                                                            ``tests/drive.test`` on the landed netlist reads
                                                                            ``out_low_v`` of 0.394 V at tt; ``drive`` stretch rows;
                                                                            rows ``thd`` (R6) and ``swing`` are met at three corners
                                                                            on the extracted line driver, the swing at 1.069, 1.020
                                                                            and 1.116 Vpp from ``signoff sim`` of ``swing`` on
                                                                            2026-12-25, and the step of the ``loop`` bench settles at
                                                                            every corner (R11); the sizing's estimate reads 1.058 Vpp
                                                                            at tt and 0.990 Vpp at slow_hot (Sizing of the low-voltage
                                                                            stage, section Argument checks); swing-3.1 to swing-3.8
                                                                            run the bench on the schematic at tt (1.1066 Vpp, within
                                                                            10 % of the estimate)
R15   medium    clamp diodes on ``in`` and a 5 uA limit in every bench      every bench and ``tests/cases/size/follower.sp``; with the
                with a first stage                                          limit doubled on the schematic at tt, thd-5.2 moves
                                                                            ``thd_db`` from -69.26 to -69.29 dB and swing-3.9 moves
                                                                            ``swing_vpp`` from 1.1066 to 1.1069 Vpp
R16   high      the release check runs at tt, slow_hot, fast_cold and ss    ``mast size bias`` gives a least ratio of 1.71 with the
                at -40 C and 1.14 V, in ``mast size lv`` with the tool's    replica (``make size``, 2026-12-25); release-2.x on
                VBN and in ``mast size bias`` with the replica's            garbled runs
R17   high      a series RC of 10 kohm and 4 pF from node B to vss; the     ``tests/drive.test`` (a ringing netlist reads 117 mV at
                ``drive`` bench kicks followers held at 0.2 to 1.0 V with   0.2 V, the damped one under 1e-7 mV); stretch rows
                0.62 pC at most 0.2 ns a step; the ``swing`` bench reads    ``drive_ring`` and ``drive_held_gm`` at three corners;
                the ripple above 1 MHz in 10 us windows at 1 ns around      ``hf_ripple_mv`` reads 0.113, 0.068 and 0.918 mV at tt,
                both output peaks at the swing found                        slow_hot and fast_cold in the run of R14, under the 1 mV
                                                                            of stretch row ``hf_ripple``; swing-2.1 reads a 1 mV
                                                                            ripple at 59 MHz on a peak as 1.001 mV
R18   high      MND's VDS at fast_cold at least 50 mV, the VBN share of     release-1.4 (49.9 and 50.1 mV), release-4.4 (dI_Q/dVBN
                sigma from dI_Q/dVBN at each corner, and VBN from a         against a follower), bias-4.17 (the floor with the
                copy of MN4 over a resistor, so that it follows MN4 over    replica's VBN). The ``mc`` bench holds row
                the corners; ``mast size bias`` checks the floor again      ``iq_out_mismatch`` with 40 samples at each corner in CI,
                with the replica                                            and ``make mc`` (seed 1, commit 1b0e98b) puts all 1200 of
                                                                            its samples within 60 to 160 uA, with a sigma/mean of
                                                                            0.0595, 0.0473 and 0.0747 at tt, slow_hot and fast_cold
                                                                            and a greatest I_Q of 145.6 uA (Monte Carlo of the line
                                                                            driver). The estimate of 0.0564 misses the fast_cold
                                                                            figure by 32.4 % (``miss:mc-sigma-estimate-fast-cold``).
R19   medium    none beyond R2's                                            ``miss:crossing-ff-125``, ``miss:crossing-tt-125``
R20   medium    MP4 stays as wide as MPD, and no rule covers node A         ``drive`` bench ``out_high_v``
====  ========  ==========================================================  ==========================================================

Findings on the landed drive fix
--------------------------------

A review of commit c13d236 ran its netlists at the worst corners (R22, R23). A fifth case, R21, was found in CI.

====  ==========================================================  ========  ==========================================================
id    failing case                                                severity  fix, and the test or run that covers it
====  ==========================================================  ========  ==========================================================
R21   ``signoff run`` on a clean clone pinned to 2 cores ended    high      Every KLayout run of ``mast`` gets a temporary folder of
      in ERROR in the faults check on ``cut_spacing`` or                    its own through TMPDIR, made fresh under ``build/tmp``
      ``out_short``, because the kit's PCell library writes each            and removed after the run (``mast::layout::klayout``).
      preprocessed module to the temporary folder under a fixed             ``tests/layout.test`` layout-7.1 writes the stage with
      name and deletes it once loaded, and signoff builds the               TMPDIR pointing at a folder in which every
      faults side by side. ``study/layout_race.sh`` (four clones            ``<module>_pre.py`` of the library is a folder,
      laying out the three cells together, three rounds) wrote              layout-7.2 shows KLayout alone failing on the same
      30 of 36 layouts on c13d236, each failure a                           script there, and layout-7.3 shows the private folder
      FileNotFoundError on a ``*_pre.py`` module.                           gone after the run. ``study/layout_race.sh`` on the
                                                                            fixed tree: see ``doc/layout.rst``, section Temporary
                                                                            folders.
R22   With ``out`` held at 0.9 to 1.05 V, MPO sources 0.7 to      high      A series RC from node A to vdd, RA of 10 kohm of ``rppd``
      0.8 mA and MPD sits at a VDS of 24 to 32 mV. A current                and MCA of four pmos gate capacitors of 9.33 um square,
      pulse of about 0.6 pC into ``out`` starts a ring at 43 to             4 pF in all (``-ra 10k -ca 4p``), drawn in ``ab_stage``
      50 MHz with a Q of about 12 at fast_cold and up to 49 at              and covered by the resistor check. MC is split into four
      ff, -40 C, 1.26 V with ``res_wcs``, and with mismatch some            devices of 9.06 um square, each within the model's
      held instances still ring 19 us later. The ``drive``                  range. The ``drive`` bench kicks followers held at 0.2,
      bench's 1 mV step on the reference hardly excited this                0.3, 0.95 and 1.0 V with 0.62 pC, reads the ring 1 to
      mode and read 6.5e-8 mV.                                              1.5 us after the pulse and prints
                                                                            ``held_gm_db`` from Tian's probe at ``out``, held by the
                                                                            stretch row ``drive_held_gm`` (at least 10 dB).
                                                                            ``tests/drive.test`` drive-5.1 and drive-5.2 show
                                                                            c13d236 at 2.28 dB (fast_cold) and 0.67 dB (ff, -40 C,
                                                                            1.26 V, ``res_wcs``), drive-5.4 the review's trial RC
                                                                            at 13.37 and 11.83 dB, and drive-5.5 compares the Q of
                                                                            the kicked ring with the peak of the ac run (8.46
                                                                            against 8.41 at fast_cold). ``tclsh
                                                                            study/held_mismatch.tcl -jobs 5 -fresh`` (40
                                                                            mismatch samples at ff, -40 C, 1.26 V with each of
                                                                            ``res_wcs`` and ``res_bcs``, sizing of b4c4af6, the
                                                                            six-follower bench of 1808efa run to 3 us, 1336 s)
                                                                            left none of the 480 held outputs ringing above 0.01
                                                                            mV 2.5 us after the pulse (largest 9.9e-8 mV) and a
                                                                            least held margin of 11.61 dB. The same study on
                                                                            c13d236 with one sample (``-samples 1 -netlist
                                                                            tests/cases/drive/c13d236.spice``, four-follower
                                                                            bench) reads 6.53 mV at 0.95 V with ``res_wcs``.
R23   The replica gives VBN 26 mV under its target at             high      MN4's W/L is 0.07 times MND's, on a length of 1 um (0.42
      fast_cold, so MND sits at 64 mV and I_Q moves 0.21 uA per             um by 1 um, ``-cascode 0.07 -lcascode 1u``), and its copy
      mV of VBN, against the tool's 0.091 at its own VBN. Over              MRN follows, so the sigma of VBN falls from 20.3 to 8.5
      100 mismatch samples at fast_cold I_Q has a mean of 118.5             mV. ``-lift`` is 0.11 V, which keeps the least release
      uA and a sigma of 10.6 uA (mean + 3 sigma 150.4 uA), and              ratio at 1.50 (tool) and 1.78 (generator) and MND at
      over 400 the greatest is 159.3 uA with MND at 29 mV. MN4              66.3 mV at fast_cold with the replica. ``mast size lv``
      and MRN are 0.21 um by 0.35 um.                                       and ``mast size bias`` read dI_Q/dVBN at the replica's
                                                                            VBN and simulate VBN 3 sigma low (121.6 uA at fast_cold
                                                                            with the generator). ``tests/bias.test`` bias-7.1 holds
                                                                            the slope within 20 % of a follower with a source in
                                                                            series with VBN on the built line driver (-0.214
                                                                            against -0.201 uA/mV). 300 samples at fast_cold give a
                                                                            mean of 117.3 uA, a sigma of 8.82 uA and a mean + 3
                                                                            sigma of 143.8 uA (``doc/sizing.rst``, section
                                                                            Mismatch).
====  ==========================================================  ========  ==========================================================

Findings on the generator for the operating range
-------------------------------------------------

R24 is the plan's finding on the budgets over the operating range, which the crossings study of commit 702997a reproduced. The generator that mends it was then reviewed by a reviewer with no part in it, who read the plan's bias section and commits 502be8e and d33d61b and worked the worst crossings through the schematic netlists with runs of their own, mismatch samples included (R25 to R31).

====  ==========================================================  ========  ==========================================================
id    failing case                                                severity  fix, and the test or run that covers it
====  ==========================================================  ========  ==========================================================
R24   At code 8 the generator of commit 702997a (``rppd`` alone)  high      The core's resistor is ``rppd`` and ``rsil`` in series,
      gave I_Q of 170.96 and 184.19 uA and 246.27 and 263.71 uA             half and half, MR holds one unit of the stage's mirror,
      in all at ff, 125 C with ``res_bcs`` at 1.14 and 1.26 V,              cascodes on VBN hold MN1 and MN2 at one drain voltage, and
      222.99 uA in all at tt, 125 C with ``res_bcs``, and 65.49             code 8 delivers 0.94 of I_B (Bias generator, section Study
      uA at ss, -40 C, 1.14 V with ``res_wcs``, where 6 of 40               over the operating range, with its six attempts). Over 18
      mismatch samples fell under 60 uA (``make crossings``).               points of the schematic I_Q runs from 72.3 to 148.9 uA,
      The generator drew 27.38 uA at ff, 125 C, 1.26 V. In the              the total reaches 206.8 uA and the generator 17.89 uA.
      bias study the current of MR of that circuit rises by 55 %            ``mast size bias`` holds the budget and the gm/ID bound at
      from -40 C to 125 C at tt.                                            ff, 125 C, 1.26 V with ``res_bcs``, ss, -40 C, 1.14 V with
                                                                            ``res_wcs`` and ff, -40 C, 1.26 V with ``res_wcs``
                                                                            (bias-1.6, bias-3.6). The rows ``iq_out_range``,
                                                                            ``idd_total_range`` and ``bias_budget`` run ``quiescent``
                                                                            at -40 C and 125 C with 1.14 V and 1.26 V at each corner,
                                                                            and ``make crossings`` covers the rest.
R25   The new netlist could not be drawn: ``mast layout -cell     high      ``mast layout`` reads ``rsil``, draws each chain of
      bias_gen`` exited 2 on the first ``rsil`` line, the cell              resistor segments as a strapped meander whose two ends
      table had no place for MN1C and MN2C, and the resistor                alone are routed, and checks every drawn body of both
      check knew ``rppd`` only.                                             kinds against the netlist (``doc/layout.rst``). MN1C and
                                                                            MN2C sit in the support stack, and the core pair is
                                                                            crossed over as many rows as its fold length needs.
                                                                            ``tests/layout.test`` layout-10.1 to layout-10.9 hold the
                                                                            parser, the chains and the check. The ``rsil`` segments
                                                                            are up to 60 um long, because each is a Verilog-A model in
                                                                            every transient. ``signoff run`` passes DRC and LVS of the
                                                                            three cells, and ``line_driver`` is 18430 um2.
R26   ``mast size bias -centre 0.925`` refused the generator for  high      Every op of the generator alone must balance both core
      drawing 33.9 uA at ss, -40 C, 1.14 V. Its op with KLU had             branches within 1 % (MP1 against MN2 and MS2, twice MP2A
      p1 at -7.9 mV, 9.11 uA in MP1 and 0.34 uA in MN2, and VBN             against MN1). An op that does not is run again with the
      at 0.913 V, a point that breaks the current balance at p1.            default solver, and the tool refuses the generator when
      The same deck without KLU gives 11.28 uA. With ``-budget              that does not balance either. ``tests/bias.test`` bias-3.9
      40u`` the tool took the false point.                                  holds the 1 % bound in either branch and refuses the false
                                                                            point's currents.
R27   With 200 mismatch samples at ff, 125 C, 1.26 V with         medium    ``make crossings`` draws its 40 samples of ``quiescent``
      ``res_bcs`` the mean I_Q was 148.46 uA with a sigma of                at ``ff_hot_high`` as well. The core's share of the sigma
      5.56 uA, and 6 samples lay above 160 uA (164.19 uA at seed            (3.19 % of MR's current with the core's devices alone) is
      171), one with a total of 222.96 uA. At ss, -40 C, 1.14 V             not reduced, because more area in MN1 and MN2 at the same
      with ``res_wcs`` none of 200 fell under 60 uA (least 60.53            gm/ID needs more current or a length beyond the 8 um of
      uA). ``-centre 0.925`` left one sample out at each end.               the tables. ``make crossings`` of commit fab4557 drew 40
      The flattened generator moved the high end of I_Q from ff,            samples at ``ff_hot_high`` with a mean of 147.99 uA, a
      -40 C to ff, 125 C, where no mismatch run was made.                   sigma of 5.29 uA and a greatest of 159.44 uA, so none lay
                                                                            outside, and put one of 40 at ``ss_cold_low`` under 60 uA
                                                                            (59.79 uA), listed as ``miss:crossing-ss-cold-low-mc``.
                                                                            The reviewer's 200 samples stay listed as ``miss:iq-hot-
                                                                            mismatch``.
R28   MN1C works at a VDS of 36 mV against a saturation voltage   medium    The cascodes stay as drawn, and the section Circuit of
      of 182 mV at ff, 125 C, 1.26 V, and MN1C or MN2C leave                Bias generator says that MN1C leaves saturation at 125 C.
      saturation at every point at 125 C and at ff, 27 C with               MR's current still moves by only 2.2 % from 1.14 V to 1.26
      ``res_wcs``. The gate of MN1 falls to 0.341 V there, under            V at ff, 125 C, against 3.3 % without the cascodes. The
      the two saturation voltages of MN1 and MN1C.                          tool prints no headroom of the cascodes, and this part
                                                                            stays open.
R29   With a source of -100 mV between VBN and the cascodes'      low       MS3 senses VBN in place of n1, so the start-up branch
      gates, the op at ss, -40 C, 1.14 V settled with 23 pA in              stays on until the cascodes can conduct. The reviewer's
      the core, n1 at 0.388 V and s1 at 0.068 V, so the start-up            trial of this gave 76.28 uA with the same -100 mV source
      branch was off and I_Q 49.6 uA. MS2 carried 0.77 % of the             and left the 1 us and 1 ms ramps unchanged. The tool
      core current at ff, 125 C, 1.26 V and up to 1.01 % in the             checks MS2 under 1 % of the core current at every point it
      mismatch samples, and the tool checked it at tt only.                 runs (bias-3.7, bias-5.1). Row ``startup`` is met on the
                                                                            extracted line driver at the three corners (0.88 to 2.02
                                                                            us, ``signoff run`` of commit c867fa3) and at every
                                                                            crossing of ``make crossings`` of commit fab4557, whose
                                                                            ``startup`` bench integrates with gear and has 1 kohm in
                                                                            the first stage's clamp, because its 1 us ramp lost its
                                                                            time step at two crossings.
R30   2 of 200 mismatch samples at ff, -40 C, 1.26 V with         low       Open. The units are sized for the nominal point with a 5 %
      ``res_wcs`` put gm/ID of MP2A above 12 (12.09), and one at            margin on the NMOS side and 15 % on the PMOS side, not for
      ss, -40 C, 1.14 V (12.01). The nominal largest is 11.62.              a -3 sigma point, and the miss is listed as ``miss:gmid-
                                                                            mismatch``.
R31   The plan's budget note says that ``mast size bias`` holds   low       ``signoff/pending`` now holds the present figures (section
      the generator at the three locked corners, and the rows               Open findings). The plan lies outside the project and is
      ``miss:crossing-ff-125``, ``miss:gmid-ss-cold`` and                   not changed here, and the trim range of 0.68 to 1.28 of
      ``miss:crossing-ss-cold-low-mc`` of ``signoff/pending``               code 8 is unchanged.
      carried the figures of the earlier generator. With code 8
      at 0.94 of I_B, code 15 gives 1.20 of I_B, not the plan's
      130 %.
====  ==========================================================  ========  ==========================================================

Open findings
-------------

Every test that the review asks for R9, R12 and R13 exists, and the ``startup`` bench settles case 1 of the second review, so these findings are closed. The ``thd`` bench with its FFT tests closes R6, row ``pm`` on the extracted line driver closes R11, and row ``qb_agreement`` with the ``gmout`` bench closes R5. The error magnitude of the ``qf`` bench, held by qf-1.1 and qf-1.2, closes case 3. The crossings study closes case 2. The generator of the operating range closes R2 and R24 at every crossing without mismatch, and R24 stays open for one mismatch sample at ss, -40 C, 1.14 V (``miss:crossing-ss-cold-low-mc``). R27, R28 and R30 stay open in part. The spec entries of R4, of the exchange of IB1 and IB2 and of the removed start-up branch can't be shown, and their misses are listed under ``miss:*``. The entries of R3 through ``iq_out``, ``swing`` and ``qc_agreement`` reach the built line driver and are not caught, so they stay listed under ``line_driver:faults:*``. The ``qf`` bench that R8 asks for is built, and row ``qd_agreement`` stays open because the stage is asymmetric, not because of the point at which Q_D is measured. The ``trim`` bench closes R7, the ``mc`` bench closes R1, and the CI run timed on two cores closes R10. Every other finding stays open on the rows below.

=====================  ==================================================  ============================================
finding                open part                                           row of signoff/pending
=====================  ==================================================  ============================================
R24                    mismatch samples of I_Q at ss, -40 C, 1.14 V with   ``miss:crossing-ss-cold-low-mc``
                       ``res_wcs``
R27                    the high end of I_Q under mismatch at ff, 125 C,    ``miss:iq-hot-mismatch``
                       1.26 V, where the reviewer's 200 samples put 6
                       above 160 uA
R28                    the cascodes below saturation at 125 C, which       ``miss:cascode-headroom``
                       ``mast size bias`` neither prints nor checks
R30                    gm/ID of the multiplier under mismatch              ``miss:gmid-mismatch``
R3                     entries through ``iq_out``, ``swing`` and           ``line_driver:faults:mno_w_halved_iq``,
                       ``qc_agreement``, which the built line driver with  ``line_driver:faults:mno_w_halved_swing``,
                       MNO halved still meets                              ``line_driver:faults:mno_w_halved_qc``
R4                     spec entry of ``vbn_off``, which no built design    ``miss:vbn-off-spec``
                       can show
``ib_swapped``         spec entry ``qc`` of ``ib_swapped``, which no       ``miss:ib-swapped-spec``
                       built design can show
``startup_removed``    spec entry ``startup`` of ``startup_removed``, met  ``miss:startup-removed-spec``
                       without the start-up branch
R8                     row ``qd_agreement``, missed at tt by 546.4 %       ``line_driver:spec:qd_agreement``
                       because the stage is asymmetric and HD2 rules its
                       open-loop THD
=====================  ==================================================  ============================================
