Layout
======

The line driver is laid out as three cells, each drawn by ``mast layout`` from a netlist.
``ab_stage`` is drawn from the netlist of ``mast size lv`` and ``bias_gen`` from that of
``mast size bias``. ``line_driver`` places the GDS of the two side by side and joins the nets
they share. Every position follows from the widths, lengths and finger counts in the netlists,
so a new sizing gives a new layout. Transistors are the kit's ``nmos`` and ``pmos`` PCells and
resistors its ``rppd`` and ``rsil`` PCells (library SG13_dev). The wiring, gate contacts and tie
rings are drawn by the generator.

Floorplan
---------

A cell is built of tiers, stacked upwards with a tier gap between them. Each tier holds blocks
side by side, and every block is enclosed by its own tie ring: a p+ ring on ``vss`` around nmos
and resistor blocks, and an n+ ring with its n-well around pmos blocks. Inside a block the devices
stand in rows. The device table, the blocks, the tiers and the ports of each cell are kept per
cell in ``lib/mast/layout.tcl``.

ab_stage
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Tier
     - Block
     - Devices
     - Ring and well
   * - nmos
     - output_n
     - MNO
     - p+ ring on vss
   * - nmos
     - driver_n
     - MND, MN4, then MC or MC1 to MCk
     - p+ ring on vss
   * - nmos
     - mirror
     - M1, M2, M3 and two dummies, then RZ and RA in a row each
     - p+ ring on vss
   * - pmos
     - output_p
     - MPO
     - n+ ring and n-well on vddo
   * - pmos
     - driver_p
     - MPD, MP4
     - n+ ring and n-well on vdd
   * - pmos
     - bias
     - MB1, MB2
     - n+ ring and n-well on vdd
   * - pmos
     - input
     - MI
     - n+ ring and n-well on vdd
   * - pmos
     - capacitor_a
     - MCA1 to MCAk
     - n+ ring and n-well on vdd

MNO and MPO are single PCells with the netlist's ng. A device whose row of fingers would be
longer than 80 um is folded into rows of the same finger. The mirror row holds one single-finger
instance for each finger of M1, M2 and M3, spread evenly (1 2 3 1 2 3 for equal counts), with a
dummy at each end whose gate, source and drain are on vss. A tie strip crosses every block
between two rows.

The stage can carry two series RCs. RZ and MC damp node B to vss (``XRZ b bz vss rppd`` and
``XMC1 vss bz vss vss sg13_lv_nmos``, gate capacitors on ``bz``), and RA and MCA damp node A to vdd
(``XRA a az vss rppd`` and ``XMCA1 vdd az vdd vdd sg13_lv_pmos``, gate capacitors on ``az``). The
sizing splits each capacitor into devices no larger than the model's 10 um a side, so a capacitor
is a family of one to nine devices numbered from 1 (MC1 to MC9, MCA1 to MCA9). A single ``XMC``
is also read in place of the MC family.

MC or its family stands in the driver row after MN4, where the ring of the block ties the sources,
drains and bulks to vss. The MCA devices have a block of their own at the right end of the pmos
tier, whose n-well and ring on vdd take their sources, drains and bulks. Both are packed like the
packed blocks of ``bias_gen``, into rows of at most 80 um. RZ and RA lie lengthwise
in rows of their own above the mirror, RA over RZ, the PCell turned by 90 degrees, and their
substrate terminals must be vss. A resistor up to about 24 um long (with
the Makefile sizing) is no longer than the mirror row and does not widen its block.

A netlist may leave out either RC or both, as the default sizing of ``mast size lv`` does, and
their rows and block are then not drawn. Every other device of a cell must be in its netlist. The
following netlists are refused with exit code 2, and nothing is written:

* a resistor without its capacitors, or capacitors without their resistor,
* MC together with members of its family,
* a member numbered 0 or above 9,
* an MCA whose bulk is not vdd, or an MC whose bulk is not vss.

