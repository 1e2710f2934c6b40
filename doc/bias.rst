Bias generator
==============

The cell ``bias_gen`` sits beside ``ab_stage`` in ``line_driver`` and feeds it from its own supply pin ``vddb``. It delivers the gate voltage ``vbm`` of the IB1 and IB2 mirror and the gate voltages ``vbn`` and ``vbp`` of MN4 and MP4. Its current I_B is set by a beta multiplier and scaled by a 4-bit trim DAC. ``mast size bias`` sizes the cell from ``build/size/line_driver.param``, which ``mast size lv`` writes, and emits ``build/size/bias_gen.spice`` and the whole ``build/size/line_driver.spice``.

Circuit
-------

The core is a beta multiplier with K = 4. MP1 is the diode-connected 1x device, and the 4x device is split into MP2A and MP2B, which are placed on either side of MP1 for a common centroid. The resistor lies between ``vddb`` and the common source ``rp`` of MP2A and MP2B. MN1 and MN2 form the 1:1 NMOS mirror that forces equal currents in both branches. In strong inversion the branch current is

   I = 2 / (beta R^2) (1 - 1/sqrt(K))^2

with beta that of the 1x device. The temperature law of the real core departs from this, so R is set by simulation (below) and its drift is studied at every corner.

The start-up branch holds MS1, MS2 and MS3. MS1 is a long, weak PMOS that pulls node ``s1`` up. While the core carries no current, ``s1`` stays high and MS2 pulls the PMOS gates ``p1`` down, which starts the loop. Once the core conducts, MS3 (gate on ``n1``) pulls ``s1`` low and MS2 turns off.

The NMOS mirror unit is copied into the trim DAC. MD0 holds 17 units, and MD1 to MD4 hold 1, 2, 4 and 8 units behind the switches MW1 to MW4, which are driven by ``trim[0]`` to ``trim[3]``. The DAC current flows out of the diode-connected reference MR, whose gate is ``vbm``. At code 8 the DAC holds 25 units and MR carries I_B. Code 0 gives 0.68 I_B and code 15 gives 1.28 I_B, in steps of 0.04 I_B. MR is made of the stage's own mirror unit (2 units of 3.58 um at L = 2 um), so MB1 (1 unit) delivers IB1 = 0.5 I_B and MB2 (3 units) delivers IB2 = 1.5 I_B at alpha 0.5.

VBN comes from MRN, a diode-connected copy of the stage's MN4 (0.42 um by 1 um), over the ``rppd`` resistor RN from its source to vss. MP3, which mirrors MP1, feeds MRN with MN4's quiescent current alpha I_B, so MRN's gate-source voltage follows MN4's over the corners, and RN stands for the drain voltage of MND under MN4. VBP comes from MRP, a diode-connected replica of MPD at the output pair's length, sunk by MN3, which mirrors MN1. The tool closes RN and the width of MN3 until VBN and VBP reach the targets in ``line_driver.param``.

An earlier VBN replica, a diode of 0.18 um by 1 um fed to reach the target at tt, gave VBN 88 mV above the tool's target at slow_hot and 45 mV below it at fast_cold, where MND then sat at a VDS of 41.6 mV, below its floor of 50 mV (``doc/sizing.rst``, section Release of node B). The copy of MN4 gives 58 mV above the target at slow_hot and 23 mV below it at fast_cold, and MND keeps 66.3 mV there. MN4 and MRN are drawn at 1 um, four times the length of the output pair, so that their VT offset, which shifts VBN against MN4 and reaches I_Q through MND's drain voltage, has a sigma of 8.5 mV where the earlier 0.21 um by 0.35 um pair had 20.3 mV (design review R23).

The table gives the default sizing, from ``make size`` (``mast size bias`` with no options) on 2026-12-25 with the Makefile's ``SIZE_ARGS``.

