dac8 on the schematic
=====================

This page gives the figures of the project's benches on the schematic netlist
``netlist/dac8.spice``, built from ``specs/dac8_sizes.json`` as ``prista size
specs/dac8.toml`` wrote it:

==========================  ==================================================================
part                        size
==========================  ==================================================================
main string                 16 segments of res_xhigh_po_5p73, l 5.4 µm, 1936 Ω each
interpolating string        15 units of res_xhigh_po_0p69, l 11.1 µm, 35 kΩ, between two end
                            pieces of l 3.37 µm sized for a selection path of 5.92 kΩ
lower and upper selection   single level, one ``tgate`` of 50/200 µm (20 and 40 fingers) per tap,
                            on the 16 select lines of ``decoder16``
output tree                 radix 4, two levels of ``tgate_out`` 2.5/10 µm on two ``decoder4``
bit buffers                 ``input_inverter`` 1/2.5 µm then ``inverter`` 4/10 µm on each of d[7:0]
decoder gates               ``nand2`` 2/8 µm, ``nor2`` 2/2 µm, L 0.15 µm throughout
==========================  ==================================================================

The rows of the specification are judged on the extracted layout (*dac8 after
extraction*); the schematic's figures below are the design's own. Every run below was made on 2026-12-25 with ngspice 45, the combined sky130A library
and signoff's start-up file (``set num_threads=1``), with the benches of commit
352502d, unless a section says otherwise.

Commands
--------

The whole sign-off run made the figures of the first four sections:

.. code-block:: sh

   make signoff        # make rebuilt layout, then signoff run signoff/dac8.toml

It ran the static bench at the four corners, at the 40 mismatch samples of tt
and at the crossings of the rows dnl_cold and dnl_low_supply, and the settle
bench at the four corners. The figures below come from the post logs in
``build/signoff/dac8/spec``. Each row can be run alone while designing, for
example:

.. code-block:: sh

   signoff sim signoff/dac8.toml static --corner tt,ss,ss_rlow,ff --schematic --samples 0 --out build/wip/static
   signoff sim signoff/dac8.toml static --corner ss,ss_rlow --schematic --samples 0 --at temp=-40 --out build/wip/cold
   signoff sim signoff/dac8.toml static --corner ss_rlow --schematic --samples 0 --at vdd=1.62 --at temp=27,-40 --out build/wip/low
   signoff sim signoff/dac8.toml settle --corner tt,ss,ss_rlow,ff --schematic --out build/wip/settle

Static figures
--------------

DNL and INL use the endpoint fit, in LSB of the measured full scale. iref is
the largest current into vrefp over the 256 codes. Offset and gain error are
in LSB of 1.2 V / 256.

========  ==========  ========  ==========  ========  ========  ==========  ==========
corner    DNL (LSB)   at code   INL (LSB)   at code   iref      offset      gain error
                                                      (µA)      (LSB)       (LSB)
========  ==========  ========  ==========  ========  ========  ==========  ==========
tt        0.3230      32        0.3076      15        38.77     0.311       0.378
ss        0.3232      32        0.3078      15        33.73     0.311       0.378
ss_rlow   0.3224      32        0.3071      15        45.57     0.311       0.377
ff        0.3227      48        0.3073      15        45.57     0.311       0.377
========  ==========  ========  ==========  ========  ========  ==========  ==========

Over the 40 mismatch samples at tt (seeds 1 to 40 of the run), DNL lies
between 0.307 and 0.348 LSB (sample 8) and INL reaches 0.827 LSB, so every
sample has \|INL\| at most 1 LSB and the yield is 1.0. Limits: DNL at most
0.5 LSB in every sample, INL at most 1 LSB with a yield of at least 0.95, iref
at most 60 µA. Every static row is met on the schematic.

The DNL comes from the boundaries between main segments. Inside a segment no
step is off by more than 0.021 LSB at any corner or crossing. The signed DNL of
the step into each code 16k, k = 1 to 15, computed from each run's
``static.dat``:

============================  ==========================================================================================
run                           DNL at the steps into 16, 32, ... 240 (LSB)
============================  ==========================================================================================
tt                            −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32
ss                            −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.31 −0.31 −0.32 −0.32
ss_rlow                       −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.31 −0.31 −0.31 −0.32
ff                            −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32
ss, −40 °C                    −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.30 −0.24 −0.29 −0.32
ss_rlow, −40 °C               −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.31 −0.29 −0.21 −0.28 −0.31
ss_rlow, 1.62 V, 27 °C        −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.31 −0.30 −0.26 −0.28 −0.31 −0.32 −0.32
ss_rlow, 1.62 V, −40 °C       −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.32 −0.31 −0.28 +0.00 +0.32 −0.18 −0.29 −0.31
============================  ==========================================================================================

