Sizing of the low-voltage stage
===============================

``mast size lv`` sizes the low-voltage adaptive-load stage of "Design guidelines of CMOS class-AB output stages: a tutorial" (section 4.2, Fig. 8) from the device tables of ``mast char``. It then closes the operating point in ngspice, because the square law does not hold at the lengths used here.

Circuit
-------

The cell ``ab_stage`` holds the devices below. The reference of the IB1 and IB2 mirror is not part of the cell. It belongs to the bias generator, and the benches and the sizing model it with one diode-connected PMOS fed from an ideal current.

===========  ==============================  ==========================================
device       nets (drain gate source bulk)   role
===========  ==============================  ==========================================
MI           mir in vdd vdd                  input, drives the M1 to M3 mirror
M1, M2, M3   mir mir vss, a mir vss, b mir   mirror; M2 sinks node A, M3 sinks node B
MPD, MP4     dp a vdd, a vbp dp              adaptive load of node A (gate of MPO)
MND, MN4     dn b vss, b vbn dn              adaptive load of node B (gate of MNO)
MPO, MNO     out a vddo, out b vss           output pair; only MPO sits on ``vddo``
MB1, MB2     a vbm vdd, b vbm vdd            IB1 into node A, IB2 into node B
RZ, MC       b bz vss, vss bz vss vss        damping RC of node B (``rppd`` and an nmos
                                             gate), only with ``-rz`` and ``-cz``
===========  ==============================  ==========================================

Ports are ``in out vdd vddo vss vbn vbp vbm``.

First cut
---------

The currents follow equations (23) to (26): I_B = I_Q/(n alpha), IB1 = (1 - alpha) I_B, IB2 = (1 + alpha) I_B. With ``-original`` IB1 = I_B and M2 is (1 + alpha) times as wide as M3, as in equation (A.1).

* MNO and MPO are sized for I_Q at the quiescent saturation voltage ``-vov`` (0.12 V), read as 2/(gm/ID) from the tables at tt and 27 C.
* MND and MPD take whole fingers of the output device's unit finger, so n is a finger count. MP4 equals MPD. MN4 is ``-cascode`` times as wide as MND (default 1) and at least 0.15 um wide.
* MI is gamma times the beta of MND, equation (7), with the NMOS and PMOS beta per square of the tables.
* VBN = VTn + 2 VDSsat and VBP = VDD - abs(VTp) - 2 VDSsat, equation (22), with VDSsat at the current density of MND and MPD. VBN is raised by ``-lift`` (default 0), which gives a narrow MN4 the gate voltage it needs and leaves MND its drain voltage.
* With ``-rz`` and ``-cz``, RZ is one ``rppd`` body of 0.5 um width and MC a square nmos gate of ``-cz`` at 12.2 fF/um2, the inversion capacitance read from an ac run of a 4 um by 4 um device at tt.
* M1 to M3 and the IB mirrors run at the saturation voltage ``-vovm`` (0.2 V) and are widened where the mismatch budget needs area. The budget keeps the estimate of sigma(I_Q)/I_Q under ``-sigma`` (0.06). It counts the factor 1/(2 alpha) on M2 against M3 and on IB2 - IB1, and the MND to MNO and MPD to MPO pairs without it. The coefficients are 3.9 mV um (NMOS) and 2.2 mV um (PMOS).

The output pair and its drivers share ``-lout`` (default 1 um) and the mirrors ``-lmirror`` (default 4 um). Any length that the tables hold is sized. A short output length moves n_N and n_P away from n, which the closed operating point absorbs, and its effect on stability is judged by the rule below.

Closing the operating point
---------------------------

One ngspice op of the stage runs with ideal I_B, VBN and VBP, the output held at mid-supply by a source, and the input servoed until that source carries no current. The servo's gain of 10 V/uA leaves at most 0.1 uA in the source, and an op that leaves more than 1 % of I_Q there is refused as not settled. The tool reads the effective ratios n_N = I_NO/I_ND and n_P = I_PO/I_PD and scales I_B, by a secant on I_Q, until I_Q lies within 2 % of ``-iq``. Where I_B moves by more than 10 %, the mirrors are sized again at the new density and the loop runs once more. The same op then runs at tt, slow_hot and fast_cold with the bias of equation (22) at that corner, as the replicas of the bias generator would give it.

The quality factors are predicted with equation (35) at n and at the effective ratio n_eff = 2/(1/n_N + 1/n_P), which follows from I_Q = 2 alpha I_B/(1/n_P + 1/n_N).

Mirror poles and stability
--------------------------

In the follower the stage sits inside its own Miller loop, which crosses unity gain near G_Mout/(2 pi C_L) whatever C_C and R_C are. The gate nodes of the output pair (A for MPO, B for MNO) are the input sides of current mirrors of ratio n, and the node of M1 feeds both. Their poles therefore lie near the stage's unity-gain frequency and decide whether the follower settles.

``mast size lv`` predicts them from the small-signal parameters that the kit's PSP model reports in the operating point of every corner (gm, gmb, gds, intrinsic cgg and cdd, junction cjd and the overlaps cgsol and cgdol, which cgg and cdd leave out).