===========  ====================  =============  =====  ======  ==  ================================
device       drain gate source     model          W      L       ng  role
===========  ====================  =============  =====  ======  ==  ================================
MP1          p1 p1 vddb            sg13_lv_pmos   2.21u  8u      1   1x device, diode
MP2A         n1 p1 rp              sg13_lv_pmos   4.42u  8u      2   half of the 4x device
MP2B         n1 p1 rp              sg13_lv_pmos   4.42u  8u      2   half of the 4x device
MN1          n1 n1 vss             sg13_lv_nmos   1.2u   4u      6   NMOS mirror, diode
MN2          p1 n1 vss             sg13_lv_nmos   1.2u   4u      6   NMOS mirror
MS1          s1 vss vddb           sg13_lv_pmos   0.3u   16u     1   start-up pull-up
MS2          p1 s1 vss             sg13_lv_nmos   0.5u   1u      1   start-up switch
MS3          s1 n1 vss             sg13_lv_nmos   1u     1u      1   start-up sense
MD0          vbm n1 vss            sg13_lv_nmos   3.4u   4u      17  DAC base, 17 units
MD1          t0 n1 vss             sg13_lv_nmos   0.2u   4u      1   DAC bit 0, behind MW1
MD2          t1 n1 vss             sg13_lv_nmos   0.4u   4u      2   DAC bit 1, behind MW2
MD3          t2 n1 vss             sg13_lv_nmos   0.8u   4u      4   DAC bit 2, behind MW3
MD4          t3 n1 vss             sg13_lv_nmos   1.6u   4u      8   DAC bit 3, behind MW4
MW1 to MW4   vbm trim[k] tk        sg13_lv_nmos   0.5u   0.13u   1   DAC switches
MR           vbm vbm vddb          sg13_lv_pmos   7.16u  2u      2   reference of the IB1, IB2 mirror
MP3          vbn p1 vddb           sg13_lv_pmos   4.6u   8u      1   feed of MRN
MRN          vbn vbn rn            sg13_lv_nmos   0.42u  1u      1   copy of MN4
RN1 to RN3   rn to vss             rppd           0.5u   13.68u      21.3 kohm under MRN
MN3          vbp n1 vss            sg13_lv_nmos   0.6u   4u      1   sink of MRP
MRP          vbp vbp vddb          sg13_lv_pmos   0.18u  0.35u   1   replica of MPD
===========  ====================  =============  =====  ======  ==  ================================

Bulks are ``vddb`` for PMOS and ``vss`` for NMOS. The ports are ``vbn vbp vbm vddb vss trim[3] trim[2] trim[1] trim[0]``.

The core resistor is a chain of 10 ``rppd`` segments of 0.5 um by 18.1 um (362.0 drawn squares), 93.31 kohm in all at the typical corner. The tool counts 260 ohm a square of the modelled width, which the kit's ``rppd`` model makes 12 nm wider than the drawn body, and a contact term of 35 ohm um at each end of a segment. No segment is longer than 20 um.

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

The table gives I_Q in uA of the extracted line driver at every code, from ``signoff sim signoff/line_driver.toml trim`` on 2026-12-25 (layout of commit 34227b0, the ``trim`` bench of ``doc/benches.rst``). The marked code brings each corner nearest 100 uA: code 8 at tt and slow_hot, code 5 at fast_cold.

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

