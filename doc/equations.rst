Equation checks
===============

Every equation of the two stages of "Design guidelines of CMOS class-AB output
stages: a tutorial" is a procedure in ``lib/mast/quality.tcl``: the
symmetric differential-input stage of section 4.1.2, equations (13) to (21),
the low-voltage stage of section 4.2.2, equations (25) to (35), and the same
low-voltage stage sized as in its original work, Appendix A, equations (A.2) to
(A.21). The definitions (1) to (3) of section 3 and the distortion formula (16)
are procedures of their own, so the closed forms can be rebuilt from them.

The procedures take plain SI numbers (A, V, S, ohm) and return a number, or a
dict with the keys ``qb``, ``qc`` and ``qd`` for the quality factors. Their
names start with the stage (``sdi_``, ``lv_``, ``original_``) and each carries
its equation number as a comment. A ratio or a current that is not positive,
or an alpha outside (0, 1), is refused with error code 2 and the name of the
argument. The sizing reads ``mast::lv_quality`` and
``mast::lv_quality_original`` from here.

Equation (A.21) is printed garbled in the tutorial, with i_L(max) multiplying
(3 + 2 alpha)/(n alpha). The procedure uses the form that follows from the
definition (3) with (A.3) and the right-hand side of (A.18)::

   Q_D = 0.48 alpha/(2 + alpha) (1 + (3 + 2 alpha)/(n alpha)) / (1 + i_L(max)/((2 + alpha) I_Q))

Appendix A rounds the coefficient 3/2 - 16/(5 pi) = 0.4814 of (A.5) to 0.48,
and every HD2 procedure carries 0.48.

Case files
----------

``mast::equation_case PATH`` reads a case file and returns one result per
``check``, ``past`` and ``compare`` line. The files sit in
``tests/cases/equations/``, one per stage, and ``tests/equations.test`` runs
every ``*.case`` there. A case file is plain text with one statement per line.
Blank lines and lines that start with ``#`` are skipped, and a comment can
never follow a statement on its line.

==========================================  ==========================================================
line                                        meaning
==========================================  ==========================================================
``stage sdi|lv|original``                   the stage, once and before the first quantity
``set NAME VALUE``                          a setting, which a later ``set`` of the same name replaces
``check QUANTITY EXPECTED abs|rel TOL``     the computed value must lie within TOL of EXPECTED
``past QUANTITY EXPECTED abs|rel TOL``      the twin of a check, whose value must lie beyond TOL
``compare QUANTITY VALUE "LABEL"``          a printed figure shown beside the computed value
==========================================  ==========================================================

Values take the suffixes of the command line (``1.5u``, ``600u``, ``2.5m``).
With ``abs`` the difference is abs(computed - expected), and with ``rel`` it is
that divided by abs(expected), so ``rel`` needs an expected value other than
zero. A compare line is never judged. Its difference is relative, or absolute
where the printed value is zero.

Every check line is followed by its ``past`` line with the same quantity, mode
and tolerance, at 1.1 tolerances from the computed value on the side of the
check's expected value. The test fails when a past line lies within its
tolerance or more than two tolerances away. Each expected value has a comment
above it with the hand calculation.

Each result is a dict with the keys below.

==============  ================================================================
key             value
==============  ================================================================
``stage``       stage of the file
``line``        line number of the statement
``kind``        ``check``, ``past`` or ``compare``
``quantity``    name of the quantity
``value``       computed value
``expected``    expected or printed value
``mode``        ``abs`` or ``rel``
``tolerance``   tolerance, empty for a compare line
``difference``  difference in the sense of the mode
``within``      1 when the difference is at most the tolerance, empty for a compare line
``label``       label of a compare line, empty otherwise
==============  ================================================================

The reader stops with exit code 2 and the file name and line number on a
missing file, a stage it does not know, a second stage line, a quantity before
the stage line, a quantity the stage does not have, a line it cannot read (an
unknown keyword, a wrong number of words, a mode other than ``abs`` or
``rel``, an open quote), a setting that a quantity needs but the file has not
set, a value that is not a number, a negative tolerance, a relative tolerance
on zero, and a procedure that refuses its arguments. A file without a check
line is refused as well.

Quantities
----------

Each cell gives the equation and, in parentheses, the settings that the quantity
needs.

===================  ========================================  ==============================================  =======================================
quantity             sdi                                       lv                                              original
===================  ========================================  ==============================================  =======================================
``iq``               13 (n, m, ib)                             25 (n, alpha, ib)                               A.2 (n, alpha, ib)
``itot``             14 (n, m, ib)                             26 (n, alpha, ib)                               A.3 (n, alpha, ib)
``idr``              14 (n, m, ib)                             26 (n, alpha, ib)                               A.3 (n, alpha, ib)
``ib1``                                                        23b (n, alpha, ib)                              A.1b (n, alpha, ib)
``ib2``                                                        23c (n, alpha, ib)                              A.1c (n, alpha, ib)
``qb``               21a (m, n, gamma)                         35a (alpha, n, gamma)                           A.20 (alpha, n, gamma)
``qc``               21b (m, n, gamma)                         35b (alpha, n, gamma)                           A.19 (alpha, n)
``qd``               21c (m, n, gamma)                         35c (alpha, n, gamma)                           A.21 (alpha, n, ib, il_max)
``gmout``            15 (n, gm1)                               27 (n, gm1)                                     A.4 (n, alpha, gm1)
``a1``               17 (n, gm1, rl)                           28 (n, gm1, rl)
``a_plus``           18 (n, gm1, rl, m, ib, va)                32 (n, gm1, rl, alpha, ib, va)
``a_minus``          19 (n, gm1, rl, m, ib, va)                33 (n, gm1, rl, alpha, ib, va)
``hd3``              16 with 17 to 19 (n, gm1, rl, m, ib, va)  16 with 28, 32, 33 (n, gm1, rl, alpha, ib, va)
``thd``              20, exact (il_max, n, m, ib)              34, exact (il_max, n, alpha, ib)
``thd_approx``       20, approximate (il_max, n, m, ib)        34, approximate (il_max, n, alpha, ib)
``vbn``                                                        22a (vtn, vdsat_n)
``vbp``                                                        22b (vdd, vtp, vdsat_p)
``hd2``                                                                                                        A.17 (alpha, ib, gm1, va)
``hd2_load``                                                                                                   A.18, exact (alpha, n, ib, il_max)
``hd2_load_approx``                                                                                            A.18, right-hand (alpha, n, ib, il_max)
===================  ========================================  ==============================================  =======================================

I_Q is always computed from the stage's own equation, never set. The exact
forms of (20) and (34) take the magnitude, as the tutorial prints them, while
``hd3`` keeps the sign of (16).