======================  =====================================================================
quantity                prediction
======================  =====================================================================
node A conductance      g_A = (gm_PD (gm_P4 + gds_P4) + gds_PD gds_P4)/(gm_P4 + gds_P4 + gds_PD)
                        + gds_M2 + gds_MB1, with gm_P4 including gmb
node A capacitance      gate totals of MPO and MPD, drain totals of M2, MB1 and MP4
node B                  the same with MND, MN4, MNO, M3 and MB2
mirror node             gm_M1 + gds_M1 + gds_MI against the gates of M1 to M3 and the
                        drains of M1 and MI
G_Mout                  gm_MI/g_M (gm_M2 gm_PO/g_A + gm_M3 gm_NO/g_B), output held
f_u                     G_Mout/(2 pi C_L) with C_L = ``-cl``
lag                     phase of G_Mout(f_u) against its DC value: the mirror node's pole in
                        series with the paths through A and B in parallel, each path weighted
                        by its share of G_Mout
======================  =====================================================================

The first term of g_A is the adaptive load: MPD near the edge of triode has a large gds, and its drain node divides the current between MP4 and MPD's own output conductance. With the damping RC, 1/RZ is added to g_B for the poles and f_u, because RZ loads node B above 1/(2 pi RZ CZ). G_Mout at DC sees no RC, and the tool prints and writes both (``gmout`` near f_u and ``gmout_dc``).

The stability rule is that the lag stays within 40 degrees at every corner. It comes from the calibration grid of the sizing study below, in which every point within the rule kept a margin of at least 39 degrees in the loop broken at the stage output, while points beyond it fell to 2.4 degrees. The tool prints f_A, f_B, the mirror node pole f_M, G_Mout, f_u and the lag at tt, slow_hot and fast_cold, then one verdict line, for example::

   stability: the mirror poles take 37.4 degrees at G_Mout/(2 pi C_L) at fast_cold, the rule allows 40; the follower is expected to settle at 50 pF without a load resistor

A sizing beyond the rule is still written and exits with 0, with the verdict that the follower is expected to oscillate, so that studies can sweep across the rule. ``line_driver.param`` holds ``f_a``, ``f_b``, ``f_mir``, ``gmout``, ``f_u`` and ``lag`` for each corner (suffixes ``_tt``, ``_slow_hot``, ``_fast_cold``), the worst lag as ``stability_lag``, the rule as ``stability_rule`` and the verdict as ``stable``. ``-cc`` and ``-rc`` (defaults 4 pF and 500 ohm) are written there and to ``build/size/miller.spice`` for the benches.

Release of node B
-----------------

When ``in`` rises to the supply, M3 stops sinking, and IB2 flows into MN4 and MND. Node B then rises and gives MNO its full gate drive only if IB2 exceeds what MN4 can carry with its gate at VBN. With MN4 as wide as MND, MN4 carries about four to six times its quiescent alpha I_B there, more than the (1 + alpha) I_B that IB2 brings, so node B holds and the line driver can't sink its load (design review R14 and R16).

``mast size lv`` therefore simulates the release at four points: tt, slow_hot and fast_cold at ``-vdd``, and ss at -40 C with 0.95 times ``-vdd`` (1.14 V), named ``ss_cold_low``. One deck a point holds three copies of the stage under the ideal bias of that point.

==========  ===============================================================================
copy        condition and reading
==========  ===============================================================================
forced      ``in`` at the supply, ``out`` at the swing's lower end, node B forced to the gate
            voltage at which a copy of MNO carries the peak load current (``-swing``/2 over
            ``-rl``) with that drain voltage; the ratio of IB2 to MN4's current
sink        ``in`` at the supply, ``out`` at the swing's lower end, node B free; its level
source      ``in`` at 0, ``out`` at the swing's upper end, node A free; its level
==========  ===============================================================================

A ratio below 1.3 at any point is refused with exit 3, naming the point and both currents. ``mast size bias`` runs the same decks with the bias generator at code 8 in place of the ideal bias, so the replica's VBN and the generator's IB2 are judged as well, and refuses in the same way. It also checks MND's floor below with the replica's VBN, in a quiescent op of the stage with the generator. The swing limit is taken from the levels that the free nodes reach at slow_hot, as the gate drive of MNO and MPO above their threshold, and a limit below ``-swing`` is refused.

The quiescent VDS of MND at fast_cold must be at least 50 mV. Below it I_Q follows VBN steeply, and the mismatch of the VBN replica and of MN4 reaches I_Q (R18). Each corner's op is followed by a DC step of VBN by 5 mV, and the estimate of sigma(I_Q)/I_Q adds the largest VBN share over the corners, the magnitude of dI_Q/dVBN times the sigma of VBN (MN4 and its copy in ``bias_gen``, which makes VBN, each 3.9 mV um over the square root of its area) over I_Q, to the share of the mirrors and driver pairs.

A released node B is a node of high impedance, because MN4 then carries a fixed current and MND sits deep in triode. With ``out`` held near the sink limit, the stage then rings at about 52 MHz for every Miller network (R17). The damping RC (RZ in series with MC from node B to vss) makes node B resistive above 1/(2 pi RZ CZ), which settles the released state and also lifts the local margin of the narrow cascode in the quiescent state.

