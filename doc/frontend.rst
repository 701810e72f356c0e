First integrator dsm_frontend
=============================

Layout
------

layout/dsm_frontend.tcl draws the cell in Magic from the netlist
build/netlist/dsm_frontend.spice and writes build/layout/dsm_frontend.gds. You
build it with ``make build/layout/dsm_frontend.gds``, which first builds
dsm_ota1, because the OTA is placed from its own stream as a subcell and is
not drawn again. The script takes a few seconds. Each capacitor array, the
switch rows and every device are cells of their own, saved in
build/layout/dsm_frontend.

Floorplan
~~~~~~~~~

The blocks are stacked bottom to top, each centred on the axis of the OTA, so
that the routes of SUMP and SUMN, SP and SN, AP and AN, and OUTP and OUTN
mirror one another. The exception is where SUMP and SUMN meet the OTA, whose
INP and INN trunks lie side by side 0.7 um apart, right of its axis.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Contents
   * - dsm_ota1
     - The OTA as drawn. Its pins are reached on its metal4 trunks, which are
       run up to its top edge.
   * - Channel
     - Metal3 tracks that join the OTA to the bottom of the main array, and
       take VDD, VSS and IBIAS to a metal4 corridor on the left of the array.
   * - Main array
     - Cs1, Cf1 and the CMFB output capacitors (XCCP, XCCN).
   * - Channel
     - SP, SN, AP, AN, SUMP, SUMN, CMFB, OUTP and OUTN from the top of the
       array, and the corridor, to the switch rows.
   * - Switch rows
     - Seven rows of switches, bootstrap devices, logic and the SC CMFB
       switches.
   * - Channel
     - The bootstrap and refresh nodes up to the bootstrap array.
   * - Bootstrap array
     - The bootstrap capacitors (XCBP, XCBN) and the CMFB refresh capacitors
       (XCRP, XCRN).

The summing-node switches XSSP, XSCP, XSCN and XSSN form the row next to the
array, and the logic rows lie furthest from it. No clock, logic or bootstrap
net enters the main array or the channels on either side of it. In the
summing-node row, the tracks of SP, SN, SUMP and SUMN lie at the bottom, a VSS
track spanning the row lies over them, and the tracks of P1E, P2E and VCMI lie
above it.

Capacitor arrays
~~~~~~~~~~~~~~~~

Every capacitor is a unit cap_mim_m3_1 of 5 um by 5 um, and each array has a
ring of dummy units. The units sit at a pitch of 6.5 um across and 6.77 um up.
Bottom plates on different nets must stay 1.2 um apart (capm.2b), and a
metal3 tab that holds a via must stay 1.34 um from the next MIM plate
(capm.11).

Each column of units has its top plates joined on metal4 stripes in the gaps
on either side, so it reaches at most two top-plate nets. Where all bottom
plates of a column are on one net, they form one metal3 strip. Otherwise each
unit taps its bottom plate down to a metal2 track of its net under the column.
A dummy has its top plate shorted to its bottom plate, which is on VSS or on
the strip of its column. The top plate of each unit is contacted by a metal4
pad of 1.2 um in its middle. A pad over the whole plate would add 2.2 fF per
unit in Magic's extraction, which counts metal4 over metal3 as wiring
capacitance even where the MIM plate lies between them.

The inner part of the main array is 9 columns by 11 rows. Every column but the
middle one holds the units of one side only. The P-side Cf1 columns lie at
offsets -3, -2, +1 and +4 from the axis and the N-side columns at -4, -1, +2
and +3, and the middle row holds the CMFB units in those columns. Cs1 of both
sides lies in the middle column about a dummy. Top row first:

.. code-block:: text

   G F F G T F G G F
   G F F G S F G G F
   G F F G S F G G F
   G F F G T F G G F
   G F F G S F G G F
   K C C K D C K K C
   G F F G T F G G F
   G F F G T F G G F
   G F F G S F G G F
   G F F G T F G G F
   G F F G S F G G F

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Unit
     - Top plate
     - Bottom plate
     - Devices
   * - F, G
     - SUMN, SUMP
     - OUTP, OUTN
     - XCFP, XCFN (Cf1)
   * - S, T
     - SP, SN
     - AP, AN
     - XCSP, XCSN (Cs1)
   * - C, K
     - CMFB
     - OUTP, OUTN
     - XCCP, XCCN
   * - D
     - its bottom plate
     - VSS, or the strip of its column
     - dummy