1. The DAC unit count is the one whose codes 0 and 15 come nearest ``-trim-low`` and ``-trim-high``. Each unit carries I_B/25 (0.332 uA).
2. The NMOS unit (L = ``-lmirror``) runs at the lowest current density whose gm/ID stays at or below ``-gmid`` at every corner and temperature of the tables. MN1 and MN2 hold ``-core`` units, so each core branch carries 6/25 of I_B (2.0 uA). If the unit comes out under the 0.15 um minimum width and ``-lmirror`` was not given, MN1, MN2, the DAC and MN3 step to L = 8 um, where the density is about half, and the step is printed. The README's ``mast size lv`` example (I_B 6.1 uA) needs this: its unit of 0.244 uA would be 0.147 um wide at 4 um and is 0.28 um at 8 um. A step needs ``build/char/sg13_lv_nmos_8u.tsv`` (``make build/char/sg13_lv_nmos_8u.tsv``), which the line driver's own sizing, at 4 um, does not.
3. The PMOS unit (L = ``-lcore``) is sized the same way at 0.85 times ``-gmid``, because the 4x device sits on the resistor's drop and its body effect raises gm/ID above the table's value.
4. R starts from the equation above, and RN from an op at tt in which MRN's gate is forced to the target VBN and its source carries alpha I_B, so that RN is the source voltage over that current. No table is needed at MN4's length. The ops at tt then scale R by the square root of the current error until I_B lies within 1 % of ``ib``, move RN by the error of VBN over the replica's current, and a secant on the width of MN3 brings VBP to its target, until VBN and VBP lie within 2 mV. At most 8 ops are run.
5. The same sizing runs at slow_hot and fast_cold, each with its own resistor corner.
6. The release check of ``doc/sizing.rst`` runs with the generator at code 8 in place of the ideal bias, and a quiescent op of the stage with the generator, its output held at mid-supply, checks MND's floor of 50 mV at fast_cold.
7. The same quiescent op runs at tt, slow_hot and fast_cold with a source in series between the generator's VBN and the stage's, at 0 V, -5 mV and -3 sigma of MN4 against MRN. The tool prints VBN, MND's VDS, dI_Q/dVBN and I_Q at the replica's VBN and 3 sigma under it, and the last line gives I_Q at fast_cold with VBN 3 sigma low.

The equation gives 2.793 uA a branch for the final R, against 1.925 uA in the op, which is why R is closed in simulation.

=============================  ===================================  =============================================
option                         default                              meaning
=============================  ===================================  =============================================
``-param``                     ``build/size/line_driver.param``     operating point file of ``mast size lv``
``-core``                      6                                    units of MN1 and MN2
``-lcore``                     8u                                   length of MP1, MP2A, MP2B and MP3
``-lmirror``                   4u, 8u if the DAC unit needs it      length of MN1, MN2, the DAC and MN3
``-gmid``                      12                                   bound on gm/ID of the multiplier
``-resistor``                  rppd                                 ``rppd``, ``rsil`` or ``series``
``-mix``                       0.25                                 share of ``rsil`` in the ``series`` resistor
``-rw``                        0.5u                                 resistor width
``-segment``                   20u                                  longest resistor segment
``-trim-low``, ``-trim-high``  0.7, 1.3                             wanted scale of I_B at codes 0 and 15
``-budget``                    20u                                  bias current allowed at slow_hot
=============================  ===================================  =============================================

``mast size bias`` exits with 3 when the DAC unit falls under 0.15 um at the ``-lmirror`` given (the message names ``-lmirror 8u`` below 8 um) or at 8 um, or the PMOS unit under 0.3 um, when the ops do not close within 8 runs, when the start-up switch carries more than 1 % of the core current at tt, when MP1, MP2A, MN1 or MN2 works above ``-gmid`` at tt, slow_hot or fast_cold, when the cell draws more than ``-budget`` at slow_hot, when the VBN target leaves the MN4 replica less than 10 mV of source voltage or lies above what MP3 reaches in saturation, when the release ratio with the generator falls below 1.3 at any of the four points, and when MND sits below 50 mV at fast_cold with the replica's VBN. A stage netlist without its MN4 or MNO line is refused with exit 2. ``tests/bias.test`` has a case for each, the replica's room and reach 1 mV either side of their limits.

The default sizing gives these operating points at code 8. slow_hot is ss at 125 C with ``res_wcs``, and fast_cold is ff at -40 C with ``res_bcs``. The last four columns are gm/ID (1/V).

==========  ========  =========  =========  =======  =======  ====  =====  =====  =====
corner      I_B (uA)  core (uA)  bias (uA)  VBN (V)  VBP (V)  MP1   MP2A   MN1    MN2
==========  ========  =========  =========  =======  =======  ====  =====  =====  =====
tt          8.278     1.925      17.565     0.5823   0.6378   4.75  9.08   9.24   9.22
slow_hot    8.752     2.067      18.472     0.6624   0.5910   3.88  7.31   6.77   6.77
fast_cold   8.525     1.945      18.089     0.5257   0.7081   5.28  10.46  11.26  11.18
==========  ========  =========  =========  =======  =======  ====  =====  =====  =====

