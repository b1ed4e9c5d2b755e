Sizing study of dovetail_levelup
================================

dovetail_levelup turns the 0 to VDD data signal A into Y, a copy of it that swings 0 to VDDIO.
The cell contains a 1.2 V inverter that makes an (the complement of A), two pull-down legs, a
cross-coupled pair of 3.3 V PMOS on the nodes x and xb, and a 3.3 V output inverter from xb to
Y, as the kit's own sg13g2_LevelUp does. A high A pulls xb low and Y goes high. A low A turns on
the leg on x, the pair flips and Y goes low. A small guard pulls x low whenever VDD is off, so
that Y is low and the pad's pull-up stays off after the core supply has been lost.

This page is the pre-layout study that sized the cell. We chose the stacked pull-up described
below and added the guard to it.

We compared three ways of building the legs and the pull-up, as the dovetail-delay architecture
asks in its section Converter, and as finding R2 of the Design review of the first architecture
asks for the contention corner.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Legs
     - Pull-up of x and xb
   * - kit-style input pair
     - one sg13_hv_nmos per side, gated by A and an
     - the cross-coupled sg13_hv_pmos pair alone
   * - cascoded thin-oxide leg
     - an sg13_lv_nmos input device (gated by A or an) under an sg13_hv_nmos cascode with its
       gate at VDD, after the Chen and Ker converter (Section II.B, Fig. 5) without its
       native device, which the kit does not have
     - the cross-coupled sg13_hv_pmos pair alone
   * - stacked pull-up (baseline)
     - as the kit-style pair
     - each cross-coupled PMOS under a series sg13_hv_pmos (nodes sx and sxb) gated by the
       input of its own side, so the side being pulled down has a weaker pull-up to fight

Every 3.3 V device of the converter has L = 0.45 um and every 1.2 V device L = 0.13 um. The
input inverter grows with the legs (wn = 0.4 of the leg width, at least 0.5 um, and wp = 2 wn).

Testbench
---------

Y drives one 3.3 V inverter with wn = 2 um, wp = 4 um and l = 0.45 um, which stands in for the
first stage of the 3.3 V taper buffer, plus 5 fF of wire. A is an ideal 0 to VDD source with a
50 ps ramp (20 to 80 %). It rises at 1 ns and falls 10 ns later, and the run stops 10 ns after
that. The delay runs from A at VDD/2 to Y at VDDIO/2, on both edges. Y is taken as switched when
it has settled within 10 % of its rail 0.1 ns before the next edge.

Each cell ran at the seven corners of the library (below) and at one extra corner, sf_m40C_0v9,
which is sf_m40C with VDD lowered to 0.9 V.

===========  =======  =======  =========  ===============
Corner       Process  VDD (V)  VDDIO (V)  Temperature (C)
===========  =======  =======  =========  ===============
typ_27C      tt       1.2      3.3        27
typ_m40C     tt       1.2      3.3        -40
typ_125C     tt       1.2      3.3        125
slow_125C    ss       1.08     3          125
fast_m40C    ff       1.32     3.6        -40
sf_m40C      sf       1.08     3.6        -40
fs_125C      fs       1.32     3          125
sf_m40C_0v9  sf       0.9      3.6        -40
===========  =======  =======  =========  ===============

The whole study is one command, run from the top of the work tree with ngspice 45 on PATH and
PDK_ROOT set::

    .venv/bin/python -m dovetail.study.levelup

It writes one folder per ngspice run under build/study/levelup/, each with its deck (deck.sp),
the cell (dut.sp), a copy of the kit's .spiceinit and the ngspice log. Every ngspice run uses
one thread, and the runs go through a process pool with one worker per core. The command also
writes the summaries delays.csv, powerup.csv, issue8.csv and static.csv in build/study/levelup/
and the text of this page, and every table below names the folder of its runs. With
--report-only it rebuilds the summaries and the page from the results of the last run. The study
has no random element, so a second run gives the same figures.