A boundary step is short by δ/r LSB, δ being how far the two selection paths
in series with the interpolating string fall below the 2 × 5.92 kΩ that the end
pieces were sized for. With one gate in each path, the gates near the rails
are a few hundred ohms at every corner, which puts the low boundaries at
−0.32 LSB. The weakest case, ss_rlow at 1.62 V and −40 °C, lifts the step into
192 to +0.32 LSB. ``prista size`` sized the end pieces to centre the boundary
error between these two, so the nominal corners carry the same 0.32 LSB as the
slow-cold low-supply crossing.

Slow-cold rows
--------------

The project's own rows run on the same static bench (``signoff/dac8.toml``):

=================  ==========================  ==========  ========  ==========  =========
row                run                         DNL (LSB)   at code   INL (LSB)   iref (µA)
=================  ==========================  ==========  ========  ==========  =========
dnl_cold           ss, 1.8 V, −40 °C           0.3236      32        0.3082      33.75
dnl_cold           ss_rlow, 1.8 V, −40 °C      0.3228      32        0.3076      45.61
dnl_low_supply     ss_rlow, 1.62 V, 27 °C      0.3222      16        0.3068      45.57
dnl_low_supply     ss_rlow, 1.62 V, −40 °C     0.3227      16        0.3073      45.61
=================  ==========================  ==========  ========  ==========  =========

Both rows hold at both temperatures, at most 0.5 LSB. The design before this
one, with binary four-level lower and upper trees of 20/80 µm gates, gave
0.513 LSB at ss and 0.795 LSB at ss_rlow at −40 °C and 1.8 V, and 4.78 LSB at
1.62 V and −40 °C. ngspice runs res_xhigh_po without its temperature
coefficients, so at −40 °C only the transistors are cold here; the sizing model
judged each crossing both with and without the coefficients (*Sizing model*,
equations), and predicts 0.323 to 0.326 LSB at the four crossings.

