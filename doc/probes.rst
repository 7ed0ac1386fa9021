Transmission gate and segment probes
====================================

The trees of ``dac8`` are built from two transmission gates. ``tgate`` (nfet
10 µm in 4 fingers, pfet 40 µm in 8 fingers, L 0.15 µm) is used in the lower
and upper trees, and ``tgate_out`` (nfet 5 µm in 2 fingers, pfet 20 µm in 4
fingers) in the output tree. The main string is made of
``sky130_fd_pr__res_xhigh_po_5p73`` segments, l 5.6 µm, of about 2.0 kΩ each.
This page gives the on-resistance and capacitance of both gates against tap
voltage and the resistance of one segment against temperature, as measured by
``benches/ron.sp``, ``benches/cap.sp`` and ``benches/rtemp.sp`` on the
schematic netlists.

These are the sizes of the first design point, on which every probe
below was run. The sizing model reads the tables of this page and scales them
by width for the gates it chooses, which keep the same finger widths.

The benches are listed in ``signoff/probes.toml``, which takes its corners
from the specification. Every run uses ``set num_threads=1``. The runs that
make the gate tables were made on 2026-12-25 with ngspice 45 and the combined
sky130A library, on the netlists of the first design point, written by
``.venv/bin/prista netlist tests/cases/dac8_first_point.json --out build/probe/netlist``;
the other runs were made on 2026-12-24.

On-resistance
-------------

Each gate is held on with ``en`` at vdd and ``enb`` at vss, the nfet body at
vss and the pfet body at vdd. For each of 49 voltages from 0 to 1.2 V in 25 mV
steps one operating point is solved with ``a`` at the tap voltage plus
0.5 mV and ``b`` at the tap voltage minus 0.5 mV, and R_on is 1 mV divided by
the current. The sources are stepped with ``alter``, without a ``.dc`` sweep.

.. code-block:: sh

   signoff sim signoff/probes.toml ron --corner tt,ss,ss_rlow,ff --schematic -j 1 -D netlists=build/probe/netlist --out build/probe/ron_corners
   signoff sim signoff/probes.toml ron --corner ss_rlow --schematic -j 1 -D netlists=build/probe/netlist --at vdd=1.62 --at temp=27,-40 --out build/probe/ron_at
   signoff sim signoff/probes.toml ron --corner ss_rlow --schematic -j 1 -D netlists=build/probe/netlist --at temp=-40 --out build/probe/ron_cold

The grid was 75 mV, the 17 taps of a 1.2 V main string, until a specification
of vrefp 1.0 V put its taps between those points: at ss_rlow, 1.62 V and
−40 °C the 10/40 µm gate is 61.2 kΩ at 0.875 V, where a straight line between
the 75 mV points gives 42.3 kΩ, and the design sized on the coarse table missed
dnl_low_supply in ngspice (*dac8 on the schematic*, other specifications). At
the 17 old points the 25 mV runs give the old figures to every digit.

The resistor corner does not reach the gates, so ss and ss_rlow gave the same
figures to every printed digit and share a column below. The last three
columns are ss_rlow with vdd and the gate drive ``en`` at the voltage shown.
The tables give the 17 taps of a 1.2 V main string, and ``specs/gates.json``
holds all 49 points.

R_on of ``tgate`` (10/40 µm), in Ω:

=====  =======  =====  ============  =====  ==============  ==============  ===============
tap    V        tt     ss, ss_rlow   ff     1.62 V, 27 °C   1.8 V, −40 °C   1.62 V, −40 °C
=====  =======  =====  ============  =====  ==============  ==============  ===============
0      0.000    92     100           84     110             82              91
1      0.075    96     105           88     117             86              97
2      0.150    101    111           92     127             91              105
3      0.225    107    118           97     139             97              115
4      0.300    114    127           103    156             105             130
5      0.375    124    139           111    179             115             151
6      0.450    137    155           121    215             129             186
7      0.525    154    177           135    275             149             251
8      0.600    180    211           154    397             181             404
9      0.675    221    266           183    709             240             931
10     0.750    293    373           229    1791            373             3768
11     0.825    434    622           303    5002            796             26259
12     0.900    678    1201          388    3623            2811            50259
13     0.975    714    1357          401    1356            8929            11283
14     1.050    476    741           320    635             3465            2525
15     1.125    318    430           241    383             1021            812
16     1.200    236    296           191    272             466             405
=====  =======  =====  ============  =====  ==============  ==============  ===============