``tests/release.test`` holds the checks either side of their limits (a ratio of 1.299 and 1.301, two points in both orders, 49.9 and 50.1 mV, a swing 1 mV either side), garbled runs, the arguments, and two second simulations: the free node B sits above the forced level wherever the ratio exceeds 1, and below it on the landed stage (ratio 0.749 at tt), and dI_Q/dVBN at tt agrees with a follower that the tool did not write within 20 % (-0.164 against -0.168 uA/mV).

Mismatch
--------

The line driver's schematic was run with 40 mismatch samples at tt and at fast_cold outside CI (``signoff sim signoff/line_driver.toml quiescent --schematic --samples 40``, seeds 1 to 40, the kit's mismatch libraries, code 8) on 2026-12-25.

=========  ===========  ==========  ==========  ==========  ===============
corner     mean I_Q uA  sigma uA    sigma/mean  least uA    greatest uA
=========  ===========  ==========  ==========  ==========  ===============
tt         100.8        6.4         0.063       84.8        115.7
fast_cold  117.2        10.3        0.088       93.2        140.8
=========  ===========  ==========  ==========  ==========  ===============

Every sample lies inside 60 to 160 uA, and sigma/mean is under the 0.10 of the stretch row ``iq_sigma`` at both corners. The tool's estimate is 0.064. With the earlier VBN replica (a diode of 0.18 um by 1 um) and ``-lift 0.11``, MND sat at 41.6 mV at fast_cold, and the same run gave 99.0 to 157.5 uA with a sigma/mean of 0.101 there.

Drive at two crossings
----------------------

``tclsh study/drive_crossings.tcl -jobs 2 -fresh`` runs the ``quiescent`` and ``drive`` benches on the schematic line driver at two points of the operating range outside the locked corners. The run of 2026-12-25 (14 s) gave:

==================================  ======  =========  ========  ===========  ============  =========
crossing                            I_Q uA  total uA   bias uA   out_low_v V  out_high_v V  ring_mv
==================================  ======  =========  ========  ===========  ============  =========
ss, -40 C, 1.14 V, ``res_wcs``      65.3    97.1       11.6      0.039        1.084         6e-8
ff, 125 C, 1.26 V, ``res_bcs``      180.0   258.7      27.4      0.068        1.190         8e-8
==================================  ======  =========  ========  ===========  ============  =========

The drive figures hold at both crossings. At ff, 125 C and 1.26 V, I_Q, the total and the bias current exceed 160, 220 and 20 uA, as the bias study found at 1.2 V (``doc/bias.rst``), and the miss is listed on ``signoff/pending``. ngspice warns of a singular matrix during the transients of the drive bench there, and the study script prints those figures all the same.

Stage loop bench
----------------

``benches/stage_loop.sp`` holds ``ab_stage`` with ideal bias as in the stage bench, the first stage of 100 uA/V into 1 Mohm (current-limited to 5 uA and clamped to the rails by two diodes, as in the stage bench), the Miller network of ``miller.spice`` and 50 pF without a load resistor. Two Tian probes each take a voltage and a current injection in ac from 10 Hz to 1 GHz at 100 points a decade. The first (``vloop``) breaks only the outer loop at the first stage's input. The second (``vlocal``) breaks every loop at the stage output, the Miller loop included. The same deck then runs a 10 mV step at 0.2 us to 3.2 us. The post step ``benches/post.tcl loop`` reads the three files that the deck writes and prints the figures below.

=================  ====================================================================
figure             meaning
=================  ====================================================================
``crossings``      unity-gain crossings of the outer loop
``gain_db``        outer loop gain at 10 Hz
``ugf_mhz``        last unity-gain crossing
``pm_deg``         180 degrees plus the unwrapped phase at the last crossing, printed only
                   for one crossing and a settled step
``gm_db``          gain margin where the phase next reaches -180 degrees, printed only
                   where it does inside the sweep
``ring_mv``        peak to peak of v(out) over the last microsecond of the step
``pm_local_deg``   margin of the loop broken at the stage output, taken modulo 360 degrees
=================  ====================================================================

The step has settled when ``ring_mv`` is under 1 mV. A missing, garbled or short output file makes the post step exit with 1 and print nothing. The rows ``stage_pm`` (at least 65 degrees), ``stage_ring`` (at most 1 mV) and ``stage_pm_local`` (at least 40 degrees) are stretch rows on ``ab_stage``. ``tests/loop.test`` runs the bench on the landed tutorial sizing, which must print no ``pm_deg``, and on behavioural stages of known loop gain.

Drive bench
-----------

``benches/drive.sp`` checks that ``line_driver`` (trim code 8, every supply at ``vdd``) reaches both ends of its swing into 500 ohm and stays quiet there. It holds three copies of the cell. The first has a source on ``in``, swept from 0 V to ``vdd`` in 10 mV steps, and 500 ohm from ``out`` to an ideal mid-supply source. The other two are followers with the first stage of the quiescent bench (100 uA/V into 1 Mohm, limited to 5 uA and clamped to the rails), the Miller network of ``miller.spice`` and 500 ohm in parallel with 50 pF to mid-supply. Their references hold ``out`` at 0.3 V and at 0.9 V, near the sink and source limits, and step by 1 mV at 1 us. The transient runs to 4 us at most 1 ns a step, so that a ring near 50 MHz is resolved, and saves only the three outputs. The deck prints the figures below and needs no post step.