Sweep
-----

The sweep covers 44 sizings. Widths are in um. The table gives the worst delay over both edges
and the seven corners, the two delays at typ_27C, and whether Y switches at sf_m40C_0v9. The
runs are in build/study/levelup/sweep/<sizing>/<corner>/ and those of the kit's cell in
build/study/levelup/kit/sg13g2_LevelUp/<corner>/.

==========================  ===  ==========  ===========  =======  ==========  =================  =================  =======================
Candidate                   Leg  Cross PMOS  Series PMOS  Out n/p  Worst (ps)  typ_27C rise (ps)  typ_27C fall (ps)  Switches at sf_m40C_0v9
==========================  ===  ==========  ===========  =======  ==========  =================  =================  =======================
kit-style input pair        1.9  0.3                      1/2      1209        456                548                no
kit-style input pair        1.9  0.3                      2/4      1522        588                688                no
kit-style input pair        1.9  0.6                      1/2      fails       905                857                no
kit-style input pair        1.9  0.6                      2/4      fails       1091               993                no
kit-style input pair        3    0.3                      1/2      848         296                496                no
kit-style input pair        3    0.3                      2/4      1073        357                635                no
kit-style input pair        3    0.6                      1/2      1855        415                454                no
kit-style input pair        3    0.6                      2/4      2295        502                518                no
kit-style input pair        4.8  0.3                      1/2      846         223                511                yes
kit-style input pair        4.8  0.3                      2/4      1067        240                647                yes
kit-style input pair        4.8  0.6                      1/2      710         264                401                no
kit-style input pair        4.8  0.6                      2/4      807         293                462                no
cascoded thin-oxide leg     2    0.3         cascode 2    1/2      2048        503                602                no
cascoded thin-oxide leg     2    0.3         cascode 2    2/4      2594        671                744                no
cascoded thin-oxide leg     2    0.6         cascode 2    1/2      fails       1209               1147               no
cascoded thin-oxide leg     2    0.6         cascode 2    2/4      fails       1448               1344               no
cascoded thin-oxide leg     4    0.3         cascode 4    1/2      951         256                587                no
cascoded thin-oxide leg     4    0.3         cascode 4    2/4      1174        297                723                no
cascoded thin-oxide leg     4    0.6         cascode 4    1/2      1140        341                461                no
cascoded thin-oxide leg     4    0.6         cascode 4    2/4      1323        406                524                no
stacked pull-up (baseline)  3    0.6         0.6          1/2      919         292                549                yes
stacked pull-up (baseline)  3    0.6         0.6          2/4      1137        343                686                yes
stacked pull-up (baseline)  3    0.6         1.2          1/2      860         322                490                no
stacked pull-up (baseline)  3    0.6         1.2          2/4      1018        383                590                no
stacked pull-up (baseline)  3    0.6         2.4          1/2      907         354                477                no
stacked pull-up (baseline)  3    0.6         2.4          2/4      1041        425                558                no
stacked pull-up (baseline)  3    1.2         0.6          1/2      963         335                560                no
stacked pull-up (baseline)  3    1.2         0.6          2/4      1119        387                658                no
stacked pull-up (baseline)  3    1.2         1.2          1/2      1047        395                501                no
stacked pull-up (baseline)  3    1.2         1.2          2/4      1191        463                559                no
stacked pull-up (baseline)  3    1.2         2.4          1/2      3984        507                550                no
stacked pull-up (baseline)  3    1.2         2.4          2/4      4909        593                589                no
stacked pull-up (baseline)  4.8  0.6         0.6          1/2      917         225                560                yes
stacked pull-up (baseline)  4.8  0.6         0.6          2/4      1134        239                695                yes
stacked pull-up (baseline)  4.8  0.6         1.2          1/2      799         235                483                yes
stacked pull-up (baseline)  4.8  0.6         1.2          2/4      955         253                581                yes
stacked pull-up (baseline)  4.8  0.6         2.4          1/2      758         246                450                yes
stacked pull-up (baseline)  4.8  0.6         2.4          2/4      885         268                530                yes
stacked pull-up (baseline)  4.8  1.2         0.6          1/2      903         247                546                yes
stacked pull-up (baseline)  4.8  1.2         0.6          2/4      1062        261                646                yes
stacked pull-up (baseline)  4.8  1.2         1.2          1/2      779         266                455                no
stacked pull-up (baseline)  4.8  1.2         1.2          2/4      870         286                513                no
stacked pull-up (baseline)  4.8  1.2         2.4          1/2      808         300                428                no
stacked pull-up (baseline)  4.8  1.2         2.4          2/4      868         330                465                no
sg13g2_LevelUp              1.9  0.3                      1.9/3.9  1500        580                663                no
==========================  ===  ==========  ===========  =======  ==========  =================  =================  =======================

