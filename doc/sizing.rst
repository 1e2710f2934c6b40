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
RZ, MCk      b bz vss, vss bz vss vss        damping RC of node B (``rppd`` and nmos
                                             gates), only with ``-rz`` and ``-cz``
RA, MCAk     a az vss, vdd az vdd vdd        damping RC of node A (``rppd`` and pmos
                                             gates), only with ``-ra`` and ``-ca``
===========  ==============================  ==========================================

Ports are ``in out vdd vddo vss vbn vbp vbm``.

First cut
---------

The currents follow equations (23) to (26): I_B = I_Q/(n alpha), IB1 = (1 - alpha) I_B, IB2 = (1 + alpha) I_B. With ``-original`` IB1 = I_B and M2 is (1 + alpha) times as wide as M3, as in equation (A.1).

* MNO and MPO are sized for I_Q at the quiescent saturation voltage ``-vov`` (0.12 V), read as 2/(gm/ID) from the tables at tt and 27 C.
* MND and MPD take whole fingers of the output device's unit finger, so n is a finger count. MP4 equals MPD. MN4's W/L is ``-cascode`` times that of MND (default 1), on the length ``-lcascode`` (the output pair's length by default), and MN4 is at least 0.15 um wide. A longer MN4 keeps its ratio on more area, which lowers its VT offset against the VBN replica that copies it.
* MI is gamma times the beta of MND, equation (7), with the NMOS and PMOS beta per square of the tables.
* VBN = VTn + 2 VDSsat and VBP = VDD - abs(VTp) - 2 VDSsat, equation (22), with VDSsat at the current density of MND and MPD. VBN is raised by ``-lift`` (default 0), which gives a narrow MN4 the gate voltage it needs and leaves MND its drain voltage.
* With ``-rz`` and ``-cz``, RZ is one ``rppd`` body of 0.5 um width and MC a set of equal square nmos gates of ``-cz`` in all at 12.2 fF/um2, the inversion capacitance read from an ac run of a 4 um by 4 um device at tt. ``-ra`` and ``-ca`` give RA and MCA on node A the same way, with pmos gates to ``vdd`` at 11.5 fF/um2, read from an ac run of a 9.05 um by 9.05 um device at tt with its gate 0.55 to 0.65 V under its well (0.92 to 0.96 pF). A capacitor is split into as few devices as keep each gate within 10 um a side, the model card's range of W and L, and each device is a line of its own in the netlist (``XMC1``, ``XMC2`` and so on), never a multiplier.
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

The first term of g_A is the adaptive load: MPD near the edge of triode has a large gds, and its drain node divides the current between MP4 and MPD's own output conductance. With the damping RCs, 1/RZ is added to g_B and 1/RA to g_A for the poles and f_u, because each resistor loads its node above 1/(2 pi R C). G_Mout at DC sees no RC, and the tool prints and writes both (``gmout`` near f_u and ``gmout_dc``).

The stability rule is that the lag stays within 40 degrees at every corner. It was set on a calibration grid of stages without the release of node B, in which every point within the rule kept a margin of at least 39 degrees in the loop broken at the stage output, while points beyond it fell to 2.4 degrees. On the line driver's topology (narrow MN4, lift and damping RCs) the same grid keeps only 7.9 degrees within the rule (sizing study below), so there the rule is a first screen and the stage loop bench decides. The tool prints f_A, f_B, the mirror node pole f_M, G_Mout, f_u and the lag at tt, slow_hot and fast_cold, then one verdict line, for example::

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

The quiescent VDS of MND at fast_cold must be at least 50 mV. Below it I_Q follows VBN steeply, and the mismatch of the VBN replica and of MN4 reaches I_Q (R18). The generator makes VBN with a copy of MN4 over a resistor, which at fast_cold sits about 25 mV under the tool's VBN of equation (22a), so I_Q's sensitivity is read there (R23). ``mast size lv`` closes the copy's resistor in one op at tt (the copy forced to the tt VBN, its source carrying alpha I_B) and then runs a quiescent op at each corner with the copy fed by an ideal alpha I_B and a source in series between its gate and the stage's VBN, at 0 V, -5 mV and -3 sigma of VBN. The sigma of VBN counts MN4 and its copy, each 3.9 mV um over the square root of its area. The estimate of sigma(I_Q)/I_Q adds the largest VBN share over the corners, the magnitude of dI_Q/dVBN at the copy's VBN times the sigma of VBN over I_Q, to the share of the mirrors and driver pairs. The tool prints a table of the copy's VBN, MND's VDS, the slope and I_Q at the copy's VBN and 3 sigma under it, and then I_Q at fast_cold with VBN 3 sigma low. ``mast size bias`` does the same with the generator (``doc/bias.rst``).

A released node B is a node of high impedance, because MN4 then carries a fixed current and MND sits deep in triode. With ``out`` held near the sink limit, the stage then rings at about 52 MHz for every Miller network (R17). The damping RC (RZ in series with MC from node B to vss) makes node B resistive above 1/(2 pi RZ CZ), which settles the released state and also lifts the local margin of the narrow cascode in the quiescent state. Node A does the same near the source limit: with MPO sourcing 0.7 to 0.8 mA, MPD sits at a VDS of 24 to 32 mV and node A's released state rings at 43 to 50 MHz with a Q of up to 49 (R22). RA in series with MCA from node A to vdd damps it. MCA's gates sit at node A's voltage, so their capacitance grows as node A falls with the drive.

``tests/release.test`` holds the checks either side of their limits (a ratio of 1.299 and 1.301, two points in both orders, 49.9 and 50.1 mV, a swing 1 mV either side, 1.01 % and 0.99 % of I_Q left in the held output of the quiescent op, MN4 at 0.14 um and 0.15 um, a VBN shift 0.09 and 0.11 mV off, a capacitor of exactly one 10 um gate and one a hair larger), garbled runs and the arguments. It also compares figures with a second simulation or a hand calculation. The free node B sits above the forced level wherever the ratio exceeds 1, and below it on the landed stage (ratio 0.749 at tt). MC as drawn gives 3.954 pF in four devices at 0.7 V of gate voltage, and MCA 4.01 pF in four devices 0.6 V under vdd, in ac runs against ``-cz 4p`` and ``-ca 4p``. dI_Q/dVBN at tt agrees with a follower that the tool did not write, with VBN moved down by 5 mV, within 20 % (-0.126 against -0.130 uA/mV in the test run of 2026-12-25). The pole model adds exactly 1/RZ to node B and 1/RA to node A and keeps G_Mout at DC, and the sigma of VBN for MN4 at 0.42 um by 1 um is 8.5105 mV against the hand figure sqrt(2) 3.9 mV um / sqrt(0.42 um2).

Mismatch
--------

The line driver's schematic was run with the kit's mismatch libraries at code 8 outside CI on 2026-12-25, on the sizing of commit b4c4af6: 40 samples at tt and slow_hot (``signoff sim signoff/line_driver.toml quiescent --schematic --samples 40 --corner tt,slow_hot``, seeds 1 to 40) and 300 at fast_cold (the same with ``--samples 300 --corner fast_cold``, seeds 1 to 300).

===================  =======  ===========  ========  ==========  ========  ===========  ============
corner               samples  mean I_Q uA  sigma uA  sigma/mean  least uA  greatest uA  mean + 3 sigma
===================  =======  ===========  ========  ==========  ========  ===========  ============
tt                   40       100.6        5.66      0.056       89.7      115.2        117.6
slow_hot             40       100.7        4.12      0.041       92.5      111.3        113.1
fast_cold            40       116.5        9.13      0.078       99.1      138.9        143.8
fast_cold            300      117.3        8.82      0.075       97.0      144.2        143.8
===================  =======  ===========  ========  ==========  ========  ===========  ============

Every sample lies inside 60 to 160 uA, and sigma/mean is under the 0.10 of the stretch row ``iq_sigma`` at each corner. At fast_cold the mean plus 3 sigma over 300 samples is 143.8 uA, under the 145 uA that design review R23 asks, and the greatest sample is 144.2 uA (seed 297). The tool's estimate of sigma/mean is 0.056. With MN4 and its replica at 0.21 um by 0.35 um (commit c13d236) the review gave a mean of 118.5 uA and a sigma of 10.6 uA over 100 samples at fast_cold (mean plus 3 sigma 150.4 uA), and 159.3 uA at most over 400. With the earlier VBN replica (a diode of 0.18 um by 1 um) MND sat at 41.6 mV at fast_cold, and 40 samples gave up to 157.5 uA with a sigma/mean of 0.101 there.

Drive at two crossings
----------------------

A study script of commit b4c4af6 (``tclsh study/drive_crossings.tcl -jobs 3 -fresh``) ran the ``quiescent`` and ``drive`` benches on the schematic line driver at two points of the operating range outside the locked corners. The crossings study has since taken its place and runs these benches with four more at ten crossings on the extracted line driver (Crossings of the operating range). The run of 2026-12-25 on the sizing of commit b4c4af6 with the four-follower drive bench (33 s) gave:

==================================  ======  =========  ========  ===========  ============  =========  =============
crossing                            I_Q uA  total uA   bias uA   out_low_v V  out_high_v V  ring_mv    held_gm_db dB
==================================  ======  =========  ========  ===========  ============  =========  =============
ss, -40 C, 1.14 V, ``res_wcs``      65.4    97.5       11.7      0.039        1.084         8e-6       13.78
ff, 125 C, 1.26 V, ``res_bcs``      183.7   263.3      27.6      0.067        1.190         2e-6       14.86
==================================  ======  =========  ========  ===========  ============  =========  =============

The drive figures hold at both crossings. At ff, 125 C and 1.26 V, I_Q, the total and the bias current exceed 160, 220 and 20 uA, as the bias study found at 1.2 V (``doc/bias.rst``), and the miss is listed on ``signoff/pending``.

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

``benches/drive.sp`` checks that ``line_driver`` (trim code 8, every supply at ``vdd``) reaches both ends of its swing into 500 ohm and that its released states are quiet and stable. The first copy of the cell has a source on ``in``, swept from 0 V to ``vdd`` in 10 mV steps, and 500 ohm from ``out`` to an ideal mid-supply source. Four more copies are followers held at 0.2, 0.3, 0.95 and 1.0 V, near the sink and source limits. Each is an instance of the deck's subcircuit ``held``, which contains the first stage of the quiescent bench (100 uA/V into 1 Mohm, limited to 5 uA and clamped to the rails), the Miller network of ``miller.spice``, 500 ohm in parallel with 50 pF to mid-supply and a current pulse into ``out`` of 200 uA for 3 ns at 20 ns with edges of 0.1 ns (0.62 pC, parameter ``kick``). A Tian probe (``vprobeN`` and ``iprobeN``, N the level in mV) is placed between the line driver's ``out`` pin and the rest of the follower, so it breaks every loop through that pin, the Miller loop included.

The deck runs the dc sweep, an op that gives the held levels, two ac runs from 10 Hz to 1 GHz at 100 points a decade and a transient to 1.5 us after the pulse at most 0.2 ns a step. The first ac run injects a voltage in every probe at once and the second a current, because the followers share only ideal sources. The loop gain of each follower is written to ``gain_N.txt`` and the move of its output from the held level to ``kick_N.txt``. The move is written in place of the voltage because ``wrdata`` keeps nine digits. The post step ``benches/post.tcl drive`` reads these files and prints the figures below with those of the deck.

==================  ====================================================================
figure              meaning
==================  ====================================================================
``out_low_v``       least v(out) of the swept copy
``out_high_v``      greatest v(out) of the swept copy
``held_N_v``        v(out) of the follower held at N mV, from the op
``ring_N_mv``       peak to peak of its move over the last half microsecond of the
                    transient, 1 to 1.5 us after the pulse
``crossings_N``     unity-gain crossings of its loop gain
``pm_N_deg``        180 degrees plus its phase at the last crossing, taken modulo 360
                    degrees
``gm_N_db``         least of -20 log10 abs(T) where the unwrapped phase passes -180
                    degrees, modulo 360, above the last crossing
``ring_mv``         the largest ``ring_N_mv``
``held_gm_db``      the least ``gm_N_db``
==================  ====================================================================

``held_gm_db`` is printed only when every output sits within 10 mV of its level, every loop gain crosses unity exactly once with a phase margin above 0 degrees, and at least one phase passes -180 degrees above its crossing inside the sweep. Otherwise the post step names the reason on stderr, and the row ``drive_held_gm`` fails for want of a figure. A phase that passes -180 degrees below a single crossing leaves no passage above it, so the rule on the phase margin keeps such a loop from being read through the other levels alone. A missing, garbled or short output file makes the post step exit with 1 and print nothing.

On c13d236 (below) the loop broken at ``out`` crosses unity at 14 to 48 MHz over tt, slow_hot, fast_cold and ff, -40 C, 1.26 V with ``res_wcs``, not near the 2.7 MHz of the outer loop, because the Miller loop keeps the loop gain above unity up to there. With MPO sourcing 0.7 to 0.8 mA the crossing falls close to the resonance of node A near 45 to 50 MHz, and the gain margin just above it sets how long the kick rings. A settled follower reads a ring near 1e-8 mV, the floor of the transient. At 100 points a decade the ac sweep resolves the half-power width of the closed-loop peak of 1/(1 + T) only for a low Q. Its Q agrees with that of the kicked envelope within 1 % at 8.5 and within 10 % at 12, but at ff, -40 C, 1.26 V with ``res_wcs`` it reads 21.8 where the envelope gives 44.8 and a linear sweep in 20 kHz steps gives 45.0. The bench prints no Q.

The bench first held six followers (0.9 and 1.05 V as well) and ran to 3 us after the pulse. On the extracted line driver that took 18.5 minutes of one core at tt (``signoff sim signoff/line_driver.toml drive --corner tt -j 1`` on 2026-12-25, 15,100 transient points with seven copies of 160 transistors each), too much for CI on two cores, so it was cut to four followers and 1.5 us. In the runs of the six-follower bench the least margin and the largest ring always fell at 0.95 or 1.0 V, and the sink side at 0.2 or 0.3 V. The mismatch study ``study/held_mismatch.tcl`` runs the bench to 3 us after the pulse and reads 2.5 to 3 us, where design review R22 asks that no held output still rings above 0.01 mV.

The stretch rows ``drive_out_low`` (at most 0.2 V), ``drive_out_high`` (at least 1.0 V), ``drive_ring`` (at most 1 mV) and ``drive_held_gm`` (at least 10 dB) are on ``line_driver``.

``tests/drive.test`` runs the bench on the schematic netlists of ``tests/cases/drive``, two runs at a time. ``ringing.spice`` is the landed line driver with MN4 at 0.2 um and VBN lifted by 0.11 V, which releases node B, and ``damped.spice`` adds 5 kohm of ``rppd`` and an NMOS gate capacitor in series from node B to ``vss``. ``landed.spice`` is the landed line driver, and ``high_ring.spice`` is a behavioural stage that injects 0.1 mA at 50 MHz into ``out`` only while ``out`` is more than 0.1 V above mid-supply. These run at tt. ``c13d236.spice`` is the line driver of commit c13d236, whose node A is undamped, and ``trial_node_a.spice`` adds the trial RC of the design review to node A (10 kohm of ``rppd`` and four PMOS gate capacitors of 9.05 um to ``vdd``) with MC split in four. These run at fast_cold and at ff, -40 C, 1.26 V with ``res_wcs``, and c13d236 runs there once more with the pulse doubled. A run of ``tests/drive.test`` with the four-follower bench on 2026-12-25 gave the figures below, with the level of the largest ring and of the least margin in parentheses.

==============  ===================  ===========  ============  ====================  ==============================
netlist         corner               out_low_v V  out_high_v V  ring_mv               held_gm_db dB
==============  ===================  ===========  ============  ====================  ==============================
ringing         tt                   0.047        1.139         117 (0.2 V)           none, phase margin -10.6 and
                                                                                      -13.7 deg at 0.2 and 0.3 V
damped          tt                   0.047        1.139         < 1e-7                4.86 (0.95 V)
landed          tt                   0.394        1.139         < 1e-6                none, held at 0.394 V
c13d236         fast_cold            0.036        1.154         < 1e-7                2.28 (0.95 V)
c13d236         ff, -40 C, 1.26 V    0.036        1.215         0.828 (1.0 V)         0.67 (1.0 V)
trial_node_a    fast_cold            0.036        1.154         < 1e-7                13.37 (0.95 V)
trial_node_a    ff, -40 C, 1.26 V    0.036        1.215         < 1e-7                11.83 (1.0 V)
==============  ===================  ===========  ============  ====================  ==============================

The ringing case oscillates near 52 MHz on the sink side, and the test requires more than 1 mV there and no ``held_gm_db``. The damped case settles at every level, but its node A is undamped as in c13d236 and its held margin is under 10 dB. The landed line driver stops at 0.394 V, so its followers at 0.2 and 0.3 V are not held and cross unity nowhere. The test requires under 10 dB for c13d236 at both points and 10 dB or more with a ring under 1 mV for the trial.

At the ff point the ring of c13d236 held at 1.0 V decays with a Q of 44.8, and the envelope fitted to its maxima, carried to the start of the window, gives 0.867 mV where the bench reads 0.828 mV. The test requires the two on the same side of 0.01 mV and within a factor of 2 of each other. At fast_cold held at 1.0 V the kick rings at 48.46 MHz with a Q of 8.46 from the decay of successive maxima, and the peak of 1/(1 + T) in the ac run lies at 48.98 MHz with a Q of 8.41 from its half-power width. The test requires the two Q within 30 % and the frequencies within 10 %.

With the pulse doubled no held level, margin or crossing count moves. The rings do not double. At 1.0 V and 0.95 V they reach 0.84 and 0.82 times twice those of the single pulse, because the ring decays faster while it is large. In the six-follower bench, read 2.5 to 3 us after the pulse, the Q of the whole envelope fell from 44.8 to 44.1 with the pulse doubled, while that of its maxima after 1 us stayed at 45.1, and between 0.31 and 0.62 pC the ring per charge fell by 7.5 %. The test of a 10 % tolerance on the doubled rings is a listed miss (``miss:drive-kick-linearity``).

``benches/stage_drive.sp`` is the same bench on ``ab_stage`` with the ideal bias of the stage bench (``ab_stage_bias.spice``), as ``benches/stage_loop.sp`` is the loop bench on the stage. It holds a swept copy and the four followers of the drive bench, held at 0.2, 0.3, 0.95 and 1.0 V, with the same pulse, Tian probes, transient to 1.5 us after the pulse and output files. The post step is ``benches/post.tcl drive``, so the bench prints the figures of the drive bench. Every copy has a reference diode of its own for the IB mirror, fed from the ideal I_B, because one shared reference would couple the followers that the ac runs probe at the same time. On the schematic stage of the line driver's sizing one corner took 16 s on one core at tt, 14 s of it in the transient. On the extracted stage with the layout of commit f4a3e13 (``signoff sim signoff/line_driver.toml stage_drive --corner tt -j 1``, 2026-12-25) the deck took 85 s at tt, 65 s of it in the transient, so the three corners take about 4.5 CPU minutes. The extracted stage kept a held margin of 11.94 dB at 0.95 V there, against 14.19 dB on the schematic, and reached 0.054 to 1.129 V.

The stretch rows ``stage_drive_out_low`` (at most 0.2 V), ``stage_drive_out_high`` (at least 1.0 V), ``stage_drive_ring`` (at most 1 mV) and ``stage_drive_held_gm`` (at least 10 dB) are on ``ab_stage``, and the sizing study runs the bench on every sized point. ``tests/drive.test`` runs it at tt, in the same pool as the line driver's runs, on four cases of ``tests/cases/drive``: a stage sized during the release work with ``-lift 0.11`` and 2 pF on node B (``stage_damped``), the same stage with RZ and MC taken out (``stage_ringing``), the line driver's stage as sized at commit b4c4af6 with both RCs (``stage_line_driver``) and a behavioural stage that rings only above mid-supply (``stage_high_ring``). The test requires more than 1 mV of ring at 0.2 and 0.3 V and no ``held_gm_db`` for ``stage_ringing``, under 1 mV and under 10 dB for ``stage_damped``, and under 1 mV and 10 dB or more for ``stage_line_driver``. A build folder without the ideal bias must fail the run, and a kick file cut short must make the post step fail. A run of the test file on 2026-12-25 gave the figures below, with the level of the largest ring and of the least margin in parentheses.

==================  ===========  ============  =======================  ==================================
case                out_low_v V  out_high_v V  ring_mv                  held_gm_db dB
==================  ===========  ============  =======================  ==================================
stage_ringing       0.048        1.139         113 (0.2 V)              none, phase margin -9.7 and -12.7
                                                                        deg at 0.2 and 0.3 V
stage_damped        0.048        1.139         < 1e-7                   4.77 (0.95 V)
stage_line_driver   0.048        1.139         4e-6 (0.2 V)             14.19 (0.95 V)
stage_high_ring     -0.600       1.800         11.6 (0.95 and 1.0 V)    none, no phase passes -180 deg
                                                                        above a crossing
==================  ===========  ============  =======================  ==================================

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

The first swing check, before the closure, is a first-order estimate from the tables' VT and beta with each driver node a saturation voltage from its rail. The second takes the levels that the released nodes reach. The swing row of the specification is judged by the line driver's own ``swing`` bench (``doc/benches.rst``). The table compares the second estimate of the line driver's sizing (``line_driver.param``, keys ``swing_limit_tt`` and ``swing_limit``) with ``swing_vpp`` of the extracted line driver from ``signoff sim signoff/line_driver.toml swing`` on 2026-12-25 (layout of commit 34227b0).

=========  ==============  ===============  ===========
corner     estimate (Vpp)  bench (Vpp)      difference
=========  ==============  ===============  ===========
tt         1.058           1.069            +1.0 %
slow_hot   0.990           1.020            +3.1 %
=========  ==============  ===============  ===========

The estimate is the largest swing whose peak load current both output devices can still deliver by the square law, with the gate drive that the released nodes reach and half the remaining supply across each. The bench reads the amplitude at which THD reaches -40 dB, which lies slightly past the onset of clipping. ``tests/swing.test`` holds the schematic's figure at tt (1.107 Vpp) within 10 % of the estimate.

Sizing study
------------

``make study`` runs ``study/sizing.tcl``. It sizes every point with ``mast size lv`` in its own folder under ``build/study/points``, one ngspice run at a time for each sizing (``-jobs 1``), and runs the stage loop bench and the stage drive bench on the point's schematic at tt, slow_hot and fast_cold. The tables below are written to ``build/study/tables.rst`` and the figures to ``doc/figures``. A point whose arguments, tool and tables are unchanged is reused. ``-fresh`` clears the study's own files under ``build/study`` and leaves the folders of other studies there. Every table and figure of this section comes from one run of ``tclsh study/sizing.tcl -jobs 5 -fresh`` on 2026-12-25, which sized 153 points (28 of them refused) and ran 900 bench decks in 2406 s on 5 cores, 518 s of it in the sizing.

The line driver's point is alpha 0.5, n 15, gamma 3, ``-lout 0.35u``, ``-vov 0.12``, ``-lmirror 2u``, ``-vovm 0.25``, ``-cc 6p``, ``-rc 500``, ``-cascode 0.07``, ``-lcascode 1u``, ``-lift 0.11``, ``-rz 10k``, ``-cz 4p``, ``-ra 10k`` and ``-ca 4p``. Each sweep changes one argument of it. The extremes are taken over the three corners, and for the drive bench over the four held levels as well.

=========================  ===================================================================
column                     meaning
=========================  ===================================================================
Q_D x 1e3                  prediction of equation (35c) with the effective ratio
1/(2 alpha)                sensitivity of I_Q to a mirror error (R1)
sigma                      the tool's estimate of sigma(I_Q)/I_Q, the VBN share included
area                       sum of W L over the stage's devices, both damping RCs included
least release ratio        least ratio of IB2 to MN4's current over the four release points
MND VDS fast_cold          quiescent drain voltage of MND at fast_cold with the tool's VBN
least PM                   outer margin of the stage loop bench; "-" where the outer loop
                           crossed unity more than once or the step still rang by 1 mV or
                           more at some corner
least local PM             margin of the loop broken at the stage output
largest step ring          ``ring_mv`` of the stage loop bench
largest drive ring         ``ring_mv`` of the stage drive bench; "not held" would mark a
                           follower more than 10 mV from its held level
least held GM              ``held_gm_db`` of the stage drive bench; "none" names the corners
                           at which the post step printed none
highest out_low            worst ``out_low_v`` of the stage drive bench
lowest out_high            worst ``out_high_v`` of the stage drive bench
=========================  ===================================================================

A refused point gives the check that refused it, with the release ratio or MND's VDS where that check refused it.

The chosen point meets every stretch row of ``ab_stage`` at the three corners. Its outer margin is 82.8 to 85.0 degrees and its local margin 50.2 to 58.8 degrees, least at slow_hot. The 10 mV step settles, and every kicked follower recovers within about 0.15 us. From 1 to 1.5 us after the pulse the followers at 0.2 and 0.3 V still read up to 5.4e-6 mV, the tail of a recovery that does not oscillate, and those at 0.95 and 1.0 V under 2e-7 mV. The least held margin is 14.14 dB at fast_cold with ``out`` held at 1.0 V, and 14.20 and 15.10 dB at tt and slow_hot. The swept output reaches 0.040 to 0.070 V and 1.117 to 1.152 V. The least release ratio is 1.50 at fast_cold, and MND sits at 88.8 mV there with the tool's VBN. The VBN of the MN4 copy lies 30 mV lower at fast_cold, where MND sits at 67.1 mV, and at 50.9 mV with VBN 3 sigma lower still, which gives 112.1 uA of I_Q. Sigma is 0.056, of which the VBN path gives 0.013 (8.5 mV of VBN sigma).

The figure below shows the followers held at 0.3 V and 0.95 V at tt after the pulse of 0.62 pC. At the chosen point both settle within about 0.15 us. Without the RC on node A the follower at 0.95 V rings at 46.9 MHz with a Q of 4.7 and a held margin of 4.75 dB. Without both RCs the follower at 0.3 V grows into an oscillation of 104 mV peak to peak near 49 MHz, and at slow_hot into one of 140 mV near 42 MHz.

.. image:: figures/drive.png

The other points fail the checks below.

* The release check refuses ``-cascode`` 0.1 and 0.15 (ratios of 1.16 and 0.84 at fast_cold), ``-vov 0.10`` (1.06) and ``-lift 0.15`` (1.22).
* MND's floor refuses ``-lout 1u`` (41.5 mV at fast_cold).
* MN4 would fall under its 0.15 um minimum at n 50 (0.13 um).
* The swing check refuses ``-vov 0.15``, where MPO reaches only 0.767 Vpp at slow_hot.
* The held margin stays under the 10 dB of ``stage_drive_held_gm`` at alpha 0.2 (5.71 dB at 0.95 V), alpha 0.3 (9.13 dB at 1.0 V), ``-lmirror 4u`` (7.89 dB at 1.0 V) and without the RC on node A (4.75 dB at 0.95 V). None of these rings in the drive bench.
* The local margin stays under the 40 degrees of ``stage_pm_local`` at alpha 0.2 (22.2 degrees), n 20 (39.5), n 25 (32.1), ``-lmirror 4u`` (33.7), ``-cz 0.4p`` (27.4), ``-cz 1p`` (35.6) and without both RCs (25.5).
* In the Miller network sweep the outer margin stays under the 65 degrees of ``stage_pm`` at 2 pF (43.3 to 53.6 degrees) and at 3 pF with R_C up to 1 kohm (59.1 to 64.7), and the local margin under 40 degrees at 2 pF (30.6 to 36.1) and at 3 pF with R_C up to 500 ohm (38.7 to 39.9).
* Q_C from the operating point is 0.468 at n 10, above the 0.45 of ``stage_qc``. Q_B falls under 2 at alpha 0.6 (1.98), gamma 1.5 (1.51) and gamma 2 (1.74).
* Without both RCs the follower held at 0.3 V rings by 140 mV, no held margin is printed at tt and slow_hot, and the local margin falls to 25.5 degrees. The outer loop keeps 87.4 degrees.
* The tutorial point passes the release check (1.44) but lies far beyond the stability rule. Its step grows into an oscillation (863 mV of ring), its followers ring by up to 120 mV, and no held margin is printed at any corner.

.. image:: figures/step.png

The chosen arguments stand against their neighbours as follows.

* n 15. n 20 and n 25 pass the release check (1.37 and 1.31) but lose local margin (39.5 and 32.1 degrees), and n 12 raises Q_C from the operating point from 0.314 to 0.391.
* alpha 0.5 halves the sensitivity of the tutorial's 0.2. alpha 0.4 keeps 49.4 degrees of local margin and 12.40 dB of held margin, and alpha 0.6 brings Q_B under 2 (``quality_alpha.png``).
* gamma 3 keeps Q_B at 2.13. gamma 5 lowers the held margin to 11.88 dB, and a smaller gamma costs Q_B.
* L = 0.35 um is the shortest characterised length. At 0.5 um the local margin falls to 44.6 degrees and the held margin to 12.66 dB, and at 1 um MND's floor refuses.
* ``-vov 0.12``. At 0.10 V the release check refuses, and at 0.15 V MPO can't deliver the swing.
* ``-lmirror 2u`` and ``-vovm 0.25``. At 4 um the local margin falls to 33.7 degrees and the held margin to 7.89 dB, and 0.3 V takes gate drive from MNO (swing limit 0.946 Vpp).
* ``-cascode 0.07``, ``-lcascode 1u`` and ``-lift 0.11``. A W/L ratio of 0.1 or more is refused, and 0.05 and 0.04 raise the release ratio (1.88 and 2.13) at the cost of MND's VDS (69.1 and 57.6 mV). At the same ratio a longer MN4 lowers the sigma of VBN (24.1 mV at 0.35 um, 17.0 mV at 0.5 um, 8.5 mV at 1 um, 4.3 mV at 2 um), the estimate of sigma (0.083, 0.067, 0.056 and 0.055) and I_Q at fast_cold with VBN 3 sigma low (134.0, 123.8, 112.1 and 106.8 uA), while the release ratio falls (1.76, 1.73, 1.50 and 1.34) and MND's VDS rises (68.2, 72.8, 88.8 and 102.1 mV). The lift trades the release ratio (2.10 at 0.05 V, 1.36 at 0.13 V) against MND's VDS (50.7 mV and 103.1 mV with the tool's VBN).
* ``-rz 10k`` and ``-cz 4p``. The capacitor sets the local margin (27.4 degrees at 0.4 pF, 35.6 at 1 pF, 43.5 at 2 pF, 53.0 at 6 pF) and leaves the held margin at 13.8 to 14.2 dB. 5 kohm leaves 40.3 degrees of local margin, and 20 kohm raises it to 55.5 degrees but lowers the held margin to 11.03 dB.
* ``-ra 10k`` and ``-ca 4p``. The resistor trades the held margin against the local margin (17.65 dB and 44.2 degrees at 5 kohm, 10.45 dB and 53.3 degrees at 20 kohm). The capacitor moves the held margin little (13.97 dB at 1 pF, 14.15 dB at 6 pF) and the local margin from 44.3 to 51.6 degrees. MCA takes 348 um2 and MC 328 um2 of the stage's 799 um2 of gate and resistor area.
* The Miller network is 6 pF and 500 ohm. C_C sets the outer and local margins, which R_C raises a little, while R_C lowers the held margin from 14.91 dB at 8 pF and 100 ohm to 11.36 dB at 2 pF and 2 kohm. No network rings in the drive bench. 6 pF leaves a unity-gain frequency of 2.75 to 2.91 MHz.