=================  ====================================================================
figure             meaning
=================  ====================================================================
``out_low_v``      least v(out) of the swept copy
``out_high_v``     greatest v(out) of the swept copy
``held_low_v``     mean v(out) of the follower held at 0.3 V over the last microsecond
``held_high_v``    mean v(out) of the follower held at 0.9 V over the last microsecond
``ring_low_mv``    peak to peak of v(out) of the follower held at 0.3 V over the last
                   microsecond
``ring_high_mv``   the same at 0.9 V
``ring_mv``        the larger of ``ring_low_mv`` and ``ring_high_mv``
=================  ====================================================================

A follower that can't reach its held point sits at its limit with the first stage clamped, so its ring figure says nothing about the released state. ``held_low_v`` and ``held_high_v`` show whether it did. The stretch rows ``drive_out_low`` (at most 0.2 V), ``drive_out_high`` (at least 1.0 V) and ``drive_ring`` (at most 1 mV) are on ``line_driver``.

``tests/drive.test`` runs the bench at tt on the schematic netlists of ``tests/cases/drive``. ``ringing.spice`` is the landed line driver with MN4 at 0.2 um and VBN lifted by 0.11 V, which releases node B, and ``damped.spice`` adds 5 kohm of ``rppd`` and an NMOS gate capacitor in series from node B to ``vss``. ``landed.spice`` is the landed line driver, and ``high_ring.spice`` is a behavioural stage that injects 0.1 mA at 50 MHz into ``out`` only above mid-supply, so that ``ring_mv`` is also checked with the larger figure at the high held point. That run gave the figures below.

===============  =============  ==============  =============  ==============  =============  ==============
netlist          out_low_v V    out_high_v V    held_low_v V   held_high_v V   ring_low_mv    ring_high_mv
===============  =============  ==============  =============  ==============  =============  ==============
ringing          0.047          1.139           0.303          0.903           111.9          < 1e-6
damped           0.047          1.139           0.303          0.903           < 1e-6         < 1e-6
landed           0.394          1.139           0.394          0.903           < 1e-5         < 1e-6
===============  =============  ==============  =============  ==============  =============  ==============

The ringing case oscillates near 52 MHz at the low held point, and the test requires more than 1 mV there, less than 1 mV for the damped case and less than 0.2 V of ``out_low_v`` for both. The landed line driver stops at 0.394 V, so its follower never reaches 0.3 V.

Argument checks
---------------

========================================================  ==========================================
check                                                     refusal
========================================================  ==========================================
alpha outside (0, 1), n or gamma not positive,             exit 2, the argument named
I_Q not positive, a value that does not parse
an unknown option or one without a value                  exit 2
a missing or unreadable table                             exit 2, the path named
alpha with no IB1:IB2 ratio of whole mirror units          exit 2
up to 40 units that keeps alpha within 1 %
MNO or MPO unable to deliver the peak load current at     exit 3, the current available and the
the swing's end with the gate drive its driver node can   swing limit
reach, at slow_hot (``-swing``, default 0.8 Vpp)
VBN or VBP leaving MND or MPD no drain voltage            exit 3
a supply above 1.65 V, the gate-source rating of the      exit 2, checked after the headroom
thin-oxide devices ("SG13G2 Process Specification",
sections 2.1 and 2.2)
``-cc`` or ``-rc`` not positive (ngspice refuses 0 ohm)   exit 2
an op that does not hold the output at mid-supply         exit 3, the current left in the source
I_Q not within 2 % after 8 ops                            exit 3, the last I_Q
``-cascode`` outside (0, 1], ``-lift``, ``-rz`` or        exit 2
``-cz`` negative, ``-rz`` without ``-cz`` or the reverse
MN4 below 0.15 um                                         exit 3
a release ratio below 1.3 at any of the four points       exit 3, the point and both currents
MNO unable to carry the peak with its gate at the supply  exit 3
MND's VDS at fast_cold below 50 mV                        exit 3
a released swing limit below ``-swing``                   exit 3, both free levels
========================================================  ==========================================

``tests/size.test`` (size-5.x) and ``tests/arguments.test`` hold a case for each refusal, with the borderline values of alpha (0.001 and 0.999), a table cut short and the two refusals of the closure. At alpha 0.001 an earlier rule took one unit for both IB1 and IB2, which would have set I_Q to zero, and the mirror units now have to keep alpha itself.

The first swing check, before the closure, is a first-order estimate from the tables' VT and beta with each driver node a saturation voltage from its rail. The second takes the levels that the released nodes reach. The swing row of the specification is judged by the line driver's own bench, which is not built yet.

Sizing study
------------

The study below was run on the sizing before the release of node B was built, with MN4 as wide as MND, no lift and no damping RC, and with the first stage limited at 0.6 uA. It has not been rerun since, so its tables hold neither the release ratio, nor ``ring_mv`` at the drive limits, nor MND's VDS, nor the VBN share of sigma, and its figures are those of that sizing.

