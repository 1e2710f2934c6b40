Bias generator
==============

The cell ``bias_gen`` sits beside ``ab_stage`` in ``line_driver`` and feeds it from its own supply pin ``vddb``. It delivers the gate voltage ``vbm`` of the IB1 and IB2 mirror and the gate voltages ``vbn`` and ``vbp`` of MN4 and MP4. Its current is set by a beta multiplier whose resistor holds ``rppd`` and ``rsil`` in series, so that at trim code 8 I_Q of nominal devices holds within 60 to 160 uA over the whole operating range, -40 C to 125 C and 1.14 V to 1.26 V. Under mismatch, samples leave the window at the range's ends (``signoff/pending``). The current is scaled by a 4-bit trim DAC. ``mast size bias`` sizes the cell from ``build/size/line_driver.param``, which ``mast size lv`` writes, and emits ``build/size/bias_gen.spice`` and the whole ``build/size/line_driver.spice``.

Circuit
-------

The core is a beta multiplier with K = 4. MP1 is the diode-connected 1x device, and the 4x device is split into MP2A and MP2B, which are placed on either side of MP1 for a common centroid. The resistor lies between ``vddb`` and the common source ``rp`` of MP2A and MP2B. MN1 and MN2 form the 1:1 NMOS mirror that forces equal currents in both branches. In strong inversion the branch current is

   I = 2 / (beta R^2) (1 - 1/sqrt(K))^2

with beta that of the 1x device. The temperature law of the real core departs from this, so R is set by simulation (below) and its drift is studied at every corner and crossing.

MN1 and MN2 sit under the cascodes MN1C and MN2C, whose gates are on ``vbn``. Without them MN2's drain follows ``vddb`` through ``p1`` while MN1's stays at its own gate voltage. The halo-implanted NMOS has a gds/ID of about 0.15/V there at L = 4 um, and a mirror error reaches the core current twice over. In hand runs on the generator of commit 702997a the core moved by 3.9 % from 1.14 V to 1.26 V at ff, 125 C, and by 3.6 % with the NMOS mirror at 8 um, so a longer mirror is no cure. With the cascodes both drains sit near 0.2 to 0.35 V at every point. The cascodes run at a twentieth of the replica MRN's current density at MN4's length. At 125 C the gate voltage of MN1 falls to about 0.34 V, under the saturation voltages of MN1 and MN1C together, so MN1C (and at some points MN2C) works below saturation there. The review of commit d33d61b read MN1C at a VDS of 36 mV against a saturation voltage of 182 mV at ff, 125 C, 1.26 V, and MR's current still moved by only 2.2 % from 1.14 V to 1.26 V there, against 3.3 % without cascodes (design review R28).

The start-up branch holds MS1, MS2 and MS3. MS1 is a long, weak PMOS that pulls node ``s1`` up. While the core carries no current, ``s1`` stays high and MS2 pulls the PMOS gates ``p1`` down, which starts the loop. Once the core conducts, MS3 (gate on ``n1``) pulls ``s1`` low and MS2 turns off. The same pull-down starts MP3, whose current raises ``vbn`` and with it the cascodes.

The NMOS mirror unit is copied into the trim DAC. MD0 holds 17 units, and MD1 to MD4 hold 1, 2, 4 and 8 units behind the switches MW1 to MW4, which are driven by ``trim[0]`` to ``trim[3]``. The DAC current flows out of the diode-connected reference MR, whose gate is ``vbm``. Code 0 gives 0.68 and code 15 gives 1.28 of the current at code 8, in steps of 0.04. MR is one unit of the stage's own mirror (3.58 um at L = 2 um), against the two units that IB1 and IB2 count against I_B, so it carries half of what it did as two units, and the generator draws about 4 uA less. At code 8 MR carries 0.94 times I_B/2, so MB1 (1 unit) delivers 0.94 IB1 and MB2 (3 units) 0.94 IB2. The factor 0.94 (``-centre``) places the spread of I_Q over the operating range in the middle of its window (section Study over the operating range), so I_Q at tt is 95.4 uA in place of 101.3 uA.

VBN comes from MRN, a diode-connected copy of the stage's MN4 (0.42 um by 1 um), over the ``rppd`` resistor RN from its source to vss. MP3, which mirrors MP1, feeds MRN with MN4's quiescent current, 0.94 alpha I_B, so MRN's gate-source voltage follows MN4's over the corners, and RN stands for the drain voltage of MND under MN4. VBP comes from MRP, a diode-connected replica of MPD at the output pair's length, sunk by MN3, which mirrors MN1. The tool closes RN and the width of MN3 until VBN and VBP reach the targets in ``line_driver.param``.