.. image:: figures/poles_n.png

.. image:: figures/quality_alpha.png

The stability rule was first set on a calibration grid of stages with MN4 as wide as MND, no lift and no RC. The grid keeps its axes (alpha 0.3 to 0.5, n 15 to 25, gamma 1.5 to 3, L of 0.35 and 0.5 um, ``-vov`` 0.12 and 0.15, with ``-lmirror 2u``, ``-vovm 0.2`` and 4 pF and 500 ohm), and it is now sized with ``-cascode 0.07``, ``-lcascode 1u``, ``-lift 0.11`` and both RCs of 10 kohm and 4 pF. MN4's minimum width refuses 18 of the 108 points (every point at n 25 with ``-vov 0.15``), MND's floor 3 (alpha 0.3, n 15, L = 0.5 um, ``-vov 0.15``) and the release check none, which leaves 87. The RC on node A lowers the lag, and 86 of these lie within the rule, where the local margin reaches 7.9 degrees (alpha 0.3, n 25, gamma 1.5, L = 0.35 um, ``-vov 0.12``, at slow_hot). The one point beyond it (alpha 0.3, n 25, gamma 3) keeps 8.4 degrees, and 81 of the 87 stay under the 40 degrees of ``stage_pm_local`` at 4 pF. On this topology the rule of 40 degrees of lag does not predict the local margin, and the stage loop bench decides. No grid point rings in the drive bench, and 13 keep less than 10 dB of held margin (7.41 dB at least), every one at alpha 0.3 or 0.4 with ``-vov 0.12``. Slow_hot lies lowest in ``lag_margin.png``.

