Device characterisation
=======================

``mast char`` simulates one SG13G2 low-voltage transistor in every process
corner and at three temperatures, and writes tables of current density,
gm/ID and gds/ID that the sizing reads. The device is a single finger
(``ng=1``) of width 10 µm unless ``-W`` is given, with source and bulk at
ground. One ngspice run is made per corner, so the models are loaded once per
corner and the temperature is stepped inside the control block.

Usage
-----

::

   mast char -dev NAME -L LENGTH [-W WIDTH] [-jobs N] [-out FOLDER]

=========  ==============  ==================================================
Option     Default         Meaning
=========  ==============  ==================================================
``-dev``   (required)      ``sg13_lv_nmos`` or ``sg13_lv_pmos``
``-L``     (required)      drawn length, 0.13u to 100u
``-W``     ``10u``         drawn width, 0.15u to 1000u
``-jobs``  ``2``           number of ngspice runs at a time
``-out``   ``build/char``  folder for the tables and the run folders
=========  ==============  ==================================================

The command checks its arguments, ``PDK_ROOT`` and the kit before it makes any
folder, so a refused call (exit code 2) leaves nothing behind. A run that
fails, or whose output cannot be read in full, also exits with code 2 and
removes any older table of the same name, because the sizing must never read
a table that the last run did not produce.

The corners are the sections ``mos_tt``, ``mos_ss``, ``mos_ff``, ``mos_sf``
and ``mos_fs`` of ``cornerMOSlv.lib``. Each corner runs in its own folder
``runs/NAME_LENGTH/CORNER`` under the output folder with one thread
(``set num_threads=1``). The temperatures -40, 27 and 125 °C are set with
``option temp`` before each group of sweeps. Note that the run log reports
the temperature of every analysis, and the command compares that sequence
with the expected one, so a temperature change that did not take effect is
an error rather than three identical tables.

Tables can be built for the sizing with::

   bin/mast char -dev sg13_lv_nmos -L 0.5u
   bin/mast char -dev sg13_lv_pmos -L 0.5u

File names
----------

The length is rewritten in microns with ``%g`` and the suffix ``u``, so
``0.5u``, ``500n`` and ``5e-7`` all name ``build/char/sg13_lv_nmos_0.5u.tsv``.
``mast::char_table_path dev length`` returns this path (under ``$MAST_BUILD``
when it is set). The extracted figures sit beside it in
``sg13_lv_nmos_0.5u.summary.tsv``.

Table format
------------

Both files are tab-separated. Lines that start with ``#`` are comments, the
first other line names the columns, and the last line is ``# end``. A file
without that line has been cut short and is refused. For the PMOS every
voltage and current is a magnitude (VSG, VSD and \|ID\|), so the two devices
read the same way. The first comment lines give the command, the bias points
and the units.

The sweep table holds one row per bias point.

============  =====  =========================================================
Column        Unit   Content
============  =====  =========================================================
``corner``           ``tt``, ``ss``, ``ff``, ``sf`` or ``fs``
``temp``      °C     -40, 27 or 125
``sweep``            ``vgs`` or ``vds``
``vgs``       V      gate-source voltage
``vds``       V      drain-source voltage
``id_per_w``  A/m    drain current per width (numerically µA/µm)
``gm_id``     1/V    gm/ID from the model's own gm
``gds_id``    1/V    gds/ID from the model's own gds
============  =====  =========================================================

The ``vgs`` sweep runs from 0 to 1.2 V in 5 mV steps at VDS = 0.6 V. The
``vds`` sweeps run from 0 to 1.2 V in 5 mV steps at VGS = 0.4, 0.6, 0.8, 1.0
and 1.2 V, which are fixed values rather than values relative to VT. At
VDS = 0 the current is only leakage, so ``gm_id`` and ``gds_id`` are large or
of either sign there and carry no meaning. A ratio is written as 0 if the
current is exactly zero.