An earlier VBN replica, a diode of 0.18 um by 1 um fed to reach the target at tt, gave VBN 88 mV above the tool's target at slow_hot and 45 mV below it at fast_cold, where MND then sat at a VDS of 41.6 mV, below its floor of 50 mV (``doc/sizing.rst``, section Release of node B). The copy of MN4 gives VBN 3.8 mV under the tool's target at slow_hot and 13.1 mV above it at fast_cold, and MND keeps 81.7 mV there. MN4 and MRN are drawn at 1 um, four times the length of the output pair, so that their VT offset, which shifts VBN against MN4 and reaches I_Q through MND's drain voltage, has a sigma of 8.5 mV where the earlier 0.21 um by 0.35 um pair had 20.3 mV (design review R23).

The table gives the default sizing, from ``make size`` (``mast size bias`` with no options) on 2026-12-25 with the Makefile's ``SIZE_ARGS``.

===========  ====================  =============  =====  ======  ==  ================================
device       drain gate source     model          W      L       ng  role
===========  ====================  =============  =====  ======  ==  ================================
MP1          p1 p1 vddb            sg13_lv_pmos   2.77u  8u      1   1x device, diode
MP2A         n1 p1 rp              sg13_lv_pmos   5.54u  8u      2   half of the 4x device
MP2B         n1 p1 rp              sg13_lv_pmos   5.54u  8u      2   half of the 4x device
MN1          x1 n1 vss             sg13_lv_nmos   2.56u  8u      16  NMOS mirror, diode through MN1C
MN2          x2 n1 vss             sg13_lv_nmos   2.56u  8u      16  NMOS mirror
MN1C         n1 vbn x1             sg13_lv_nmos   5u     1u      5   cascode of MN1
MN2C         p1 vbn x2             sg13_lv_nmos   5u     1u      5   cascode of MN2
MS1          s1 vss vddb           sg13_lv_pmos   0.3u   16u     1   start-up pull-up
MS2          p1 s1 vss             sg13_lv_nmos   0.5u   1u      1   start-up switch
MS3          s1 n1 vss             sg13_lv_nmos   1u     1u      1   start-up sense
MD0          vbm n1 vss            sg13_lv_nmos   2.72u  8u      17  DAC base, 17 units
MD1          t0 n1 vss             sg13_lv_nmos   0.16u  8u      1   DAC bit 0, behind MW1
MD2          t1 n1 vss             sg13_lv_nmos   0.32u  8u      2   DAC bit 1, behind MW2
MD3          t2 n1 vss             sg13_lv_nmos   0.64u  8u      4   DAC bit 2, behind MW3
MD4          t3 n1 vss             sg13_lv_nmos   1.28u  8u      8   DAC bit 3, behind MW4
MW1 to MW4   vbm trim[k] tk        sg13_lv_nmos   0.5u   0.13u   1   DAC switches
MR           vbm vbm vddb          sg13_lv_pmos   3.58u  2u      1   reference of the IB1, IB2 mirror
MP3          vbn p1 vddb           sg13_lv_pmos   4.33u  8u      1   feed of MRN
MRN          vbn vbn rn            sg13_lv_nmos   0.42u  1u      1   copy of MN4
RN1          rn vss                rppd           0.5u   46.33u      23.7 kohm under MRN
MN3          vbp n1 vss            sg13_lv_nmos   1.05u  8u      1   sink of MRP
MRP          vbp vbp vddb          sg13_lv_pmos   0.18u  0.35u   1   replica of MPD
===========  ====================  =============  =====  ======  ==  ================================

Bulks are ``vddb`` for PMOS and ``vss`` for NMOS. The ports are ``vbn vbp vbm vddb vss trim[3] trim[2] trim[1] trim[0]``.

The core resistor is a chain of 2 ``rppd`` segments of 0.5 um by 36.43 um (145.7 squares, 37.28 kohm) followed by 47 ``rsil`` segments of 0.5 um by 57.58 um (5412.5 squares, 37.28 kohm), 74.56 kohm in all at the typical corner. The tool counts 260 ohm a square for ``rppd`` and 7 ohm a square for ``rsil``, each of the modelled width, which the kit's models make 12 nm and 20 nm wider than the drawn body, and a contact term of 35 ohm um (``rppd``) or 4.5 ohm um (``rsil``) at each end of a segment. No segment is longer than 60 um (``-segment``). Every segment is a Verilog-A model in the simulation, and with 146 segments of at most 20 um the extracted ``drive`` testbench ran for 567 s at tt in a ``signoff run`` on four cores, against 222 s for the present 50 segments in ``signoff sim signoff/line_driver.toml drive --corner tt`` on one core. ``tests/bias.test`` bias-1.9 runs one segment of each kind in ngspice at 1 V and 27 C, which gave 18639.7 ohm against the tool's 18640.0 ohm for ``rppd`` and 793.12 ohm against 793.19 ohm for ``rsil``.