bias_gen
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Tier
     - Block
     - Devices
     - Arrangement
     - Ring and well
   * - 1
     - dac
     - MD4, MD3, MD2, MD1, MD0, MW1 to MW4
     - packed in order into rows of at most 55 um
     - p+ ring on vss
   * - 2
     - core_n
     - MN1, MN2
     - two rows, crossed, dummies at the row ends
     - p+ ring on vss
   * - 2
     - support_n
     - MN3, MRN, MS3, MS2
     - packed into rows of at most 10 um
     - p+ ring on vss
   * - 3
     - pmos
     - MP2A, MP1, MP2B, then MR, MP3, MRP, MS1
     - common-centroid row with dummies, then a row of at most 66 um
     - n+ ring and n-well on vddb

The core resistor XR1 to XRn and the replica resistor XRN1 to XRN3 are drawn as chains (see
Resistor chains below) and stand in no tier. Every PMOS has its bulk on ``vddb`` and every NMOS
and resistor substrate terminal on ``vss``. A netlist whose bulks disagree with the ring of a
device's block is refused.

The K = 4 pair stands in one row as dummy, MP2A, MP1, MP2B, dummy. MP2A and MP2B are the two
halves of the 4x device, so the centroid of MP2 falls on the centre of MP1. The dummies take
the finger of their neighbour and have gate, source and drain on vddb. MN1 and MN2 are drawn
crossed over two rows: the lower row holds the first half of the fingers of MN1 and then of
MN2, the upper row the rest in the reverse order, so that each device has its centroid in the
middle of the block.

The DAC legs MD0 to MD4 and their switches MW1 to MW4 share one block, in the tier directly
below MN1 and MN2. A packed block fills its rows in order and splits a device between two rows
where one fills up. The fewest rows under the block's length are used, and they are made as even
as that count allows. MD0, whose 17 fingers of 4 um would make a row of 76 um, is split this way.

Resistor chains
~~~~~~~~~~~~~~~

A chain is a set of resistor segments in series, such as ``XR1 vddb r1 vss rppd`` to
``XR178 r177 rp vss rsil``. Its segments may be ``rppd`` or ``rsil`` in any mix, and the core
resistor of ``mast size bias -resistor series`` has both. The generator orders the segments from
the net of their two ends and draws them upright side by side, each neighbour joined to the next
by a Metal1 strap across their heads, at the top and bottom in turn. Only the two end nets reach
the router. The nets inside the chain must belong to no other device, and a set of segments that
is no single series chain is refused with exit code 2.

.. list-table::
   :header-rows: 1

   * - Neighbours
     - Gap between bodies
     - Rules
   * - rppd and rppd, rsil and rsil
     - 0.18 um (0.68 um pitch at w = 0.5 um)
     - Gat.b, their pSD, SalBlock and EXTBlock overlap and merge
   * - rppd and rsil
     - 0.69 um
     - EXTB.b and EXTB.c between the EXTBlock of the one and the pSD or EXTBlock of the other,
       which also keeps pSD.m

