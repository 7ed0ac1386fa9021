dac8 on the schematic
=====================

This page gives the figures of the static and settling benches on the
schematic netlist ``netlist/dac8.spice`` at the four corners of the
specification, built from ``specs/dac8_sizes.json`` as committed with the
dac8 schematic generator: main segment res_xhigh_po_5p73 of l 5.6 µm
(about 2.0 kΩ), interpolating unit res_xhigh_po_0p69 of l 7.93 µm (25 kΩ),
end pieces sized for a tree path of 2.9 kΩ, ``tgate`` 10/40 µm in the lower
and upper trees and ``tgate_out`` 5/20 µm in the output tree. No layout of
``dac8`` exists yet, so none of these figures is signed off. Every run below
was made on 2026-12-24 with ngspice 45, the combined sky130A library and
``set num_threads=1``, with the benches of the commit that added them.

Commands
--------

.. code-block:: sh

   signoff sim signoff/dac8.toml static --corner tt --schematic --out build/wip/static/tt
   signoff sim signoff/dac8.toml static --corner ss,ss_rlow,ff --schematic --out build/wip/static/corners
   signoff sim signoff/dac8.toml settle --corner tt --schematic --samples 0 --out build/wip/settle/tt
   signoff sim signoff/dac8.toml settle --corner ss,ss_rlow,ff --schematic --samples 0 --out build/wip/settle/corners
   signoff sim signoff/dac8.toml static --corner ss_rlow --schematic --samples 0 --at vdd=1.62 --at temp=27,-40 --out build/wip/cross/ss_rlow_1v62

The two static commands without ``--samples 0`` also ran the 40 mismatch
samples of the rows dnl_mismatch and inl_yield at each corner.

Static figures
--------------

DNL and INL use the endpoint fit, in LSB of the measured full scale.
iref is the largest current into vrefp over the 256 codes. The mismatch
columns give the largest figure over 40 samples.

========  ==========  =========  ==========  ==========  ========  ==========  ========  =========
corner    DNL (LSB)   at code    DNL, 40     INL (LSB)   at code   INL, 40     iref      offset,
                                 samples                           samples     (µA)      gain (LSB)
========  ==========  =========  ==========  ==========  ========  ==========  ========  =========
tt        0.191       16         0.228       0.186       15        0.651       37.41     0.36, 0.25
ss        0.193       16         0.229       0.187       15        0.653       32.55     0.36, 0.25
ss_rlow   0.262       208        0.294       0.178       15        0.648       43.98     0.37, 0.23
ff        0.188       16         0.225       0.183       15        0.649       43.98     0.37, 0.25
========  ==========  =========  ==========  ==========  ========  ==========  ========  =========

Limits: DNL at most 0.5 LSB, INL at most 1 LSB with a yield of at least 0.95,
iref at most 60 µA. Every static row is met on the schematic at every corner,
and every one of the 160 mismatch samples has |INL| at most 1 LSB.

The DNL comes from the boundaries between main segments. Inside a segment no
step is off by more than 0.016 LSB at any corner. The signed DNL of the step
into each code 16k, k = 1 to 15:

=======  =========================================================================================
corner   DNL at the steps into 16, 32, ... 240 (LSB)
=======  =========================================================================================
tt       −0.19 −0.19 −0.19 −0.19 −0.18 −0.18 −0.17 −0.17 −0.15 −0.13 −0.09 −0.01 −0.00 −0.08 −0.12
ss       −0.19 −0.19 −0.19 −0.19 −0.18 −0.18 −0.17 −0.16 −0.15 −0.12 −0.06 +0.10 +0.14 −0.03 −0.11
ss_rlow  −0.18 −0.18 −0.18 −0.17 −0.17 −0.16 −0.16 −0.14 −0.12 −0.09 +0.00 +0.21 +0.26 +0.04 −0.07
ff       −0.19 −0.19 −0.19 −0.18 −0.18 −0.18 −0.17 −0.16 −0.15 −0.14 −0.11 −0.08 −0.08 −0.11 −0.13
=======  =========================================================================================

