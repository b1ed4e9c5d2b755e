The slice
=========

Every row cell is drawn on one template, the slice. A whole pre-driver for one pad (converter, both taper buffers, the matching delay, taps and fill) fits in one row that is exactly as wide as the kit's pad cell, so a slice sits directly above its pad. The numbers live once in ``dovetail/slice.py``, and the generators, the LEF writer and the tests read them from there.

Site and supplies
-----------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Site ``dovetail_site``
     - 0.50 um by 15.12 um
     - 0.50 um divides the 1.00 um ``sg13g2_ioSite`` and the 80.00 um pad
   * - Slice width
     - 80.00 um, 160 sites
     - width of every ``sg13g2_io`` pad cell, read from the kit's LEF by ``tests/test_slice.py``
   * - VSS rail
     - Metal1, 0.60 um, centred on y = 0
     - shared with the row below
   * - VDD rail
     - Metal1, 0.60 um, centred on y = 15.12
     - shared with the row above, with its 1.2 V NWell
   * - VDDIO track
     - Metal3, 1.00 um, centred on y = 7.56
     - stays in place when a row is flipped
   * - Signal pins
     - Metal2 at x = 0.25 + 0.50 k
     - on the vertical routing grid of Metal2 and Metal4

Band stack
----------

Devices sit in four horizontal bands. Thick oxide and both NWells run from edge to edge in every cell, so any two cells abut in any order and flip. The table gives the Activ edges of each band and the wells around them, from the bottom edge up. Every gap is set by the rule named beside it.

.. list-table::
   :header-rows: 1

   * - Layer or band
     - y (um)
     - Set by
   * - 1.2 V NMOS band (Activ)
     - 0.60 to 2.50
     - gate contacts above the band stay clear of ThickGateOx
   * - ThickGateOx lower edge
     - 2.94
     - TGO.d (0.34 from a thin gate), TGO.b (0.27 from thin Activ)
   * - 3.3 V NMOS band (Activ)
     - 3.28 to 5.78
     - TGO.c (ThickGateOx 0.34 past a thick gate), TGO.a
   * - 3.3 V NWell (VDDIO)
     - 6.40 to 10.14
     - NW.d1 (0.62 to N+ Activ in thick oxide), NW.c1 (0.62 around P+ Activ in thick oxide)
   * - 3.3 V PMOS band (Activ), pSD
     - 7.02 to 9.52, pSD 6.62 to 9.92
     - NW.c1, pSD.i1 (pSD 0.40 around a thick PFET gate)
   * - ThickGateOx upper edge
     - 10.50
     - TGO.c above the 3.3 V PMOS gates
   * - PWell between the NWells
     - 10.14 to 11.94
     - NW.b1 (1.80 between NWells of different nets)
   * - 1.2 V NWell (VDD)
     - 11.94 to 15.12
     - NW.c (0.31 around P+ Activ), merges with the flipped row above
   * - 1.2 V PMOS band (Activ), pSD
     - 12.25 to 14.45, pSD 11.95 to 14.75
     - NW.c, pSD.i (0.30 around a thin PFET gate)

The fixed gaps come to 4.65 um (0.68 + 1.24 + 2.73), leaving 9.1 um for the four device bands. A finger can be as wide as its band: 1.90 um for the 1.2 V NMOS, 2.50 um for both 3.3 V bands and 2.20 um for the 1.2 V PMOS. Wider devices use fingers.

Inside a band
-------------

NMOS gates are contacted above their Activ and PMOS gates below it, so each pair of bands faces its gate contacts across the gap between them and the source straps run to the rails unobstructed. Each diffusion column and each gate contact is brought up to Metal2 at its own x, and each signal net joins its Metal2 drops on one horizontal Metal3 track (y = 0.5 + 0.5 k, clear of the VDDIO track). To keep the drops of different nets apart, contacted diffusions are widened so that a gate and its neighbouring column lie at least 0.42 um apart. Sources reach VSS and VDD by Metal1 straps, and 3.3 V PMOS sources reach VDDIO by a Via1 and Via2 stack straight under the track.

Ties
----

The row cells have no ties of their own, with one exception. ``dovetail_tap`` ties the substrate under both NMOS bands to VSS, the 3.3 V NWell to VDDIO and the 1.2 V NWell to VDD, and is placed at least every 20 um along a row (LU.a, LU.b). ``dovetail_fill`` carries the rails, the track, the wells, the thick oxide and the pSD bands across a gap. It is two sites wide because TGO.f and NW.a set a least width for a lone piece of oxide or well.

dovetail_delay_fixed has a 3.3 V PMOS on VDD (XPRESET) in the 1.2 V NWell, on an island of thick oxide with its Activ 0.62 um above the NWell's edge (NW.c1). With 3.3 V PMOS bodies in both NWells, signoff's LVS can no longer tell the two untied wells apart by the devices they hold, so that cell ties the 3.3 V NWell itself with one N+ tie in the 3.3 V PMOS band, under the preset's gate.