The targets at tt are I_B = 8.288 uA, VBN = 0.5807 V and VBP = 0.6379 V. The bias current is the sum of I_B in MR, the two core branches, the two replica branches and the start-up pull-up. The release check with the generator gives a least ratio of 1.78 (ss_cold_low), and the quiescent stage with the generator gives I_Q of 99.6, 99.5 and 114.9 uA and MND's VDS of 80.4, 93.0 and 66.3 mV at tt, slow_hot and fast_cold.

With VBN moved by the source in series, the same run gives the figures below. The shift of 25.5 mV is 3 sigma of MN4 against MRN, each 0.42 um by 1 um at 3.9 mV um.

==========  =======  ==========  ===============  ======  =================  ==========
corner      VBN (V)  MND VDS mV  dI_Q/dVBN uA/mV  I_Q uA  I_Q at -3 sigma    MND VDS mV
==========  =======  ==========  ===============  ======  =================  ==========
tt          0.5823   80.4        -0.122           99.63   103.27             64.3
slow_hot    0.6624   93.0        -0.096           99.49   102.22             79.2
fast_cold   0.5257   66.3        -0.214           114.87  121.64             50.0
==========  =======  ==========  ===============  ======  =================  ==========

``tests/bias.test`` bias-7.1 compares the slope at fast_cold with a follower on the built line driver that has a source of 0 and -5 mV in series with VBN (the test's own deck, with the first stage of the benches in place of the tool's servo). The run of 2026-12-25 gave -0.214 uA/mV against -0.2014 uA/mV, and the test holds them within 20 %. ``mast size lv`` models the generator's VBN by a copy of MN4 over an ideal alpha I_B and reads -0.168 uA/mV at fast_cold, because its ideal I_B and VBN leave I_Q 7 % lower and MND 0.8 mV higher there.

Resistor
--------

A series chain can mix ``rppd`` (about +170 ppm/K) with ``rsil`` (about +3100 ppm/K, 7 ohm a square), which flattens the core's drift with temperature. The study below compares the mixes at the generator's own current and chooses ``rppd`` alone.

Note that ``rsil`` cannot be used on its own at this current. At 2 uA a branch the core needs about 90 kohm, and ``mast size bias -resistor rsil`` computes 333 segments of 0.5 um by 18.66 um, which is 6.2 mm of resistor (12 428 squares), 36 times the length of the ``rppd`` chain. That resistor is far too long to draw. The layout generator draws ``rppd`` segments only, so every mix with ``rsil`` would also need a new layout device.

Bias study
----------

``make bias-study`` runs ``study/bias.tcl`` after ``make size``. Every resistor choice is sized by ``mast size bias`` in its own folder ``build/bias_study/CHOICE``, which holds a link ``char`` to ``build/char`` and copies of ``ab_stage.spice``, ``line_driver.param`` and ``miller.spice``, with ``MAST_BUILD`` pointing at it. The ``quiescent`` testbench then runs on the folder's ``line_driver.spice`` at mos_tt, mos_ss and mos_ff, each at -40 C, 27 C and 125 C, in the folder ``PROCESS_TEMP``. The resistor corner follows the process, so tt runs with ``res_typ``, ss with ``res_wcs`` and ff with ``res_bcs``. These pairings make ss at 125 C the locked corner slow_hot and ff at -40 C the locked corner fast_cold. The other six points sweep temperature with the same pairing and are not locked corners.

Every run is an op at 1.2 V and trim code 8, with one ngspice thread, and ``-jobs N`` (default 4) sets the size of the worker pool. The study's own copy of the deck adds the current of MR (``@n.xdut.xbias.xmr.nsg13_lv_pmos[ids]``), the core current of MN1, the current of the start-up switch MS2, and gm/ID of MP1, MP2A, MN1 and MN2 from the PSP instances. These probes need the schematic's instance names and can't be used on an extracted netlist. A sizing is reused while the tool, the tables and the copied files are unchanged, and a bench while its deck and netlist are unchanged. ``-fresh`` clears ``build/bias_study`` first. The records are ``build/bias_study/runs.tsv`` and ``build/bias_study/tables.rst``.