The sweep picks the sizing with the smallest worst delay among those that switch at all eight
corners, stacked_l4p8_p0p6_s2p4_o1-2 (stacked pull-up (baseline)), with a worst delay of 758 ps.
Note that a slow Y at the contention corner mostly comes from the weak PMOS charging xb, which
carries the gate of the output inverter. A wider cross-coupled PMOS charges xb faster but makes
the contention at sf_m40C_0v9 harder, and the series PMOS of the stacked pull-up lets us widen
it without losing that corner.

Edge balance and power-up
-------------------------

The rising edge of Y only needs the leg on xb to win against the xb-side pull-up, while the
falling edge waits for x to fall and then for the narrow cross-coupled PMOS to charge xb and the
gates of the output inverter. The falling edge is therefore the slow one. We tried to bring the
two within 10 % of each other at typ_27C with the variants below.

Every variant also ran the power-up testbench (section Power-up), because the P/N ratio of the
output inverter turned out to decide the power-up state. The gate of the output PMOS couples xb
to VDDIO while VDDIO rises, and the gate of the output NMOS couples it to VSS. The study keeps
the variants that switch at all eight corners and settle low in every power-up run. Among those
it takes the fastest inside the limit, or failing that the best balanced one. The delay runs are
in build/study/levelup/balance/<sizing>/<corner>/ and the power-up runs in
build/study/levelup/powerup/<sizing>/.

============  =============  =============  =================  =================  =====================  ==========  ===========  ============
Out n/p (um)  x series (um)  xb cross (um)  typ_27C rise (ps)  typ_27C fall (ps)  Rise against fall (%)  Worst (ps)  sf_m40C_0v9  Power-up low
============  =============  =============  =================  =================  =====================  ==========  ===========  ============
1/2           2.4            0.6            246                450                -59                    758         yes          18 of 18
1.3/2         2.4            0.6            257                438                -52                    741         yes          18 of 18
1.6/2         2.4            0.6            268                431                -46                    733         yes          15 of 18
2/2           2.4            0.6            283                426                -40                    728         yes          6 of 18
2.5/2         2.4            0.6            295                420                -35                    720         yes          0 of 18
1/2           0.3            0.6            247                427                -53                    691         yes          18 of 18
1.3/2         0.3            0.6            258                415                -47                    675         yes          18 of 18
1.6/2         0.3            0.6            269                408                -41                    666         yes          18 of 18
2/2           0.3            0.6            285                404                -35                    662         yes          16 of 18
2.5/2         0.3            0.6            297                398                -29                    655         yes          15 of 18
1.5/1.5       2.4            0.6            283                407                -36                    695         yes          3 of 18
1/2           2.4            0.9            270                398                -38                    673         no           17 of 18
1/2           2.4            1.2            294                373                -24                    724         no           15 of 18
============  =============  =============  =================  =================  =====================  ==========  ===========  ============

