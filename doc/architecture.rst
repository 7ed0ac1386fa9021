Architecture of dac8
====================

dac8 is an 8-bit segmented resistor-string DAC with an unbuffered output, built
of res_xhigh_po resistors and nfet_01v8/pfet_01v8 transmission gates on SKY130.

The circuit
-----------

.. code-block:: text

   vrefp ─ t16 ┬─ main string: 16 segments R_m of res_xhigh_po_5p73 ─┬ t0 ─ vrefn
               │                                                    │
        upper selection: gate k joins t(k+1) to top     lower selection: gate k joins t(k) to bottom
               │                                                    │
              top ─ R_b ─ i15 ─ r ─ i14 ─ ... ─ r ─ i0 ─ R_a ─ bottom
                     interpolating string: 15 units r of res_xhigh_po_0p69
                                   │
                     output tree: i0 to i15 to vout, radix 4 (two levels)

- d[7:4] choose the main segment k. A 4-to-16 decoder (``decoder16``) of NAND2
  and NOR2 gates drives select line k and its complement, on which one
  ``tgate`` of the lower selection joins tap t(k) to the bottom of the
  interpolating string and one of the upper selection joins t(k+1) to its top.
  Each DC path of the interpolating string therefore holds one gate.
- d[3:0] choose tap s of the interpolating string. The output tree passes i(s)
  to vout through two levels of four ``tgate_out`` gates, each level on a 2-to-4
  decoder (``decoder4``).
- Each code bit passes ``input_inverter`` and ``inverter`` in ``bit_buffers``, so
  both phases reach the decoders from vdd and a pin sees one small gate.
- The end pieces R_a and R_b are sized so that R_a + R_b plus the two selection
  paths equals one unit r at the path that centres the boundary error over the
  corners and crossings; the interpolating string then loads the segment by
  about 16·r − R_m in parallel with R_m.