``make study`` runs ``study/sizing.tcl``. It sizes every point with ``mast size lv`` in its own folder under ``build/study/points``, runs the stage loop bench on the point's schematic at tt, slow_hot and fast_cold, and writes the tables below to ``build/study/tables.rst`` and the figures to ``doc/figures``. It reuses a point whose arguments, tool and tables are unchanged, and ``-fresh`` clears ``build/study`` first. Every figure of this section comes from one run of ``tclsh study/sizing.tcl -jobs 8 -fresh`` on 2026-12-25, after the servo change of the closure, which took 2 min 37 s on 8 cores.

The line driver's point is alpha 0.5, n 15, gamma 3, ``-lout 0.35u``, ``-vov 0.12``, ``-lmirror 2u``, ``-vovm 0.25``, ``-cc 6p`` and ``-rc 500``. Each sweep changes one argument of it, and the extremes are taken over the three corners. A PM of "-" means that the outer loop crossed unity more than once or that the step still rang by 1 mV or more at some corner. The local PM is the margin of the loop broken at the stage output, Q_D is the prediction of equation (35c) with the effective ratio, the sensitivity of I_Q to a mirror error is 1/(2 alpha) (R1), sigma is the tool's estimate of sigma(I_Q)/I_Q, and the area is the sum of W L over the stage's devices.

Stability decides the point. The driver-node pole f_A falls with n and with the output length, and G_Mout/(2 pi C_L) hardly moves, so f_A crosses it near n = 25 (``poles_n.png``). With n = 50 the local margin falls to 7.7 degrees, and with L = 1 um to 27 degrees. Within that limit the choices are:

* n 15 is the largest ratio whose worst lag stays inside the rule with room. n 20 is beyond it (53 degrees), and n 12 raises Q_C from 0.323 to 0.403 against the limit of 0.45.
* alpha 0.5 halves the sensitivity of the tutorial's 0.2 and gives a measured Q_C of 0.323. A larger alpha also raises the local margin (``quality_alpha.png``), but alpha 0.6 brings Q_B below the 2 of the stretch row ``qb``.
* gamma 3 keeps the predicted Q_B at 2.12. A smaller gamma lowers G_Mout, and with it f_u, so it buys margin at the cost of Q_B (1.73 at gamma 2).
* L = 0.35 um is the shortest characterised length. At 0.5 um the worst lag is 47 degrees, beyond the rule.
* ``-vov 0.12``: 0.10 V widens the output pair and puts the lag beyond the rule, and 0.15 V is refused by the swing check at slow_hot.
* ``-lmirror 2u``, the shortest length the plan allows for M1 to M3, and ``-vovm 0.25``. At 4 um the mirror node pole alone takes the lag to 65 degrees. A higher saturation voltage of the mirrors raises that pole but takes gate drive from MNO, and the swing limit falls from 0.94 Vpp at 0.25 V to 0.90 Vpp at 0.3 V.
* The Miller network is 6 pF and 500 ohm. The outer margin is 70 to 94 degrees over the whole network sweep, so the aim of 65 degrees is met everywhere. C_C sets the local margin (41 degrees at 2 pF, 53 at 6 pF) and R_C moves it little. 6 pF leaves a unity-gain frequency of 2.2 MHz.

The stability rule was set on the calibration grid of 108 points (alpha 0.3 to 0.5, n 15 to 25, gamma 1.5 to 3, L of 0.35 and 0.5 um, ``-vov`` 0.12 and 0.15, with ``-lmirror 2u``, ``-vovm 0.2`` and 4 pF and 500 ohm). Of these, 18 lie within the rule with a least local PM of 39.0 degrees, and the 90 outside it reach 2.4 degrees. Per corner, no corner with a lag under 40 degrees had a local PM below 32 degrees (``lag_margin.png``). Slow_hot lies lowest, so the rule is least conservative there.

.. image:: figures/lag_margin.png

.. image:: figures/poles_n.png

.. image:: figures/quality_alpha.png

The step of the tutorial point grows into an oscillation between about 0.46 and 1.02 V, while the line driver's point settles in about 0.2 us without ringing:

.. image:: figures/step.png

.. table:: Sweep of alpha

   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   alpha  Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest ring (mV)
   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   0.2    2.940  0.735     0.452   18.07      2.50         0.056  0.942              533         96.9             0.73           87.4            14.2                  0.000
   0.3    2.566  0.519     0.421   15.82      1.67         0.055  0.942              175         60.1             0.99           86.9            36.8                  0.000
   0.4    2.310  0.405     0.375   14.64      1.25         0.055  0.942              117         42.5             1.16           86.2            49.1                  0.000
   0.5    2.120  0.335     0.323   13.91      1.00         0.054  0.942              106         37.4             1.32           85.5            52.7                  0.000
   0.6    1.971  0.287     0.284   13.41      0.83         0.054  0.942              100         34.1             1.49           84.6            54.8                  0.000
   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================

.. table:: Sweep of n

   ==  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   n   Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest ring (mV)
   ==  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   10  1.997  0.504     0.484   15.67      1.00         0.051  0.942              134         31.2             1.92           85.4            57.1                  0.000
   12  2.056  0.419     0.403   14.78      1.00         0.052  0.942              120         34.1             1.61           85.4            55.0                  0.000
   15  2.120  0.335     0.323   13.91      1.00         0.054  0.942              106         37.4             1.32           85.5            52.7                  0.000
   20  2.191  0.250     0.224   13.02      1.00         0.058  0.942              119         53.3             1.05           85.3            40.6                  0.000
   25  2.237  0.199     0.172   12.49      1.00         0.065  0.982              130         65.6             0.83           85.1            32.4                  0.000
   50  2.335  0.101     0.080   11.46      1.00         0.091  0.986              188         103.1            0.43           84.7            7.7                   0.000
   ==  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================