A boundary step is short by δ/r, δ being how far the two tree paths in series
with the interpolating string fall below the 2 × 2.9 kΩ that the end pieces
were sized for. Near the rails the gates are a few hundred ohms, so the low
boundaries sit near −0.19 LSB at every corner. Around taps 12 and 13 (0.9 to
0.975 V) both devices of each gate are weakest, the paths exceed 2.9 kΩ at ss
and the step grows. At ss_rlow the worst step is the one into code 208, at
+0.26 LSB, where the plan's review (R1) predicted it. The end pieces were sized
on the worst path at tt, not on the middle of the spread, which is why every
low boundary leans to one side; the sizing step is to centre them.

Low supply, second review case 1
--------------------------------

At ss_rlow with vdd 1.62 V (and the code high levels with it, since every bit
is buffered from vdd) the boundary steps were:

===============  ============================================================================================
run              DNL at the steps into 16, 32, ... 240 (LSB)
===============  ============================================================================================
1.62 V, 27 °C    −0.18 −0.17 −0.17 −0.16 −0.16 −0.14 −0.12 −0.08 +0.03 +0.39 +1.46 +1.00 +0.25 +0.00 −0.08
===============  ============================================================================================

DNL is 1.46 LSB at the step into code 176, INL 0.73 LSB, iref 43.98 µA. The
row ``dnl_low_supply`` of ``signoff/dac8.toml`` (the project's own) misses,
and stands in ``signoff/pending``. This agrees with the on-resistance probe,
where the 10/40 µm gate rose to 5.00 kΩ at tap 11 at this crossing, so each
tree path near taps 10 to 12 is about 20 kΩ against the 2.9 kΩ budgeted.

At 1.62 V and −40 °C the run gave a false operating point at code 250
(2.46 V out, 3.3 mA into vrefp), which ``prista.static`` refuses, so this
crossing has no figure. The boundary steps of the other codes of that run
reached +9.6 LSB at the step into 192, because the gate is 26 to 50 kΩ at
taps 11 and 12 there. That figure is read off a curve with a false point in it
and is given only for its size.

Settling
--------

Settling runs from the 50 % point of the code edge to the last exit from
±0.5 LSB around the code's operating point, into 0.5 pF.

========  ==============  ==============  ==============  ===================
corner    0 to 255 (ns)   255 to 0 (ns)   fs_settle_ns    worst_settle_ns
                                                          (step)
========  ==============  ==============  ==============  ===================
tt        145.3           114.1           145.3           575.7 (0 to 216)
ss        170.6           135.7           170.6           676.2 (0 to 216)
ss_rlow   129.7           101.9           129.7           510.1 (0 to 216)
ff        120.8           93.4            120.8           482.5 (0 to 216)
========  ==============  ==============  ==============  ===================

Row ``settling`` (at most 200 ns) is met at every corner, with 29 ns to spare
at ss. The stretch rows ``settling_fast`` (50 ns) and ``worst_settling``
(200 ns) are missed at every corner. The plan's first design point expected
40 to 60 ns for the full-scale steps and 200 to 300 ns for the slowest step
into a code 16k+8 at tt; the schematic is about 2.5 times slower on both.
After a step that changes the main segment, the interpolating string (about
400 kΩ in all, with the junctions of 16 output-tree gates on its taps) must
recharge along its whole length, and near its middle its Thevenin resistance
is about 4·r = 100 kΩ against the 0.5 pF load. The slowest step is the one
into code 216, whose main tap near 0.975 V has the weakest tree gates.

Timing of one static run
------------------------

One static run at tt (256 operating points), the deck that ``signoff sim``
wrote for the tt run above, run by hand with ngspice in two ways on an idle
machine of 8 cores, each with its own start-up file:

================================  =========  ==========  ==========  =====
start-up file                     wall (s)   user (s)    sys (s)     CPU
================================  =========  ==========  ==========  =====
signoff's, set num_threads=1      14.45      13.94       0.50        99 %
the same without num_threads      13.53      25.10       0.44        188 %
================================  =========  ==========  ==========  =====

Both wrote the same ``static.dat`` byte for byte. Without the setting, BSIM4
evaluation spreads over a second core and gains 6 % of wall time for 80 % more
CPU time; with it, one run holds one core (R7). The whole ``signoff sim`` of
the same bench at tt with ``--samples 0`` took 16.9 s of wall time and 17.6 s of
CPU time, against about 41 s a run in the plan's review for ``alterparam`` with
a reset (R6). The command for each row of the table was
``/usr/bin/time ngspice -b run.sp`` in a copy of the run folder, with
``SPICE_USERINIT_DIR`` set to a folder holding the start-up file.

After sizing
------------

``prista size specs/dac8.toml`` then chose main segments of l 5.4 µm, r of
35 kΩ, end pieces sized for a 5.95 kΩ path, 20/80 µm tree gates and 2.5/10 µm
output gates (*Sizing model*). The whole ``signoff run signoff/dac8.toml`` of
2026-12-24 on that schematic gave, with the 40 mismatch samples at tt:

========  ==========  ========  ==========  ========  ==============  ==============  ===================
corner    DNL (LSB)   at code   INL (LSB)   iref      0 to 255 (ns)   255 to 0 (ns)   worst_settle_ns
                                            (µA)                                      (step 0 to 216)
========  ==========  ========  ==========  ========  ==============  ==============  ===================
tt        0.315       16        0.301       38.77     112.8           91.8            636.7
ss        0.316       16        0.301       33.73     133.3           109.9           752.5
ss_rlow   0.312       16        0.298       45.57     101.9           82.3            569.6
ff        0.314       16        0.300       45.57     93.2            74.9            531.5
========  ==========  ========  ==========  ========  ==============  ==============  ===================

Over the 40 samples at tt, DNL reached 0.345 LSB and INL 0.738 LSB, and every
sample had \|INL\| at most 1 LSB. Every binding row with a bench is met on the
schematic, settling with 67 ns to spare at ss. The boundary error is now
centred: the worst step is the first boundary near the rails at every corner.
The stretch rows settling_fast and worst_settling are still missed, the
slowest step into a code 16k+8 being 10 % slower than on the first design
point, because r rose from 25 to 35 kΩ.

At ss_rlow and 1.62 V the row ``dnl_low_supply`` gave 0.312 LSB at the step
into 176 at 27 °C, down from 1.46 LSB. At −40 °C ngspice again stopped on a
false operating point, at code 114 (1.169 V out, current out of vrefp), so that
run had no figure. Its boundary steps elsewhere were +2.42 and +4.78 LSB into
176 and 192, where the 20/80 µm gates are 13 and 25 kΩ (half the 10/40 µm
figures of the on-resistance probe).

The static bench now solves a code whose operating point lies outside the rails
or returns current into vrefp once more, with gmin raised from 1e-12 to
1e-10, and says so in its log. ``prista.static`` still refuses a point that is
false after that. No run at the four corners had a false point, so the figures
above stand. With it, the command

.. code-block:: sh

   signoff sim signoff/dac8.toml static --corner ss_rlow --schematic --samples 0 --at vdd=1.62 --at temp=27,-40 --out build/wip/cross2/ss_rlow_1v62

gave on 2026-12-24 0.312 LSB at 27 °C as before, and 4.78 LSB at −40 °C at the
step into 192, with INL 2.55 LSB, after re-solving code 114 (0.536 V, between
its neighbours at 0.532 and 0.541 V). The row misses at −40 °C and stays
listed. The step into 192 carries both paths at tap 12, eight gates in all,
so with the present r and end pieces it holds 0.5 LSB only with gates of at
most about (0.5 · 35 kΩ + 2 · 5.95 kΩ) / 8 = 3.7 kΩ there, some seven times
the width of the present 20/80 µm gates. That, or one of the two ways to a
shorter path that the plan leaves open (a radix-4 tree, or pfet wells tied to
the tree nodes), is what the crossing needs; none is built.