R_on of ``tgate_out`` (5/20 µm), in Ω:

=====  =======  =====  ============  =====  ==============  ==============  ===============
tap    V        tt     ss, ss_rlow   ff     1.62 V, 27 °C   1.8 V, −40 °C   1.62 V, −40 °C
=====  =======  =====  ============  =====  ==============  ==============  ===============
0      0.000    183    200           168    220             165             181
1      0.075    192    210           175    235             173             194
2      0.150    202    222           183    254             183             210
3      0.225    214    236           193    279             195             231
4      0.300    229    255           206    312             210             260
5      0.375    248    278           221    359             230             303
6      0.450    274    310           241    431             258             373
7      0.525    309    355           269    553             299             504
8      0.600    360    423           307    800             364             816
9      0.675    441    535           365    1436            483             1896
10     0.750    585    752           457    3650            752             7748
11     0.825    869    1257          601    10191           1619            54414
12     0.900    1355   2439          770    7280            5767            101451
13     0.975    1428   2735          798    2718            18198           22656
14     1.050    951    1485          639    1272            6958            5066
15     1.125    636    861           482    766             2047            1627
16     1.200    472    592           382    544             934             810
=====  =======  =====  ============  =====  ==============  ==============  ===============

The worst tap of each run is given below. At 1.8 V it is tap 13 (0.975 V) in
every run. Lowering vdd and the gate drive to 1.62 V moves it down to tap 11 or
12, because the nfet's gate drive falls with vdd while the pfet's gate stays at
vss. At tap 13 the 1.62 V figure at 27 °C equals the 1.8 V one, since the nfet
carries almost none of the current there.

=========================  ============  ==========  ============  ==============
run                        tgate tap     tgate R_on  tgate_out     tgate_out R_on
                                                     tap
=========================  ============  ==========  ============  ==============
tt                         13 (0.975 V)  0.714 kΩ    13 (0.975 V)  1.43 kΩ
ss                         13 (0.975 V)  1.36 kΩ     13 (0.975 V)  2.74 kΩ
ss_rlow                    13 (0.975 V)  1.36 kΩ     13 (0.975 V)  2.74 kΩ
ff                         13 (0.975 V)  0.401 kΩ    13 (0.975 V)  0.798 kΩ
ss_rlow, 1.62 V            11 (0.825 V)  5.00 kΩ     11 (0.825 V)  10.2 kΩ
ss_rlow, −40 °C            13 (0.975 V)  8.93 kΩ     13 (0.975 V)  18.2 kΩ
ss_rlow, 1.62 V, −40 °C    12 (0.900 V)  50.3 kΩ     12 (0.900 V)  101 kΩ
=========================  ============  ==========  ============  ==============

``tgate_out`` is very nearly twice ``tgate`` at every point, because its
devices are the same fingers, half as many.

The PRISTA architecture, section "Loading and the end pieces", quotes about
0.7 kΩ at tt, 1.3 kΩ at ss and 7.2 kΩ at ss and −40 °C for the 10/40 µm gate
near 0.975 V. The first two agree. The third came out at 8.93 kΩ, 24 %
higher. The benches run with the kit's ngspice
compatibility mode (``set ngbehavior=hsa``, set by signoff), in which the
BSIM4 bin is chosen by the width of one finger. Without it, ngspice chose the
bin by the total width, and the same deck gave 0.656 kΩ at tt, 1.24 kΩ at ss
and 6.96 kΩ at ss and −40 °C at tap 13. These three figures come from plain
ngspice runs in ``build/wip/probes/plain_nohsa`` and are given only to show the
size of the effect. Each deck there is ``benches/ron.sp`` preceded by
``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`` (or ``ss``),
``.temp``, ``.param vdd=1.8`` and the two netlists, and is run with
``ngspice -b`` and a ``.spiceinit`` holding only ``set num_threads=1``.

Hand calculation at tap 0
~~~~~~~~~~~~~~~~~~~~~~~~~

At tap 0 the pfet of ``tgate`` has no gate drive (its drain current was
1.5e-16 A at tt), so R_on is the nfet alone. The deck prints the nfet's
operating point at tt. The model parameters are those of the kit's
``nfet_01v8`` bin for L 0.15 to 0.18 µm and 1 to 3 µm a finger, which
``showmod`` confirmed for this device.