Trim register
-------------

The trim code reaches the DAC through ``trim_register`` (``rtl/trim_register.v``), a 4-bit serial shift register with a separate output register. Its outputs drive ``trim[3]`` to ``trim[0]`` of ``line_driver``.

=========  =========  =========================================================
port       direction  function
=========  =========  =========================================================
``clk``    in         shift clock
``sdi``    in         serial data, MSB first
``load``   in         strobe that copies the shift register to ``trim``
``rst_n``  in         asynchronous reset, active low
``trim``   out        4-bit code of the DAC, ``trim[3]`` the MSB
``sdo``    out        MSB of the shift register, for a chain of registers
=========  =========  =========================================================

Every rising edge of ``clk`` shifts ``sdi`` into the shift register, so after four edges it holds the code that was sent MSB first. A rising edge of ``load`` copies the shift register to ``trim``, and shifting without a strobe leaves ``trim`` as it is. While ``rst_n`` is low, the shift register is cleared and ``trim`` is set to code 8, the nominal I_B, without a clock edge. ``load`` and ``clk`` must not rise together, and the testbench raises the strobe half a clock period after the fourth edge.

``make rtl-test`` compiles the register and its testbench ``rtl/tb/trim_register_tb.v`` with ``iverilog -g2005 -Wall`` into ``build/rtl`` and runs them with ``vvp``. The testbench checks code 8 after reset, loads every code from 0 to 15 and checks ``trim`` before and after each strobe, shifts a code without a strobe and reads it back on ``sdo``, and resets in the middle of a shift. It prints one line per check and ends with ``PASS N checks`` or ``FAIL M of N checks``. The target fails unless that last line reads ``PASS``, because ``vvp`` exits with 0 either way. ``make test`` runs the target, and ``tests/rtl.test`` checks that it fails on a register that ignores the strobe or does not compile, on a log that does not end in a ``PASS`` line and without ``iverilog`` or ``vvp`` on the path.

The testbench also runs the steps of ``rtl/tb/sequence.txt`` from reset. Each line holds four bits, MSB first, and a 1 if a strobe follows or a 0 if none does. After each strobe the testbench writes ``trim`` in binary to the file given by ``+codes=PATH`` (``build/rtl/codes.txt`` under ``make rtl-test``), one line per strobe, so a model of the register can be run on the same file and compared with it. With Icarus Verilog 13.0 and with Debian's 12.0 the committed register passes all 53 checks. The table gives ``trim`` after every step, and the codes file holds the six rows with a strobe.

====  ====  ======  ===============
step  bits  strobe  ``trim`` after
====  ====  ======  ===============
1     0011  yes     0011
2     1100  yes     1100
3     0101  yes     0101
4     1010  yes     1010
5     1001  no      1010
6     1111  yes     1111
7     0000  yes     0000
====  ====  ======  ===============

I_Q over the trim codes
-----------------------

The table gives I_Q in uA of the extracted line driver at every code, from ``signoff sim signoff/line_driver.toml trim`` on 2026-12-25 (layout of commit 34227b0, the ``trim`` bench of ``doc/benches.rst``). That generator held ``rppd`` alone and MR at two units and gave I_B at code 8, and the marked code brought each of its corners nearest 100 uA. At code 8 the present generator gives 0.93, 0.77 and 1.07 times this table's I_Q at tt, slow_hot and fast_cold (section Extracted line driver), so the marked codes do not centre it. Scaled by these ratios, its lowest codes at slow_hot and its highest codes at fast_cold leave the window of 60 to 160 uA.

=====  ========  ==========  ==========
code   tt        slow_hot    fast_cold
=====  ========  ==========  ==========
0      69.32     69.14       78.05
1      73.17     72.98       82.54
2      77.03     76.84       87.08
3      80.96     80.77       91.74
4      84.92     84.74       96.51
5      88.96     88.79       101.43 *
6      93.05     92.91       106.50
7      97.25     97.12       111.78
8      101.46 *  101.35 *    117.17
9      105.86    105.76      122.93
10     110.37    110.27      128.97
11     115.02    114.90      135.34
12     119.81    119.65      142.06
13     124.75    124.53      149.19
14     129.84    129.53      156.72
15     135.11    134.67      164.75
=====  ========  ==========  ==========