The study keeps stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3, which gives 269/408 ps at typ_27C (-41 %).

No variant that keeps both the sf_m40C_0v9 check and the power-up state brings the two edges
within 10 %. A wider output NMOS or a smaller output PMOS lets Y rise at power-up, and a wider
xb-side pull-up loses the contention at sf_m40C_0v9. The weak x-side series PMOS speeds up the
falling edge a little and costs nothing elsewhere.

The edge balance at typ_27C is therefore not within 10 %. The rise differs from the fall by
-41 % for this sizing. With the guard it differs by -42 % (270/413 ps). This remains an open
item, and until it is closed the matching delay, which has separate rise and fall delays, has to
take up the difference.

Chosen design
-------------

The chosen design is the stacked pull-up at the final sizing stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3
with the VDD-missing guard added (stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3_guard). Widths are total
widths, and in the study a device wider than 2.3 um (1.2 V) or 2.4 um (3.3 V) is split into
equal fingers on the 0.005 um grid. The cell's schematic, cells/dovetail_levelup.spice, folds
the devices to fit the bands of the slice, so its 1.2 V input NMOS has two fingers of 0.96 um.
The pins are A, Y, VDD, VDDIO and VSS.

=========  ============  ======  ======  =======  =========================
Device     Kind          W (um)  L (um)  Fingers  Drain, gate, source, bulk
=========  ============  ======  ======  =======  =========================
Xin_n      sg13_lv_nmos  1.92    0.13    1        an A VSS VSS
Xin_p      sg13_lv_pmos  3.84    0.13    2        an A VDD VDD
Xleg_xb    sg13_hv_nmos  4.8     0.45    2        xb A VSS VSS
Xleg_x     sg13_hv_nmos  4.8     0.45    2        x an VSS VSS
Xser_x     sg13_hv_pmos  0.3     0.45    1        sx an VDDIO VDDIO
Xcross_x   sg13_hv_pmos  0.6     0.45    1        x xb sx VDDIO
Xser_xb    sg13_hv_pmos  2.4     0.45    1        sxb A VDDIO VDDIO
Xcross_xb  sg13_hv_pmos  0.6     0.45    1        xb x sxb VDDIO
Xdiode_1   sg13_hv_pmos  0.6     0.45    1        n1 n1 VDDIO VDDIO
Xdiode_2   sg13_hv_pmos  0.6     0.45    1        n2 n2 n1 VDDIO
Xdet_p     sg13_hv_pmos  0.6     0.45    1        miss VDD n2 VDDIO
Xdet_n     sg13_hv_nmos  1       0.45    1        miss VDD VSS VSS
Xhold      sg13_hv_nmos  1       0.45    1        x miss VSS VSS
Xout_n     sg13_hv_nmos  1.6     0.45    1        Y xb VSS VSS
Xout_p     sg13_hv_pmos  2       0.45    1        Y xb VDDIO VDDIO
=========  ============  ======  ======  =======  =========================

The same in SPICE form::

    .subckt dovetail_levelup A Y VDD VDDIO VSS
    Xin_n an A VSS VSS sg13_lv_nmos w=1.92u l=0.13u
    Xin_p an A VDD VDD sg13_lv_pmos w=3.84u l=0.13u ng=2
    Xleg_xb xb A VSS VSS sg13_hv_nmos w=4.8u l=0.45u ng=2
    Xleg_x x an VSS VSS sg13_hv_nmos w=4.8u l=0.45u ng=2
    Xser_x sx an VDDIO VDDIO sg13_hv_pmos w=0.3u l=0.45u
    Xcross_x x xb sx VDDIO sg13_hv_pmos w=0.6u l=0.45u
    Xser_xb sxb A VDDIO VDDIO sg13_hv_pmos w=2.4u l=0.45u
    Xcross_xb xb x sxb VDDIO sg13_hv_pmos w=0.6u l=0.45u
    Xdiode_1 n1 n1 VDDIO VDDIO sg13_hv_pmos w=0.6u l=0.45u
    Xdiode_2 n2 n2 n1 VDDIO sg13_hv_pmos w=0.6u l=0.45u
    Xdet_p miss VDD n2 VDDIO sg13_hv_pmos w=0.6u l=0.45u
    Xdet_n miss VDD VSS VSS sg13_hv_nmos w=1u l=0.45u
    Xhold x miss VSS VSS sg13_hv_nmos w=1u l=0.45u
    Xout_n Y xb VSS VSS sg13_hv_nmos w=1.6u l=0.45u
    Xout_p Y xb VDDIO VDDIO sg13_hv_pmos w=2u l=0.45u
    .ends dovetail_levelup

