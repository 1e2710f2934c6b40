Symmetric differential-input stage
==================================

The symmetric differential-input (SDI) stage of "Design guidelines of CMOS class-AB output stages: a tutorial" (section 4.1, Fig. 4) is sized by ``mast size sdi`` for comparison with the line driver's low-voltage stage. Its driver stacks two gate-source drops of each type between the rails, so it can't run from 1.2 V on the SG13G2 thin-oxide devices, and the command refuses that supply with the reason.

Sizing
------

::

    mast size sdi -vdd V -rl R -cl C -iq I -m M -n N -gamma G [-l L | -tech FILE] [-vov V]

The ratios follow section 4.1. Every PMOS device has the beta of its NMOS partner, A and B devices are equal, and

=============================  ==========================================
quantity                       rule
=============================  ==========================================
I_B                            I_Q/(n m), equation (13)
beta_NO, beta_PO               n beta_ND, equation (6)
beta_NIA, beta_PIA             gamma beta_ND, equation (8)
beta_N1A, beta_P1A             beta_NIA/m, equation (9)
I_TOT, G_Mout                  equations (14) and (15)
Q_B, Q_C, Q_D                  equation (21)
=============================  ==========================================

The absolute scale is set by ``-vov``, the saturation voltage of MNO at I_Q at the typical corner (0.12 V by default). The devices come from the kit's characterisation tables at ``-l`` (0.5 um by default) or, with ``-tech``, from a square-law technology table. Where the supply is accepted, the command prints the devices, I_B, I_TOT, G_Mout, omega_2 = G_Mout/C_L and the three Quality Factors. It writes no file.

Headroom
--------

Equation (11) holds only while the input pairs stay in saturation. At zero input each half of the supply must carry two thresholds and the input device's saturation voltage, so the stage needs

    VDD >= 2 (VTn + abs(VTp)) + VDSsat(MNIA) + VDSsat(MPIA)

at every corner and temperature of the tables. The thresholds are the square-root extrapolations of the characterisation tables, and each VDSsat is read at the current density of the sized input device. A supply below the worst corner's minimum is refused with exit 3, the minimum supply, its corner and each drop. Headroom is checked before the device rating (1.65 V for the thin-oxide devices, "SG13G2 Process Specification", sections 2.1 and 2.2), so that a supply just above the minimum reaches the rating check.

With the line driver's arguments (-iq 100u -m 5 -n 12 -gamma 5, ``-vov`` 0.12 V, L = 0.5 um) the minimum supply is

=========  ========  ============  ===============  ===============  ===========
corner     VTn (V)   abs(VTp) (V)  VDSsat MNIA (V)  VDSsat MPIA (V)  minimum (V)
=========  ========  ============  ===============  ===============  ===========
tt, 27 C   0.2402    0.3462        0.0794           0.0771           1.3292
ss, 27 C   0.2842    0.3929        0.0787           0.0769           1.5098
ss, -40 C  0.3312    0.4276        0.0632           0.0614           1.6422
=========  ========  ============  ===============  ===============  ===========

so ``mast size sdi -vdd 1.2`` refuses on headroom at ss and -40 C. At L = 0.35 um the minimum rises to 1.7068 V, above the rating, and a supply of 1.68 V is still refused for its headroom first. The command prints the drops at all 15 corners and temperatures before its verdict. The rows above come from ``mast size sdi -vdd 1.2 -rl 500 -cl 50p -iq 100u -m 5 -n 12 -gamma 5`` on the tables of ``make tables``, and ``tests/sdi.test`` (sdi-1.1, sdi-2.1 and sdi-2.4) holds the refusal, the limit and the order of the checks.

Technology tables
-----------------

A technology table is a tab-separated file with the columns ``device`` (nmos or pmos), ``kp`` (mu C_ox in A/V^2), ``vt`` (V) and ``l`` (m), and optionally ``corner`` and ``vmax`` (the device rating in V). The last line is ``# end``. A table with more than one corner must name one of them ``typical``, where the devices are sized, and the headroom is judged at every corner. Without ``vmax`` the supply is not checked against a rating, and the command says so.

``tests/fixtures/tutorial_035um.tech`` holds the 0.35 um process of the tutorial's Table 1 at the length of its Table 2. It is the accept side of the headroom check, because no supply that the thin-oxide devices can carry reaches their minimum.

Comparison with the tutorial
----------------------------

With the table of the 0.35 um process, -vdd 3 -iq 90u -m 5 -n 12 -gamma 5, the sizing is compared with the SDI column of the tutorial's Table 2. The tutorial does not say how it set the scale of its devices, so ``-vov`` is 71.714 mV, which gives its MNO of 60/0.3 at 90 uA. Every other device then follows from the ratios and the two values of kp.

=============  ===========  ===========  =========
device         ``mast``     Table 2      error
=============  ===========  ===========  =========
MNIA, MNIB     25/0.3       25/0.3       0 %
MPIA, MPIB     72.92/0.3    75/0.3       2.8 %
MN1A, MN1B     5/0.3        5/0.3        0 %
MP1A, MP1B     14.58/0.3    15/0.3       2.8 %
MND            5/0.3        5/0.3        0 %
MPD            14.58/0.3    15/0.3       2.8 %
MNO            60/0.3       60/0.3       0 %
MPO            175/0.3      180/0.3      2.8 %
I_B            1.5 uA       1.5 uA       0 %
=============  ===========  ===========  =========

The PMOS devices differ by the ratio 175/60 of Table 1 against the 3 of Table 2. The minimum supply of this process is 2.4641 V (2 x 1.2 V of thresholds and 2 x 32.07 mV), well below the 3 V of Table 2. ``tests/sdi.test`` (sdi-2.2, sdi-2.3 and sdi-3.1 to sdi-3.3) holds these figures, the minimum at 1 mV either side and the hand calculations of the minimum, G_Mout (5.6125 mS) and omega_2 (112.25 Mrad/s at 50 pF).
