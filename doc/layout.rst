Layout of ab_stage
==================

The cell ``ab_stage`` is drawn by ``mast layout`` from the netlist that ``mast size lv`` writes.
Every position follows from the widths, lengths and finger counts read there, so a new sizing
gives a new layout. Transistors are the kit's ``nmos`` and ``pmos`` PCells (library SG13_dev),
and the wiring, gate contacts and tie rings are drawn by the generator.

Floorplan
---------

The cell has two tiers. The nmos tier is at the bottom and the pmos tier above it. Each tier
holds blocks side by side, and every block is enclosed by its own tie ring.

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
     - MND, MN4
     - p+ ring on vss
   * - nmos
     - mirror
     - M1, M2, M3 and two dummies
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

MNO and MPO are single PCells with the netlist's ng. A device whose row of fingers would be
longer than 80 um is folded into two rows of the same finger, with a tie strip across the ring
between them. The mirror row holds one single-finger instance for each finger of M1, M2 and M3,
spread evenly (1 2 3 1 2 3 for equal counts), with a dummy at each end whose gate, source and
drain are on vss.

Routing
-------

Each row has a channel of horizontal Metal2 tracks below it for sources and drains and one
above it for gates, one track per net. Every source and drain strip runs down on Metal1 to its
net's track and meets it with Via1. Each gate is contacted at the top of the fingers by a poly
bar with one contact per finger and a Metal1 bar, which runs up to the gate track. Each ring
joins the first track of its net with a via on its left side. A net with more than one track
is joined on the right of the cell by a vertical Metal3 column with Via2 at every track.

.. list-table::
   :header-rows: 1

   * - Item
     - Width
   * - Tracks and columns of out, vss, vddo and vdd
     - 2 um
   * - Other tracks and columns
     - 0.3 um
   * - Tie rings and strips (Activ and Metal1)
     - 0.5 um

The ports carry a Metal2 pin and label on the first track of their net, and every inner net
carries a Metal2 label.

Rules followed
--------------

Rule values are read from the kit's ``sg13g2_tech.json`` and layer numbers from
``sg13g2.lyp``. The generator refuses to run (exit 3) when its spacings would break one of
these rules, and the KLayout script stops when a placed PCell's Activ or GatPoly differs from
the finger geometry that the routing assumes.

* Fingers must be at least 0.30 um wide (two Activ enclosures and a contact), and w/ng must fall
  on the 5 nm grid within 0.5 %.
* Neighbouring pmos instances in a row share one pSD box, because their own pSD would leave
  a notch under pSD.b.
* Rings of different wells are 3 um apart, which leaves more than NW.b1 between the wells.
* No ptap1 or ntap1 is used, so the ties extract as wires, and only vss ties the substrate.
* Every Activ lies within 20 um of a tie of its well (LU.a and LU.b), which the tie strip
  between folded rows ensures for wide fingers.

Running
-------

::

   bin/mast layout [-cell ab_stage] [-netlist PATH] [-out PATH]

The netlist defaults to ``build/size/ab_stage.spice`` and the GDS to
``build/gds/ab_stage.gds``. The KLayout script is written to ``build/layout/`` under the name of
the GDS and run as ``klayout -zz -r`` with KLAYOUT_PATH set to the kit's KLayout folder. An
unreadable or incomplete netlist exits with code 2 and writes nothing.

Sign-off is run from the repository root::

   signoff run signoff/line_driver.toml --only drc,lvs,pex

``tests/layout.test`` checks the parser, the refusals, the top cell, the finger count of MNO,
the width of out and the port pins on the first-cut netlist and on
``tests/cases/layout/ab_stage_alt.spice``.