The ratio of code 15 to code 0 is 1.949, 1.948 and 2.111 at tt, slow_hot and fast_cold, against 1.882 for the DAC's current. The least step, 3.85, 3.84 and 4.49 uA, lies between codes 0 and 1 at every corner.

Sizing
------

``mast size bias`` reads ``vdd``, ``ib``, ``lout``, the mirror unit, VBN and VBP from ``line_driver.param`` and sizes in this order:

1. MR takes ``-reference`` units of the stage's mirror and carries ``-centre`` times I_B times its share of the units that count against I_B. The DAC unit count is the one whose codes 0 and 15 come nearest ``-trim-low`` and ``-trim-high``, and each unit carries MR's current over that count (0.156 uA).
2. The NMOS unit (L = ``-lmirror``) runs at the lowest current density whose gm/ID stays at or below 0.95 times ``-gmid`` at every corner and temperature of the tables. The margin is needed because the core carries a fifth less than its nominal current at ff, -40 C, 1.26 V with ``res_wcs``. MN1 and MN2 hold ``-core`` units, so each core branch carries 16/25 of MR's current (2.4 uA). If the unit comes out under the 0.15 um minimum width and ``-lmirror`` was not given, MN1, MN2, the DAC and MN3 step to L = 8 um, where the density is about half, and the step is printed. The line driver's own unit needs this (0.16 um at 8 um), and so ``build/char/sg13_lv_nmos_8u.tsv`` is made with the sizing.
3. The PMOS unit (L = ``-lcore``) is sized the same way at 0.85 times ``-gmid``, because the 4x device sits on the resistor's drop and its body effect raises gm/ID above the table's value.
4. The cascodes MN1C and MN2C (``-cascodes 1``) take MN4's length and 20 times the replica's width scaled by the core current over the replica's, rounded to whole microns.
5. R starts from the equation above, split by ``-mix`` between ``rsil`` and ``rppd`` for ``-resistor series``, and RN from an op at tt in which MRN's gate is forced to the target VBN and its source carries MN4's current, so that RN is the source voltage over that current. The ops at tt then scale R by the square root of the current error until MR's current lies within 1 % of its target, move RN by the error of VBN over the replica's current, and a secant on the width of MN3 brings VBP to its target, until VBN and VBP lie within 2 mV. At most 8 ops are run.
6. The generator alone then runs at slow_hot and fast_cold at 1.2 V, each with its own resistor corner, and, with ``-range 1``, at three ends of the operating range: ff, 125 C, 1.26 V with ``res_bcs`` (``ff_hot_high``, where it draws most), ss, -40 C, 1.14 V with ``res_wcs`` (``ss_cold_low``) and ff, -40 C, 1.26 V with ``res_wcs`` (``ff_cold_high_wcs``), where its devices work nearest weak inversion. gm/ID of MP1, MP2A, MN1 and MN2 and the generator's current are checked at every point run.
7. The release check of ``doc/sizing.rst`` runs with the generator at code 8 in place of the ideal bias, and a quiescent op of the stage with the generator, its output held at mid-supply, checks MND's floor of 50 mV at fast_cold.
8. The same quiescent op runs at tt, slow_hot and fast_cold with a source in series between the generator's VBN and the stage's, at 0 V, -5 mV and -3 sigma of MN4 against MRN. The tool prints VBN, MND's VDS, dI_Q/dVBN and I_Q at the replica's VBN and 3 sigma under it, and the last line gives I_Q at fast_cold with VBN 3 sigma low.

The equation gives 3.491 uA a branch for the final R, against 2.394 uA in the op, which is why R is closed in simulation.

=============================  ===================================  ===============================================
option                         default                              meaning
=============================  ===================================  ===============================================
``-param``                     ``build/size/line_driver.param``     operating point file of ``mast size lv``
``-core``                      16                                   units of MN1 and MN2
``-reference``                 1                                    units of MR, at most those that count against
                                                                    I_B (0 takes all of them)
``-centre``                    0.94                                 MR's current at code 8 over its share of I_B,
                                                                    0.5 to 1.5
``-cascodes``                  1                                    MN1C and MN2C on ``vbn`` (1) or none (0)
``-range``                     1                                    the ends of the operating range are run and
                                                                    checked (1) or only the locked corners (0)
``-lcore``                     8u                                   length of MP1, MP2A, MP2B and MP3
``-lmirror``                   4u, 8u if the DAC unit needs it      length of MN1, MN2, the DAC and MN3
``-gmid``                      12                                   bound on gm/ID of the multiplier
``-resistor``                  series                               ``rppd``, ``rsil`` or ``series``
``-mix``                       0.5                                  share of ``rsil`` in the ``series`` resistor
``-rw``                        0.5u                                 resistor width
``-segment``                   60u                                  longest resistor segment
``-trim-low``, ``-trim-high``  0.7, 1.3                             wanted scale of I_B at codes 0 and 15
``-budget``                    20u                                  largest current allowed at any point run
=============================  ===================================  ===============================================