.. table:: Sweep of gamma

   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   gamma  Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest ring (mV)
   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   1.5    1.499  0.335     0.323   13.91      1.00         0.054  0.942              101         30.7             1.63           83.9            55.9                  0.000
   2      1.731  0.335     0.323   13.91      1.00         0.054  0.942              103         33.4             1.49           84.6            54.7                  0.000
   3      2.120  0.335     0.323   13.91      1.00         0.054  0.942              106         37.4             1.32           85.5            52.7                  0.000
   5      2.737  0.335     0.323   13.91      1.00         0.054  0.942              112         42.5             1.17           86.2            49.8                  0.000
   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================

.. table:: Sweep of lout

   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   lout   Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest ring (mV)
   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   0.35u  2.120  0.335     0.323   13.91      1.00         0.054  0.942              106         37.4             1.32           85.5            52.7                  0.000
   0.5u   2.108  0.351     0.334   14.07      1.00         0.049  0.939              168         47.1             0.74           85.1            44.6                  0.000
   1u     2.087  0.377     0.353   14.35      1.00         0.045  0.938              521         68.6             0.23           83.6            27.2                  0.000
   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================

.. table:: Sweep of vov

   ====  ================  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   vov   Q_B               Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest ring (mV)
   ====  ================  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   0.10  2.125             0.329     0.316   13.85      1.00         0.052  1.050              157         48.1             0.87           85.8            47.0                  0.000
   0.12  2.120             0.335     0.323   13.91      1.00         0.054  0.942              106         37.4             1.32           85.5            52.7                  0.000
   0.15  refused (exit 3)  -         -       -          -            -      -                  -           -                -              -               -                     -
   ====  ================  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================

.. table:: Sweep of vovm

   ====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   vovm  Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest ring (mV)
   ====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   0.2   2.121  0.334     0.315   13.90      1.00         0.055  0.971              131         40.7             1.32           85.5            50.0                  0.000
   0.25  2.120  0.335     0.323   13.91      1.00         0.054  0.942              106         37.4             1.32           85.5            52.7                  0.000
   0.3   2.120  0.335     0.327   13.91      1.00         0.054  0.903              93          35.4             1.33           85.1            54.6                  0.000
   ====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================

.. table:: Sweep of lmirror

   =======  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   lmirror  Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest ring (mV)
   =======  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   2u       2.120  0.335     0.323   13.91      1.00         0.054  0.942              106         37.4             1.32           85.5            52.7                  0.000
   4u       2.120  0.335     0.327   13.91      1.00         0.054  0.941              231         65.1             1.29           85.4            30.1                  0.000
   =======  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================

.. table:: Tutorial point (alpha 0.2, n 50, gamma 5, -lout 1u, -vov 0.12, -lmirror 4u, -vovm 0.2, -cc 6p, -rc 500)

   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   point     Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest ring (mV)
   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================
   tutorial  4.465  0.254     0.203   13.06      2.50         0.049  0.966              595         149.1            0.03           -               -20.3                 700.185
   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===============  =============  ==============  ====================  =================

Refused points:

* vov 0.15: MPO leaves the output short of the swing: 0.0007219 A available with 0.200 V across it and 0.532 V of gate drive at slow_hot, 0.0008 A needed for 0.8 Vpp into 500 ohm (limit 0.7668 Vpp)

.. table:: Least PM (deg) of the Miller network at the chosen sizing, cc down and rc (ohm) across

   ==  ======  ======  ======  =====  =====
   cc  rc 100  rc 250  rc 500  rc 1k  rc 2k
   ==  ======  ======  ======  =====  =====
   2p  70.3    71.0    72.2    74.5   79.0
   3p  77.1    77.8    79.0    81.3   86.0
   4p  80.4    81.1    82.3    84.6   89.3
   6p  83.6    84.3    85.5    87.8   92.6
   8p  85.1    85.9    87.0    89.4   94.1
   ==  ======  ======  ======  =====  =====

.. table:: Least local PM (deg) of the Miller network at the chosen sizing, cc down and rc (ohm) across

   ==  ======  ======  ======  =====  =====
   cc  rc 100  rc 250  rc 500  rc 1k  rc 2k
   ==  ======  ======  ======  =====  =====
   2p  40.7    40.7    40.8    40.8   40.6
   3p  46.8    46.8    46.6    46.3   45.4
   4p  50.0    49.9    49.7    49.1   47.8
   6p  53.3    53.1    52.7    51.9   50.3
   8p  54.9    54.6    54.2    53.3   51.5
   ==  ======  ======  ======  =====  =====

Of the 108 points of the calibration grid (-lmirror 2u, -vovm 0.2, -cc 4p, -rc 500), 18 lie within the rule of 40 degrees of worst lag with a least local PM of 39.0 degrees, and the 90 outside it reach a least local PM of 2.4 degrees.

Line driver sizing
------------------