.. image:: figures/lag_margin.png

.. table:: Sweep of alpha

   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   alpha  Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   0.2    2.974  0.696     0.425   17.67      2.50         0.060  1.039              1298        2.18                 72.8                    51.7             3.19           86.3            22.2                  0.000                   0.000                    5.71                0.069                1.132
   0.3    2.587  0.494     0.397   15.57      1.67         0.058  1.034              881         1.91                 80.7                    25.8             4.27           85.2            42.9                  0.000                   0.000                    9.13                0.069                1.131
   0.4    2.324  0.388     0.357   14.46      1.25         0.057  1.018              816         1.68                 86.7                    16.2             5.05           84.1            49.4                  0.000                   0.000                    12.40               0.070                1.126
   0.5    2.131  0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   0.6    1.980  0.276     0.276   13.29      0.83         0.056  0.979              793         1.35                 89.7                    11.6             6.41           81.4            48.9                  0.000                   0.000                    14.60               0.071                1.113
   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of n

   ==  ==================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   n   Q_B                 Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   ==  ==================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   10  2.013               0.481     0.468   15.42      1.00         0.052  0.989              826         1.53                 84.9                    14.6             5.49           84.9            54.0                  0.000                   0.000                    11.96               0.069                1.117
   12  2.070               0.401     0.391   14.59      1.00         0.054  0.989              812         1.51                 86.9                    13.9             5.51           84.1            52.5                  0.000                   0.000                    12.93               0.070                1.116
   15  2.131               0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   20  2.199               0.241     0.217   12.93      1.00         0.061  1.032              816         1.37                 90.6                    16.8             6.29           79.4            39.5                  0.000                   0.000                    12.01               0.071                1.131
   25  2.243               0.192     0.167   12.42      1.00         0.068  1.036              828         1.31                 92.8                    18.2             6.73           75.3            32.1                  0.000                   0.001                    11.98               0.072                1.131
   50  refused, MN4 width  -         -       -          -            -      -                  -           -                    -                       -                -              -               -                     -                       -                        -                   -                    -
   ==  ==================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of gamma

   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   gamma  Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   1.5    1.507  0.321     0.314   13.76      1.00         0.056  0.988              795         1.50                 88.8                    10.2             7.02           80.4            48.7                  0.000                   0.000                    16.89               0.070                1.116
   2      1.740  0.321     0.314   13.76      1.00         0.056  0.989              796         1.50                 88.8                    11.3             6.40           81.6            49.6                  0.000                   0.000                    15.79               0.070                1.116
   3      2.131  0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   5      2.751  0.321     0.314   13.76      1.00         0.056  0.990              805         1.50                 88.8                    15.2             5.07           83.9            50.0                  0.000                   0.000                    11.88               0.070                1.117
   =====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of lout

   =====  ================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   lout   Q_B               Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   =====  ================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   0.35u  2.131             0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   0.5u   2.135             0.317     0.312   13.71      1.00         0.055  0.988              858         1.89                 63.2                    19.2             2.87           83.5            44.6                  0.000                   0.000                    12.66               0.073                1.115
   1u     refused, MND VDS  -         -       -          -            -      -                  -           -                    41.5                    -                -              -               -                     -                       -                        -                   -                    -
   =====  ================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of vov

   ====  =============================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   vov   Q_B                            Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   ====  =============================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   0.10  refused, release at fast_cold  -         -       -          -            -      -                  -           1.06                 -                       -                -              -               -                     -                       -                        -                   -                    -
   0.12  2.131                          0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   0.15  refused, swing                 -         -       -          -            -      -                  -           -                    -                       -                -              -               -                     -                       -                        -                   -                    -
   ====  =============================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of vovm

   ====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   vovm  Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   ====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   0.2   2.132  0.321     0.306   13.76      1.00         0.057  1.014              824         1.48                 87.5                    14.4             5.70           82.8            48.4                  0.000                   0.000                    13.03               0.070                1.125
   0.25  2.131  0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   0.3   2.130  0.322     0.318   13.77      1.00         0.056  0.946              787         1.51                 89.7                    12.1             5.72           82.5            51.0                  0.000                   0.000                    14.91               0.071                1.102
   ====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of lmirror

   =======  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   lmirror  Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   =======  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   2u       2.131  0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   4u       2.130  0.322     0.319   13.77      1.00         0.056  0.991              918         1.52                 89.8                    28.3             5.54           83.2            33.7                  0.000                   0.000                    7.89                0.070                1.117
   =======  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of cascode

   =======  =============================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   cascode  Q_B                            Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   =======  =============================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   0.04     2.157                          0.290     0.289   13.44      1.00         0.063  1.004              798         2.13                 57.6                    14.2             5.47           84.0            48.9                  0.000                   0.000                    13.61               0.069                1.121
   0.05     2.145                          0.304     0.302   13.58      1.00         0.060  0.987              797         1.88                 69.1                    13.2             5.57           83.7            50.0                  0.000                   0.000                    14.21               0.069                1.116
   0.07     2.131                          0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   0.1      refused, release at fast_cold  -         -       -          -            -      -                  -           1.16                 -                       -                -              -               -                     -                       -                        -                   -                    -
   0.15     refused, release at fast_cold  -         -       -          -            -      -                  -           0.84                 -                       -                -              -               -                     -                       -                        -                   -                    -
   =======  =============================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of lcascode

   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   lcascode  Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   0.35u     2.149  0.299     0.298   13.54      1.00         0.083  0.993              797         1.76                 68.2                    13.1             5.67           83.7            49.8                  0.000                   0.000                    14.04               0.069                1.118
   0.5u      2.143  0.307     0.304   13.61      1.00         0.067  0.988              797         1.73                 72.8                    13.0             5.65           83.5            50.1                  0.000                   0.000                    14.19               0.070                1.116
   1u        2.131  0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   2u        2.124  0.330     0.319   13.85      1.00         0.055  0.992              802         1.34                 102.1                   12.8             5.81           81.8            50.0                  0.000                   0.000                    14.09               0.071                1.117
   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of lift

   ====  =============================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   lift  Q_B                            Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   ====  =============================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   0.05  2.154                          0.293     0.292   13.46      1.00         0.061  1.001              798         2.10                 50.7                    14.6             5.25           83.3            48.8                  0.000                   0.000                    13.75               0.069                1.120
   0.08  2.141                          0.309     0.305   13.63      1.00         0.058  0.988              798         1.77                 68.7                    13.3             5.52           83.2            49.9                  0.000                   0.000                    14.17               0.070                1.116
   0.11  2.131                          0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   0.13  2.126                          0.328     0.318   13.83      1.00         0.056  0.991              801         1.36                 103.1                   12.9             5.76           82.5            50.3                  0.000                   0.000                    14.09               0.071                1.117
   0.15  refused, release at fast_cold  -         -       -          -            -      -                  -           1.22                 -                       -                -              -               -                     -                       -                        -                   -                    -
   ====  =============================  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of rz

   ===  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   rz   Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   ===  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   5k   2.131  0.321     0.314   13.76      1.00         0.056  0.990              794         1.50                 88.8                    10.8             7.01           82.4            40.3                  0.000                   0.000                    14.16               0.070                1.117
   10k  2.131  0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   20k  2.131  0.321     0.314   13.76      1.00         0.056  0.990              809         1.50                 88.8                    15.8             4.72           83.9            55.5                  0.000                   0.000                    11.03               0.070                1.117
   ===  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of cz

   ====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   cz    Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   ====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   0.4p  2.131  0.321     0.314   13.76      1.00         0.056  0.990              504         1.50                 88.8                    12.9             5.70           86.5            27.4                  0.000                   0.000                    13.80               0.070                1.117
   1p    2.131  0.321     0.314   13.76      1.00         0.057  0.990              553         1.50                 88.8                    12.9             5.70           86.3            35.6                  0.000                   0.000                    14.20               0.070                1.117
   2p    2.131  0.321     0.314   13.76      1.00         0.056  0.990              635         1.50                 88.8                    12.9             5.70           85.8            43.5                  0.000                   0.000                    14.17               0.070                1.117
   4p    2.131  0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   6p    2.131  0.321     0.314   13.76      1.00         0.056  0.990              963         1.50                 88.8                    12.9             5.70           81.2            53.0                  0.000                   0.000                    14.13               0.070                1.117
   ====  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of ra

   ===  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   ra   Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   ===  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   5k   2.131  0.321     0.314   13.76      1.00         0.056  0.990              794         1.50                 88.8                    9.1              10.35          83.2            44.2                  0.000                   0.000                    17.65               0.070                1.117
   10k  2.131  0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   20k  2.131  0.321     0.314   13.76      1.00         0.056  0.990              809         1.50                 88.8                    17.8             3.62           82.7            53.3                  0.000                   0.000                    10.45               0.070                1.117
   ===  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Sweep of ca

   ==  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   ca  Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   ==  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   1p  2.131  0.321     0.314   13.76      1.00         0.056  0.990              538         1.50                 88.8                    12.9             5.70           84.1            44.3                  0.000                   0.000                    13.97               0.070                1.117
   2p  2.131  0.321     0.314   13.76      1.00         0.056  0.990              625         1.50                 88.8                    12.9             5.70           83.8            47.1                  0.000                   0.000                    14.11               0.070                1.117
   4p  2.131  0.321     0.314   13.76      1.00         0.056  0.990              799         1.50                 88.8                    12.9             5.70           82.8            50.2                  0.000                   0.000                    14.14               0.070                1.117
   6p  2.131  0.321     0.314   13.76      1.00         0.056  0.990              973         1.50                 88.8                    12.9             5.70           82.1            51.6                  0.000                   0.000                    14.15               0.070                1.117
   ==  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Tutorial point (alpha 0.2, n 50, gamma 5, -lout 1u, -vov 0.12, -lmirror 4u, -vovm 0.2, -cc 6p, -rc 500, -cascode 1, -lcascode 0, -lift 0, -rz 0, -cz 0, -ra 0, -ca 0)

   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ===============================  ===================  ===================
   point     Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)               highest out_low (V)  lowest out_high (V)
   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ===============================  ===================  ===================
   tutorial  4.465  0.254     0.203   13.06      2.50         0.050  1.010              595         1.44                 76.8                    149.1            0.03           -               -22.6                 862.748                 120.006                  none at tt, slow_hot, fast_cold  0.097                1.127
   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ===============================  ===================  ===================