Every table and figure of this section comes from one run of ``make bias-study JOBS=8`` (``tclsh study/bias.tcl -jobs 8``) on 2026-12-25, with ``build/size`` up to date. It took 15 s on 8 workers. Its log reports 5 of 5 choices sized (done after 13 s) and 45 of 45 ops run (done after 15 s), so nothing was reused. The records are ``build/bias_study/runs.tsv`` and ``build/bias_study/tables.rst`` of that run. The device table and the operating points above come from ``tclsh bin/mast size bias`` with the default options, run on the same day after the study, which wrote ``build/size/bias_gen.spice`` and ``build/size/line_driver.spice`` unchanged.

===========  ================================  ========  ======================================
choice       arguments                         R (kohm)  segments of 0.5 um
===========  ================================  ========  ======================================
rppd         ``-resistor rppd``                89.65     rppd 9 x 19.34 um
series_0.1   ``-resistor series -mix 0.1``     89.63     rppd 8 x 19.58 um, rsil 34 x 18.25 um
series_0.25  ``-resistor series -mix 0.25``    89.65     rppd 7 x 18.64 um, rsil 84 x 18.48 um
series_0.4   ``-resistor series -mix 0.4``     89.65     rppd 6 x 17.38 um, rsil 134 x 18.54 um
rsil         ``-resistor rsil``                89.64     rsil 333 x 18.66 um
===========  ================================  ========  ======================================

``mast size bias`` accepted every choice. The ``rsil`` part is 0.62 mm long at a mix of 0.1, 1.55 mm at 0.25 and 2.48 mm at 0.4.

Current against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~

I_B is the current of MR at code 8, and I_Q is the current of ``vddo``.

.. table:: I_B (uA)

   ===========  ===========  =====  =====  =====
   choice       corner       -40 C  27 C   125 C
   ===========  ===========  =====  =====  =====
   rppd         tt, res_typ  7.08   8.61   10.95
   rppd         ss, res_wcs  5.72   7.08   9.10
   rppd         ff, res_bcs  8.87   10.66  13.50
   series_0.1   tt, res_typ  7.32   8.62   10.47
   series_0.1   ss, res_wcs  5.89   7.05   8.65
   series_0.1   ff, res_bcs  9.23   10.73  13.00
   series_0.25  tt, res_typ  7.71   8.61   9.80
   series_0.25  ss, res_wcs  6.16   6.99   8.04
   series_0.25  ff, res_bcs  9.80   10.82  12.29
   series_0.4   tt, res_typ  8.13   8.61   9.20
   series_0.4   ss, res_wcs  6.46   6.94   7.50
   series_0.4   ff, res_bcs  10.45  10.92  11.64
   rsil         tt, res_typ  10.33  8.61   7.33
   rsil         ss, res_wcs  7.90   6.75   5.85
   rsil         ff, res_bcs  13.92  11.34  9.56
   ===========  ===========  =====  =====  =====

.. table:: I_Q (uA)

   ===========  ===========  =====  =====  =====
   choice       corner       -40 C  27 C   125 C
   ===========  ===========  =====  =====  =====
   rppd         tt, res_typ  88.3   101.8  124.4
   rppd         ss, res_wcs  68.7   80.7   99.1
   rppd         ff, res_bcs  120.0  134.4  166.4
   series_0.1   tt, res_typ  90.8   101.8  119.8
   series_0.1   ss, res_wcs  70.4   80.4   95.0
   series_0.1   ff, res_bcs  123.5  135.1  161.3
   series_0.25  tt, res_typ  94.7   101.8  113.4
   series_0.25  ss, res_wcs  73.1   80.0   89.4
   series_0.25  ff, res_bcs  129.1  135.9  154.2
   series_0.4   tt, res_typ  98.9   101.8  107.7
   series_0.4   ss, res_wcs  76.0   79.5   84.4
   series_0.4   ff, res_bcs  135.3  136.8  147.7
   rsil         tt, res_typ  120.2  101.8  89.6
   rsil         ss, res_wcs  90.0   77.7   68.8
   rsil         ff, res_bcs  168.2  140.7  126.6
   ===========  ===========  =====  =====  =====