``make size`` runs ``mast size lv -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.5 -n 15 -gamma 3 -lout 0.35u -lmirror 2u -vov 0.12 -vovm 0.25 -cc 6p -rc 500 -cascode 0.1 -lift 0.13 -rz 10k -cz 4p``. Alpha, n, gamma, the lengths and the Miller network were chosen by the sizing study below. The cascode ratio, the lift and the damping RC were chosen for the release of node B from runs of the line driver's schematic made outside the project on 2026-12-25 (MN4 of 0.2 to 0.42 um with VBN raised by 0 to 120 mV, series RC networks of 2 to 20 kohm with 0.1 to 6 pF, and lifts of 0.11, 0.12 and 0.13 V through ``mast size lv`` and ``mast size bias``). A lift of 0.11 V left MND at 51.8 mV at fast_cold with the generator, against the floor of 50 mV, and 0.13 V leaves 62.6 mV with a least release ratio of 1.77. The tables of this section come from the ``make size`` run of that day with these arguments.

======  ============  ===========  ========  ====
device  model         W            L         ng
======  ============  ===========  ========  ====
MNO     sg13_lv_nmos  31.5 um      0.35 um   15
MPO     sg13_lv_pmos  109.5 um     0.35 um   30
MND     sg13_lv_nmos  2.1 um       0.35 um   1
MPD     sg13_lv_pmos  7.3 um       0.35 um   2
MN4     sg13_lv_nmos  0.21 um      0.35 um   1
MP4     sg13_lv_pmos  7.3 um       0.35 um   2
M1-M3   sg13_lv_nmos  1.64 um      2 um      2
MI      sg13_lv_pmos  25.86 um     0.35 um   6
MB1     sg13_lv_pmos  3.56 um      2 um      1
MB2     sg13_lv_pmos  10.68 um     2 um      3
RZ      rppd          0.5 um       19.42 um
MC      sg13_lv_nmos  18.11 um     18.11 um  1
======  ============  ===========  ========  ====

I_B closed at 8.21 uA in 2 operating points. IB1 is 4.10 uA and IB2 12.31 uA, and VBN and VBP are 0.600 V and 0.639 V at tt.

=========  ======  =======  =======  ========  ======  ======  =====  ===========  ============
corner     VBN V   VBP V    I_Q uA   I_DR uA   n_N     n_P     M2/M1  MND VDS mV   dI_Q/dVBN
                                                                                   uA/mV
=========  ======  =======  =======  ========  ======  ======  =====  ===========  ============
tt         0.600   0.639    100.0    31.2      28.0    18.1    1.050  74.4         -0.129
slow_hot   0.623   0.614    101.4    32.0      32.0    17.2    1.033  63.5         -0.160
fast_cold  0.568   0.682    102.5    30.7      26.0    19.2    1.075  86.5         -0.091
=========  ======  =======  =======  ========  ======  ======  =====  ===========  ============

The predictions use n_eff = 2/(1/n_N + 1/n_P). Q_B is 2.13, Q_C 0.318 and Q_D 13.7e-3, against 2.02, 0.467 and 15.3e-3 at n. Q_C read from the operating point is 0.312. The estimate of sigma(I_Q)/I_Q is 0.064, of which the mirrors and driver pairs give 0.055 and the VBN path 0.032 (20.3 mV of VBN sigma from MN4 and its copy in ``bias_gen``, at slow_hot).

=============  ======  =======  =======  =====  ========  ==========  ==========
point          VBN V   IB2 uA   MN4 uA   ratio  node B V  B free V    A free V
=============  ======  =======  =======  =====  ========  ==========  ==========
tt             0.600   12.34    6.79     1.82   0.577     1.105       0.122
slow_hot       0.623   12.29    5.33     2.31   0.642     1.124       0.219
fast_cold      0.568   12.40    8.54     1.45   0.529     1.065       0.078
ss_cold_low    0.656   12.23    5.21     2.35   0.643     1.084       0.085
=============  ======  =======  =======  =====  ========  ==========  ==========

``mast size bias`` repeats the check with the generator at code 8 (``doc/bias.rst``). The replica's VBN lies 75 mV above the tool's target at slow_hot and 26 mV below it at fast_cold, and the generator's IB2 falls to 7.9 uA at ss_cold_low, where the tool's ideal bias keeps 12.2 uA. The least ratio there is 1.77 (fast_cold), with 1.80 at tt, 1.88 at slow_hot and 1.79 at ss_cold_low. The swing limit from the released nodes is 0.989 Vpp at slow_hot and 1.058 Vpp at tt. The DC transfer of the ``drive`` bench on the extracted line driver (``signoff run`` of 2026-12-25) reaches 0.053 to 1.131 V at tt and 0.078 to 1.101 V at slow_hot into 500 ohm to 0.6 V. The swing about mid-supply that both ends allow, twice the lesser distance from 0.6 V, is 1.061 Vpp at tt and 1.002 Vpp at slow_hot, so the estimate lies 0.3 % and 1.3 % below the bench. The landed sizing, whose node B did not let go, had an estimate of 0.94 Vpp at slow_hot against an ``out_low_v`` of 0.394 V at tt, a swing of 0.41 Vpp (R14).