.. table:: Chosen point without the damping RCs (-rz 0, -cz 0, -ra 0, -ca 0)

   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ====================  ===================  ===================
   point     Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)    highest out_low (V)  lowest out_high (V)
   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ====================  ===================  ===================
   undamped  2.131  0.321     0.314   13.76      1.00         0.056  0.990              103         1.50                 88.8                    57.4             1.15           87.4            25.5                  0.000                   140.028                  none at tt, slow_hot  0.070                1.117
   ========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ====================  ===================  ===================

.. table:: Chosen point without the RC on node A (-ra 0, -ca 0)

   ===========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   point        Q_B    Q_C pred  Q_C op  Q_D x 1e3  1/(2 alpha)  sigma  swing limit (Vpp)  area (um2)  least release ratio  MND VDS fast_cold (mV)  worst lag (deg)  worst f_a/f_u  least PM (deg)  least local PM (deg)  largest step ring (mV)  largest drive ring (mV)  least held GM (dB)  highest out_low (V)  lowest out_high (V)
   ===========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================
   node_b_only  2.131  0.321     0.314   13.76      1.00         0.056  0.990              441         1.50                 88.8                    29.8             1.83           84.0            50.2                  0.000                   0.000                    4.75                0.070                1.117
   ===========  =====  ========  ======  =========  ===========  =====  =================  ==========  ===================  ======================  ===============  =============  ==============  ====================  ======================  =======================  ==================  ===================  ===================

