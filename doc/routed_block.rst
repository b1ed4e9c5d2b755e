Routed block
============

flow/ places and routes dovetail_block, four pad lanes and an observation lane in one row of dovetail_site, 360 by 45.36 um with a routing margin of one row height above and below the row. Each pad lane is one 80 um slice over its pad. The pad's width and the span of its c2p pin (38.145 to 41.855 um) are read from the kit's I/O LEF. D enters on the top edge, and PU and PD leave on the bottom edge, which faces the pads, right above c2p. The observation lane, 40 um wide, takes OBSERVE_IN through dovetail_inv_lv and a converter into dovetail_inv_hv and out at OBSERVE_OUT, so both plain inverters have a real place. Every row cell has at least one instance.

The cells of a pad lane sit at fixed sites, the same in every lane (x in um from the lane's left edge):

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - x
     - Orientation
   * - tap_left
     - dovetail_tap
     - 0.0
     - N
   * - levelup
     - dovetail_levelup
     - 2.0
     - mirrored, so Y faces the matching delay
   * - tap_middle
     - dovetail_tap
     - 14.0
     - N
   * - delay
     - dovetail_delay_fixed
     - 16.0
     - N
   * - taper_lv
     - dovetail_taper_lv
     - 37.5
     - N, abutting the delay with Y and A facing
   * - taper_hv
     - dovetail_taper_hv
     - 41.5
     - mirrored, so Y sits next to the 1.2 V taper's Y
   * - tap_right
     - dovetail_tap
     - 53.0
     - N

The pins are D at 13.75 um, PD at 41.25 um and PU at 41.75 um. The lane's cells abut from 0 to 55 um, and dovetail_fill covers 55 to 80 um, so the wells and rails run unbroken along the row. dovetail_taper_hv and dovetail_delay_fixed have an odd number of sites, so a lane's cells take an even number and every gap is a whole number of two-site fill cells. The widened converter and matching delay pushed the lane's left part against the window's edge, because the two tapers stay over c2p. With the matching delay at 21.5 um, PU sits 0.1 um inside c2p's right end, so that cell cannot grow by another two sites without a change to the lane.

The supply grid has four layers. VDD and VSS are on Metal1 followpins over the cells' rails, and VDDIO is on a Metal3 stripe over the cells' track. Each pad lane has 2 um Metal4 straps for VDD, VSS and VDDIO at 60 to 70 um, over fill alone, because pdngen drops its Metal1 to Metal4 via stacks on the rails without looking at the cells' own Metal2 and Metal3. Metal5 stripes for all three nets run the length of the block and are its supply pins. Signals are routed on Metal2 to Metal4 with the detailed router's seed at 7 and one thread, and two runs wrote the same DEF. KLayout streams the GDS with every cell's own layout in place of its LEF abstract (flow/stream.py).

The detailed router takes each lane its own way: in one run the converter's output came out at 4.07 to 5.79 fF across the four lanes, because only lane 0's Metal3 run passed next to the VDDIO stripe. So ``make block`` copies lane 0's wires into the other three lanes (``python -m dovetail.block.lanes step``, which shifts each lane-0 net's route by the lane pitch onto the net of the same name and pins), and OpenROAD reads the result back for the database, the Verilog and the extraction (flow/stepped.tcl). The routed DEF is build/block/routed.def and the stepped one build/block/dovetail_block.def.