Against 27 C at the same process corner, I_B with ``rppd`` alone rises by 27 to 29 % at 125 C and falls by 17 to 19 % at -40 C. The quick K = 4 core of the plan, at 20 uA a branch, moved by +1 % and -22 %, so the drift must be taken at the generator's own current of 2 uA a branch. ``rsil`` alone reverses the drift (-13 to -16 % at 125 C, +17 to +23 % at -40 C), and a mix of 0.4 brings it within -7 % and +8 %.

.. figure:: figures/bias_iq_temperature.png

   I_Q against temperature at code 8, one line for each choice and process corner, with the window of 60 to 160 uA. Made by ``make bias-study JOBS=8`` (``tclsh study/bias.tcl -jobs 8``) on 2026-12-25.

.. figure:: figures/bias_ib_temperature.png

   I_B against temperature at code 8 from the same run.

Margins at the locked corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked corners pair the hot end with ss and ``res_wcs`` and the cold end with ff and ``res_bcs``. A core whose current rises with temperature therefore partly offsets the process and resistor corners, and ``rppd`` gives the narrowest spread of I_Q over tt, slow_hot and fast_cold (0.97 to 1.18 of tt). With ``rsil`` alone, I_B falls with temperature, so at fast_cold the cold end adds to the fast process and the low resistor, and I_Q leaves the window there. Every share of ``rsil`` moves the locked corners apart in the same way.

All currents are in uA at code 8. The limits are 60 to 160 uA for I_Q and 220 uA for the total.

===========  =========  =====  =====  =====  ========  =========  ===========  =====
choice       corner     I_Q    total  bias   I_Q - 60  160 - I_Q  220 - total  least
===========  =========  =====  =====  =====  ========  =========  ===========  =====
rppd         tt         101.8  150.8  16.66  41.8      58.2       69.2         41.8
rppd         slow_hot   99.1   150.8  17.50  39.1      60.9       69.2         39.1
rppd         fast_cold  120.0  170.1  17.18  60.0      40.0       49.9         40.0
series_0.1   tt         101.8  150.8  16.66  41.8      58.2       69.2         41.8
series_0.1   slow_hot   95.0   144.2  16.66  35.0      65.0       75.8         35.0
series_0.1   fast_cold  123.5  175.6  17.84  63.5      36.5       44.4         36.5
series_0.25  tt         101.8  150.8  16.66  41.8      58.2       69.2         41.8
series_0.25  slow_hot   89.4   135.2  15.52  29.4      70.6       84.8         29.4
series_0.25  fast_cold  129.1  184.3  18.91  69.1      30.9       35.7         30.9
series_0.4   tt         101.8  150.8  16.66  41.8      58.2       69.2         41.8
series_0.4   slow_hot   84.4   127.3  14.51  24.4      75.6       92.7         24.4
series_0.4   fast_cold  135.3  194.1  20.10  75.3      24.7       25.9         24.7
rsil         tt         101.8  150.8  16.66  41.8      58.2       69.2         41.8
rsil         slow_hot   68.8   102.6  11.42  8.8       91.2       117.4        8.8
rsil         fast_cold  168.2  245.9  26.54  108.2     -8.2       -25.9        -25.9
===========  =========  =====  =====  =====  ========  =========  ===========  =====

Budget of the generator
~~~~~~~~~~~~~~~~~~~~~~~

The generator may draw at most 20 uA at slow_hot. With ``rppd`` it draws 17.50 uA there, 2.50 uA (12.5 %) under the budget, and 16.66 uA at tt and 17.18 uA at fast_cold. The quiescent figures of the chosen resistor at every point follow.

===========  ========  =====  =====  ====  =====  =====  =====  ===========
corner       temp (C)  I_B    I_Q    I_DR  bias   total  Q_C    offset (mV)
===========  ========  =====  =====  ====  =====  =====  =====  ===========
tt, res_typ  -40       7.08   88.3   26.6  13.96  128.8  0.301  1.89
tt, res_typ  27        8.61   101.8  32.4  16.66  150.8  0.318  2.24
tt, res_typ  125       10.95  124.4  41.3  20.86  186.6  0.332  2.97
ss, res_wcs  -40       5.72   68.7   21.5  11.54  101.7  0.313  1.47
ss, res_wcs  27        7.08   80.7   26.6  13.89  121.2  0.329  1.80
ss, res_wcs  125       9.10   99.1   34.2  17.50  150.8  0.345  2.50
ff, res_bcs  -40       8.87   120.0  33.0  17.18  170.1  0.275  2.36
ff, res_bcs  27        10.66  134.4  39.7  20.34  194.5  0.296  2.71
ff, res_bcs  125       13.50  166.4  51.2  25.50  243.0  0.307  3.46
===========  ========  =====  =====  ====  =====  =====  =====  ===========

