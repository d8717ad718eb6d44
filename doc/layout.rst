Drawn preamplifier OTA
======================

The OTA core (cell ``ota``) is drawn by one gdstk script, ``layout/ota.py``, which ``make
layout`` runs to write ``build/gds/ota.gds``. The MOS devices are drawn by the script itself as
rows of fingers. The rppd resistors and cap_cmim capacitors are the kit's KLayout PCells, each
made in its own KLayout Python process, and the cc inverter is the kit's ``sg13g2_inv_1``. The
block is 204.6 by 234.2 um. ``make layout-picture`` draws its picture (``doc/plots/ota_layout.png``).

Floorplan
---------

The core is a column of transistor rows about 100 um wide, mirrored about its vertical centre
line, with side 1 (x1, outp, the first reset capacitor) on the left. The two 12 pF reset
capacitors stand in columns either side, each as two halves of 89.4 by 44.7 um on a shared Metal5
bottom plate. Bias devices and their trunks keep to the left of the core, and the CMFB devices,
its reference divider and its trunks to the right. From the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Row
     - Devices
     - Arrangement
   * - (below)
     - rrt and rrb, crt and crb; rcb and rpb
     - rrt and rrb eight 24 um rppd segments each, rcb two, joined head to head on Metal1
   * - bias_n
     - mnb, mnb2, mnpb, mnk
     - one island on the ibias gate line
   * - sink_cmfb
     - mn3, mn4
     - interdigitated in pairs of fingers, shared ground
   * - sink
     - mn1, mn2; mnn, mncb; mnd, mnd2
     - mn1 and mn2 interdigitated, mnd and mnd2 interdigitated
   * - cascode_n
     - mnc1, mnc2; mnnc; mndc, mndc2
     - mnc1 and mnc2 in islands of three fingers, ABABAB
   * - pair_b, pair_a
     - mp1, mp2
     - common centroid over two rows of 27 two-finger units, a dummy at each end of each row
   * - tail
     - mpt; mpcb, mppb
     - 48 fingers with shared drains
   * - loads
     - mpf1a to mpf2b; mpc1, mpc2; mpk; mpc, mpr, mdeg
     - folding sources 1a 2a 1b 2b 2b 1b 2a 1a, cascodes mirrored either side
   * - second_p
     - m5, m6; mpb, mpn, mpnc; mpct1, mpct2
     - m5 and m6 interdigitated in pairs of fingers
   * - switch_p
     - msx1, msx2, msop1, msop2
     - mirrored about the centre
   * - second_n
     - m7, m8; mson1, mson2; mpk1, mpk2, mqk1, mqk2
     - m7 and m8 interdigitated, the switches mirrored
   * - (above)
     - inverter, rza1, rza2, rz1, rz2, cc1, cc2
     - mirrored about the centre, the inverter on it

In the two pair rows the units alternate between the sides, and the second row starts with the
other side, so each column of units holds one unit of each side. The x centroids of mp1 and mp2
are therefore equal, and the y centroids differ by 1/27 of the row pitch, because each row holds
27 units. The inp gates are strapped above the upper row and below the lower one, and the inn
gates the other way round, so both inputs see the same surroundings. Every row has a tie above
and below it, which keeps every device within 20 um of a tie.

Wiring
------

Each row carries its nets on horizontal Metal2 straps, over the Activ where the fingers are wide
enough and below the row otherwise, and its gates on straps beyond the poly heads. Vertical
Metal3 trunks join the straps of a net, with a Via2 wherever a trunk crosses a strap of its own
net. Metal4 is used only for the reset capacitor plates and the CMFB reference capacitors,
Metal5 and TopMetal1 only in and beside the MIM devices.

The input trunks run over the pair at 1 um either side of the centre line. The nets that would
upset the release step keep away from them. cc and ccb stay in the switch rows, apart from one
ccb branch down the right edge to the CMFB shunt switch mdeg at the end of the load row, two
rows above the pair. outp and outn stay in the top three rows and the capacitors above them,
and vcm runs down the right edge of the core. None of them comes within 24 um of an input wire.
The extraction finds these couplings:

.. list-table::
   :header-rows: 1

   * - Aggressor
     - to inp, fF
     - to inn, fF
     - Difference, fF
     - Budget, fF
   * - cc
     - 0
     - 0
     - 0
     - 0.3
   * - ccb
     - 0
     - 0
     - 0
     - 0.3
   * - vcm
     - 0
     - 0
     - 0
     - 1.1
   * - outp
     - 0
     - 0
     - 0
     - 1.1
   * - outn
     - 0
     - 0
     - 0
     - 1.1

Every port is labelled on metal in the top cell:

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - inp, inn
     - Metal3, on the input trunks between the pair rows
   * - outp, outn
     - Metal3, on the output trunks at the top of the second_n row
   * - vcm
     - Metal3, on its trunk at the right edge of the core
   * - cm
     - Metal2, on the gate strap of mpc
   * - cc
     - Metal3, on its trunk into the inverter
   * - ibias
     - Metal3, on its trunk at the bias row
   * - vdd, vss
     - Metal3, on a supply trunk each

Schematic changes
-----------------

Two changes were made to ``spice/ota.spice`` for the layout. Each 12 pF reset capacitor is two
parallel halves, because one MIM device may cover at most 5625 um2, and the total area is
unchanged. The ``xw*`` wire-load estimates were taken out of ``ota``, because LVS refuses ideal
elements and five of them sit on inner nodes that no wrapper can reach. The drawn layout has its
own wiring capacitance (about 2460 fF in all) in the extraction.

Sign-off
--------

``signoff run signoff/ota.toml`` checks the kit's DRC deck, Magic's extraction against the
schematic (71 devices and 10 ports), the extraction itself, and the reset loop on the extraction
in ``benches/otaloop.sp``. The bench closes the OTA's reset loop alone, through the CSA's
feedback switch into the 50 ohm and 20 pF detector, with the CSA's CMFB sense network, and
breaks both loops at the outputs for Middlebrook's injection.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Reset loop margin, extracted, deg
     - at least 45
     - 59.4
     - 55.1
     - 51.9
   * - Reset loop margin, schematic, deg
     -
     - 60.6
     - 58.8
     - 52.9

The planted fault ``pair_finger_wrong_side`` sends the drains of the inn units of the upper pair
row to f1, and LVS refuses it.
