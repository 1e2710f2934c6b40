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

Trim bench
----------

``benches/trim.sp`` holds the follower of the quiescent bench with the trim pins of ``line_driver`` driven by the trim register. The register is modelled by the deck's own subcircuit ``trim_register``, which contains eight XSPICE ``d_dff`` cells, an ``adc_bridge`` on its four inputs and a ``dac_bridge`` that drives its outputs to 0 V or ``vdd``. A ``d_dff`` changes state only on events of a transient, so the bench can't be an op (design review R7).

========================  =========  ===============================================================
port                      direction  function
========================  =========  ===============================================================
``clk``                   in         on a rising edge the shift register takes ``sdi`` into bit 0
                                     and moves its other bits up by one
``sdi``                   in         serial data, msb first
``load``                  in         on a rising edge the output register takes the shift register
``rst_n``                 in         asynchronous reset, active low: shift register 0000, output
                                     register 1000 (code 8)
``trim3`` to ``trim0``    out        output register, to ``trim[3]`` to ``trim[0]``
``sdo``                   out        bit 3 of the shift register, for a chain of registers
========================  =========  ===============================================================

Both thresholds of the ``adc_bridge`` lie at ``vdd``/2. With equal thresholds the bridge has no unknown state, which a ``d_dff`` would not take as a clock edge. ``rst_n`` reaches the set and reset inputs through a ``d_inverter``.

The reset is released at 50 ns. From 100 ns the transient runs one cycle of 3.4 us for each code from 0 to 15. A cycle sets the four bits at the falling edges of a 100 ns clock, raises ``load`` half a clock period after the fourth rising edge, waits 1.5 us and averages I(vddo) over 1 us with ``meas tran ... avg``. The deck writes the sixteen averages in uA to ``trim.txt``, one line ``CODE IQ_UA`` a code. The maximum step is 50 ns, half a clock period, and the transient stops at 54.5 us.

The settling time was taken from the schematic with the code switched by ideal sources. I_Q came within 0.1 uA of its final value 0.19 to 0.25 us after a step of one code, and 0.44 to 0.90 us after a jump from code 8 to code 0 or 15. In the bench the first cycle, which leaves the reset's code 8 for code 0, settles in 0.60 to 0.76 us at the three corners, and every later cycle in 0.20 to 0.33 us, so 1.5 us is about twice the slowest. Each window ends where the next code's shift begins. ngspice's ``avg`` takes in the first time point past the end of the window, and that point still sees the same code, because only the strobe changes the DAC.

The post step ``benches/post.tcl trim`` reads ``trim.txt``. A file that is missing, holds other than sixteen lines, or holds a code out of order or an average that is not a positive number fails with exit 1. ``min_step_ua`` is printed only when every step from code k to k + 1 is positive. Equal currents, as a register that never loads gives, print the other figures and name the steps that do not rise.

=================  ====================================================================
figure             meaning
=================  ====================================================================
``iq_code0_ua``    I_Q at code 0, and likewise at codes 8 and 15
``ratio_15_0``     I_Q at code 15 over I_Q at code 0
``min_step_ua``    least step of I_Q between adjacent codes
``min_step_code``  the lower code of that step
=================  ====================================================================

``tests/trim.test`` runs the post step on short cases, among them a step of -0.01 uA, which prints no ``min_step_ua``, and one of +0.01 uA, which is the least step. It runs the register on its own in a deck of ``mast::trim::register_deck``, which takes steps of four bits and a strobe flag, read from a file with ``mast::trim::read_sequence`` (one step a line, for example ``0011 1``), and reads the code after every step. It then runs the bench on the schematic at tt and compares I_Q at codes 0, 8 and 15 with the op of the quiescent bench at the same code, which agrees within 2 nA. The same bench with ``load`` held low reads code 8 at every code and prints no ``min_step_ua``.

=========  ===========  ===========  ============  ==========  =========================
corner     code 0 uA    code 8 uA    code 15 uA    15 over 0   least step uA (code)
=========  ===========  ===========  ============  ==========  =========================
tt         69.349       101.325      134.762       1.943       3.847 (0)
slow_hot   69.179       101.251      134.386       1.943       3.837 (0)
fast_cold  78.064       116.936      164.084       2.102       4.489 (0)
=========  ===========  ===========  ============  ==========  =========================

