Design review findings
======================

The plan of the line driver was read twice before design work. The first review's findings R1 to R10 and their fixes are in the plan itself. This table records the cases of the second review, which was done by reading the plan and the specification without simulation, and where each stands in the project. The table of R1 to R10, with the test or run that covers each, is an open item of ``signoff/pending``.

Second review
-------------

====  ============================================  ========  ==============================================
case  failing case                                  status    rule and where it is kept
====  ============================================  ========  ==============================================
1     A start-up branch too weak at ss and -40 C    not       ``startup_us`` is printed only when I_Q at the
      leaves the beta multiplier off. I(vddo)       built     end of each ramp lies within 10 % of the
      settles at leakage, the bench measures the    yet       ``quiescent`` figure and inside 60 to 160 uA;
      time to 10 % of that leakage, prints about                otherwise the bench prints nothing and the
      0 us and passes the 100 us limit.                         row fails. Kept on the row
                                                                ``line_driver:spec:startup``.
2     The crossings study runs only ``quiescent``   not       crossings at ss and 1.14 V (-40 C and 125 C)
      and ``startup``. A driver that just meets     built     and at ff and 1.26 V, each running ``swing``,
      0.8 Vpp at slow_hot and 1.2 V loses about     yet       ``thd`` and ``loop`` as well as ``quiescent``.
      60 mV of gate drive at 1.14 V and clips                   Kept on the row ``brief:crossings``.
      below 0.7 mA.
3     ``qb_error_pct``, ``qc_error_pct`` and        not       each error is the magnitude
      ``qd_error_pct`` with a sign pass the         built     abs(100 (simulated - predicted)/predicted),
      ``max = 30`` rows however far the simulated   yet       tested with errors of both signs just past
      value falls below the prediction.                         30 %. Kept on the three agreement rows.
====  ============================================  ========  ==============================================

Case 2 was checked in part with the sizing alone. ``mast size lv`` estimates the swing that the output pair can carry with the gate drive of its driver nodes at slow_hot. At the default arguments it gives 0.97 Vpp at 1.2 V and 0.90 Vpp when the stage is sized at 1.14 V. Both lie above 0.8 Vpp, but the estimate is first-order and ignores the bias generator, so the crossings must run the swing bench itself.