=========  =======  =======  =======  =========  =========  =======  ========
corner     f_A MHz  f_B MHz  f_M MHz  G_Mout mS  at DC mS   f_u MHz  lag deg
=========  =======  =======  =======  =========  =========  =======  ========
tt         42.9     276.4    120.9    6.07       10.66      19.3     25.9
slow_hot   39.9     243.1    94.3     4.58       10.79      14.6     23.0
fast_cold  45.0     304.7    142.5    7.72       11.34      24.6     29.7
=========  =======  =======  =======  =========  =========  =======  ========

The worst lag is 29.7 degrees at fast_cold, inside the rule of 40. The rule was calibrated on stages without the RC, and the stage loop bench decides. These are the figures of ``benches/stage_loop.sp`` on the schematic with ideal bias and the benches' 5 uA first stage, run through the bench runner of the study on 2026-12-25 for each network, all with ``-lift 0.11``:

============================  ===============  ===============  ===============
network                       tt PM / local    slow_hot         fast_cold
============================  ===============  ===============  ===============
none                          88.4 / 42.2      89.4 / 21.4      87.8 / 53.5
5 kohm, 0.4 pF                88.4 / 33.7      89.2 / 24.6      87.8 / 43.1
10 kohm, 2 pF                 86.9 / 49.7      86.4 / 45.6      86.8 / 53.3
10 kohm, 4 pF                 85.4 / 53.1      84.1 / 50.0      85.9 / 55.9
20 kohm, 4 pF                 85.9 / 53.2      85.2 / 49.3      86.1 / 56.4
============================  ===============  ===============  ===============

The first two rows were run with the earlier 0.6 uA first stage. The 10 mV step settled without ringing in every case. Without the RC the narrow cascode lowers node B's conductance, and the local margin falls to 21 degrees at slow_hot. The 5 kohm and 0.4 pF network settles the released state but not this margin. With 10 kohm and 2 pF the extracted line driver kept 39.4 degrees at slow_hot (``signoff run`` of that sizing), just under the 40 of the stretch row ``stage_pm_local``, so the capacitor was doubled. With ``-lift 0.13`` and 10 kohm and 4 pF, the extracted stage with ideal bias (``signoff run`` of 2026-12-25) keeps an outer margin of 83.8 to 85.9 degrees and a local margin of 43.5 to 50.6 degrees, and its step settles.

The bias is ideal and held at its tt values in every corner for these stage figures. The binding rows of the specification are judged on ``line_driver`` with its bias generator.

Tutorial sizing
---------------

``mast size lv -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.2 -n 50 -gamma 5``, the tutorial's arguments with the default lengths of 1 um and 4 um, is the sizing of the first landed layout. ``tests/size.test`` runs it. Its driver nodes lie far below the stage's unity-gain frequency, and the tool reports it beyond the rule.

=========  =======  =======  =======  =========  =======  ========
corner     f_A MHz  f_B MHz  f_M MHz  G_Mout mS  f_u MHz  lag deg
=========  =======  =======  =======  =========  =======  ========
tt         2.25     8.07     25.8     16.05      51.1     145.5
slow_hot   2.01     6.62     19.6     11.53      36.7     143.2
fast_cold  2.39     9.16     31.0     21.49      68.4     149.1
=========  =======  =======  =======  =========  =======  ========

Its netlist is kept as ``tests/cases/loop/landed``. In the stage loop bench, ``tests/loop.test`` gave a ring of 578, 684 and 189 mV at tt, slow_hot and fast_cold with 4 pF and 500 ohm, and 524, 647 and 176 mV with the tutorial's 2 pF and 60 ohm, and no ``pm_deg``.

Checks of the sizing
--------------------

``tests/size.test`` runs the tutorial sizing and the line driver sizing and checks their figures against a second simulation or a hand calculation.

* The tutorial sizing's netlist, in a follower with a transconductance first stage that the tool does not write, gives I_Q within 10 % of ``-iq``.
* A 1 mV step on the gate of M2 of the tutorial sizing moves I_Q by 1.92 % in that follower, against 1.90 % from (gm/ID)/(2 alpha) with gm/ID from the tables and the effective alpha of the operating point. The mismatch estimate rests on that factor.
* The swing estimate gives 0.8 Vpp for beta 10 mA/V^2 and 0.5 V of drive into 500 ohm at 1.2 V, the root of x^2 + 0.4 x - 0.96 = 0, with the weaker device placed first and second.
* An ac run of the line driver's stage with its output held (``tests/cases/size/poles.sp``) reads the poles as -3 dB points of v(a)/v(mir), v(b)/v(mir) and v(mir)/v(in), and G_Mout at 1 kHz. Against the predictions at tt it gave 45.6 MHz for f_A (predicted 43.3), 143.7 MHz for f_B (129.6), 131.8 MHz for f_M (119.8) and 8.49 mS for G_Mout (8.45),, and the test holds each within 20 %.
* The lag of the pole model gives 45 degrees for one path with its pole at f, 18.43 degrees for two equal paths of which one has that pole, and 63.43 degrees with the mirror pole added. The adaptive load gives 91.08 uS for 100, 10, 100 and 1 uS, and gm when MPD is far in saturation.
* The stability verdict is tested 0.1 degree either side of the rule and with two corners of unequal lag in both orders.