The figures come from the schematic of commit 34227b0 (``tests/cases/line_driver``) through ``mast::bench::run``. I_Q rises faster than the DAC's current, whose ratio of code 15 to code 0 is 1.28/0.68 = 1.882, so the steps grow with the code (3.85 to 5.24 uA at tt, 4.49 to 7.95 uA at fast_cold) and the least step lies at code 0 at every corner. Each run took about 2.7 s for 3346 time points on the schematic.

On the extracted line driver (``signoff sim signoff/line_driver.toml trim``, 2026-12-25, layout of commit 34227b0, 18 s for the three corners) the row ``trim_step`` is met with 3.848, 3.841 and 4.488 uA at tt, slow_hot and fast_cold, and the ratio of code 15 to code 0 is 1.949, 1.948 and 2.111. The ratio lies within 5 % of the DAC's at tt and slow_hot but 12.1 % above it at fast_cold, where ``tests/trim.test`` trim-4.7 fails on the schematic (2.102) and is listed as a miss. ``doc/bias.rst`` gives I_Q at every code.

``tests/trim.test`` trim-5.1 runs the steps of ``rtl/tb/sequence.txt`` through the Icarus testbench and through the bench's ``trim_register`` on its own, and both hold codes 3, 12, 5, 10, 15 and 0 after the six strobes.

PSRR bench
----------

``benches/psrr.sp`` holds the follower of the quiescent bench closed at mid-supply, with the same ripple on ``vdd``, ``vddo`` and ``vddb``. The high trim bit is taken from ``vdd`` and rides the ripple as a supply pin does. The mid-supply source stays clean, because it stands for the signal ground of the system. An ac run with 1 V of ripple prints ``psrr_db`` at 10 kHz as 20 log10 of ripple over output, and ``psrr_1k_db`` and ``psrr_100k_db`` beside it. A transient with 10 mV of ripple at 10 kHz then gives ``psrr_tran_db`` from the 10 kHz lines of ``fourier`` over its third period, as a second reading.

=========  ==========  ===========  ===========  ============
corner     1 kHz dB    10 kHz dB    100 kHz dB   transient dB
=========  ==========  ===========  ===========  ============
tt         40.06       39.48        28.23        39.48
slow_hot   40.09       39.52        28.26        39.52
fast_cold  40.03       39.46        28.21        39.46
=========  ==========  ===========  ===========  ============

The figures come from ``signoff sim signoff/line_driver.toml psrr`` on the extracted netlist on 2026-12-25 (layout of commit 34227b0, 16 s for the three corners). The rejection is flat at 40 dB up to about 2 kHz and falls at 20 dB a decade above it. It is set by the first stage of the bench rather than by the line driver. MI's source sits on ``vdd``, so ``in`` must follow the ripple nearly one to one, and the error that this leaves at ``out`` is the ripple over the first stage's gain of 100 (100 uS into 1 Mohm). Copies of the deck run once on the schematic at tt, outside the tests, showed this. With 10 Mohm in place of 1 Mohm the figure rose to 59.5 dB at 1 kHz and 48.2 dB at 10 kHz, and ripple on one supply at a time gave 46.5 dB on ``vdd``, 54.9 dB on ``vddo`` and 47.7 dB on ``vddb``.

``tests/psrr.test`` runs the bench on a stand-in ``line_driver`` (``tests/cases/psrr/standin.spice``) whose output follows its supplies by known fractions, where both readings equal the hand values of 47.500, 39.747 and 37.117 dB at 1, 10 and 100 kHz within 0.05 dB. On the schematic at tt the ac run and the transient agree within 0.001 dB, and a log without ``psrr_db`` or with a garbled value is refused.

Monte Carlo bench
-----------------

``benches/mc.sp`` is the op of the quiescent bench's follower at trim code 8. It prints ``iq_out_ua`` from I(vddo) and ``offset_mv``, the voltage of ``in`` that holds ``out`` at the reference, as 1000 (v(in) - v(mid)). The stage holds ``in`` about 215 mV above mid-supply by design, so the figure's mean carries that level and its spread is the stage's random input-referred offset. signoff draws 40 samples at each corner for the rows ``iq_out_mismatch`` (every sample within 60 to 160 uA), ``iq_sigma`` (sigma/mean, stretch) and ``offset`` (3 sigma about the mean, stretch). ``make mc`` draws 400 samples a corner outside CI and writes ``doc/mc.rst`` with the statistics, the histograms and the comparison of the tool's sigma estimate and a hand sigma of the offset against the samples.