``make block lanes`` gave 153 instances (120 of them fill), 508 um of signal wire (338 um on Metal2 and 169 um on Metal3) and 16 vias, with no router violation (build/block/openroad.log). In each lane the matching delay's output reaches the 1.2 V taper over a 0.5 um Metal2 jog, and the converter's output runs 45.0 um on Metal2 and Metal3 to both paths (read from the DEF). signoff's routed check passes on the stepped block (``signoff run signoff/dovetail.toml``, build/signoff/dovetail/): every row cell is used as now drawn, the kit's DRC finds no violation, and LVS matches (210 devices in netgen's report).

``make lanes`` runs our own check of the routed DEF (``python -m dovetail.block.lanes check``). Every instance named laneN/ must lie inside the Nth 80 um window, PU[N] and PD[N] inside that window's c2p span, and D[N] inside the window. It prints each lane's least margin to the window's edges, 0.0 um on the left and 25.0 um on the right in every lane now.

Antennas
--------

Every signal pin in our LEFs carries antenna figures, written by the LEF writer (``python -m dovetail.views.lef``) from the cell's GDS. The writer follows the pin's net with klayout.db from its Metal2 down through Via1, Metal1 and Cont, and takes the GatPoly over Activ on that net as the pin's gate area and the contacted Activ beside the gates as its diffusion area. As in the kit's standard-cell LEF, an input carries ``ANTENNAGATEAREA`` under an ``ANTENNAMODEL`` and an output carries ``ANTENNADIFFAREA``. A pin that reaches both, such as the matching delay's Y, which also drives its own latch, carries both. A signal pin that reaches neither is an error, so a LEF is never written without its figures.

The kit's layout rules apply one set of antenna rules to both gate oxides (SG13G2 Layout Rules, section 7.1 Antenna Rules, note 1), and the tech LEF gives its ratios for OXIDE1 alone. OpenROAD checks a pin against its OXIDE1 figures only, so a thick-oxide gate written under OXIDE2 would never be checked. We therefore write every gate, thin or thick, under OXIDE1.

.. list-table::
   :header-rows: 1

   * - Cell
     - A gate area (um2)
     - Y diffusion area (um2)
     - Y gate area (um2)
   * - dovetail_levelup
     - 6.1488 (5.4000 of it thick oxide)
     - 1.1040
     -
   * - dovetail_taper_hv
     - 1.2150
     - 4.9764
     -
   * - dovetail_taper_lv
     - 1.1232
     - 3.4992
     -
   * - dovetail_delay_fixed
     - 0.8100
     - 4.6524
     - 0.4548
   * - dovetail_inv_lv
     - 0.2418
     - 0.9393
     -
   * - dovetail_inv_hv
     - 1.3500
     - 1.0350
     -

The table gives the committed LEFs (lef/, from ``make lef``). Every gate area equals the sum of W x L over the schematic's gates on that net, which tests/test_lef.py checks for each cell.

``make block`` runs OpenROAD's ``check_antennas`` on the stepped block (flow/stepped.tcl) and writes its report to build/block/antenna.rpt. A violation, or a check that writes no report, fails the target. On the block of the committed cells it finds no violation on the 24 signal nets (``make block``, build/block/antenna.rpt). The highest cumulative metal ratio is 15.2 against 200, on OBSERVE_IN into dovetail_inv_lv, the smallest gate.

Lane wires
----------

OpenROAD extracts the block's wires with the kit's OpenRCX rules (``extract_parasitics``, in flow/stepped.tcl) into build/block/dovetail_block.spef. ``python -m dovetail.block.lanewires spice`` turns lane 0's five nets into build/lane/lane_wires.sp, one subcircuit per net whose ports are the net's pins, and benches/skew.sp includes it between the cells. A bench run without that file fails. Coupling to other nets is grounded at its full value, as a delay calculation without crosstalk takes it. The largest coupling is 1.27 fF between the PU and PD wires, which run side by side to the pad.

.. list-table::
   :header-rows: 1

   * - Net
     - Pins
     - Wire (um)
     - C (fF)
     - R (ohm)
   * - D[0]
     - block pin, dovetail_levelup A
     - 26.5 on Metal2
     - 2.27
     - 11.6
   * - lane0/shifted
     - dovetail_levelup Y, dovetail_delay_fixed A, dovetail_taper_hv A
     - 6.0 on Metal2, 39.0 on Metal3
     - 4.23
     - 42.9 to the fork, 0.6 and 56.7 past it
   * - lane0/matched
     - dovetail_delay_fixed Y, dovetail_taper_lv A
     - 0.5 on Metal2
     - 0.04
     - 0.2
   * - PU[0]
     - dovetail_taper_hv Y, block pin
     - 21.2 on Metal2
     - 3.19
     - 9.7
   * - PD[0]
     - dovetail_taper_lv Y, block pin
     - 20.3 on Metal2
     - 3.14
     - 9.1

With the wires in benches/skew.sp, skew_rise moves by +1.3 to +5.2 ps (the pull-up comes later) and skew_fall by less than 0.8 ps, against the same bench with the wires shorted (``python -m dovetail.study.lane_skew``, run build/study/lane_skew/extracted/). Of the lane's 12.9 fF of wire, 4.2 fF is on the converter's output, whose branch to dovetail_taper_hv is the longer one (56.7 against 0.6 ohm past the fork), and 0.04 fF on the sensitive link from the matching delay to dovetail_taper_lv.

``make wires`` checks the extraction two ways (``python -m dovetail.block.lanewires check``):

* Each lane net's total capacitance must agree between the four lanes within 1% (greatest over least), so that lane 0 stands for all. After stepping, the widest spread is 0.27% on the converter's output, from its neighbours' coupling. Without the step the router's own wires differ by 2.3% on D and 3.0% on the converter's output in the current block (42.2% in an earlier one), which the fault lanes_not_stepped plants. The bound was 5% until the current placement, where the router's own lanes came within it.
* D[0], one straight Metal2 run, is held to a formula in its length from the DEF and the kit's own figures: 18.18 aF/um2 of area and 34.80 aF/um of edge capacitance to substrate (the kit's Magic extraction rules, nominal variant) and 0.088 ohm/square at 0.20 um (the kit's layer stack). The formula gives 1.95 fF and 11.64 ohm, and OpenRCX gives 2.27 fF (+16.1%) and 11.64 ohm. The check fails past 30% on capacitance and 10% on resistance, so a factor of 2 or a unit slip cannot pass.

OpenRCX works from the block's database, in which a cell is its LEF abstract (pins and obstructions) and not its drawn metal, so the coupling of a wire that crosses a cell to that cell's own shapes is at best approximated. The converter's output crosses the matching delay and both tapers on Metal3 for about 39 um. If all of that ran over the cells' Metal2, the kit's Magic rules would give it 112 aF/um in place of 65 aF/um to substrate, about 1.8 fF more. The D wire crosses 11.5 um of the converter on Metal2 and is driven by the bench's source, and the sensitive link is a 0.5 um jog at the abutment. The lane-skew study runs the bench a third time with 1.8 fF more on the converter's output. That moves skew_rise by +0.8 to +2.3 ps (slow_125C) and skew_fall by less than 0.2 ps, so the worst corner stays slow_125C on a falling D (-32.9 ps) and typ_27C reads +1.8 ps. The converter's output is thus not as neutral as the design review's pre-layout runs found (8 fF moved the skew by 2 ps or less, R12): on the extracted cells each fF there moves skew_rise by 0.5 to 1.3 ps. At that slope its 4.2 fF of wire would give 1.9 to 5.4 ps, about what the whole of the lane's wiring adds (1.3 to 5.2 ps).
