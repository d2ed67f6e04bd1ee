Conventional buffers
====================

``ecl_buf_conv_p1`` and ``ecl_buf_conv_p3`` are the dual-phase baseline of the library, drawn and characterised exactly as the cross-coupled cells will be. Each is a single-level current switch that compares A with VREF, with common-base cascodes, a level resistor, a current source on VCS, and two emitter followers biased by resistors to VEE. Y follows A and Y_N is its complement. The split of the power between switch and followers is the fastest one that the baseline study found at each power point (``tech/design.toml``, sections ``conv.p1`` and ``conv.p3``), and the current-setting resistors were then trimmed by 1.5 and 2.4 % so that the cells draw 1.0 and 3.0 mW with the real ``ecl_bias`` and ``ecl_vtt``.

Schematic
---------

The schematics are ``cdl/ecl_buf_conv_p1.cdl`` and ``cdl/ecl_buf_conv_p3.cdl``. Every HBT of a cell has the same emitter count, 1 in ``_p1`` and 3 in ``_p3``.

.. list-table::
   :header-rows: 1

   * - device
     - nets (c b e, or ends)
     - role
     - ``_p1``
     - ``_p3``
   * - XQA, XQR
     - ca A tail, cr VREF tail
     - current switch
     - Nx=1
     - Nx=3
   * - XKA, XKR
     - na VCC ca, nr VCC cr
     - cascodes, so that the off switch sees about 1.15 V instead of two VBE
     - Nx=1
     - Nx=3
   * - XRCA, XRCR
     - VCC na, VCC nr
     - collector resistors
     - 3.26 kΩ (1 × 12.35 µm)
     - 1.01 kΩ (2 × 7.53 µm)
   * - XRLEV
     - tail src
     - level resistor, about 0.6 V at the tail current
     - 6.80 kΩ (0.5 × 12.96 µm)
     - 2.09 kΩ (2 × 15.87 µm)
   * - XQS, XRE
     - src VCS es, es VEE
     - current source
     - Nx=1, 1.12 kΩ (1 × 4.05 µm)
     - Nx=3, 340 Ω (2 × 2.36 µm)
   * - XFY, XFN
     - VCC nr Y, VCC na Y_N
     - emitter followers
     - Nx=1
     - Nx=3
   * - XRPY, XRPN
     - Y VEE, Y_N VEE
     - follower resistors
     - 23.8 kΩ (0.5 × 46.03 µm)
     - 8.10 kΩ (1 × 31.055 µm)

Resistances are rppd values at ``res_typ`` by the law of ``ecl/design.py``. VTT is a port with no device, because the followers end in VEE. The track runs through the cell so that a row keeps it continuous.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - function
   * - A
     - input
     - Metal2
     - data, compared with VREF
   * - Y
     - output
     - Metal2
     - A
   * - Y_N
     - output
     - Metal2
     - not A
   * - VCC, VEE
     - supply
     - Metal1 rails
     - 3.4 V ± 5 % and 0 V
   * - VTT, VREF, VCS
     - bias
     - Metal3 tracks
     - from ``ecl_vtt`` and ``ecl_bias``

Layout
------

``layout/ecl_buf_conv_p1.py`` holds the placement that both cells share, and ``layout/ecl_buf_conv_p3.py`` gives the differences. Nets, emitter counts and resistor sizes come from the schematic through ``cell.schematic_plan``. The seven HBTs sit in three tiers (switch and source, cascodes, followers). The collector resistors stand on a shelf above the source, and the level and follower resistors stand in columns to the right. The signal pins keep Metal3 off their whole length, with at least five free Metal3 heights over each, and the cells have no Metal4, so that a router can reach every pin from above.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - sites
     - area
   * - ecl_buf_conv_p1
     - 30.24 µm
     - 63
     - 685.8 µm²
   * - ecl_buf_conv_p3
     - 41.76 µm
     - 87
     - 947.1 µm²

.. image:: images/ecl_buf_conv_p1.png

The wiring is sized to the current-density table of the row template, with the worst DC currents of schematic runs over both corners, -40 to 125 °C and 3.23 to 3.57 V, in both input states (``build/layout/spice/cur_buf_*``). The p3 followers carry up to 0.350 mA, on three contacts at each end of a 1 µm rppd (0.45 mA at the margin of 1.25). The p1 followers carry up to 0.1198 mA on one contact at each end of a 0.5 µm rppd, whose 0.15 mA leaves the margin with 0.2 % to spare. Base currents were not simulated for this table and are taken as the emitter current over a gain of 100.

Operating point
---------------

Both cells are fed by the extracted ``ecl_bias`` and ``ecl_vtt``. The full tables, each figure with its run, are ``doc/tables/ecl_buf_conv_p1.rst`` and ``doc/tables/ecl_buf_conv_p3.rst`` (``make tables``). The power rows are the specification's, on the extracted cells at 27 °C on the typical corner.