With ``rppd`` the start-up switch MS2 carries at most 0.020 uA (ff, 125 C), 0.64 % of the core current there. The tool checks this at tt only, and with ``rsil`` alone it rises to 1.1 % at ff and 125 C.

Strong inversion
~~~~~~~~~~~~~~~~

gm/ID (1/V) of the multiplier with ``rppd``:

===========  ========  ====  =====  =====  =====
corner       temp (C)  MP1   MP2A   MN1    MN2
===========  ========  ====  =====  =====  =====
tt, res_typ  -40       5.95  11.44  11.86  11.80
tt, res_typ  27        4.74  9.07   9.09   9.07
tt, res_typ  125       3.53  6.83   6.25   6.25
ss, res_wcs  -40       6.65  12.45  12.61  12.59
ss, res_wcs  27        5.24  9.77   9.65   9.65
ss, res_wcs  125       3.88  7.30   6.65   6.66
ff, res_bcs  -40       5.27  10.44  11.07  11.00
ff, res_bcs  27        4.24  8.35   8.48   8.46
ff, res_bcs  125       3.16  6.30   5.79   5.79
===========  ========  ====  =====  =====  =====

At the locked corners the largest value is 11.07 (MN1 at fast_cold), under the bound of 12. At ss and -40 C, which is not a locked corner, MN1 reaches 12.61. The tool sizes the units for the nominal unit current, and at that point the core carries a third less (1.34 uA against 2.00 uA at tt), so the devices sit deeper in moderate inversion than the tables' worst corner suggests. MP1 works at about half the gm/ID of MP2A because it carries the same current in a quarter of the width. The largest values of the other choices are 12.46 (series_0.1), 12.23 (series_0.25) and 12.00 (series_0.4, 11.996 before rounding), every one at ss and -40 C, and 11.04 for ``rsil``. The tables of ``build/bias_study/tables.rst`` hold gm/ID of every choice at every point.

Choice
------

The line driver uses ``rppd`` alone, the default of ``mast size bias``. It keeps I_Q inside 60 to 160 uA and the total under 220 uA at tt, slow_hot and fast_cold at code 8 with the largest margin of the five choices, and it is the only resistor that the layout draws. The margins are:

* at slow_hot, I_Q is 99.1 uA, 39.1 uA above the floor, so it may fall by 39 % before it leaves the window,
* at fast_cold, I_Q is 120.0 uA, 40.0 uA under the ceiling, so it may rise by 33 %,
* at fast_cold, the total is 170.1 uA, 49.9 uA under its limit, so it may rise by 29 %,
* at slow_hot, the generator draws 17.50 uA, 2.50 uA under its budget.

The least margin is 39.1 uA of I_Q at slow_hot. Every mix with ``rsil`` trades margin at the locked corners for a flatter drift, and ``rsil`` alone fails at fast_cold with 168.2 uA of I_Q and 245.9 uA in all.

Extracted line driver
---------------------

``signoff run signoff/line_driver.toml`` on 2026-12-25 extracted ``line_driver`` with Magic (parasitics ``rc``) and ran the ``quiescent`` and ``startup`` testbenches on the extracted netlist at the three locked corners, at code 8 and 1.2 V. The run's record of its inputs shows the same ``build/size/bias_gen.spice`` as the device table above. The figures are taken from ``build/signoff/line_driver/spec/values.csv`` and from ``run.log`` and ``post.log`` of each corner under ``build/signoff/line_driver/spec/quiescent`` and ``build/signoff/line_driver/spec/startup``.