``mast size bias`` exits with 3 when the DAC unit falls under 0.15 um at the ``-lmirror`` given (the message names ``-lmirror 8u`` below 8 um) or at 8 um, or the PMOS unit under 0.3 um, when the ops do not close within 8 runs, when the start-up switch carries more than 1 % of the core current at tt, when MP1, MP2A, MN1 or MN2 works above ``-gmid`` at any point run, when the cell draws more than ``-budget`` at any point run, when the VBN target leaves the MN4 replica less than 10 mV of source voltage or lies above what MP3 reaches in saturation, when the release ratio with the generator falls below 1.3 at any of the four points, and when MND sits below 50 mV at fast_cold with the replica's VBN. A stage netlist without its MN4 or MNO line is refused with exit 2, as are a ``-reference`` above the units that count against I_B, a ``-centre`` outside 0.5 to 1.5 and a ``-cascodes`` or ``-range`` other than 1 or 0. ``tests/bias.test`` has a case for each, the replica's room and reach 1 mV either side of their limits, and the budget and the gm/ID bound 0.01 either side of theirs with the worst point in either order.

The default sizing gives these operating points at code 8 (``make size``, 2026-12-25). The last four columns are gm/ID (1/V).

================  =========  =========  =========  =======  =======  =====  =====  =====  =====
point             I_MR (uA)  core (uA)  bias (uA)  VBN (V)  VBP (V)  MP1    MP2A   MN1    MN2
================  =========  =========  =========  =======  =======  =====  =====  =====  =====
tt                3.896      2.394      13.866     0.5798   0.6397   4.75   9.06   8.59   8.59
slow_hot          3.248      2.012      11.684     0.6004   0.6160   4.35   8.09   6.97   6.97
fast_cold         4.876      2.976      17.081     0.5619   0.6991   4.77   9.47   9.61   9.61
ff_hot_high       5.123      3.136      17.895     0.5795   0.8136   3.47   6.83   5.83   5.94
ss_cold_low       3.084      1.890      11.373     0.6116   0.4900   6.14   11.57  11.11  11.11
ff_cold_high_wcs  3.177      1.896      11.355     0.4940   0.8003   6.08   11.64  11.55  11.56
================  =========  =========  =========  =======  =======  =====  =====  =====  =====

The targets at tt are 3.895 uA in MR (I_B = 8.288 uA times 0.94, one of two units), VBN = 0.5807 V and VBP = 0.6379 V. The bias current is the sum of MR's current, the two core branches, the two replica branches and the start-up pull-up. It is largest at ``ff_hot_high`` (17.90 uA), 2.10 uA under the budget, and gm/ID is largest in MP2A at ``ff_cold_high_wcs`` (11.64). The release check with the generator gives a least ratio of 1.632 (ss_cold_low), and the quiescent stage with the generator gives I_Q of 93.6, 76.8 and 125.3 uA and MND's VDS of 83.9, 84.7 and 81.7 mV at tt, slow_hot and fast_cold. These ops hold the output with a servo, not the benches' first stage, so their I_Q lies 1.8 to 2.2 uA under that of the ``quiescent`` testbench in the study below.

With VBN moved by the source in series, the same run gives the figures below. The shift of 25.5 mV is 3 sigma of MN4 against MRN, each 0.42 um by 1 um at 3.9 mV um.

==========  =======  ==========  ===============  ======  =================  ==========
corner      VBN (V)  MND VDS mV  dI_Q/dVBN uA/mV  I_Q uA  I_Q at -3 sigma    MND VDS mV
==========  =======  ==========  ===============  ======  =================  ==========
tt          0.5798   83.9        -0.105           93.63   96.78              67.2
slow_hot    0.6004   84.7        -0.085           76.81   79.23              70.5
fast_cold   0.5619   81.7        -0.161           125.27  130.34             63.9
==========  =======  ==========  ===============  ======  =================  ==========

``tests/bias.test`` bias-7.1 compares the slope at fast_cold with a follower on the built line driver that has a source of 0 and -5 mV in series with VBN (the test's own deck, with the first stage of the benches in place of the tool's servo), within 20 %.

Resistor
--------