Each of Cf1, Cs1 and the CMFB output capacitors has both sides exactly on the
centroid of the array. The bootstrap array has 5 columns by 3 rows inside its
ring, and both bootstrap capacitors have their centroid on its centre. The two
refresh units lie above and below the centre in its middle column.

Guard rings and wells
~~~~~~~~~~~~~~~~~~~~~

Every NMOS row sits in a p+ ring tied to VSS and every PMOS row in an n+ ring
tied to VDD, except the two rows of the bootstrap PMOS devices. XBP3 and XBP5
sit in an n-well of their own with their ring on TP, and XBN3 and XBN5 in
another on TN. The rows on different wells are kept 1.9 um apart, so that
their n-wells keep their spacing.

Pins
~~~~

Every port is labelled on metal4. P1EB and P2EB reach no device, so their
labels sit on stubs of their own to the left of the switch rows. SUMP, SUMN
and CMFB carry no label, because the RC extraction of layout/extract_rc.tcl
turns every label into a port and ``bin/arrtune rc`` refuses a port that the
schematic lacks. For the same reason the labels of the OTA are dropped inside
dsm_frontend: a net with a port of the OTA and a port of dsm_frontend stops
Magic's resistance extraction of the flattened cell. The drawn layers of the
OTA are unchanged.

Area
~~~~

From ``make build/layout/dsm_frontend.gds`` on the commit that brought in
this section. The cell is 90.95 um by 305.04 um, which is 27,743 um2, and
``signoff run`` gives dsm_frontend.area_um2 = 27,739. The width is set by
dsm_ota1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Part
     - Size (um)
     - um2
     - Share
   * - dsm_ota1
     - 90.94 by 114.48
     - 10,411
     - 38 %
   * - Main array, 11 by 13 units
     - 70.28 by 89.24
     - 6,272
     - 23 %
   * - Bootstrap array, 7 by 5 units
     - 44.28 by 35.08
     - 1,553
     - 6 %
   * - Switch rows
     - 43.48 by 46.53
     - 2,023
     - 7 %
   * - Three channels across the cell
     - 6.10, 8.20 and 5.40 high
     - 1,792
     - 6 %
   * - Space beside the arrays and rows
     -
     - 5,692
     - 21 %

A unit with its spacing takes 44 um2 for 25 um2 of plate, so the main array
alone is larger than the 3,800 um2 planned for Cs1 and Cf1 with dummies. The
bootstrap array sits above the switch rows rather than beside them, because
beside them it would move the switch rows off the axis of the summing nodes.

Checks
~~~~~~

To run DRC and LVS, you copy signoff/dsm.toml to build/cmp/frontend.toml and
add a cell to the copy:

.. code-block:: toml

   [[cell]]
   name = "dsm_frontend"
   layout = "build/layout/dsm_frontend.gds"
   schematic = "build/netlist/dsm_frontend.spice"
   ports = "VDD VSS INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB VCM VCMI IBIAS CAL D DB OUTP OUTN"
   parasitics = "rc"

The results below are from a clean build on the commit that brought in this
section.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Command
     - Result
   * - ``signoff run build/cmp/frontend.toml --only drc,lvs``
     - DRC: no violation in the kit's deck or Magic's full rules. LVS: 210
       devices and 20 ports match.
   * - ``$PYTHON_EXE rules/guard_ring.py build/layout/dsm_frontend.gds --top dsm_frontend --netlist build/netlist/dsm_frontend.spice``
     - 97 NMOS and 82 PMOS devices in closed rings, 0 faults, the bootstrap
       PMOS rings on TP and TN.
   * - ``make build/rc/dsm_frontend.spice``
     - 135,052 resistors on 83,401 nodes reduced to 21,070 on 5,861, with
       3,852 fF of wiring capacitance, in 47 s.