=====================================  ===============================================  ==============
quantity                               source or arithmetic                             value
=====================================  ===============================================  ==============
V_GS                                   en at 1.8 V, source at about 0 V                 1.800 V
V_th                                   ``@m.xwide.xmn.msky130_fd_pr__nfet_01v8[vth]``   0.734 V
C_ox                                   3.9 · 8.854e-12 / 4.148e-9 (toxe)                8.32 mF/m²
E_eff                                  (V_GS + V_th) / toxe                             6.11e8 V/m
µ_eff                                  u0 / (1 + ua·E_eff + ub·E_eff²) with u0          0.0263 m²/Vs
                                       0.0411, ua −1.228e-9, ub 3.523e-18
β                                      µ_eff · C_ox · 10 µm / 0.15 µm                   14.6 mA/V²
channel                                1 / (β · (V_GS − V_th)) = 1 / (14.6e-3 · 1.066)  64.4 Ω
source and drain                       rsh · (nrd + nrs), rsh = 89.1·4/10 + 443.5       27.8 Ω
                                       = 479 Ω/sq, nrd = nrs = 0.29/10
hand total                             64.4 + 27.8                                      92.2 Ω
ngspice, drain current                 1 mV / 10.91 µA                                  91.7 Ω
ngspice, bench                         ``wide_tap0`` at tt                              91.7 Ω
=====================================  ===============================================  ==============

The hand figure is 0.5 % above the simulated one. The split also agrees with
the operating point, where 0.697 mV of the 1 mV falls across the channel
(63.9 Ω) and the rest across the source and drain resistance. The drawn W and L
are used above. Taking the effective width and length from wint and lint would
lower the channel term by about 15 %, and the rdsw term adds back about 7 Ω, so
the close agreement is partly fortunate, but an error of a factor of 2 in the
bench would stand out.

Gate driven from a code pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second review, case 2, notes that the true phase of each code bit reaches
the tree gates straight from the pin. ``ron`` takes a parameter ``drop`` that
lowers ``en`` below vdd, and the run below holds vdd at 1.8 V with ``en`` at a
valid CMOS high of 1.62 V, at ss_rlow and 27 °C.

.. code-block:: sh

   signoff sim signoff/probes.toml ron --corner ss_rlow --schematic --at drop=0.18 --out build/wip/lead/ron_pin

=====  =======  ====================  ====================  =========================
tap    V        ``tgate``, en 1.8 V   ``tgate``, en 1.62 V  ``tgate_out``, en 1.62 V
=====  =======  ====================  ====================  =========================
8      0.600    211                   397                   800
9      0.675    266                   710                   1438
10     0.750    373                   1810                  3691
11     0.825    622                   5605                  11442
12     0.900    1201                  4818                  9690
13     0.975    1357                  1737                  3483
14     1.050    741                   755                   1513
=====  =======  ====================  ====================  =========================

The worst gate rises from 1.36 kΩ at tap 13 to 5.61 kΩ at tap 11, 4.1 times,
with vdd still at 1.8 V. This is worse than lowering vdd itself to 1.62 V
(5.00 kΩ), because the pfet well stays at 1.8 V. A code pin at a valid high
level can therefore spoil the boundary DNL at taps 10 to 12, so both phases of
every bit must come from inverters on vdd.

Capacitance
-----------

``benches/cap.sp`` solves one small-signal ``ac`` point at 1 MHz at each of
the 49 voltages of the on-resistance probe, with both terminals of the gate
biased at that voltage. C is Im(I) / (2π · 1 MHz · 1 V), where I is the current delivered by
the source that carries the 1 V ac part. Each gate is placed twice. One is held
off with ``en`` at vss and ``enb`` at vdd, ``a`` is driven by the tap voltage
with the ac part and ``b`` by the tap voltage alone, so ``c_off`` is the
capacitance of one terminal of an open gate. The other is held on with ``en``
at vdd and ``enb`` at vss, and ``a`` and ``b`` are joined and driven together,
so ``c_on`` is the capacitance of both terminals with the channel. The sources
are stepped with ``alter``. The figures are named ``wide_coff_tap5``,
``narrow_con_tap5`` and so on, where ``wide`` is ``tgate``, ``narrow`` is
``tgate_out`` and the number counts the 25 mV points from 0 V.

.. code-block:: sh

   signoff sim signoff/probes.toml cap --corner tt,ss,ss_rlow,ff --schematic -j 1 -D netlists=build/probe/netlist --out build/probe/cap_corners

ss_rlow gave the same figures as ss to every printed digit. Every figure of ``ron`` and ``cap`` is also a stretch row of
``signoff/probes.toml``, which gates nothing but makes each run write the
figure to ``spec/values.csv``. The tables of the sizing model,
``specs/gates.json``, are written from those files by the command below, which
stops and writes nothing when a folder, a run or a tap is missing or a value
is not a positive finite number.