The core's current rises with temperature when its resistor is ``rppd`` alone (about +170 ppm/K), because the mobility falls. ``rsil`` (about +3100 ppm/K, 7 ohm a square) raises R with temperature, and a series of the two flattens the drift. An ``rsil`` resistor is long at this current, because its sheet resistance is 37 times lower than that of ``rppd``, so the study weighs the share of ``rsil`` against its length. ``rsil`` alone would need 6.2 mm at 2 uA a branch.

Study over the operating range
------------------------------

``make bias-study`` runs ``study/bias.tcl`` after ``make size``. Every choice is sized by ``mast size bias`` in its own folder ``build/bias_study/CHOICE``, which holds a link ``char`` to ``build/char`` and copies of ``ab_stage.spice``, ``line_driver.param`` and ``miller.spice``, with ``MAST_BUILD`` pointing at it. The ``quiescent`` testbench then runs on the folder's ``line_driver.spice`` at 18 points: mos_tt, mos_ss and mos_ff at -40 C, 27 C and 125 C and 1.2 V with the resistor corner that follows the process (tt with ``res_typ``, ss with ``res_wcs``, ff with ``res_bcs``), and the nine crossings of the mast-drive architecture's section Crossings study, which add 1.14 V and 1.26 V and the passives against the transistors. ss at 125 C and ff at -40 C at 1.2 V are the locked corners slow_hot and fast_cold.

Every run is an op at trim code 8, with one ngspice thread, and ``-jobs N`` (default 4) sets the size of the worker pool. The study's own copy of the deck adds the current of MR (``@n.xdut.xbias.xmr.nsg13_lv_pmos[ids]``), the core current of MN1, the current of the start-up switch MS2, and gm/ID of MP1, MP2A, MN1 and MN2 from the PSP instances. These probes need the schematic's instance names and can't be used on an extracted netlist. A sizing is reused while the tool, the tables and the copied files are unchanged, and a bench while its deck and netlist are unchanged. ``-fresh`` clears ``build/bias_study`` first. The records are ``build/bias_study/runs.tsv`` and ``build/bias_study/tables.rst``.

Every table and figure of this section comes from one run of ``tclsh study/bias.tcl -jobs 6 -fresh`` on 2026-12-25 at commit c867fa3, with ``build/size`` up to date. It sized 7 of 7 choices and ran 126 of 126 ops in 69 s.

Attempts
~~~~~~~~

The choices are the attempts in the order they were made. Each one after the first keeps what the one before it gained.

=================  =======================================================================  ========  =================================
choice             arguments                                                                R (kohm)  segments of 0.5 um
=================  =======================================================================  ========  =================================
rppd               ``-resistor rppd -core 6 -reference 2 -centre 1 -cascodes 0 -range 0``   92.76     rppd 4 x 45.39 um
rppd_half_mr       ``-resistor rppd -core 12 -reference 1 -centre 1 -cascodes 0 -range 0``  92.58     rppd 4 x 45.30 um
series_0.4         ``-resistor series -mix 0.4 -core 12 -reference 1 -centre 1``            92.57     rppd 2 x 54.41, rsil 46 x 58.46
                   ``-cascodes 0``
series_0.5         ``-mix 0.5``, otherwise as series_0.4                                    92.57     rppd 2 x 45.30, rsil 58 x 57.94
series_0.5_centre  ``-centre 0.95``, otherwise as series_0.5                                97.27     rppd 2 x 47.61, rsil 61 x 57.89
cascode            ``-centre 0.94 -cascodes 1``, otherwise as series_0.5                    98.50     rppd 2 x 48.22, rsil 61 x 58.64
chosen             the defaults (``-core 16``, otherwise as cascode)                        74.56     rppd 2 x 36.43, rsil 47 x 57.58
=================  =======================================================================  ========  =================================

``rppd`` is the circuit of the crossings study of commit 702997a, sized by the present tool, whose NMOS unit is 5 % denser, whose start-up sense is on VBN and whose segments are up to 60 um long. It draws up to 27.56 uA and breaks the budget and the gm/ID bound at the range's ends, and ``rppd_half_mr`` breaks them too, so both are run with ``-range 0``, which checks the locked corners only. The other choices pass every check of the tool.