Where the tiers leave free room to the right of a narrower tier, left of the spine, the chains
fill that room in rows, from the lowest tier up. A row is as high as its tier allows (the
segments and their implants must fit inside the tier's height). A chain that fills a row goes on
in the next one, and a row it leaves holds an odd count where it can, so that it ends at its top.
The next chain follows in the same row. Each row then forms a chain of its own, and its two end
nets, also the ones inside the chain where a row ends, reach the spine.

Each end is taken from its head's Metal1 to a pad in the gap between two tiers, or below the
lowest tier or above the highest, with Via1, Via2 and Via3 there. A Metal4 line runs from the pad
to the net's Metal3 column, which is extended to meet it. No Metal2 track lies in these gaps. The
pads of a gap take levels of their own 0.21 um (Mn.b) apart, those of the row above counted down
and those of the row below counted up, so that no Metal4 line passes over another pad.

Where the free room cannot hold the chains, each chain is drawn beside the blocks and the spine
as a meander: bands of segments stacked upwards, every second band from right to left, joined by
a vertical strap at the band ends. The count of bands gives the smallest cell, and the bands of
more than one row hold an odd count each. Later chains stand to the right and are moved up until
their pads are clear of the Metal4 lines of the earlier ones.

The core pair MN1 and MN2 is crossed over as many pairs of rows as its fold length needs, each
row holding a part of both devices and the next row the same parts in reverse order. With the
line driver's generator (the defaults of ``mast size bias``), MN1 and MN2 have sixteen fingers
of 8 um each, and at the cell's fold length of 100 um they take four rows. Its 2 rppd and 47
rsil segments of up to 60 um are taller than any tier, so the core chain stands beside the cell
as one band of 49 segments, and the replica's single segment beside it. Chains of shorter segments
fill the free room beside the tiers where it is tall and wide enough. At the fold length of 55 um
that ``bias_gen`` used before, the 178 segments of at most 20 um in
``tests/cases/layout/bias_gen_series.spice`` filled the room beside the DAC and beside the pmos
block (commit 32ba520). At 100 um the tiers are narrower and leave no such room, so
``tests/layout.test`` layout-10.5 now finds that chain beside the cell.

Narrow fingers
~~~~~~~~~~~~~~

A finger narrower than a contacted one (0.30 um) is drawn by the PCell with square source and
drain pads of 0.30 um and with the channel centred between them. The gate then keeps Gat.d from
the pads, so the finger pitch grows from L + 0.38 um to L + 0.44 um. The generator follows the
same geometry and moves the gate bar up until its Metal1 clears the source and drain strips by
M1.b. Such a finger must lie on the 10 nm grid, because the PCell draws no contacts otherwise.
A finger off that grid, or under the 0.15 um of Act.a (also the PCell's least W), is refused with
exit code 3. MN4 at a tenth of MND (0.21 um) is drawn this way, with one contact in each pad, and
extracts as w=0.21u.

Routing
-------

Each row has a channel of horizontal Metal2 tracks on one side for sources and drains and one on
the other side for gates, one track per net. Every source and drain strip runs on Metal1 to its
net's track and meets it with Via1. Each gate is contacted beyond the finger ends by a poly bar
with one contact per finger and a Metal1 bar, which runs to the gate track. Each ring joins the
first track of its net with a via on its left side. A net with more than one track is joined by
a vertical Metal3 column with Via2 at every track.

When two rows follow each other without a tie strip, the upper row is flipped: its gates face
down and its sources and drains up. The two rows then share the channel between them, and a net
used on both sides has one track there. Where two drops of one net land within a pad width and
M1.b of each other on a shared track, the later one joins the earlier pad on Metal1 and gets no
via of its own. A resistor row keeps half of Sal.b beyond its SalBlock, so that two resistor rows
facing each other across an empty channel keep Sal.b and EXTB.b.

Two rows are not joined in this way where a drop of the upper row would pass the track of another
net that the lower row drops to, within a pad and M1.b (0.47 um) of that drop, because the two
Metal1 lines would short. A tie strip is placed between such rows instead. In ``bias_gen`` this
happens once MRN is long enough to stand alone in its row of ``support_n`` (5 um, for example),
where the vss drop of MS3 above it would otherwise run down across the rn drop of MRN.

The generator inserts a tie strip where the rows since the last tie would exceed the cell's strip
height. In ``ab_stage`` the strip height is 0, so a strip follows every row and no row is
flipped. In ``bias_gen`` it is 30 um, so every Activ stays within 15 um of a tie vertically and
within half a block width of the ring.

Every track has a height of its own in its cell. The columns of ``ab_stage`` stand to the right of
its blocks. Those of ``bias_gen`` stand over the right-hand part of its blocks, which keeps the
cell inside the width of its widest tier.

.. list-table::
   :header-rows: 1

   * - Item
     - Width
   * - Tracks and columns of out, vss, vddo and vdd in ab_stage
     - 2 um
   * - Other tracks and columns
     - 0.3 um
   * - Tie rings and strips (Activ and Metal1)
     - 0.5 um

The ports carry a Metal2 pin and label on the first track of their net, and every inner net
carries a Metal2 label.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - ab_stage
     - in out vdd vddo vss vbn vbp vbm
   * - bias_gen
     - vbn vbp vbm vddb vss trim[3] trim[2] trim[1] trim[0]
   * - line_driver
     - in out vddo vdd vddb vss trim[3] trim[2] trim[1] trim[0]

line_driver
-----------

The top cell ``line_driver`` instantiates copies of the top cells of ``build/gds/ab_stage.gds``
and ``build/gds/bias_gen.gds``, with ``ab_stage`` on the left and the bottoms of the two level.
The generator reads the two GDS first for their boxes and port pins, and reads the instances
``Xstage`` and ``Xbias`` of ``.subckt line_driver`` in ``build/size/line_driver.spice`` for the
net on every port. The nets on ports of both cells (vbn, vbp, vbm and vss) are routed in the gap
between them:

* a Metal2 stub continues the pin track of ``ab_stage`` to the right, to a Metal3 column of the
  net in the gap,
* the pin track of ``bias_gen`` is continued to the left on Metal2 to a via stack beside the cell
  (Via2, a Metal3 pad, Via3),
* a Metal4 line joins the stack to the column.

Because every track has a height of its own inside its cell, a track continued to the cell's edge
meets no Metal2 of another net. The gap is at least 3 um wide, which keeps the n-wells of the two
cells apart by more than NW.b1. Every port of ``line_driver`` has a Metal2 pin and label in the
top cell over the pin of the cell that carries it (vss over that of ``ab_stage``).

Resistor check
--------------

signoff's LVS merges series resistors and does not compare resistor bodies, so a segment drawn
with half its squares would pass. ``mast layout`` therefore checks every drawn ``rppd`` and
``rsil`` body against the schematic before it puts the GDS in place. The bodies are read from the written GDS
on PolyRes, each named by the holder cell that places its PCell (``bias_gen_R1`` for ``XR1``,
``ab_stage_RZ`` for ``XRZ`` and ``ab_stage_RA`` for ``XRA``, also inside ``line_driver``).
``line_driver`` compares the bodies of both cells with the two subcircuits of its own netlist.
Width, length and squares must each agree with the netlist within 1 %, the tolerance of signoff's
device sizes. A missing body, an extra one, one drawn twice and a garbled entry fail the check,
which exits with code 3 (2 for a garbled entry) and leaves no GDS.

The check prints each segment's kind and resistance by the kit's model at the typical corner
(rsh_rppd and rsh_rsil from ``cornerRES.lib`` section res_typ, the rest from the ``rppd`` and
``rsil`` subcircuits of ``resistors_mod.lib``)::

   R = rsh l / (w + dw) + 2 rzspec / w

.. list-table::
   :header-rows: 1

   * - Kind
     - rsh
     - dw
     - rzspec
   * - rppd
     - 260 ohm/sq
     - 6 nm + 6 nm
     - 35e-6 ohm m
   * - rsil
     - 7 ohm/sq
     - 10 nm + 10 nm
     - 4.5e-6 ohm m

The two parts of dw are the subcircuit's width offset and the model's ``xw``. For one 0.5 by 20 um
segment this gives 260 x 20 / 0.512 + 2 x 70 = 10296.25 ohm, and an ngspice op of that segment at
res_typ gave 10296 ohm. An earlier sizing drew segments of 0.5 by 19.33 um, which come to
9956.0 ohm by the formula and 9956 ohm in an ngspice op. Since ``mast size bias`` counts the same
12 nm, its segments are 0.5 by 19.34 um and come to 9961.1 ohm by the formula, as the check prints.

``tests/layout.test`` holds the check's cases: bodies read back from the example's GDS, a body
0.95 % long (passes), one 1.05 % long and one of twice the width (fail), half the squares both
in a list and in a GDS drawn from a netlist with XR2 at 10 um (fail), a missing segment, an extra
one, one drawn twice, and garbled bodies and schematic entries. For rsil it holds the bodies read back
from ``tests/cases/layout/bias_gen_series.spice`` (two rppd and 38 rsil segments beside the core
of ``-core 12``), an rsil body 0.95 % longer and shorter (pass) and 1.05 % longer and shorter
(fail), and a chain drawn with R20 at half its length. For RZ it holds the body read back
from a stage with the series RC, bodies 0.95 % longer and shorter (pass) and 1.05 % longer and
shorter (fail), a stage drawn with half of RZ's squares, and a ``line_driver`` over that stage,
which exits with 3 and writes no GDS. RA has the same cases, from a stage with both RCs
(``tests/cases/layout/ab_stage_damped.spice``, RA of 0.5 by 19.42 um).

Rules followed
--------------

Rule values are read from the kit's ``sg13g2_tech.json`` and layer numbers from
``sg13g2.lyp``. The generator refuses to run (exit 3) when its spacings would break one of
these rules, and the KLayout script stops when a placed PCell's Activ and GatPoly (transistors),
PolyRes and GatPoly (resistors in rows) or PolyRes, GatPoly and Metal1 (segments of a chain)
differ from the geometry that the routing assumes.

* Fingers must be at least Act.a wide, and w/ng must fall on the 5 nm grid within 0.5 %.
* Neighbouring pmos instances in a row share one pSD box, because their own pSD would leave
  a notch under pSD.b.
* Blocks side by side are 3 um apart, and so are the two cells of the top cell, which leaves
  more than NW.b1 between wells of different nets. The tiers of ``bias_gen`` are 1.5 um apart,
  because only its top tier has a well.
* No ptap1 or ntap1 is used, so the ties extract as wires, and only vss ties the substrate.
* Resistor chains keep 1 um from the tie rings and wells of the blocks, which holds the
  0.31 um of EXTB.c and pSD.b outside the 0.4 um of n-well around a ring. A chain has no tie
  ring of its own, and its substrate terminals reach vss through the substrate.
* Every Activ lies within 20 um of a tie of its well (LU.a and LU.b).
* The Metal3 pads of the top cell's via stacks are widened to Mn.d.

Running
-------

::

   bin/mast layout [-cell ab_stage|bias_gen|line_driver] [-netlist PATH] [-out PATH]

The netlist defaults to ``build/size/CELL.spice`` and the GDS to ``build/gds/CELL.gds``.
``line_driver`` reads the GDS of its two cells from the folder of its own GDS. The KLayout script
is written to ``build/layout/`` under the name of the GDS and run as ``klayout -zz -r`` with
KLAYOUT_PATH set to the kit's KLayout folder. An unreadable or incomplete netlist exits with
code 2 and writes nothing, and so does a missing cell GDS for ``line_driver``. ``make layout``
builds the three GDS, the last two once ``make size`` has written ``bias_gen.spice`` and
``line_driver.spice``.

Sign-off is run from the repository root::

   signoff run signoff/line_driver.toml --only drc,lvs,pex

Temporary folders
-----------------

The kit's PCell library writes each preprocessed module to the temporary folder under a fixed name (``via_stack_code_pre.py`` and the like) and deletes it once loaded. Two KLayout runs that share the folder therefore delete each other's modules, and the later one stops on a FileNotFoundError. signoff builds its planted faults side by side, so CI met this (design review R21). Every KLayout run of ``mast``, the layout scripts and the resistor check alike, is given a fresh folder under ``build/tmp`` as TMPDIR, whatever TMPDIR the caller has, and the folder is removed after the run.

``study/layout_race.sh COMMIT [ROUNDS] [BUILD]`` clones the repository four times at COMMIT and starts the layout of ``ab_stage``, ``bias_gen`` and ``line_driver`` in all four clones together, ROUNDS times over. On 2026-12-25 three rounds on c13d236, before the change, wrote 30 of 36 layouts, and each of the six failures was a FileNotFoundError on a ``*_pre.py`` module or the top cell that needed the missing GDS. Three rounds on f4a3e13, with the change, wrote 36 of 36. ``tests/layout.test`` layout-7.1 to layout-7.4 cover the change in CI: the stage is drawn with TMPDIR pointing at a folder in which every ``<module>_pre.py`` of the library is taken by a folder, KLayout alone fails on the same script there, and the private folder is gone after the run.

Results
-------

With the resistor chains and a fold length of 55 um for ``bias_gen``, ``make layout`` at commit
32ba520 gave the cells below from the Makefile's sizing of that commit (``rppd`` alone) and from
the series sizing (``BIAS_ARGS="-reference 1 -core 12 -resistor series -mix 0.5"``, five rppd
segments of 0.5 by 18.02 um and 173 rsil segments of 0.5 by 18.61 um). Both passed ``signoff run
signoff/line_driver.toml --only drc,lvs`` on all three cells, with the device counts below matched
by LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Makefile sizing
     - Series sizing
   * - ab_stage
     - 118.46 x 62.75 um (7433 um2), 22 devices
     - 118.46 x 62.75 um (7433 um2), 22 devices
   * - bias_gen
     - 71.68 x 55.01 um (3943 um2), 35 devices
     - 138.24 x 68.83 um (9514 um2), 203 devices
   * - line_driver
     - 195.82 x 62.75 um (12288 um2), 57 devices
     - 262.38 x 68.83 um (18058 um2), 225 devices

``signoff sim signoff/line_driver.toml quiescent --corner tt`` gave an output-branch I_Q of
101.42 uA on the extracted line driver of the Makefile sizing. For the series sizing it gave
98.36 uA, against 101.33 uA on the schematic. Magic's extraction puts about 30 ohm of contact and
head into every segment, where the kit's model, run with postsim=1 on the extracted netlist,
leaves out 18 ohm of an rsil segment. Over 173 rsil segments the chain therefore extracts at
95.4 kohm between vddb and rp, against the schematic's 92.9 kohm.

The present generator (the defaults of ``mast size bias``, 2 rppd and 47 rsil segments of up to
60 um, fold length 100 um) gave ``bias_gen`` of 141.31 by 69.43 um (9811 um2) and ``line_driver``
of 265.45 by 69.43 um (18430 um2) in ``signoff run signoff/line_driver.toml`` of commit c867fa3,
which passed DRC and LVS of the three cells, and I_Q at tt of 94.53 uA on the extracted netlist
against 95.4 uA on the schematic.

The results below are those of the generator before the resistor chains, when the segments of
``bias_gen`` stood in rows of a resistor tier.

The cells below were drawn by ``mast layout`` in a copy of the repository from the netlists that
``mast size lv`` and ``mast size bias`` wrote to ``build/size`` with the Makefile's arguments
(MN4 and MRN at 0.42 by 1 um, RZ and RA of 0.5 by 19.42 um, four MC of 9.06 by 9.06 um and four
MCA of 9.33 by 9.33 um), and judged by ``signoff run signoff/line_driver.toml --only drc,lvs``.
pex was not run on them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - drc
     - lvs
   * - ab_stage
     - 118.46 x 62.75 um
     - 7433 um2
     - pass
     - pass, 22 devices and 8 ports
   * - bias_gen
     - 65.56 x 78.56 um
     - 5150 um2
     - pass
     - pass, 35 devices and 9 ports
   * - line_driver
     - 189.70 x 78.56 um
     - 14903 um2
     - pass
     - pass, 57 devices and 10 ports

The stage of ``tests/cases/layout/ab_stage_damped.spice`` (MCA of 9.05 by 9.05 um and MN4 at
0.42 by 0.7 um) and the bias generator of ``tests/cases/layout/bias_gen_replica.spice`` (MRN at
0.42 by 0.7 um) were drawn the same way in place of the netlists in ``build/size`` and of both
subcircuits of ``build/size/line_driver.spice``. They gave ``ab_stage`` 117.34 x 62.47 um
(7330 um2), ``bias_gen`` 65.56 x 78.48 um (5145 um2) and ``line_driver`` 188.58 x 78.48 um
(14800 um2), with drc passed and lvs passed on 22, 35 and 57 devices. With MN4 and MRN at 0.21 by
0.35 um the three cells kept their sizes and passed drc and lvs again.

Edits of these netlists passed drc and lvs on all three cells in runs of their own: MN4 and MRN at
0.42 um wide and 0.13, 5 and 10 um long, one and nine devices in each capacitor family (nine also
at 10 by 10 um), four MC without RA and MCA, and a single MC of 18.11 um beside RA and four MCA.
With MRN at 5 or 10 um, ``bias_gen`` grows to 65.56 x 83.84 um by the tie strip that the crossing
rule of the routing adds. Without that strip, rn was shorted to vss and lvs failed at both lengths.
The largest cells came from nine capacitors of 10 by 10 um in each family (``ab_stage``
134.82 x 92.85 um, ``line_driver`` 206.06 x 92.85 um or 19133 um2). The earlier case netlists of
``tests/cases/layout`` and a stage with one MC of 18.11 um are drawn with the same boxes and
PCells as before the capacitor families and the crossing rule were added.

Before the series RCs, the cells below were built by ``make layout`` from the netlists of
``mast size lv`` (Makefile arguments of the time) and ``mast size bias``, and judged by the
sign-off command above.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - drc
     - lvs
     - pex wiring
   * - ab_stage
     - 69.72 x 39.99 um
     - 2788 um2
     - pass
     - pass, 12 devices and 8 ports
     - 166.8 fF
   * - bias_gen
     - 65.75 x 70.03 um
     - 4604 um2
     - pass
     - pass, 31 devices and 9 ports
     - 401.7 fF
   * - line_driver
     - 141.15 x 70.03 um
     - 9885 um2
     - pass
     - pass, 43 devices and 10 ports
     - 610.6 fF

The bracketed ports ``trim[3]`` to ``trim[0]`` pass through Magic's extraction and LVS, keep
their names in the extracted netlist, and the extracted ``line_driver`` loads in ngspice for an
op. The first-cut ``tests/cases/layout/bias_gen_example.spice`` gives a ``bias_gen`` of
65.56 x 65.82 um (4315 um2), and ``tests/cases/layout/bias_gen_alt.spice`` (16 um PMOS, odd
finger counts, five segments of 1 by 30 um) one of 121.56 x 88.33 um (10737 um2). Both passed
drc, lvs and pex in their own runs. Only drc, lvs and pex were run. The fault entries were not
run again, and ``tests/faults/out_short.patch`` was rewritten for the new generator and shown to
fail lvs on ``ab_stage``.

The series RC and the narrow MN4 were laid out from the netlist of
``tests/cases/layout/ab_stage_rc.spice`` (the Makefile sizing with MN4 at 0.21 um, RZ of 0.5 by
9.6 um and MC of 6 by 6 um) in place of ``build/size/ab_stage.spice``, with the ab_stage
subcircuit of ``build/size/line_driver.spice`` replaced by it, and judged by ``signoff run
signoff/line_driver.toml --only drc,lvs``. The same run gave ``bias_gen`` 65.78 x 70.03 um
(4607 um2), pass and pass. pex was not run on these cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size without RZ and MC
     - Size with RZ and MC
     - drc
     - lvs
   * - ab_stage
     - 69.72 x 39.99 um (2788 um2)
     - 70.52 x 49.28 um (3475 um2)
     - pass
     - pass, 14 devices and 8 ports
   * - line_driver
     - 141.18 x 70.03 um (9887 um2)
     - 141.98 x 70.03 um (9943 um2)
     - pass
     - pass, 45 devices and 10 ports

The cells without RZ and MC were drawn again by the changed generator from the Makefile netlists.
Their GDS have the same shapes on every layer as before the change, and they passed drc and lvs
with 12, 31 and 43 devices.

Edits of the same stage were laid out and passed drc and lvs on ``ab_stage`` in runs of their own:
MN4 at 0.15, 0.22, 0.25, 0.29, 0.30, 0.31, 0.7 and 2.1 um, RZ of 4 and 40 um, MC of 3 by 3 um,
12 by 12 um, 12 by 12 um in 3 fingers, 6 by 6 um in 2 fingers and 9 by 4 um in 4 fingers (with
RZ of 4 um), and the stage without RZ and MC at MN4 widths of 0.21 and 2.1 um. The largest cells
came from RZ of 40 um (85.67 x 49.28 um) and MC of 12 by 12 um in 3 fingers (100.15 x 47.28 um).

``tests/layout.test`` checks the parsers and refusals of both cells, the top cells, the finger
count of MNO, the width of out, the port pins, the common-centroid order of the K = 4 pair, the
folding of MD0, the DAC block beside MN1 and MN2, the resistor check, and the top cell's routing
of vbn, vbp, vbm and vss by a connectivity probe. For the series RC it checks the parser, the
refusal of a garbled RZ, of an MC with its bulk off vss and of an RZ written as a transistor, the
refusal of MN4 fingers of 0.215 um and 0.14 um, the holders of MC and RZ (and their absence in the
first cut), the contacts and channel of the 0.21 um MN4, and the resistor check of RZ. For the two
RCs it checks the parser on RA and both families, families of nine against MC0, MC10 and MCA10,
garbled RA, MCA and MC lines, MCA bulks on vss and vddo, MC beside MC1, RA, MCA, RZ and MC each
without its partner against RA with a single MCA, one gate of its own size for every
capacitor with the MCA inside an n-well, every labelled net of the stage on its own, the channel
of the 0.42 by 0.7 um MN4, and the resistor check of RA. For the routing it checks a 5 um MRN,
whose nets stay apart, and the crossing rule at drops 0.469 and 0.47 um apart.