.. table:: Largest drive ring (mV) at each held level over the three corners, and the least held margin

   ========================  ========  ========  ========  ========  ===============================  ======
   point                     0.2 V     0.3 V     0.95 V    1 V       least held GM (dB)               at (V)
   ========================  ========  ========  ========  ========  ===============================  ======
   chosen point              5.01e-06  5.42e-06  3.78e-08  1.9e-07   14.14                            1
   alpha 0.2                 4.16e-06  3.79e-06  4.92e-08  1.04e-07  5.71                             0.95
   alpha 0.3                 4.44e-06  4.43e-06  4.83e-08  1.55e-07  9.13                             1
   lmirror 4u                4.93e-06  5.36e-06  3.41e-08  1.36e-07  7.89                             1
   tutorial point            0.0384    120       47.1      0.0411    none at tt, slow_hot, fast_cold  -
   without both RCs          113       140       8.69e-08  7.65e-08  none at tt, slow_hot             -
   without the RC on node A  2.18e-06  1.19e-06  1.16e-07  8.61e-08  4.75                             0.95
   ========================  ========  ========  ========  ========  ===============================  ======

.. table:: Least PM (deg) of the Miller network at the chosen sizing, cc down and rc (ohm) across

   ==  ======  ======  ======  =====  =====
   cc  rc 100  rc 250  rc 500  rc 1k  rc 2k
   ==  ======  ======  ======  =====  =====
   2p  43.3    44.1    45.6    48.3   53.6
   3p  59.1    60.1    61.7    64.7   70.5
   4p  69.9    70.8    72.4    75.5   81.5
   6p  80.4    81.3    82.8    85.9   91.9
   8p  84.3    85.2    86.7    89.6   95.6
   ==  ======  ======  ======  =====  =====