.. table:: Extremes over the 18 points, uA except gm/ID and the ratio

   =================  =============  =============  =============  =============  =================  ==================  ======
   choice             least I_Q      largest I_Q    largest        largest        largest gm/ID      I_Q at              I_Q at
                      (at            (at            total (at      bias (at                          ff_cold_high_bcs    tt
                      ss_cold_low)   ff_hot_high)   ff_hot_high)   ff_hot_high)                      over ss_cold_low
   =================  =============  =============  =============  =============  =================  ==================  ======
   rppd               65.4           184.1          263.6          27.56          12.54 (MP2A at     1.878               101.4
                                                                                  ss_cold_low)
   rppd_half_mr       65.7           185.4          257.9          20.89          12.49 (MP2A at     1.882               101.3
                                                                                  ss_cold_low)
   series_0.4         72.3           165.0          227.6          18.07          11.84 (MP2A at     1.905               101.3
                                                                                  ss_cold_low)
   series_0.5         74.2           160.7          221.2          17.46          11.68 (MP2A at     1.914               101.3
                                                                                  ss_cold_low)
   series_0.5_centre  70.5           151.4          208.9          16.66          11.69 (MP2A at     1.910               96.1
                                                                                  ss_cold_low)
   cascode            72.3           149.2          205.6          16.28          11.75 (MP2A at     1.823               95.4
                                                                                  ff_cold_high_wcs)
   chosen             72.3           148.9          206.8          17.89          11.64 (MP2A at     1.825               95.4
                                                                                  ff_cold_high_wcs)
   =================  =============  =============  =============  =============  =================  ==================  ======

The attempts went as follows.

* ``rppd``: I_Q spans 65.4 to 184.1 uA, 2.82 to 1. The total reaches 263.6 uA and the generator 27.56 uA at ``ff_hot_high``.
* ``rppd_half_mr``: MR at one unit takes 4.1 uA off the generator at tt (13.5 against 17.6 uA) and leaves I_Q as it was. The generator still draws 20.89 uA at ``ff_hot_high``, because its current rises by 55 % from tt to there.
* ``series_0.4`` and ``series_0.5``: ``rsil`` flattens the drift, and the largest I_Q falls to 165.0 and 160.7 uA. Both still miss the total at ``ff_hot_high`` (227.6 and 221.2 uA), while I_Q at ``ss_cold_low`` has 12.3 and 14.2 uA to spare, so the spread sits too high in the window.
* ``series_0.5_centre``: code 8 at 0.95 of I_B centres the spread, 70.5 to 151.4 uA. The mismatch samples of the crossings study (seed 1) fell 14.1 % under their mean at ``ss_cold_low`` and rose 17.7 % over it at ``ff_cold_high_bcs``, so those two points need a nominal I_Q within 69.9 to 135.9 uA, a ratio of 1.944. The two points are both cold, and the resistor's drift does not move their ratio of 1.910, which leaves 1.8 %.
* ``cascode``: the cascodes under MN1 and MN2 take the ratio to 1.823 and leave 6.6 %. At 1.2 V the ratio of ``ff_-40`` to ``ss_-40`` falls from 1.746 to 1.691 as well, so they remove a process-dependent error of the mirror besides the supply's.
* ``chosen``: 16 core units in place of 12 cut R from 98.5 to 74.6 kohm and the ``rsil`` part from 3577 to 2706 um, for 1.6 uA more in the generator at ``ff_hot_high``. I_Q is unchanged within 0.3 uA.

A share of 0.4 with the cascodes and ``-centre 0.94``, run by hand before the NMOS unit took its 5 % margin and not part of the study, gave 70.7 uA at ``ss_cold_low``, 126.6 uA at ``ff_cold_high_bcs`` and 152.2 uA and 210.7 uA in all at ``ff_hot_high``. Centring the two cold points in their window would raise every current by 3 % and leave the total 1.4 % under its limit, so 0.5 is kept. Other widths of ``rsil`` make it longer, because 0.5 um is the narrowest the rules allow (Rsil.a).

.. figure:: figures/bias_iq_temperature.png

   I_Q against temperature at code 8 and 1.2 V for ``rppd``, ``series_0.5_centre`` and ``chosen``, one line for each process corner with its resistor corner, with the window of 60 to 160 uA. Made by ``tclsh study/bias.tcl -jobs 4 -fresh`` on 2026-12-25.

.. figure:: figures/bias_ib_temperature.png

   MR's current against temperature at code 8 from the same run. ``rppd`` holds two units of MR and carries twice the current of the others.

The chosen generator
~~~~~~~~~~~~~~~~~~~~

All currents are in uA at code 8, from the same run.

