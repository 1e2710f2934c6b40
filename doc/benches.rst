Benches of the line driver
==========================

The rows ``pm``, ``thd`` and ``swing`` are measured on ``line_driver`` in a follower. Each bench holds the first stage of the quiescent bench (100 uA/V into 1 Mohm, limited to 5 uA by a tanh and clamped to the rails by diodes), the Miller network of ``build/size/miller.spice`` from ``in`` to ``out``, and the line driver at trim code 8 with every supply at ``vdd``. The stage inverts, so the first stage is fed with ``out`` minus the reference. The load returns to an ideal mid-supply source. signoff runs each bench on the extracted netlist at tt, slow_hot and fast_cold.

Transients of the extracted line driver use ``.option klu``. At tt a transient with a maximum step of 48.8 ns took 2.7 ms a point with KLU and 7.8 ms without, and the two waveforms of ``out`` agreed within 1 nV over 100 us. The drive bench at fast_cold took 158 s with KLU.

Loop bench
----------

``benches/loop.sp`` loads ``out`` with 50 pF and no resistor. It holds the probes of the stage loop bench (``doc/sizing.rst``, section Stage loop bench): ``vloop`` and ``iloop`` break the outer loop at the first stage's input, and ``vlocal`` and ``ilocal`` break every loop at the line driver's ``out`` pin. Four ac runs give the two loop gains by Tian's method. A fifth ac run drives the reference alone and writes the closed-loop gain ``closed.txt``. A transient then steps the reference by 10 mV at 0.2 us and runs to 3.2 us. The post step ``benches/post.tcl loop`` prints the figures of the stage loop bench and one more.

==================  ====================================================================
figure              meaning
==================  ====================================================================
``pm_closed_deg``   the margin that the closed-loop gain gives at ``ugf_mhz``, where
                    abs(A/(1 + A)) = 1/(2 sin(pm/2)); none where that gain is under 1/2
==================  ====================================================================

``pm_deg`` is printed only for one unity-gain crossing and a step that settles to under 1 mV peak to peak in its last microsecond. The closed-loop gain reads the margin without the probe, so it catches a loop gain of the wrong sign, which ``tests/loop.test`` shows to move the reading by more than 50 degrees. The test also runs the bench on the tutorial's default sizing built as a line driver (``tests/cases/line_driver/tutorial``), which must print no ``pm_deg`` at any corner, and on the present line driver at tt.

======================  =========  ========  =========  ==========  ===========  =========
run                     corner     pm deg    closed     ugf MHz     gain dB      ring mV
======================  =========  ========  =========  ==========  ===========  =========
extracted, signoff sim  tt         83.89     83.89      2.823       81.55        2e-8
extracted, signoff sim  slow_hot   80.03     80.03      2.913       80.38        3e-8
extracted, signoff sim  fast_cold  87.02     87.03      2.760       83.28        0
schematic, loop-7.4     tt         84.04     84.04      2.807       81.5         0
tutorial, loop-7.1      tt         none                                          767
======================  =========  ========  =========  ==========  ===========  =========

The extracted rows come from ``signoff sim signoff/line_driver.toml loop`` on 2026-12-25 with the layout of commit 34227b0. The step settles within 1 % in 0.29 us without overshoot at every corner. The tutorial's sizing rings by 767, 827 and 667 mV at tt, slow_hot and fast_cold with three unity-gain crossings. ``ring_mv`` of zero means that ``wrdata`` wrote the same nine digits over the whole last microsecond.

THD bench
---------

``benches/thd.sp`` drives the reference with 400 mVpp at 10 kHz about mid-supply and loads ``out`` with 500 ohm in parallel with 50 pF. The first stage's limit is the parameter ``ilimit`` (5 uA). The transient runs with ``reltol=1e-5``, a step and maximum step of 400 us / 8192, starts saving at 200 us (two periods of settling) and stops at 200 us + 8191 steps, so ``linearize`` returns exactly 2^13 samples over four periods. A window that comes back one sample longer is cut to 2^13 samples by the post step.

The post step ``benches/post.tcl thd`` reads ``wave.txt`` and takes a radix-2 FFT with a rectangular window. It prints no figure unless the spectrum holds 2^12 + 1 points, bin 4 lies at 10 kHz within 0.1 %, every sample lies within a thousandth of a step of an equal grid, and bin 36 (harmonic 9) lies below the last bin. Before ``linearize`` the deck runs ngspice's ``fourier`` over the last period with a grid of 4096 points and writes its THD to ``fourier.txt``.

===================  ====================================================================
figure               meaning
===================  ====================================================================
``thd_db``           harmonics 2 to 9 (bins 8 to 36) summed in power, against bin 4
``hd2_db``           bin 8 against bin 4
``hd3_db``           bin 12 against bin 4
``thd_fourier_db``   THD of ngspice's ``fourier`` over the last period
``fundamental_vpp``  twice the amplitude of bin 4
===================  ====================================================================