.. table:: Least local PM (deg) of the Miller network at the chosen sizing, cc down and rc (ohm) across

   ==  ======  ======  ======  =====  =====
   cc  rc 100  rc 250  rc 500  rc 1k  rc 2k
   ==  ======  ======  ======  =====  =====
   2p  30.6    31.1    31.9    33.4   36.1
   3p  38.7    39.2    39.9    41.2   43.4
   4p  43.7    44.1    44.8    45.9   47.6
   6p  49.5    49.7    50.2    51.0   52.1
   8p  52.5    52.8    53.1    53.7   54.5
   ==  ======  ======  ======  =====  =====

.. table:: Largest drive ring (mV) of the Miller network at the chosen sizing, cc down and rc (ohm) across

   ==  ======  ======  ======  =====  =====
   cc  rc 100  rc 250  rc 500  rc 1k  rc 2k
   ==  ======  ======  ======  =====  =====
   2p  0.000   0.000   0.000   0.000  0.000
   3p  0.000   0.000   0.000   0.000  0.000
   4p  0.000   0.000   0.000   0.000  0.000
   6p  0.000   0.000   0.000   0.000  0.000
   8p  0.000   0.000   0.000   0.000  0.000
   ==  ======  ======  ======  =====  =====

.. table:: Least held GM (dB) of the Miller network at the chosen sizing, cc down and rc (ohm) across

   ==  ======  ======  ======  =====  =====
   cc  rc 100  rc 250  rc 500  rc 1k  rc 2k
   ==  ======  ======  ======  =====  =====
   2p  14.21   13.98   13.61   12.90  11.36
   3p  14.54   14.30   13.92   13.08  11.51
   4p  14.69   14.45   14.05   13.17  11.58
   6p  14.84   14.59   14.14   13.24  11.64
   8p  14.91   14.66   14.18   13.28  11.67
   ==  ======  ======  ======  =====  =====