.. code-block:: sh

   .venv/bin/python -m prista.devices specs/gates.json tests/cases/dac8_first_point.json build/probe/ron_corners build/probe/ron_at build/probe/ron_cold build/probe/cap_corners

Capacitance of ``tgate`` (10/40 µm) at four taps of a 1.2 V main string, in fF:

=====  =======  ==========  ==========  =========  =========
tap    V        c_off, tt   c_off, ss   c_on, tt   c_on, ss
=====  =======  ==========  ==========  =========  =========
0      0.000    16.9        17.8        49.2       51.5
8      0.600    17.0        17.8        53.7       53.6
13     0.975    17.7        18.5        85.6       83.0
16     1.200    18.3        19.2        92.9       93.7
=====  =======  ==========  ==========  =========  =========

Capacitance of ``tgate_out`` (5/20 µm) at the same taps, in fF:

=====  =======  ==========  ==========  =========  =========
tap    V        c_off, tt   c_off, ss   c_on, tt   c_on, ss
=====  =======  ==========  ==========  =========  =========
0      0.000    8.4         8.9         25.9       27.2
8      0.600    8.5         8.9         28.1       28.1
13     0.975    8.8         9.3         44.0       42.8
16     1.200    9.2         9.6         47.8       48.3
=====  =======  ==========  ==========  =========  =========

``c_off`` of ``tgate_out`` is half that of ``tgate`` at every tap, and
``c_on`` is 0.51 to 0.53 times. ``c_off`` spans 9 to 10 % over the taps. It is
lowest near 0.3 V and rises above, because the drain junction of the 40 µm
pfet, whose reverse bias falls, outweighs that of the nfet. ``c_on`` of
``tgate`` rises by 44 fF from 0.3 V to 1.2 V, most of it above 0.6 V, which is
of the size of the pfet's gate area times C_ox (40 µm · 0.15 µm · 8.16 mF/m²,
49 fF). At ff ``c_off`` is 5 to 6 % below tt at every tap, and ``c_on`` is
within 6 % of tt, below it at the low taps and above it from 0.6 to 1.05 V.

Hand check at tap 0
~~~~~~~~~~~~~~~~~~~

At tap 0 ``c_off`` of ``tgate`` is 16.87 fF at tt. ``a`` is at 0 V, so the nfet
drain junction is at zero bias and the pfet drain junction is reverse biased
by 1.8 V. ``showmod``, run from ``build/wip/probes/cap_split/check.sp``,
confirmed the kit's bins for L 0.15 to 0.18 µm with 1 to 3 µm a finger for the
nfet and 3 to 5 µm a finger for the pfet. AD and PD are those of the netlist,
1.45 µm² and 11.16 µm for the nfet and 5.80 µm² and 42.32 µm for the pfet, and
the gate edge of the drain is the whole width W. The terms are those of BSIM4
with perMod 1 and capMod 2, with tcj and tpb taken from tnom 30 °C to 27 °C.
The deck prints ``capbd`` of both devices.

=====================  =====================================================  ========
quantity               source or arithmetic                                   value
=====================  =====================================================  ========
nfet drain junction    cjs · AD + cjswgs · W + cjsws · (PD − W)               4.378 fF
                       = 1.953 + 2.382 + 0.043
nfet ``capbd``         ``wide_off_nfet_capbd``                                4.378 fF
pfet drain junction    the same terms, each times (1 + 1.8 V / pb)^−mj        7.395 fF
                       with pb and mj of each term, = 2.719 + 4.516 + 0.160
pfet ``capbd``         ``wide_off_pfet_capbd``                                7.395 fF
nfet overlap           (cgdo + cf) · W = (2.449e-10 + 1.41e-12) F/m · 10 µm   2.463 fF
pfet overlap           (cgdo + cf) · W = (5.249e-11 + 1.2e-11) F/m · 40 µm    2.580 fF
pfet overlap, bias     cgdl · W · 0.283, the capMod 2 factor at 1.8 V across  0.108 fF
                       the overlap with ckappad 0.6, cgdl 9.55e-12 F/m
hand total             4.378 + 7.395 + 2.463 + 2.580 + 0.108                  16.92 fF
ngspice, bench         ``wide_coff_tap0`` at tt                               16.87 fF
=====================  =====================================================  ========