The summary holds one row per corner and temperature.

===================  =======  ================================================
Column               Unit     Content
===================  =======  ================================================
``vt_sqrt``          V        threshold from the square-root fit
``beta``             A/V²     beta of the simulated device
``beta_per_square``  A/V²     beta L/W, an estimate of µCox
``vt_cc``            V        constant-current threshold
===================  =======  ================================================

Extraction
----------

The fit uses the ``vgs`` sweep at VDS = VDD/2. The slope of sqrt(ID) is taken
between neighbouring points, and at its largest value the tangent through the
midpoint of that step is extended to zero current. Its intercept is
``vt_sqrt`` and twice the square of the slope is ``beta``, so
ID = beta/2 (VGS - VT)² holds where the fit applies.

``vt_cc`` is the VGS at which ID reaches 100 nA × W/L, found by linear
interpolation between sweep points. The same criterion is used for both
devices (2 µA at W = 10 µm, L = 0.5 µm), in place of the 0.025 µA per square
that the kit notes give for the PMOS.

The NMOS threshold falls with length, and at L = 8 µm the device carries
about 132 nA at VGS = 0 at ff and 125 °C, above the 125 nA of the criterion,
so its ``vt_cc`` lies below the table (-2.5 mV). Each run therefore ends with
a second ``vgs`` sweep at every temperature, from -0.1 V up to 0, after the
sweeps of the table, so those are the same as before. Its points are not
written; they serve ``vt_cc`` only, where ID is already above the reference
at VGS = 0. A ``vt_cc`` below -0.1 V is still refused.

Reader
------

The sizing reads the tables through these procedures. Every failure raises
exit code 2 with the path of the table.

===============================================  =============================
Procedure                                        Returns
===============================================  =============================
``mast::char_table_path dev length``             path of the sweep table
``mast::char_load dev length``                   the parsed tables as a dict
``mast::char_vt dev length corner temp``         ``vt_sqrt`` in V
``mast::char_beta dev length corner temp``       ``beta_per_square`` in A/V²
``mast::char_vgs_for dev length corner temp d``  VGS at VDS = VDD/2 for
                                                 ``id_per_w`` = d
``mast::char_vdsat dev length corner temp d``    2/(gm/ID) at that VGS
``mast::char_fit_sqrt vgs ids``                  ``{vt beta}``
``mast::char_vt_cc vgs ids iref``                VGS where ID reaches iref
===============================================  =============================

``mast::char_load`` refuses a table that is missing, unreadable or cut short,
that has a field which is not a plain decimal number or a row with the wrong
number of columns, or in which a corner and temperature lacks part of a sweep
or its summary row. The parsed tables are kept and reused while the files are
unchanged.

``mast::char_vgs_for`` interpolates linearly on the part of the ``vgs`` sweep
where the current rises without a break up to VDD, which excludes the leakage
floor at low VGS. A density outside that part is refused. The saturation
voltage of ``mast::char_vdsat`` is the usual gm/ID estimate 2/(gm/ID), which
equals VGS - VT for a square-law device and tends to 2nUT in weak inversion.

Results
-------

Values at tt and 27 °C for W = 10 µm, made by
``bin/mast char -dev DEVICE -L LENGTH``.

================  ======  ===========  =======================  =========
Device            L (µm)  vt_sqrt (V)  beta_per_square (µA/V²)  vt_cc (V)
================  ======  ===========  =======================  =========
``sg13_lv_nmos``  0.5     0.240        303                      0.197
``sg13_lv_nmos``  1       0.212        326                      0.167
``sg13_lv_nmos``  2       0.195        338                      0.148
``sg13_lv_pmos``  0.5     0.346        70.8                     0.369
``sg13_lv_pmos``  1       0.336        73.2                     0.358
``sg13_lv_pmos``  2       0.332        74.2                     0.352
================  ======  ===========  =======================  =========