``tests/thd.test`` runs the bench's own ``.option`` and ``.control`` lines on sine sources with HD2 at -60 dB and HD3 at -70 dB, which read -60.000 and -70.000 dB and 400.00 mVpp. The same samples with 2^13 + 1 points handed to the FFT, and a source 0.101 % off the window's frequency, give no figure, while 0.099 % still does. On the schematic at tt the FFT and ``fourier`` agree within 0.001 dB, and doubling ``ilimit`` moves ``thd_db`` from -69.26 to -69.29 dB (design review R15).

===================  =========  ========  ========  ========  ==========  =========
run                  corner     thd dB    HD2 dB    HD3 dB    fourier dB  Vpp
===================  =========  ========  ========  ========  ==========  =========
extracted            tt         -69.20    -70.75    -75.70    -69.20      0.3994
extracted            slow_hot   -65.01    -66.27    -73.24    -65.01      0.3992
extracted            fast_cold  -75.32    -81.08    -77.52    -75.32      0.3996
schematic, thd-5     tt         -69.26    -70.84    -75.69    -69.26      0.3994
===================  =========  ========  ========  ========  ==========  =========

The extracted rows come from ``signoff sim signoff/line_driver.toml thd`` on 2026-12-25 with the layout of commit 34227b0. The waveform at slow_hot is a clean sine from 0.40 to 0.80 V, and the same in each of the four periods. Its error against the reference shows the kink of the crossover between MNO and MPO near each downward zero crossing.

Swing bench
-----------

``benches/swing.tcl`` is a command bench, because its runs depend on each other. signoff starts it once a corner from the project's root with the corner's header and the extracted netlist, and it writes every deck into a folder of its own under the corner's run folder (``lib/mast/swing.tcl``). Each deck holds the follower of the THD bench with 500 ohm in parallel with 50 pF, driven by a 10 kHz sine about mid-supply, with ``reltol=1e-5`` and KLU.

The amplitude search runs at most six short transients, each of three periods with the FFT over the last one in 2^11 samples at one sample a step. It measures 0.8 and 1.0 Vpp of input first, then brackets THD = -40 dB below the supply's peak to peak, and narrows the bracket by regula falsi on THD in dB. THD stays near -70 dB until the output clips and then rises by tens of dB within 50 mVpp, so every run that moves one end of the bracket halves the other end's distance from -40 dB. The amplitude found is the greatest measured at or under -40 dB. At that amplitude one full transient with the THD bench's window (2^13 samples over four periods after two of settling) gives ``swing_vpp``, twice the output fundamental, and ``thd_at_swing_db``. No ``swing_vpp`` is printed when the search can't bracket -40 dB or when the full FFT reads above it.

Two windows of 10 us with a maximum step of 1 ns are then run at the amplitude found, each starting from its operating point 6 us before a negative or a positive output peak (design review R17). Their first 2 us are left out, a least-squares polynomial of fourth order is taken out of the rest, and the residual less its centred 1 us average gives the ripple above about 1 MHz. ``hf_ripple_mv`` is the larger peak to peak of the two windows. A 1 us average passes a 59 MHz ripple whole (a 1 mV ripple on a synthetic peak reads 1.001 mV) but also lets through part of the few hundred kilohertz in the edge by which the output leaves a clipped peak, so near -40 dB the figure reads that edge as well as any ringing. The stretch row ``hf_ripple`` asks for under 1 mV.

=====================  ====================================================================
figure                 meaning
=====================  ====================================================================
``search_runs``        short transients of the search
``swing_vpp``          twice the output fundamental of the full FFT at the amplitude found
``thd_at_swing_db``    THD of the full FFT there
``hf_ripple_mv``       larger ripple of the two windows
=====================  ====================================================================

=========  ===========  =============  ===============  ==============  ==============
corner     swing Vpp    THD there dB   input Vpp found  bracket above   hf_ripple mV
=========  ===========  =============  ===============  ==============  ==============
tt         1.069        -48.14         1.0711           1.0988          0.113
slow_hot   1.020        -41.96         1.0238           1.0389          0.068
fast_cold  1.116        -40.05         1.1192           1.1204          0.918
=========  ===========  =============  ===============  ==============  ==============

The figures come from ``signoff sim signoff/line_driver.toml swing`` on the extracted netlist on 2026-12-25 (layout of commit 34227b0), six search runs at each corner and 3 min 14 s for the three corners on three cores. At tt the search ended with 2.6 % between the ends of its bracket, so ``swing_vpp`` there lies up to that much under the crossing. At fast_cold the full transient shows the output flat at 1.14 V for about 10 us of each period, while the negative peak at 0.04 V stays round. The negative window at fast_cold carries no ringing, only the bend near 8 us where the output leaves its lowest level.

On the schematic at tt (``tests/swing.test``) the search ends at 1.1102 Vpp of input with -40.20 dB and ``swing_vpp`` of 1.1066 Vpp. With the first stage's limit doubled the same search gives 1.1069 Vpp, 0.02 % more (design review R15), while ``hf_ripple_mv`` moves from 1.23 to 1.34 mV, because the edge it reads follows the first stage's recovery from its clamp.