.. list-table::
   :header-rows: 1

   * - figure
     - ``_p1``
     - ``_p3``
     - run
   * - power, VCC current times 3.4 V (limit 1.0 or 3.0 mW ± 5 %)
     - 0.990 mW
     - 2.980 mW
     - ``signoff run signoff/ecl.toml``, power bench, typ_27C
   * - DC swing of Y, typ_27C / slow_125C
     - 261 / 228 mV
     - 260 / 225 mV
     - ``build/spice/sheet_CELL_POINT_delay``
   * - delay into FI/FO = 3 and 0.3 pF, rise / fall, typ_27C
     - 66 / 444 ps
     - 42 / 173 ps
     - ``build/spice/sheet_CELL_typ_27C_delay``
   * - maximum toggle rate, typ_27C / slow_125C
     - 0.72 / 0.71 GHz
     - 1.80 / 1.66 GHz
     - ``build/spice/sheet_CELL_POINT_toggle09``

The conventional levels sit below the cross-coupled ones, so VREF from ``ecl_bias`` lies about 13 mV (5 % of the swing) above the conventional mid-swing, and the delays of the tables are timed at VREF. The swing falls to about 225 mV at 125 °C on the slow corner, because the source current falls with the VCS that ``ecl_bias`` makes for the cross-coupled replica. The swing rows of the specification hold the cross-coupled family, and the baseline is reported.

A falling output is pulled down by its follower resistor alone, at about V(Y)/R_PY (0.105 mA in ``_p1``), so into 0.3 pF its falling delay is six to seven times its rising delay. The rising output is driven by the follower. This is the weakness that the cross-coupled pull-down removes. The tables drive the cell from an unloaded cell of its own kind, so the input edge is fast. In a chain in which every stage drives three inputs and 0.3 pF, the slow input edge lets the switch turn over before the input reaches VREF, and the typical Liberty, walked stage by stage with each output slew fed back as the next input slew, gives 71 and 362 ps for ``_p1`` and 43 and 158 ps for ``_p3`` (rise and fall, timed at the output's mid-swing; design review finding 34).

Liberty
-------

``lib/ecl_typ_27C.lib`` and ``lib/ecl_slow_125C.lib`` are committed, and ``make libs`` writes the four other points (typical and slow at -40, 27 and 125 °C) into ``build/lib``. Each file is written by ``ecl/liberty.py`` from the runs of ``ecl/characterise.py`` on the netlists of ``signoff extract``. The characteriser reads the corners from ``signoff/ecl.limits.toml`` and the levels, bias and fixture of each cell from ``signoff/ecl.toml``, so that it drives the cell exactly as the sign-off does.

* Around the cell sit the extracted ``ecl_bias`` and ``ecl_vtt``, fed by a voltage-controlled copy of VCC, so that their current stays out of the cell's VCC source. VTT, VREF and VCS are therefore not signal pins of the Liberty.
* A is driven by a straight ramp from VCC - 1.088 V to VCC - 0.688 V. The window holds VREF with at least 150 mV to spare at both CI points. The library's ``input_threshold_pct`` is VREF's place in that window at the corner's DC operating point, 37.46 % at typ_27C and 62.56 % at slow_125C, so every table times A where it crosses VREF. At -40 °C VREF lies at 19 to 20 % of the window, 75 to 80 mV above its low end.
* Outputs are timed at 50 % of their own swing, and slews run from 20 to 80 %. Both outputs carry the same load.
* The tables have 11 input slews from 10 to 800 ps and 9 loads from 2 to 350 fF, enough for 0.3 pF and three inputs of ``_p3``. Between grid points, bilinear interpolation was within 5 % or 2 ps of ngspice at both CI points (0.91 of the allowance at worst).
* ``cell_leakage_power`` states the DC power from VCC (990 and 894 µW for ``_p1``, 2980 and 2684 µW for ``_p3``, at typ_27C and slow_125C), because an ECL cell's static power is its whole power. There are no internal-power tables.
* The pin capacitance of A is the charge delivered by its source over the 0.4 V window, 4.4 and 6.0 fF for ``_p1`` and 12.0 and 16.8 fF for ``_p3``.

One ngspice process of one thread finds the operating point of each cell and corner, and then one process for each input edge sweeps all 99 table points in a control loop. The processes are spread over the cores by a pool of ``CHAR_WORKERS`` (default: the core count). Both cells at the two CI points took 1.78 min with 8 workers and 3.9 min with 2, and the four other points 7.7 min with 2. The sweeps at slow_125C take about four times as long as at typ_27C, because every operating point there needs gmin stepping.

The Verilog models ``verilog/ecl_buf_conv_p1.v`` and ``_p3.v`` are written from the typical Liberty by ``python -m ecl.liberty verilog``. Their ``specify`` delays are the ``cell_rise`` and ``cell_fall`` entries at 55 ps input slew and 40 fF load.

Sign-off
--------

``signoff run signoff/ecl.toml`` holds both cells to drc, abutment, lvs, pex, lef and original, to logic, liberty and arcs at typ_27C and slow_125C, and to the two power rows. The arcs check simulates every table again at one grid point and at each sharp bend, and compares pin capacitance and leakage. The stress bench places each buffer twice, with its input low and high at DC, and toggles both through the transient (``doc/stress.rst``). The rebuilt check holds the committed Liberty to a fresh characterisation within 1 % or 0.5 ps.