The hand figure is 0.3 % above the simulated one, and the sign is right.
Junctions make up 70 % of ``c_off`` and overlap the rest. To place the
difference, each device was run alone with the same bias in a plain ngspice
deck, ``build/wip/probes/cap_split/split.sp``, made of the tt header of the
signoff run, ``set ngbehavior=hsa`` and ``set num_threads=1``. The pfet alone
gave 10.083 fF, equal to its three hand terms to every digit, and the nfet
alone 6.787 fF, 0.054 fF below its two. The off channel of the nfet is left out
of the hand figure, and the remainder was not traced further.

Segment resistance against temperature
--------------------------------------

``benches/rtemp.sp`` puts 75 mV, the voltage of one segment in the string,
across segment 0 of ``main_string`` with the body at vss, and leaves the taps
above it open. The body is read between the inner nodes of the kit device, and
the heads are the rest.

.. code-block:: sh

   signoff sim signoff/probes.toml rtemp --corner tt,ss_rlow,ss --schematic -j 2 --at temp=-40,27,125 --out build/wip/probes/rtemp

The stated column applies the kit's body coefficients (tc1 = −1.47e-3 −
5e-7·rs, tc2 = 2.7e-6, tnom 25 °C) to the simulated body, with rs of 2000,
1700 and 2300 Ω/sq at typical, low and high resistors, and adds the simulated
heads.

=========  ======  ============  ==========  ==========  ==============
corner     T (°C)  segment (Ω)   body (Ω)    heads (Ω)   stated (Ω)
=========  ======  ============  ==========  ==========  ==============
tt         −40     2004.7        1953.0      51.7        2340.6
tt         27      2006.1        1953.0      53.1        1996.5
tt         125     1997.0        1953.0      43.9        1567.3
ss_rlow    −40     1705.3        1660.1      45.2        1974.6
ss_rlow    27      1706.5        1660.1      46.5        1698.8
ss_rlow    125     1698.5        1660.1      38.4        1358.2
ss         −40     2304.1        2246.0      58.2        2712.2
ss         27      2305.7        2246.0      59.7        2293.9
ss         125     2295.4        2246.0      49.4        1767.6
=========  ======  ============  ==========  ==========  ==============

ngspice 45 holds the body constant over temperature, and only the heads
follow their own coefficient (tc1 = −4.3e-4, tc2 = −1.3e-5), which moves the
segment by less than 0.5 %. By the stated coefficients the segment at 125 °C is
0.80 of its simulated value with low resistors, and at −40 °C it is 1.17 times
the simulated value at tt.

Meaning for the design
----------------------

The boundary error of the design review, finding R1, follows the path
resistance at tap 13. A four-gate path of ``tgate`` is 2.86 kΩ at tt and
5.43 kΩ at ss_rlow, and reaches 35.7 kΩ at ss_rlow and −40 °C. That is more
than twice r = 15 kΩ, and above the 28.7 kΩ quoted in the PRISTA architecture,
section "Loading and the end pieces". At vdd 1.62 V the worst tap moves to taps
11 and 12, where a path is 20 kΩ at 27 °C and 201 kΩ at −40 °C. Four-level
trees of these gates therefore cannot hold the boundary DNL at ss and −40 °C,
and a 1.62 V crossing at ss would need the boundary budget at every tap, not
at tap 13 alone.

For the output tree of the design review, finding R4, four ``tgate_out``
gates at ss_rlow and −40 °C come to about 73 kΩ at 0.975 V and 28 kΩ at
1.05 V, below the 168 to 207 kΩ given there for 2/8 µm gates. At 1.62 V and −40 °C
the path reaches 406 kΩ at 0.900 V, a time constant of about 0.2 µs into
0.5 pF from the tree alone.

The temperature run supports the design review, finding R3. No simulation
will show the fall of the string resistance at 125 °C. With low resistors the
16 segments alone draw 1.2 V / (16 · 1698.5 Ω) = 44.2 µA in ngspice but
1.2 V / (16 · 1358.2 Ω) = 55.2 µA by the stated coefficients, so the
reference current limit must be checked with the sizing model.

Not run
-------

Every figure is from the schematic netlists, without extracted parasitics. The
gates were solved every 25 mV, and the model interpolates linearly between the
points, so a peak narrower than that is not resolved. The gates were not run at ff and 125 °C or with mismatch. Capacitance was solved at 1 MHz, 1.8 V and 27 °C only. The segment was run at the tt, ss_rlow and ss resistor corners
only. ff uses the same low resistors as ss_rlow.