**Solver settings.** The static bench solves each code by gmin stepping
(``option noopiter``) at ngspice's default reltol of 1e-3, with gmin raised to
1e-10 once for a point outside the rails. To see how far the −40 °C points move
with the tolerance, the three −40 °C decks of the sign-off run were copied and
run again with ``.option reltol=1e-5`` added (``ngspice -b run.sp`` in each copy,
with signoff's start-up file beside it):

==========================  ===========================  =====================  ==================
run                         DNL (LSB), reltol 1e-3       largest shift of a     DNL moves by (LSB)
                            against 1e-5                 code's output (LSB)
==========================  ===========================  =====================  ==================
ss, 1.8 V, −40 °C           0.323588, 0.323588           4.3e-9                 below 1e-6
ss_rlow, 1.8 V, −40 °C      0.322846, 0.322846           2.1e-8                 below 1e-6
ss_rlow, 1.62 V, −40 °C     0.322701, 0.322701           4.3e-9                 below 1e-6
==========================  ===========================  =====================  ==================

So the default reltol of 1e-3 is kept: on the path of gmin stepping the −40 °C
figures move by far less than the 0.02 LSB asked. What moves the operating
points is the path, not the tolerance. The same two decks run with the direct
Newton solve (``noopiter`` removed) gave 60 and 95 false points, of which 44
and 89 stayed false after the retry with gmin 1e-10, so ``prista.static``
refused both runs; with source stepping (``.option gminsteps=0`` added) they
gave DNL within 3e-5 LSB of the bench's, but single codes moved by up to
0.16 LSB (ss, 1.8 V) and 0.097 LSB (ss_rlow, 1.62 V). The bench stays on gmin
stepping.

Settling
--------

Settling runs from the 50 % point of the code edge to the last exit from
±0.5 LSB around the code's operating point, into 0.5 pF.

========  ==============  ==============  ==================  ===========  ===========
corner    0 to 255 (ns)   255 to 0 (ns)   slowest into 16k+8  127 to 128   128 to 127
                                          (ns, step)          (ns)         (ns)
========  ==============  ==============  ==================  ===========  ===========
tt        68.4            61.2            567.4 (0 to 200)    120.0        119.4
ss        81.9            73.5            666.7 (0 to 200)    143.0        142.5
ss_rlow   62.1            54.9            499.5 (0 to 200)    106.6        106.3
ff        55.8            49.6            474.4 (0 to 200)    98.3         97.4
========  ==============  ==============  ==================  ===========  ===========

Row ``settling`` (at most 200 ns) is met at every corner, with 118 ns to spare
at ss. The stretch rows ``settling_fast`` (50 ns) and ``worst_settling``
(200 ns) are missed at every corner. After a step that changes the main
segment, the interpolating string of about 560 kΩ must recharge along its whole
length through the selection, with the junctions of the output tree's gates
on its taps; near its middle its Thevenin resistance is about 4·r = 140 kΩ
against the 0.5 pF load, which sets the slowest steps into a code 16k+8.

**Radix-4 gain.** The same settle bench on a netlist with a binary output tree
(four levels of the same 2.5/10 µm gates, ``"output_tree": {"radix": 2}`` in a
copy of the sizes file, every other size as above) gave 110.1 ns at tt and
130.0 ns at ss for the worse full-scale step, against 68.4 and 81.9 ns with
radix 4, so the radix-4 tree settles 37 % faster at ss; its slowest step into a
code 16k+8 was 759.1 ns at ss against 666.7 ns. The run was
``signoff sim signoff/dac8.toml settle --corner tt,ss --schematic`` in a copy of
the project with that sizes file and netlists made from it by
``python -m prista netlist``.

Settle bench integration
------------------------

The settle bench integrates by gear with a 2 ns step limit. The choice was made
by running the tt deck of the bench once with each of four settings and
comparing every step with the tighter runs through ``python -m prista.converge
CANDIDATE REFERENCE``:

===========================  ===========  ==========================================================
setting                      wall time    against gear with a 0.5 ns step limit
===========================  ===========  ==========================================================
trap, 2 ns (bench before)    3 min 10 s   settling within 1.85 ns on every step (255 to 248); vout
                             (2 runs)     up to 0.015 LSB off its final value at the end of a window
                                          from 255, against 0.003 LSB; i(vrefp) rings, so the vrefp
                                          charge of 0 to 255 is 13.29 pC against 4.17 pC
gear, 2 ns (chosen)          2 min 40 s   settling within 0.52 ns on every step (0 to 255); vrefp
                                          charge within 1 %, peaks within 0.01 µA
trap, 0.25 ns                16 min 59 s  settling within 9.44 ns (255 to 248); vout up to 0.032 LSB
                                          off its final value at the end of a window from 255; vrefp
                                          charge of 0 to 255 3.60 pC
gear, 0.5 ns                 7 min 57 s   the reference of this table
===========================  ===========  ==========================================================

A shorter step limit makes trapezoidal integration no better on the steps from
255: with 0.25 ns it strays further from the gear runs than with 2 ns. Both
gear runs agree on every step, so gear with 2 ns was taken, at a third of the
time of 0.5 ns.

Each deck was a copy of ``spec/settle/tt/run.sp`` from
``signoff sim signoff/dac8.toml settle --corner tt,ss --schematic --out build/wip/settle_base``
(commit 8976279), with its ``tran`` line changed and run by
``ngspice -b run.sp`` beside signoff's start-up file, four runs side by side on
8 cores. Trapezoidal integration is known to ring on the current of a voltage
source after a fast edge; the settling times barely move, but the charge out
of vrefp does, so gear was taken.

Transitions
-----------

For the full-scale steps and the mid-scale carry, the settle bench prints the
peak current out of vrefp, the charge it gives beyond its settled current over
the step's window, and how far vout strays outside the span from its start to
its final value:

========  ===========  ===========  ==========  ==========  ===========  ===========
corner    step         vrefp peak   vrefp       vout        step         vout
                       (µA)         charge      excursion                excursion
                                    (pC)        (LSB)                    (LSB)
========  ===========  ===========  ==========  ==========  ===========  ===========
tt        0 to 255     2112         4.14        0.08        127 to 128   7.27
tt        255 to 0     74.3         −0.20       0.13        128 to 127   7.51
ss        0 to 255     1772         4.29        0.07        127 to 128   7.30
ss        255 to 0     67.5         −0.20       0.11        128 to 127   7.57
ss_rlow   0 to 255     1873         4.29        0.07        127 to 128   7.37
ss_rlow   255 to 0     80.0         −0.20       0.11        128 to 127   7.60
ff        0 to 255     2415         3.98        0.07        127 to 128   7.26
ff        255 to 0     78.4         −0.21       0.15        128 to 127   7.48
========  ===========  ===========  ==========  ==========  ===========  ===========

On 127 to 128 the vrefp current peaks at 42.6 µA at tt against 38.8 µA settled,
and the charge is 0.13 pC, so no overlap of old and new selection gates shorts
the main string: an overlap that joined taps 7 and 9 for a nanosecond would
draw about 1 mA. The excursion of 7.3 to 7.6 LSB on the carry is the
interpolating string moving from one segment to the next: the output leaves
from tap 15 of segment 7 and lands on tap 0 of segment 8, and while the string
recharges through the new selection, vout swings past both codes by that
much. These figures gate nothing.

The decoder itself was checked by ``benches/decoder.sp`` (``prista.decoder``),
which steps d[7:4] from 15 to 0, 0 to 15, 7 to 8 and 8 to 7 and measures, on the
gate nodes of the selection, how long the old and the new gate conduct together
and how long neither does:

========  ==============================  ==============================
corner    overlap (ps): 15 to 0, 0 to     neither on (ns): 15 to 0,
          15, 7 to 8, 8 to 7              0 to 15, 7 to 8, 8 to 7
========  ==============================  ==============================
tt        0, 0, 0, 0                      0.14, 0.16, 0.16, 0.14
ss        0, 0, 0, 0                      0.18, 0.18, 0.20, 0.16
ff        0, 0, 0, 0                      0.10, 0.14, 0.14, 0.12
========  ==============================  ==============================

The same run solved d[7:4] at each of its 16 values and found exactly one
select line and its complement asserted each time, with every high line at
1.8 V and every low line below 34 µV. The break-before-make interval is short,
0.10 to 0.20 ns, so the selection is break-before-make by a small margin only.
The run was ``signoff sim signoff/probes.toml decoder --corner tt,ss,ff --schematic --out build/wip/decoder``.

Pins and power-up
-----------------

``benches/pins.sp`` measures each code pin's input capacitance by a 1 MHz
small signal with the pin low and high, and by the charge of one rising edge
over 20 ns:

========================  ============================================================
measure                   each of d[7:0] at tt (fF)
========================  ============================================================
small signal, pin low     4.27
small signal, pin high    3.22
one rising edge           4.34
========================  ============================================================

Every pin gives the same figure to three digits, since every pin drives the same
buffer. The run was
``signoff sim signoff/probes.toml pins --corner tt --schematic --out build/wip/pins``.

A pin drives one ``input_inverter`` of 1/2.5 µm at L 0.15 µm, whose gate area
is 3.5 × 0.15 = 0.525 µm². At an oxide capacitance of about 8.4 fF/µm²
(4.1 nm of oxide) that is 4.4 fF, which agrees with the measured figures.

``benches/unpowered.sp`` holds vrefp at 1.2 V and the code pins at 0 while vdd
stays at 0 for 10 µs and then ramps to 1.8 V in 180 µs:

========  ===================================  ==============================================
corner    current out of vrefp (µA) at vdd     into vdd (µA) at vdd
          0 / 0.3 / 0.6 / 0.9 / 1.2 / 1.8 V    0 / 0.3 / 0.6 V
========  ===================================  ==============================================
tt        15891 / 5152 / 445 / 43.1 / 38.8     11904 / 883 / −0.1
          / 38.8
ss        15230 / 4494 / 266 / 34.9 / 33.7     12010 / 1088 / −0.1
          / 33.7
ff        16545 / 5642 / 669 / 65.0 / 45.6     11612 / 617 / −0.1
          / 45.6
========  ===================================  ==============================================

The run was ``signoff sim signoff/probes.toml unpowered --corner tt,ss,ff --schematic --out build/wip/unpowered``,
with no false point on the ramp. From vdd 1.2 V up the current is the powered
reference current of each corner; at 0.9 V, half the supply, it is 11 % (tt)
to 43 % (ff) above it, and below 0.6 V it grows by decades.

At vdd = 0 every pfet of the selection has its gate at 0 and conducts, and its
drain and source junctions forward-bias into the n-well at vdd, so vrefp
sources milliamperes, most of it into vdd. The README's pin table therefore
states that vrefp must not exceed vdd by more than 0.3 V. The design is not
changed for it.

Timing of one static run
------------------------

One static run at tt (256 operating points, no mismatch), the deck that
``signoff sim signoff/dac8.toml static --corner tt --schematic --samples 0``
wrote, once for the committed schematic and once for the schematic of commit
73156c0 (binary four-level trees), run by ``/usr/bin/time ngspice -b run.sp`` in a
copy of each run folder with signoff's start-up file, on a machine of 8 cores
with two to three other single-thread runs going:

==============================  ===========  ===========  ===========
run                             old (s)      new (s)      new / old
==============================  ===========  ===========  ===========
first pair, wall                12.76        29.49        2.31
second pair, wall               15.18        36.97        2.44
==============================  ===========  ===========  ===========

Each run held one core (99 % CPU). The new schematic takes about 2.3 times as
long a static run. The cause was not isolated: the new netlist adds the three
decoders and the second inverter of every bit, and has 32 selection gates of
50/200 µm where the old one had 60 of 20/80 µm. A sign-off run
makes 48 static runs (four corners, 40 samples at tt and the four crossings of
dnl_cold and dnl_low_supply), about 24 minutes of one core on the new
schematic; the two-core CI time is written in the README.

Other specifications
--------------------

Two specifications written here, ``tests/cases/spec_vref1.toml`` (vrefp
1.0 V) and ``tests/cases/spec_load1p.toml`` (a 1 pF load), each otherwise
``specs/dac8.toml``, were sized and run through the static and settle benches
at the four corners on 2026-12-25 with the commands of the README (sizing and
verifying another specification), on the code of commit d828e9b. Every figure
is in LSB of the run's own references.

**vrefp 1.0 V.** ``prista size`` chose main segments of l 4.5 µm (1618 Ω), r of
35 kΩ, 60/240 µm selection gates and a radix-4 output tree of 2.5/10 µm.

========  ==========  ==========  ========  ==============  ==============  ===================
corner    DNL (LSB)   INL (LSB)   iref      0 to 255 (ns)   255 to 0 (ns)   slowest into 16k+8
                                  (µA)                                      (ns, step)
========  ==========  ==========  ========  ==============  ==============  ===================
tt        0.3268      0.3105      38.64     71.3            60.9            551.3 (0 to 232)
ss        0.3270      0.3108      33.62     91.0            73.1            647.0 (0 to 248)
ss_rlow   0.3262      0.3102      45.41     72.8            54.5            485.7 (0 to 248)
ff        0.3265      0.3102      45.41     56.3            49.3            462.7 (0 to 216)
========  ==========  ==========  ========  ==============  ==============  ===================

The same run gave dnl_cold 0.3273 LSB (ss, −40 °C) and dnl_low_supply
0.3272 LSB (ss, 1.62 V, −40 °C, the worst of its eight runs), so every binding
row with a bench holds. The static post script, which read 1.2 V before, gives
an offset of 0.314 LSB and a gain error of 0.37 LSB at tt, in LSB of 1.0 V.

This specification first ran on a gate table measured every 75 mV, where its
taps (62.5 mV apart) fall between the measured points. ``prista size`` then
chose 40/160 µm gates with r of 37.5 kΩ, and the static bench at ss_rlow,
1.62 V and −40 °C gave 0.585 LSB at the step into 224 against the model's
0.316 LSB, because a straight line between the points at 0.825 and 0.900 V
misses the peak of the gate's resistance between them. The probes now measure
every 25 mV (*Transmission gate and segment probes*, on-resistance), and the
design above was sized on that table.

**A 1 pF load.** ``prista size`` kept the sizes of dac8 and set the settle
bench's time a code to 2 µs, 1.5 times the model's slowest step (1167 ns at
ss) rounded up to 0.25 µs. The static figures are those of dac8, since the load does not
enter them. The settle bench gave:

========  ==============  ==============  ===================
corner    0 to 255 (ns)   255 to 0 (ns)   slowest into 16k+8
                                          (ns, step)
========  ==============  ==============  ===================
tt        98.3            86.8            1000.2 (0 to 216)
ss        117.8           101.8           1171.7 (0 to 200)
ss_rlow   92.0            76.8            879.0 (0 to 200)
ff        80.9            72.3            839.4 (0 to 216)
========  ==============  ==============  ===================

Row ``settling`` holds at every corner, 117.8 ns at ss against 200 ns; with a
window of 1 µs the slowest steps at tt and ss would not have settled in it.
dnl_cold and dnl_low_supply gave 0.3236 and 0.3234 LSB.

Earlier design points
---------------------

The first design point (r 25 kΩ, binary four-level trees of 10/40 µm gates,
5/20 µm output gates) gave 0.26 LSB of DNL at ss_rlow and 145 to 171 ns of
full-scale settling at tt and ss, and 1.46 LSB at 1.62 V and 27 °C. Its first
sizing (r 35 kΩ, binary four-level trees of 20/80 µm gates) met every row at
the four corners with 0.316 LSB and 133.3 ns at ss, but missed DNL at −40 °C:
0.513 LSB at ss and 0.795 LSB at ss_rlow at 1.8 V, and 4.78 LSB at 1.62 V. The
four gates in each path of the interpolating string were the cause, and the
single-level selection above replaced them.
