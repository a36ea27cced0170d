Leaf layouts
============

OTA1 and the CMFB are drawn by short KLayout scripts, layout/ota1.py and
layout/cmfb.py, with IHP's own PCells for every device and explicit wires.
Both use the small module layout/draw.py, which places PCells, draws metal,
via stacks, wires, port labels and body ties, and gives each MOS a poly gate
bar with its contacts and Metal2 rails over its strips. ``make layout``
writes build/gds/ota1.gds and build/gds/cmfb.gds, and no GDS is committed.
Every port is labelled on the text datatype of its metal in the top cell.
VSS is the substrate, tied by ptap1 strips; every well is tied by ntap1.

Once the GDS exists, signoff/rinzo.toml gives both cells their layout, so
every bench simulates them as Magic extracts them, with capacitance only.

OTA1
----

The cell is mirrored about a vertical axis, with the A half (INP, OUTP) on
the left and the B half on the right. From the bottom up:

.. list-table::
   :header-rows: 1

   * - row
     - devices
     - arrangement
   * - output
     - M5A, MF, M5B, MI2
     - the footer MF on the axis between the mirrored second-stage devices
   * - sense loads
     - MS1 to MS4
     - each split in two pieces of three fingers, in the order
       MS1 MS2 MS3 MS4 MS4 MS3 MS2 MS1, so each device is centred on the axis
   * - cascodes
     - MC1, MCD, MCS, MKA, MKB, MC2
     - cascodes mirrored, their bias and kill switches between them
   * - loads
     - M7A, MH2, M7B
     - in the VDD well, the header MH2 on the axis
   * - input pair
     - MP1, MP2
     - a common-centroid quad in its own well tied to the tail (net6)
   * - bias
     - MT, MH0 left; MU, MI1, MH1, MB, MCB right
     - in two VDD wells beside the quad
   * - compensation
     - RZA, CCA, RZB, CCB
     - mirrored, each resistor under its capacitor's edge

MP1 and MP2 are each drawn as two devices of 64 um in four fingers. The
lower row holds MP1 left of MP2 and the upper row MP2 left of MP1, with the
shared source strip on the axis and a shorted dummy finger at each end of
both rows. Each first-stage output (net9, net12) runs on one vertical
Metal3 trunk on its own side, and its rails in the quad cross the whole
quad, so both outputs see the same wiring.

Three wide single-finger switches are drawn in fingers of the same total
width: MF (40 um) in eight fingers, MH2 (45 um) in nine and MH0 (24 um) in
twelve. LVS compares total width and length only.

CMFB
----

Each half holds four transmission gates and three reset switches. The
n-channel and p-channel devices of a gate sit in one column, their outer
strips in line, so the two devices share vertical Metal1 strips. Signal
nets run on Metal2 tracks between the n and p rows and clock nets on tracks
below and above them. The two halves are mirrored, with MKC on the axis.
The four capacitors sit in one row in the order CRA CSA CSB CRB, and the
bottom plates of CSA and CSB, both CMC, abut on the axis. Top plates are
reached through TopVia1 on Metal5 islands below the capacitors. PKB drives
nothing in the schematic and is labelled on a Metal2 piece of its own.

Sizes and checks
----------------

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
     - area (um2)
     - wiring capacitance (fF)
   * - ota1
     - 65.20
     - 111.73
     - 7285
     - 344
   * - cmfb
     - 38.84
     - 26.64
     - 1035
     - 73

``make layout-check`` runs ``signoff run layout/check.toml --only
drc,lvs,pex``: the kit's KLayout rules with no error, Magic and netgen
matching each layout to its schematic, and the extraction. That
configuration holds no limits, so it serves the drawn checks alone; kind
models, as in signoff/rinzo.toml, has no drawn checks. ``make test`` builds
the layouts and runs it before the sign-off.