The guard is the five devices from Xdiode_1 to Xhold. The two diode-connected 3.3 V PMOS
(Xdiode_1 and Xdiode_2) hold the source of the detector PMOS Xdet_p about two thresholds below
VDDIO, so a gate at VDD (1.08 to 1.32 V) keeps it off and Xdet_n holds the node miss low. When
VDD is off, Xdet_p turns on and miss rises, so Xhold pulls x low, the pair flips and Y goes low.
While VDD is up the guard only adds the gate and drain of Xhold to x and a leakage current from
VDDIO.

The delays at every corner are set beside those of the same sizing without the guard and those
of the kit's sg13g2_LevelUp on the same load. The runs are in
build/study/levelup/guard/stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3_guard/<corner>/,
build/study/levelup/balance/stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3/<corner>/ and
build/study/levelup/kit/sg13g2_LevelUp/<corner>/.

===========  =========  =========  ===================  ===================  =============  =============  =========
Corner       Rise (ps)  Fall (ps)  Unguarded rise (ps)  Unguarded fall (ps)  Kit rise (ps)  Kit fall (ps)  Ours/kit
===========  =========  =========  ===================  ===================  =============  =============  =========
typ_27C      270        413        269                  408                  580            663            0.46/0.62
typ_m40C     228        359        228                  354                  484            554            0.47/0.65
typ_125C     327        500        327                  494                  690            841            0.47/0.59
slow_125C    553        679        552                  666                  1379           1291           0.40/0.53
fast_m40C    165        279        165                  277                  307            435            0.54/0.64
sf_m40C      466        377        456                  369                  1500           1470           0.31/0.26
fs_125C      260        531        260                  527                  405            852            0.64/0.62
sf_m40C_0v9  5486       667        4932                 638                  fails          fails
===========  =========  =========  ===================  ===================  =============  =============  =========

At sf_m40C_0v9 the chosen design switches, with a rise of 5486 ps and a fall of 667 ps (4932 ps
and 638 ps without the guard). Y settles at 3.60 V and 0.0 mV (VDDIO = 3.6 V). The kit's
sg13g2_LevelUp does not switch there. The runs are in
build/study/levelup/guard/stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3_guard/sf_m40C_0v9/ and
build/study/levelup/balance/stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3/sf_m40C_0v9/.

The static supply currents at the seven corners come from runs that hold A high or low at the
corner's supplies and read both currents after 20 ns. The runs are in
build/study/levelup/static/stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3_guard/<corner>_a_high/ and
_a_low/, and those without the guard in
build/study/levelup/static/stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3/.

=========  ==================  =================  ================  ===============  ============================  ===========================
Corner     VDDIO, A high (nA)  VDDIO, A low (nA)  VDD, A high (nA)  VDD, A low (nA)  Unguarded VDDIO, A high (nA)  Unguarded VDDIO, A low (nA)
=========  ==================  =================  ================  ===============  ============================  ===========================
typ_27C    7.75                7.75               0.15              0.12             0.00                          0.00
typ_m40C   0.40                0.40               0.00              0.04             0.00                          0.00
typ_125C   106.13              106.02             9.46              3.70             0.46                          0.39
slow_125C  14.46               14.43              1.47              0.44             0.13                          0.11
fast_m40C  25.59               25.59              0.06              0.20             0.01                          0.00
sf_m40C    45.16               45.16              0.01              0.05             0.00                          0.00
fs_125C    10.79               10.69              4.16              7.83             0.57                          0.55
=========  ==================  =================  ================  ===============  ============================  ===========================