Line driver sizing
------------------

``make size`` runs ``mast size lv -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.5 -n 15 -gamma 3 -lout 0.35u -lmirror 2u -vov 0.12 -vovm 0.25 -cc 6p -rc 500 -cascode 0.07 -lcascode 1u -lift 0.11 -rz 10k -cz 4p -ra 10k -ca 4p``. Alpha, n, gamma, the lengths and the Miller network were chosen by the sizing study below. The damping RC of node B was chosen for the release of node B on the stage of commit c13d236 (MN4 at 0.21 um by 0.35 um), from runs of the line driver's schematic made outside the project on 2026-12-25 (MN4 of 0.2 to 0.42 um with VBN raised by 0 to 120 mV, series RC networks of 2 to 20 kohm with 0.1 to 6 pF, and lifts of 0.11, 0.12 and 0.13 V through ``mast size lv`` and ``mast size bias``). The RC on node A and MN4's length of 1 um came with design review R22 and R23. The W/L ratio of 0.07 and the lift of 0.11 V were then taken from ``mast size lv`` runs on a grid of ``-cascode`` 0.06, 0.07 and 0.08, ``-lcascode`` 0.7 and 1 um and ``-lift`` 0.11 and 0.13 V on 2026-12-25, outside ``make study``. Among the points whose least release ratio stays at 1.5 or more, it gives the least I_Q at fast_cold with VBN 3 sigma low (112.1 uA, ratio 1.50). Three points with a ratio of 1.31 to 1.36 reached 108.7 to 110.6 uA, and ``-cascode 0.08 -lcascode 1u -lift 0.13`` was refused at a ratio of 1.22. The figures below are from the ``make size`` of 2026-12-25 with these arguments.

