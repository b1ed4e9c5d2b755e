Layout generation and the primitive PCells
==========================================

Every cell is generated in Python by ``dovetail/pcells`` and ``dovetail/cells``. Each transistor, contact and tie of a row cell is drawn by PDKMaster's layouter in c4m-pdk-ihpsg13g2's technology and placed with pdkmaster.io.klayout (``dovetail/pcells/devices.py``). Our klayout.db code draws the slice (rails, VDDIO track, bands), gate bars, straps, risers, tracks and pins. The layouter checks no rules, so that code also sizes and spaces every pad it adds. c4m-flexcell's canvases hold one oxide each and are about 5.5 um tall, so they cannot hold the slice, and the row cells are built on our own canvas.

PDKMaster's technology is also the second source of the kit's rules: ``tests/test_pdkmaster.py`` holds each value of ``dovetail/pcells/rules.py``, named by its rule in the kit's layout rules, to it.

Fallbacks
---------

klayout.db draws part of a device only where PDKMaster's drawing fails the kit's DRC. ``make fallbacks`` draws each such part through PDKMaster alone and as the project draws it, runs the kit's run_drc.py on each and fails unless exactly the listed rules fire (run build/fallbacks/).

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn by
     - Kit DRC
   * - stacked_pair PCell with one 1.2 V and one 3.3 V device
     - PDKMaster for each device, with the middle node widened to 0.84 um so that the thick oxide stays 0.34 um (TGO.d) from the thin gate; klayout.db for the Activ bridge and that oxide
     - through ``transistors_layout``, TGO.c 1 and Gat.a3 1 (part mixed_pair); as drawn, clean (part mixed_pair_bridged)
   * - 3.3 V NWell tie under ThickGateOx, in dovetail_tap, dovetail_delay_fixed and the tap PCell
     - PDKMaster
     - clean at the slice's 0.40 by 2.50 um (part hv_nwell_tie_slice); only a tie of one least contact fails, TGO.f 2 with the oxide 0.84 um tall against 0.86 um (part hv_nwell_tie_least), so it is no fallback

The PCells
----------

The primitives are registered as the KLayout library ``dovetail`` by ``dovetail/pcells/library.py``, and the row cells call the same drawing code. Every size is in um on the kit's 5 nm grid.

.. list-table::
   :header-rows: 1

   * - PCell
     - Parameter
     - Range
   * - inverter
     - flavour
     - lv (1.2 V devices on VDD) or hv (3.3 V devices on VDDIO)
   * -
     - wn, wp (one finger)
     - 0.30 up to the band: 1.90 and 2.20 for lv, 2.50 and 2.50 for hv
   * -
     - l
     - from 0.13 for lv and 0.45 for hv
   * -
     - fingers
     - 1 to 32
   * - stacked_pair
     - flavour1, flavour2
     - lv or hv for each device, mixed allowed
   * -
     - type
     - nmos or pmos
   * -
     - w1, w2, l1, l2
     - w from 0.30; l from 0.13 for lv and 0.45 for hv
   * -
     - fingers, middle_contact
     - 1 to 32 pairs; a contact on the node between the two gates, or none
   * - tap
     - substrate, lv_nwell, hv_nwell
     - the bands to tie, at least one
   * -
     - width
     - from 2.0, in whole 0.5 um sites

A size outside its range stops the drawing with a LayoutError that names the parameter, its value and the limit (``wn = 0.295 um is below the least width 0.3 um``). In the KLayout application the message goes to the log and the cell stays empty.

When the flavour of an inverter or of one device of a stacked pair is changed, the PCell moves l up to that flavour's least length and the inverter's wn and wp into its bands, so switching an inverter from lv to hv at l = 0.13 gives l = 0.45 and not an error. A hidden parameter keeps the flavour that the sizes were last fitted to. That way only a change of flavour moves anything, and a wrong size in the same flavour still stops with its LayoutError.

The KLayout application
-----------------------

KLayout 0.30.8 embeds Python 3.13, which cannot import the packages of the build's Python 3.11 venv. ``make klayout-venv`` therefore asks the application for its Python version (``tools/klayout_python.py``), finds that interpreter with ``tools/find_python.sh`` and builds ``.venv-klayout`` from ``requirements.txt`` without the klayout module, which the application brings itself. ``tools/klayout.sh`` puts the project and that venv on KLAYOUT_PYTHONPATH and starts KLayout with the library registered, passing its arguments on. KLAYOUT_PYTHONPATH is used because the application ignores PYTHONPATH and finds its own numpy ahead of an appended ``sys.path``.

``tests/test_application.py`` runs the application in batch mode through ``tools/klayout.sh``. Inside it, ``tests/application/place_pcells.py`` places each PCell at its least size and at a wide point of 32 inverter fingers or 16 pairs for each flavour and the mixed pair, and each tap variant. The test then reads the GDS back and requires Activ, Metal1 and, on transistors, GatPoly in every case. It also makes a flavour change through the declaration's coercion, as the parameter editor does, and expects five bad sizes to leave their cells empty with their LayoutError in the log.