At typ_27C the guarded cell gives 270/413 ps against 269/408 ps without the guard. The worst
delay over the seven corners changes by +1.9 %. The highest static current from VDDIO with VDD
up is 106.1 nA, and the extra current over the cell without the guard is at most 105.7 nA. Both
are inside the budget we set for the guard, which is 5 % of worst delay and 1 uA of static
current.

Power-up
--------

With VDD held at 0 V, A is 0 and both legs are off. Without the guard the pair settles by its
own imbalance, and with it the hold device pulls x low once VDDIO is high enough to raise miss.
The testbench holds VDD and A at 0 V and ramps VDDIO from 0 to 3.3 V in 100 ns and in 10 us. Y
must stay within 10 % of VDDIO once VDDIO has passed 1.5 V and at the end of the run, so that PU
(after the inverting taper) is high and the pad's pull-up stays off. The figures are the highest
Y after VDDIO passed 1.5 V and the final Y, both in % of VDDIO. The runs are in
build/study/levelup/powerup/<sizing>/<process>_<temperature>C_<ramp>ns/ for the chosen design
(stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3_guard), the sizing without the guard
(stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3) and the kit's cell (sg13g2_LevelUp).

=======  ========  ======  =============  ===========  ===  =======================  =============  =================  =======
Process  Temp (C)  Ramp    Highest Y (%)  Final Y (%)  Low  Unguarded highest Y (%)  Unguarded low  Kit highest Y (%)  Kit low
=======  ========  ======  =============  ===========  ===  =======================  =============  =================  =======
tt       27        100 ns  0.1            0.0          yes  0.1                      yes            0.0                yes
tt       27        10 us   0.0            0.0          yes  0.0                      yes            0.0                yes
ss       -40       100 ns  0.0            0.0          yes  0.0                      yes            0.0                yes
ss       -40       10 us   0.0            0.0          yes  0.0                      yes            0.0                yes
ss       125       100 ns  0.1            0.0          yes  0.1                      yes            0.1                yes
ss       125       10 us   0.0            0.0          yes  0.0                      yes            0.0                yes
ff       -40       100 ns  0.0            0.0          yes  0.0                      yes            0.0                yes
ff       -40       10 us   0.0            0.0          yes  0.0                      yes            0.0                yes
ff       125       100 ns  0.1            0.0          yes  0.1                      yes            0.1                yes
ff       125       10 us   0.0            0.0          yes  0.0                      yes            9.4                yes
sf       -40       100 ns  0.0            0.0          yes  0.0                      yes            0.0                yes
sf       -40       10 us   0.0            0.0          yes  0.0                      yes            0.0                yes
sf       125       100 ns  0.1            0.0          yes  0.1                      yes            0.1                yes
sf       125       10 us   0.0            0.0          yes  0.0                      yes            0.0                yes
fs       -40       100 ns  0.0            0.0          yes  0.0                      yes            0.0                yes
fs       -40       10 us   0.0            0.0          yes  0.0                      yes            0.0                yes
fs       125       100 ns  0.1            0.0          yes  0.1                      yes            0.1                yes
fs       125       10 us   0.0            0.0          yes  0.0                      yes            0.0                yes
=======  ========  ======  =============  ===========  ===  =======================  =============  =================  =======

The chosen design settles low in all 18 runs, with a highest Y of 0.08 % of VDDIO. The sizing
without the guard settles low too, because its output PMOS couples xb to VDDIO and the weak
x-side pull-up lets xb win. The guard pulls the pair the same way.