======  ============  ===========  ========  ====
device  model         W            L         ng
======  ============  ===========  ========  ====
MNO     sg13_lv_nmos  31.5 um      0.35 um   15
MPO     sg13_lv_pmos  109.5 um     0.35 um   30
MND     sg13_lv_nmos  2.1 um       0.35 um   1
MPD     sg13_lv_pmos  7.3 um       0.35 um   2
MN4     sg13_lv_nmos  0.42 um      1 um      1
MP4     sg13_lv_pmos  7.3 um       0.35 um   2
M1-M3   sg13_lv_nmos  1.66 um      2 um      2
MI      sg13_lv_pmos  25.86 um     0.35 um   6
MB1     sg13_lv_pmos  3.58 um      2 um      1
MB2     sg13_lv_pmos  10.74 um     2 um      3
RZ, RA  rppd          0.5 um       19.42 um
MC1-4   sg13_lv_nmos  9.06 um      9.06 um   1
MCA1-4  sg13_lv_pmos  9.33 um      9.33 um   1
======  ============  ===========  ========  ====

I_B closed at 8.29 uA in 2 operating points. IB1 is 4.14 uA and IB2 12.43 uA, and VBN and VBP are 0.581 V and 0.638 V at tt. MND's VDS and dI_Q/dVBN below are read at the VBN of the MN4 copy, which is the tool's VBN at tt, 44 mV above it at slow_hot and 30 mV below it at fast_cold.

=========  ======  =======  =======  ========  ======  ======  =====  ===========  ============  ============
corner     VBN V   VBP V    I_Q uA   I_DR uA   n_N     n_P     M2/M1  MND VDS mV   dI_Q/dVBN     I_Q at -3
                                                                      at the copy  uA/mV         sigma uA
=========  ======  =======  =======  ========  ======  ======  =====  ===========  ============  ============
tt         0.581   0.638    100.0    31.4      27.4    18.1    1.051  79.2         -0.126        103.7
slow_hot   0.604   0.614    101.4    32.2      31.2    17.2    1.033  89.1         -0.101        98.9
fast_cold  0.549   0.681    103.2    30.9      25.9    19.2    1.076  67.1         -0.168        112.1
=========  ======  =======  =======  ========  ======  ======  =====  ===========  ============  ============

The predictions use n_eff = 2/(1/n_N + 1/n_P). Q_B is 2.13, Q_C 0.321 and Q_D 13.8e-3, against 2.02, 0.467 and 15.3e-3 at n. Q_C read from the operating point is 0.314. The estimate of sigma(I_Q)/I_Q is 0.056, of which the mirrors and driver pairs give 0.055 and the VBN path 0.013 (8.5 mV of VBN sigma from MN4 and its copy in ``bias_gen``, at fast_cold). With the tool's own VBN, MND sits at 88.8 mV at fast_cold, above its floor of 50 mV.

=============  ======  =======  =======  =====  ========  ==========  ==========
point          VBN V   IB2 uA   MN4 uA   ratio  node B V  B free V    A free V
=============  ======  =======  =======  =====  ========  ==========  ==========
tt             0.581   12.46    6.64     1.88   0.577     1.116       0.121
slow_hot       0.604   12.41    5.09     2.44   0.642     1.133       0.217
fast_cold      0.549   12.52    8.34     1.50   0.529     1.088       0.078
ss_cold_low    0.637   12.35    6.69     1.85   0.643     1.067       0.084
=============  ======  =======  =======  =====  ========  ==========  ==========

``mast size bias`` repeats the check with the generator at code 8 (``doc/bias.rst``). The replica's VBN lies 58 mV above the tool's target at slow_hot and 23 mV below it at fast_cold, and the generator's IB2 falls to 8.0 uA at ss_cold_low, where the tool's ideal bias keeps 12.3 uA. The least ratio there is 1.78 (ss_cold_low), with 1.86 at tt, 1.98 at slow_hot and 1.78 at fast_cold. The swing limit from the released nodes is 0.990 Vpp at slow_hot and 1.058 Vpp at tt.

=========  =======  =======  =======  =========  =========  =======  ========
corner     f_A MHz  f_B MHz  f_M MHz  G_Mout mS  at DC mS   f_u MHz  lag deg
=========  =======  =======  =======  =========  =========  =======  ========
tt         93.8     278.4    120.6    3.91       10.48      12.5     10.8
slow_hot   93.9     241.7    94.1     2.85       10.88      9.1      9.2
fast_cold  92.8     305.0    142.4    5.12       11.36      16.3     12.9
=========  =======  =======  =======  =========  =========  =======  ========

The worst lag is 12.9 degrees at fast_cold, inside the rule of 40. RA's 1/RA doubles node A's conductance near f_u, which lifts f_A and lowers G_Mout there. On this topology the rule does not hold the local margin (sizing study below), and the stage loop bench decides. The RC on node B was chosen earlier, on the stage of commit c13d236 (MN4 at 0.21 um by 0.35 um, no RC on node A). These are the figures of ``benches/stage_loop.sp`` on that stage's schematic with ideal bias and the benches' 5 uA first stage, run through the bench runner of the study on 2026-12-25 for each network, all with ``-lift 0.11``:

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

Its netlist is kept as ``tests/cases/loop/landed``. In the stage loop bench with the 5 uA first stage, ``tests/loop.test`` gave a ring of 749, 852 and 372 mV at tt, slow_hot and fast_cold with 4 pF and 500 ohm, and 808, 897 and 491 mV with the tutorial's 2 pF and 60 ohm (CI run of 2026-12-25), and no ``pm_deg``.

Checks of the sizing
--------------------

``tests/size.test`` runs the tutorial sizing and the line driver sizing and checks their figures against a second simulation or a hand calculation.

* The tutorial sizing's netlist, in a follower with a transconductance first stage that the tool does not write, gives I_Q within 10 % of ``-iq``.
* A 1 mV step on the gate of M2 of the tutorial sizing moves I_Q by 1.92 % in that follower, against 1.90 % from (gm/ID)/(2 alpha) with gm/ID from the tables and the effective alpha of the operating point. The mismatch estimate rests on that factor.
* The swing estimate gives 0.8 Vpp for beta 10 mA/V^2 and 0.5 V of drive into 500 ohm at 1.2 V, the root of x^2 + 0.4 x - 0.96 = 0, with the weaker device placed first and second.
* An ac run of the line driver's stage with its output held (``tests/cases/size/poles.sp``) reads the poles as -3 dB points of v(a)/v(mir), v(b)/v(mir) and v(mir)/v(in), and G_Mout at 1 kHz. The damping RC is left out of that run, because its doublet sits below the -3 dB point of node B, and f_B is predicted again without it. Against the predictions at tt it gave 44.9 MHz for f_A (predicted 42.9), 75.0 MHz for f_B (86.9), 132.8 MHz for f_M (120.8) and 12.14 mS for G_Mout at DC (10.66), and the test holds each within 20 % (size-9.1 in the CI run of 2026-12-25). With ``-lift 0.11`` f_B read 57.5 MHz against 72.3 MHz, 26 % off, so the model of node B holds less well the nearer MND sits to triode.
* The lag of the pole model gives 45 degrees for one path with its pole at f, 18.43 degrees for two equal paths of which one has that pole, and 63.43 degrees with the mirror pole added. The adaptive load gives 91.08 uS for 100, 10, 100 and 1 uS, and gm when MPD is far in saturation.
* The stability verdict is tested 0.1 degree either side of the rule and with two corners of unequal lag in both orders.
