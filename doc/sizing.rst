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
===========  ==============================  ==========================================

Ports are ``in out vdd vddo vss vbn vbp vbm``.

First cut
---------

The currents follow equations (23) to (26): I_B = I_Q/(n alpha), IB1 = (1 - alpha) I_B, IB2 = (1 + alpha) I_B. With ``-original`` IB1 = I_B and M2 is (1 + alpha) times as wide as M3, as in equation (A.1).

* MNO and MPO are sized for I_Q at the quiescent saturation voltage ``-vov`` (0.12 V), read as 2/(gm/ID) from the tables at tt and 27 C.
* MND and MPD take whole fingers of the output device's unit finger, so n is a finger count. MN4 and MP4 equal MND and MPD.
* MI is gamma times the beta of MND, equation (7), with the NMOS and PMOS beta per square of the tables.
* VBN = VTn + 2 VDSsat and VBP = VDD - abs(VTp) - 2 VDSsat, equation (22), with VDSsat at the current density of MND and MPD.
* M1 to M3 and the IB mirrors run at the saturation voltage ``-vovm`` (0.2 V) and are widened where the mismatch budget needs area. The budget keeps the estimate of sigma(I_Q)/I_Q under ``-sigma`` (0.06). It counts the factor 1/(2 alpha) on M2 against M3 and on IB2 - IB1, and the MND to MNO and MPD to MPO pairs without it. The coefficients are 3.9 mV um (NMOS) and 2.2 mV um (PMOS).

The output pair and its drivers use ``-lout`` (1 um) and the mirrors ``-lmirror`` (4 um). Shorter lengths are accepted only where the operating point shows n_N and n_P within 10 % of n.

Closing the operating point
---------------------------

One ngspice op of the stage runs with ideal I_B, VBN and VBP, the output held at mid-supply by a source, and the input servoed until that source carries no current. The tool reads the effective ratios n_N = I_NO/I_ND and n_P = I_PO/I_PD and scales I_B, by a secant on I_Q, until I_Q lies within 2 % of ``-iq``. Where I_B moves by more than 10 %, the mirrors are sized again at the new density and the loop runs once more. The same op then runs at tt, slow_hot and fast_cold with the bias of equation (22) at that corner, as the replicas of the bias generator would give it.

The quality factors are predicted with equation (35) at n and at the effective ratio n_eff = 2/(1/n_N + 1/n_P), which follows from I_Q = 2 alpha I_B/(1/n_P + 1/n_N).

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
up to 40 units
MNO or MPO unable to deliver the peak load current at     exit 3, the current available and the
the swing's end with the gate drive its driver node can   swing limit
reach, at slow_hot (``-swing``, default 0.8 Vpp)
VBN or VBP leaving MND or MPD no drain voltage            exit 3
a supply above 1.65 V, the gate-source rating of the      exit 2, checked after the headroom
thin-oxide devices ("SG13G2 Process Specification",
sections 2.1 and 2.2)
lengths below the rule with ratios beyond 10 % of n       exit 3
========================================================  ==========================================

The swing check is a first-order estimate from the tables' VT and beta. The swing row of the specification is judged by the line driver's own bench, which is not built yet.

Default sizing
--------------

``make size`` runs ``mast size lv -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.2 -n 50 -gamma 5``. That run gave the sizes and figures below. The line driver's own alpha, n and gamma are not chosen yet, because the sizing study is a later item of ``signoff/pending``.

======  ============  ===========  ======  ====
device  model         W            L       ng
======  ============  ===========  ======  ====
MNO     sg13_lv_nmos  75 um        1 um    50
MPO     sg13_lv_pmos  286 um       1 um    100
MND     sg13_lv_nmos  1.5 um       1 um    1
MPD     sg13_lv_pmos  5.72 um      1 um    2
MN4     sg13_lv_nmos  1.5 um       1 um    1
MP4     sg13_lv_pmos  5.72 um      1 um    2
M1-M3   sg13_lv_nmos  4.02 um      4 um    2
MI      sg13_lv_pmos  33.39 um     1 um    7
MB1     sg13_lv_pmos  13.76 um     4 um    4
MB2     sg13_lv_pmos  20.64 um     4 um    6
======  ============  ===========  ======  ====

=========  ======  =======  =======  ======  ======  =====
corner     VBN V   VBP V    I_Q uA   n_N     n_P     M2/M1
=========  ======  =======  =======  ======  ======  =====
tt         0.418   0.659    99.2     72.6    55.7    1.078
slow_hot   0.449   0.630    92.5     68.0    53.7    1.062
fast_cold  0.384   0.707    109.4    76.4    58.5    1.104
=========  ======  =======  =======  ======  ======  =====

I_B closed at 6.10 uA against 10 uA from equation (25), because MND and MPD sit at 100 and 110 mV of drain voltage at tt (77 to 145 mV over the three corners) while MNO and MPO sit at mid-supply, so the effective ratios are 1.1 to 1.5 times n. M2 carries 6 to 10 % more than M1 because its drain sits at node A, one source-gate drop of MPO below the supply, well above the diode voltage of M1. At 2 um the same devices gave a ratio of 1.53 in weak inversion, which is why the mirrors run in strong inversion at 4 um.

================  ========  =========
quantity          at n      effective
================  ========  =========
Q_B               4.35      4.47
Q_C               0.32      0.254
Q_D               13.75e-3  13.06e-3
================  ========  =========

Q_C read from the same operating point is 0.203. The difference from 0.254 comes from the M2 to M1 error, which shifts the driver currents away from equation (26). The estimate of sigma(I_Q)/I_Q is 0.049, and the swing limit at slow_hot is 0.97 Vpp.

The stage bench (``benches/stage.sp``) holds the cell in a follower with a behavioural first stage, ideal bias at the tt values and the output loaded by 500 ohm and 50 pF. On the schematic (``signoff sim signoff/line_driver.toml stage --schematic``) it gave I_Q of 101.3, 98.7 and 105.7 uA and Q_C of 0.200, 0.205 and 0.192 at tt, slow_hot and fast_cold. After extraction by ``signoff run signoff/line_driver.toml`` (the CI run of this sizing) the stretch rows gave the figures below.

=========  =======  ========  =====
corner     I_Q uA   I_DR uA   Q_C
=========  =======  ========  =====
tt         101.4    20.25     0.200
slow_hot   98.9     20.25     0.205
fast_cold  105.8    20.32     0.192
=========  =======  ========  =====

The bias is ideal and held at its tt values in every corner, so these figures show the stage alone. The binding rows of the specification are judged on ``line_driver`` with its bias generator, which is not built yet.

Checks of the sizing
--------------------

``tests/size.test`` runs the default sizing and checks its figures against a second simulation or a hand calculation.

* The emitted netlist, in a follower with a transconductance first stage that the tool does not write, gives I_Q within 10 % of ``-iq``.
* A 1 mV step on the gate of M2 moves I_Q by 1.92 % in that follower, against 1.90 % from (gm/ID)/(2 alpha) with gm/ID from the tables and the effective alpha of the operating point. The mismatch estimate rests on that factor.
* The swing estimate gives 0.8 Vpp for beta 10 mA/V^2 and 0.5 V of drive into 500 ohm at 1.2 V, the root of x^2 + 0.4 x - 0.96 = 0, with the weaker device placed first and second.