Supply loss with A high (second review, case 1)
-----------------------------------------------

The case starts with both supplies up (1.2 V and 3.3 V) and A = 1, so Y is high. PU, after the
inverting taper, is low, and the pad's pull-up is on. VDD then falls to 0 V in 100 ns and A
falls with it, which turns both legs off. 50 ns after VDD has reached 0 V, VDDIO falls to 1 V in
100 ns, stays there for 1 us and ramps back to 3.3 V over 10 us. The run ends 5 us after VDDIO
is back.

If the latch keeps its old state, Y stays high and the pull-up stays on, which is the failure. Y
must be at most 10 % of VDDIO from the moment VDDIO is back above 1.5 V to the end of the run,
so that PU is high and the pull-up is off. The tables give Y just before VDD falls, the highest
Y in that window and the final Y, all in % of VDDIO, and the VDDIO at which Y last fell through
10 %. A run in which Y does not start above 90 % fails as well, because it would not test the
case. The runs are in build/study/levelup/issue8/<sizing>/<process>_<temperature>C/ and cap the
time step at 10 ns, to avoid a "timestep too small" stop around the edge of A.

Without the guard (stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3):

=======  ========  ============  =============  ===========  ===================  ======
Process  Temp (C)  Y before (%)  Highest Y (%)  Final Y (%)  VDDIO as Y fell (V)  Passes
=======  ========  ============  =============  ===========  ===================  ======
tt       27        100.0         100.0          90.2         never                no
ss       -40       100.0         100.0          94.5         never                no
ss       125       100.0         100.0          89.5         never                no
ff       -40       100.0         100.0          89.0         never                no
ff       125       100.0         100.0          92.1         never                no
sf       -40       100.0         100.0          93.9         never                no
sf       125       100.0         100.0          87.7         never                no
fs       -40       100.0         100.0          89.6         never                no
fs       125       100.0         100.0          90.0         never                no
=======  ========  ============  =============  ===========  ===================  ======

With the guard (stacked_l4p8_p0p6_s2p4_o1p6-2_sx0p3_guard):

=======  ========  ============  =============  ===========  ===================  ======
Process  Temp (C)  Y before (%)  Highest Y (%)  Final Y (%)  VDDIO as Y fell (V)  Passes
=======  ========  ============  =============  ===========  ===================  ======
tt       27        100.0         0.0            0.0          3.30                 yes
ss       -40       100.0         0.0            0.0          3.30                 yes
ss       125       100.0         0.0            0.0          3.30                 yes
ff       -40       100.0         0.0            0.0          3.30                 yes
ff       125       100.0         0.0            0.0          3.30                 yes
sf       -40       100.0         0.0            0.0          3.30                 yes
sf       125       100.0         0.0            0.0          3.30                 yes
fs       -40       100.0         0.0            0.0          3.30                 yes
fs       125       100.0         0.0            0.0          3.30                 yes
=======  ========  ============  =============  ===========  ===================  ======

Without the guard the case fails at all 9 points. Y stays high and ends at 87.7 % of VDDIO or
more, because nothing pulls x or xb once both legs are off and the latch keeps its old state.
With the guard it passes at all 9 points, with a highest Y of 0.00 % of VDDIO after VDDIO is
back above 1.5 V. Where it passes, Y has already fallen while VDDIO was still at 3.3 V, and the
pair keeps that state through the dip.

In sign-off the row brownout_y of signoff/dovetail.toml covers the case on the extracted netlist
at the seven library corners, with the testbench benches/levelup_brownout.sp, the same timing
and the same limit. Note that its corners do not include ss at -40 C, which this study covers.

Limits of this study
--------------------

Every figure is pre-layout, so extraction will add delay. A is an ideal source, so the input
capacitance of the cell does not show in its delay. It adds to the load of whatever drives A.
The study tried a few dozen sizings, not an optimum, and one output load.