With I the current of the main string, R_F the whole branch (both selection
paths, both end pieces and 15 units), P_lower the lower selection path, and
R_wp and R_wn the reference wiring from the vrefp and vrefn pins to the ends of
the main string (4.8 Ω each in dac8, from the specification's ``[wiring]``),
the output at code 16k + s is

    v = vrefn + I·(R_wn + k·R_m) + I·(R_m‖R_F)/R_F·(P_lower + R_a + s·r)

and the reference current is (vrefp − vrefn)/(15·R_m + R_m‖R_F + R_wp + R_wn)
(*Sizing model*, equations).

The sizes of each part come from ``prista size`` and stand in the sizes file
``specs/dac8_sizes.json``, beside the specification's references, load and the
settle bench's time a code under ``conditions``. The Hdl21 generators
(``prista/cells.py``) build every cell from it, and ``prista netlist`` writes each
as ``netlist/NAME.spice`` with ``netlist/conditions.spice``.

Folder map
----------

==========================  ===================================================================
folder or file              contents
==========================  ===================================================================
``specs/``                  the specification ``dac8.toml``, the gate tables ``gates.json``, and
                            the sizes file and sizing report that ``prista size`` writes
``prista/``                 the Python package: the command (``__main__.py``), generators
                            (``cells.py``), netlister (``netlist.py``), sizing model
                            (``model.py``), the specification's loading (``spec.py``), search
                            (``size.py``) and its space, which the layouts draw
                            (``space.py``), and report (``report.py``), the fits of res_xhigh_po
                            (``kit.py``), post scripts of the benches (``static.py``,
                            ``settle.py``, ``fft.py``, ``decoder.py``) and the tables that the
                            benches write
                            (``tables.py``), the model check (``check.py``), the settle
                            comparison (``converge.py``), the probe reader (``devices.py``), the
                            finger merge and netlist swap of extractions (``merge.py``,
                            ``swap.py``), the wire resistance kept on chosen nets
                            (``wires.py``) and its comparison (``compare.py``), and outputs
                            written whole or not at all (``files.py``)
``netlist/``                the committed netlists of every cell and ``conditions.spice``
``benches/``                ngspice decks: the row benches ``static.sp``, ``settle.sp`` and
                            ``fft.sp``, the full-scale steps alone (``fullscale.sp``), the probes
                            and studies ``ron.sp``, ``cap.sp``, ``rtemp.sp``, ``rtable.sp``
                            (res_xhigh_po against length, for ``kit.py``), ``decoder.sp``,
                            ``pins.sp`` and ``unpowered.sp``, and ``conditions_record.spice``,
                            which every bench includes to write the references of its run
``layout/``                 Magic Tcl scripts of every drawn cell, the top cell ``dac8.tcl`` among
                            them, ``lib.tcl``, the procedures and kit rules that every script
                            sources, and ``mos.tcl``, the transistor procedures of the gates
``signoff/``                the sign-off configuration ``dac8.toml``, the locked limits
                            ``dac8.limits.toml``, ``dac8_rc.toml`` (pex of dac8 with wire
                            resistance), ``wires.toml`` (the benches on a netlist with wire
                            resistance), the probe configuration ``probes.toml``, the crossings
                            of the design review for ``make crossings`` (``crossings.toml``),
                            and ``pending``, the list of what is not met yet
``tests/``                  pytest, with inputs written here in ``tests/cases`` (among them
                            the specifications and sizes of the designs that ``make designs``
                            draws), the planted
                            faults in ``tests/faults``, and ``post.py``, which runs a bench's
                            post script for the tests
``doc/``                    this page, the review table, the probes, the model and the results
``Makefile``                the build: the virtual environment, netlists, layouts, the extracted
                            dac8, tests, the model check, the crossings and the sign-off
``requirements.txt``        the pinned Python packages of the virtual environment
``README.md``               use, tools, pins, cells and what is pending
``.ci/run``                 the CI script
==========================  ===================================================================

From figure to limit
--------------------

Rows of ``signoff/dac8.limits.toml`` are the specification's; ``dnl_cold`` and
``dnl_low_supply`` are the project's own rows in ``signoff/dac8.toml``.

=======================  ==========================  ===================  =======================  ===============================  ==========================
figure                   limit rows                  bench                post script              model                            results (*dac8 on the
                                                                                                                                    schematic*)
=======================  ==========================  ===================  =======================  ===============================  ==========================
static.dnl_lsb           dnl, dnl_mismatch (40       ``benches/           ``prista/static.py``,    ``model.curve`` through          static figures; slow-cold
                         samples), dnl_cold,         static.sp``          ``figures``              ``size.static_figures``;         rows
                         dnl_low_supply                                                            spread by ``model.mismatch``
static.inl_lsb           inl                         same                 same                     same                             static figures
static.inl_ok            inl_yield (40 samples)      same                 same                     ``size.yield_of`` with           static figures
                                                                                                   ``model.mismatch``
static.iref_ua           reference_current           same                 same                     ``model.curve``; at 125 °C       static figures
                                                                                                   ``size.main_length``
settle.fs_settle_ns      settling, settling_fast     ``benches/           ``prista/settle.py``,    ``model.step`` on the steps      settling
                         (stretch)                   settle.sp``          ``figures``              0 to 255 and 255 to 0
settle.worst_settle_ns   worst_settling (stretch)    same                 same                     ``model.step`` on the steps      settling
                                                                                                   into the codes 16k+8
fft.sfdr_db              sfdr                        ``benches/fft.sp``   ``prista/fft.py``,       ``model.sfdr_db``                *dac8 after extraction*,
                                                                          ``figures``                                               coherent FFT
dac8.area_um2            area (stretch)              ``layout/dac8.tcl``  signoff                  ``size.area``, to rank           *dac8 after extraction*
                                                                                                   candidates only
=======================  ==========================  ===================  =======================  ===============================  ==========================

Every row is judged on the extracted top cell, whose figures stand in *dac8
after extraction*, figures; the results column names the section of *dac8 on the
schematic* that gives the schematic's.

Figures that gate no row: the settle bench's vrefp current and vout excursion
on the full-scale steps and the mid-scale carry (*dac8 on the schematic*,
transitions), the decoder's overlap from ``benches/decoder.sp`` with
``prista/decoder.py`` (transitions), the input capacitance from
``benches/pins.sp`` and the current out of vrefp against vdd from
``benches/unpowered.sp`` (pins and power-up). ``make model-check`` sets the model
against the settle and static benches (*Sizing model*, model against ngspice).