================  ===============================  =====  =====  ====  =====  =====  =====
point             process, temp, supply, passives  I_MR   I_Q    I_DR  bias   total  gm/ID
================  ===============================  =====  =====  ====  =====  =====  =====
``tt_-40``        tt, -40 C, 1.2 V, typ            3.844  95.2   29.0  13.81  138.0  10.53
``tt_27``         tt, 27 C, 1.2 V, typ             3.896  95.4   29.7  13.87  138.9  9.06
``tt_125``        tt, 125 C, 1.2 V, typ            3.961  100.4  30.8  14.01  145.2  7.53
``ss_-40``        ss, -40 C, 1.2 V, wcs            3.110  75.3   23.6  11.53  110.5  11.57
``ss_27``         ss, 27 C, 1.2 V, wcs             3.188  76.3   24.4  11.62  112.3  9.82
``ss_125``        ss, 125 C, 1.2 V, wcs            3.248  78.6   25.2  11.68  115.5  8.09
``ff_-40``        ff, -40 C, 1.2 V, bcs            4.876  127.5  36.0  17.08  180.6  9.61
``ff_27``         ff, 27 C, 1.2 V, bcs             4.905  127.4  36.6  17.12  181.1  8.23
``ff_125``        ff, 125 C, 1.2 V, bcs            5.081  144.9  39.6  17.70  202.1  6.85
ss_cold_low       ss, -40 C, 1.14 V, wcs           3.084  72.3   23.3  11.37  106.9  11.57
ss_hot_low        ss, 125 C, 1.14 V, wcs           3.220  76.2   24.9  11.54  112.6  8.10
ff_hot_low        ff, 125 C, 1.14 V, bcs           5.015  140.4  39.0  17.41  196.8  6.87
ff_cold_high_bcs  ff, -40 C, 1.26 V, bcs           4.909  131.9  36.4  17.25  185.6  9.60
ff_hot_high       ff, 125 C, 1.26 V, bcs           5.122  148.9  40.0  17.89  206.8  6.83
ss_bcs            ss, 27 C, 1.2 V, bcs             4.879  108.2  36.7  17.57  162.5  8.10
ff_wcs            ff, 27 C, 1.2 V, wcs             3.176  95.5   23.9  11.20  130.6  10.06
ff_cold_high_wcs  ff, -40 C, 1.26 V, wcs           3.177  99.2   23.8  11.35  134.3  11.64
tt_hot            tt, 125 C, 1.2 V, bcs            4.967  121.3  38.4  17.47  177.2  6.79
================  ===============================  =====  =====  ====  =====  =====  =====

The gm/ID column is the largest of MP1, MP2A, MN1 and MN2. I_Q keeps 12.3 uA over 60 uA at ``ss_cold_low`` and 11.1 uA under 160 uA at ``ff_hot_high``, the total 13.2 uA under 220 uA there, and the generator 2.11 uA under its budget. MR's current moves by 3.0 % between -40 C and 125 C at tt, against 54.9 % with ``rppd``. The rest of the spread comes from the resistor corner (I_Q 108.2 uA at ``ss_bcs`` against 76.3 uA at ss, 27 C with ``res_wcs``) and from the stage, whose I_Q over MR's current runs from 22.2 at ``ss_bcs`` to 31.2 at ``ff_cold_high_wcs``. The start-up switch MS2 carries at most 0.61 % of the core current (``ff_hot_high``) at the points of the study (``build/bias_study/runs.tsv``), and 0.005 % at tt.

Extracted line driver
---------------------

``signoff run signoff/line_driver.toml`` on 2026-12-25, at commit c867fa3 with the documents of this section not yet written, extracted ``line_driver`` with Magic (parasitics ``rc``) and ran the ``quiescent`` and ``startup`` testbenches on the extracted netlist. The figures come from ``build/signoff/line_driver/spec/values.csv`` and the run logs under ``build/signoff/line_driver/spec``.

==========  ========  =========  =========  ==========  =====  ===========  =============
corner      I_Q (uA)  I_DR (uA)  bias (uA)  total (uA)  Q_C    offset (mV)  start-up (us)
==========  ========  =========  =========  ==========  =====  ===========  =============
tt          94.529    29.316     13.582     137.427     0.310  2.18         0.94
slow_hot    78.369    25.141     11.558     115.068     0.321  2.53         2.02
fast_cold   125.708   35.268     16.524     177.500     0.281  2.22         0.88
==========  ========  =========  =========  ==========  =====  ===========  =============

The rows ``iq_out_range``, ``idd_total_range`` and ``bias_budget`` of the same run hold the ``quiescent`` testbench at -40 C and 125 C with 1.14 V and 1.26 V at each corner's process and passives. I_Q runs from 71.35 uA (slow_hot process and passives at -40 C and 1.14 V) to 148.52 uA (fast_cold's at 125 C and 1.26 V), the total reaches 205.99 uA and the generator 17.64 uA, both at the latter point. I_Q at tt lies 0.9 % under the schematic's, because Magic puts more resistance into the heads of the ``rsil`` segments than the kit's model leaves out of them on an extracted netlist.