=========  ========  =========  =========  ==========  =====  ===========  =============
corner     I_Q (uA)  I_DR (uA)  bias (uA)  total (uA)  Q_C    offset (mV)  start-up (us)
=========  ========  =========  =========  ==========  =====  ===========  =============
tt         101.831   32.432     16.561     150.824     0.318  2.24         2.52
slow_hot   99.113    34.234     17.407     150.753     0.345  2.50         2.64
fast_cold  120.071   33.066     17.070     170.206     0.275  2.35         2.96
=========  ========  =========  =========  ==========  =====  ===========  =============

The rows ``iq_out``, ``idd_total``, ``qc`` and ``startup`` are met at the three corners. I_Q, the bias current and the total lie within 0.12 uA of the study's schematic figures at the same points.

The ``startup`` testbench ramps every supply, the trim bit of code 8 and the mid-supply reference from 0 V over 1 us in one follower and over 1 ms in another. The start-up figure is the time after the end of a ramp from which I(vddo) stays within 10 % of its final value, and the row takes the larger of the two ramps. The 1 ms ramp is settled at its end (0 us) at every corner, so the figure is that of the 1 us ramp. In the waveforms, I_Q overshoots to about 290 to 355 uA at the end of the 1 us ramp and settles within about 3 us.

That run used the benches' earlier first stage, whose current was limited to 0.6 uA, and its slew into the Miller capacitor set most of those 3 us. With the present first stage (5 uA, clamped to the rails) the ``startup`` deck on the schematic netlist ``build/size/line_driver.spice``, run by hand at code 8, gives 0.04, 0.33 and 0.03 us at tt, slow_hot and fast_cold, against 2.30, 2.89 and 3.16 us with the earlier one, and an I_Q 0.1 uA lower. The extracted netlist has not been run with the present first stage.

The start-up branch can't be shown through this row. In the fault check of an earlier signoff run on the same day, the line driver sized and drawn with ``tests/faults/startup_removed.patch`` (no MS1, MS2 or MS3) still started in 4.3 to 9.3 us after extraction, because the K = 4 core leaves its zero-current state through its own subthreshold gain. The fault entry ``startup_removed`` is therefore a command entry, which runs ``tests/bias.test`` bias-5.1 (the start-up branch on its nets and MS2 under 1 % of the core current at tt), and the miss is listed on ``signoff/pending`` as ``miss:startup-removed-spec``.

Points outside the locked corners
---------------------------------

Three results of the temperature sweep fall outside a limit. None is a locked corner, and ``mast size bias`` checks tt, slow_hot and fast_cold only, but each lies inside the operating range, so the crossings study must cover it. The first two are listed on ``signoff/pending`` as ``miss:crossing-ff-125`` and ``miss:gmid-ss-cold``, the first now with the figures of the crossings study (Crossings of the operating range).

* At ff, 125 C and ``res_bcs``, ``rppd`` gives 166.4 uA of I_Q and 243.0 uA in all, beyond both limits. Only ``series_0.4`` (147.7 uA, 213.9 uA) and ``rsil`` (126.6 uA, 181.3 uA) stay within them there.
* At ss, -40 C and ``res_wcs``, MN1, MN2 and MP2A of ``rppd`` reach a gm/ID of 12.45 to 12.61, above the bound of 12. I_Q is 68.7 uA there, still inside the window.
* The generator draws more than 20 uA at tt and 125 C (20.86 uA), ff and 27 C (20.34 uA) and ff and 125 C (25.50 uA). With ``rppd`` its current rises with temperature, and slow_hot is its worst locked corner but not its worst point.

What was not run
----------------

The study ran the schematic netlist only, at 1.2 V and trim code 8, without mismatch. It did not run 1.14 V or 1.26 V, the corners sf and fs, the pairings of ``res_bcs`` with ss and ``res_wcs`` with ff, other trim codes, the ``trim`` testbench, or ``rhigh``, which review finding R2 rules out. The extracted netlist and the ``startup`` testbench were run by signoff at the three locked corners only, so start-up at ss and -40 C, where the core carries least, was not simulated by this study. The crossings study runs the extracted line driver at the supply ends and at the pairings of the passives against the process, and its figures are kept in Crossings of the operating range.
