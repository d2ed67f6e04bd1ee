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
     - data, compared with VREF; driven by a cell of its kind, between the levels in the Liberty section. A higher level, such as VREF + 0.2 V, puts the source transistor above 1.6 V at 125 °C and 3.57 V.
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
     - 2.981 mW
     - ``signoff run signoff/ecl.toml``, power bench, typ_27C
   * - DC swing of Y, typ_27C (3.4 V) / slow_125C (3.23 V)
     - 262 / 221 mV
     - 260 / 218 mV
     - ``build/spice/sheet_CELL_POINT_delay``
   * - delay into FI/FO = 3 and 0.3 pF, rise / fall, typ_27C
     - 67 / 443 ps
     - 41 / 172 ps
     - ``build/spice/sheet_CELL_typ_27C_delay``
   * - maximum toggle rate, typ_27C / slow_125C
     - 0.72 / 0.68 GHz
     - 1.83 / 1.66 GHz
     - ``build/spice/sheet_CELL_POINT_toggle09``
   * - stage of the loaded chain, rise / fall, typ_27C
     - 69 / 321 ps
     - 42 / 140 ps
     - ``signoff run signoff/ecl.toml``, chain bench, typ_27C

VREF from ``ecl_bias`` lies about 12 mV (5 % of the swing) below the conventional mid-swing at typ_27C, so the low noise margin of a conventional chain is the smaller one. The delays of the tables are timed at VREF. The swing falls to about 220 mV at 125 °C on the slow corner at 3.23 V, because the source current falls with the VCS that ``ecl_bias`` makes for the cross-coupled replica. The swing rows of the specification hold the cross-coupled family, and the baseline is reported.

A falling output is pulled down by its follower resistor alone, at about V(Y)/R_PY (0.105 mA in ``_p1``), so into 0.3 pF its falling delay is six to seven times its rising delay. The rising output is driven by the follower. This is the weakness that the cross-coupled pull-down removes. The tables drive the cell from an unloaded cell of its own kind, so the input edge is fast. In a chain in which every stage drives three inputs and 0.3 pF, the slow input edge lets the switch turn over before the input reaches VREF, so a stage takes 323 ps falling in ``_p1`` against 444 ps in the tables.

Loaded chain
------------

The chain bench (``benches/chain.sp``, post-processed by ``python3 -m ecl.chain``) holds the Liberty to a chain of the extracted cells. Each kind has six cells fed by its own extracted ``ecl_bias`` and ``ecl_vtt`` with 2 pF on VTT. The first cell is driven 0.2 V either side of VREF through 100 Ω and drives only the second. Each later cell drives three A inputs of its own kind and 0.3 pF on Y, and three A inputs and 0.3 pF on Y_N. Every stage is timed as the Liberty defines it, and OpenSTA walks the committed Liberty along the same netlist from the simulated input slew of the second cell. The rows ``chain_stage`` and ``chain_path`` of ``signoff/ecl.toml`` hold each of stages 2 to 6 and the five-stage path to 5 % of the simulated delay or 2 ps. The deck starts from its operating point and runs with the characteriser's gear method and tolerances, which kept every stage within 0.2 ps of a trial run with 1 ps steps at typ_27C (not kept). The figures below come from ``signoff run signoff/ecl.toml`` (``build/signoff/ecl/spec/chain/POINT/chain_stages.txt``).

.. list-table::
   :header-rows: 1

   * - stages 3 to 6, ngspice / Liberty
     - ``_p1`` rise
     - ``_p1`` fall
     - ``_p3`` rise
     - ``_p3`` fall
   * - typ_27C
     - 69.0 to 69.1 / 68.3 to 68.4 ps
     - 320.9 to 321.7 / 328.0 to 329.1 ps
     - 42.2 to 42.5 / 41.6 to 41.7 ps
     - 140.0 to 140.4 / 143.6 to 143.6 ps
   * - slow_125C
     - 113.1 to 115.5 / 110.3 to 112.1 ps
     - 322.2 to 336.3 / 331.0 to 335.7 ps
     - 67.3 to 67.5 / 64.0 to 64.3 ps
     - 145.3 to 151.3 / 152.8 to 153.6 ps

The worst stage is 0.51 of the allowance at typ_27C and 1.03 at slow_125C, and the paths are 0.35 and 0.67 of it. The misses lie at slow_125C, where the rising ``_p3`` stages 4 to 6 are 4.9 to 5.1 % slower than the Liberty and the falling stage 6 is 5.1 % faster. All 32 cells of a chain share one ``ecl_bias``, twice its rating of 16 gates at 3.0 mW (``doc/bias.rst``). The row stays on the pending list.

Half of the loads of that chain switch each way, so most of their kick-back on VREF and VCS cancels. The one-way bench (``benches/chain_one_way.sp``, the same post-processing) loads each Y of stages 2 to 6 with three A inputs and either 0.3 pF or no wire capacitance, and each Y_N with a capacitor only, as much as Y (the wire and 15 fF for ``_p1``, 39 fF for ``_p3``), so that every load switches the same way, as in a buffer chain or a clock tree whose Y_N outputs are unused. Cells 2 to 6 and their loads, 16 gates, share one ``ecl_bias`` and ``ecl_vtt`` with 2 pF on VTT. The first cell, which only shapes the edge, has a bias of its own. The rows ``chain_one_way_stage`` and ``chain_one_way_path`` hold the four chains to the same allowance. The figures below come from ``signoff run signoff/ecl.toml`` (``build/signoff/ecl/spec/chain_one_way/POINT/chain_stages.txt``), worst stage and five-stage path, ngspice / Liberty.

.. list-table::
   :header-rows: 1

   * - chain, edge
     - typ_27C, worst stage
     - typ_27C, path
     - slow_125C, worst stage
     - slow_125C, path
   * - ``_p1``, 0.3 pF, rise
     - 69.1 / 68.4 ps
     - 344.2 / 341.2 ps
     - 114.9 / 112.1 ps
     - 566.3 / 553.2 ps
   * - ``_p1``, 0.3 pF, fall
     - 321.7 / 328.9 ps
     - 1696.4 / 1724.0 ps
     - 414.0 / 404.8 ps
     - 1722.2 / 1734.0 ps
   * - ``_p1``, no wire, rise
     - 33.7 / 32.4 ps
     - 167.0 / 162.0 ps
     - 48.3 / 46.7 ps
     - 244.4 / 235.2 ps
   * - ``_p1``, no wire, fall
     - 53.5 / 52.5 ps
     - 264.5 / 262.8 ps
     - 71.8 / 70.8 ps
     - 355.4 / 352.9 ps
   * - ``_p3``, 0.3 pF, rise
     - 42.6 / 41.6 ps
     - 211.4 / 208.2 ps
     - 67.6 / 64.0 ps
     - 333.6 / 321.3 ps
   * - ``_p3``, 0.3 pF, fall
     - 141.3 / 143.6 ps
     - 725.6 / 733.3 ps
     - 168.4 / 165.0 ps
     - 775.4 / 777.2 ps
   * - ``_p3``, no wire, rise
     - 27.9 / 26.5 ps
     - 138.3 / 132.5 ps
     - 41.4 / 38.0 ps
     - 204.4 / 192.0 ps
   * - ``_p3``, no wire, fall
     - 44.5 / 43.1 ps
     - 221.9 / 215.5 ps
     - 62.4 / 59.3 ps
     - 307.2 / 296.7 ps

The worst stage is 0.71 allowances at typ_27C and 1.63 at slow_125C, and the worst paths 0.84 and 1.21, so both rows hold at typ_27C and miss at slow_125C. The miss is the rising ``_p3`` chain without wire, whose stages 4 to 6 are 6 to 8 % slower than the Liberty, and the Liberty is the faster, so a path that is too slow passes timing. As the edge runs down the chain, every gate that switches returns the base charge of its reference transistor to VREF. The sink loop of ``ecl_bias`` (``doc/bias.rst``) now holds VREF within 1.9 mV on the rising edge and 1.7 mV on the falling one in that chain (``chain_waves.txt`` of the slow_125C run), against 10.6 and 7 mV before it. With VREF and VCS held at their DC values, stage 6 takes 39.4 ps rising and 59.9 ps falling, timed at each net's own mid-swing (trial runs on the extracted cells, not kept), so about 2.0 ps of the rising stage's 3.4 ps error is the kick-back that is left and 1.4 ps lies between the held chain and the Liberty. Both rows stay on the pending list for slow_125C.

Liberty
-------

``lib/ecl_typ_27C.lib`` (3.4 V) and ``lib/ecl_slow_125C.lib`` (3.23 V) are committed, and ``make libs`` writes the four other points (typical at 3.4 V and slow at 3.23 V, at -40, 27 and 125 °C) into ``build/lib``. Each file is written by ``ecl/liberty.py`` from the runs of ``ecl/characterise.py`` on the netlists of ``signoff extract``. The characteriser reads the corners from ``signoff/ecl.limits.toml`` and the levels, bias and fixture of each cell from ``signoff/ecl.toml``, so that it drives the cell exactly as the sign-off does.

The tables describe a chain of the cell. A swings between the cell's own output levels, every threshold is a share of a net's own swing, and an input edge has the shape of the edge that Y drives, so the transition that a table reports is the slew with which the next cell is looked up.

* Around the cell sit the extracted ``ecl_bias`` and ``ecl_vtt``, fed by a voltage-controlled copy of VCC, so that their current stays out of the cell's VCC source. VTT, VREF and VCS are therefore not signal pins of the Liberty.
* The levels of A are the fixed point of a chain of the cell: the DC levels of Y with A driven at them. At typ_27C and slow_125C ``signoff/ecl.toml`` states them for the sign-off. The characteriser searches 14 rounds from the stated levels there and from VREF ± 0.2 V at the other points, the last round must move neither level by more than 0.1 mV, and it stops if stated levels lie more than 1 mV from the fixed point. Each input pin of the Liberty names its levels in a comment.
* Inputs and outputs are timed at 50 % of their levels and slews run from 20 to 80 %, so a path is the sum of its stages. VREF lies below the middle of the levels, at the places in the table below.
* The input edge of each table row is a normalized driver waveform (``driver_waveform_rise`` and ``driver_waveform_fall`` of A), taken from a first pass of straight ramps: the edge of Y at the load where its own slew equals the row's input slew. The sign-off's arcs check drives A with the same waveforms.
* The tables have 11 input slews from 10 to 800 ps and 9 loads from 2 to 350 fF, enough for 0.3 pF and three inputs of ``_p3``. Both outputs carry the same load.
* ``cell_leakage_power`` states the DC power from VCC (990 and 803 µW for ``_p1``, 2979 and 2413 µW for ``_p3``, at typ_27C and slow_125C), because an ECL cell's static power is its whole power. There are no internal-power tables.
* ``capacitance`` of A is the charge that its source delivers over a whole edge, over the swing. ``rise_capacitance`` and ``fall_capacitance`` are the charge up to the 50 % crossing over half the swing, the load that a net sees before its own crossing. The switch takes most of its base charge when A passes VREF, which comes before the crossing of a rising edge and after that of a falling one.

.. list-table::
   :header-rows: 1

   * - point
     - levels of A, ``_p1``
     - levels of A, ``_p3``
     - VREF in the levels, ``_p1`` / ``_p3``
   * - typ_m40C
     - VCC - 1.1344 to VCC - 0.8557 V
     - VCC - 1.1332 to VCC - 0.8550 V
     - 45.7 / 45.4 %
   * - typ_27C
     - VCC - 1.0558 to VCC - 0.7946 V
     - VCC - 1.0536 to VCC - 0.7938 V
     - 45.3 / 44.6 %
   * - typ_125C
     - VCC - 0.9275 to VCC - 0.7021 V
     - VCC - 0.9223 to VCC - 0.7007 V
     - 44.0 / 42.4 %
   * - slow_m40C
     - VCC - 1.1281 to VCC - 0.8590 V
     - VCC - 1.1272 to VCC - 0.8583 V
     - 44.7 / 44.4 %
   * - slow_27C
     - VCC - 1.0500 to VCC - 0.7988 V
     - VCC - 1.0478 to VCC - 0.7979 V
     - 43.3 / 42.7 %
   * - slow_125C
     - VCC - 0.9227 to VCC - 0.7087 V
     - VCC - 0.9172 to VCC - 0.7073 V
     - 43.9 / 42.1 %

The levels come from the operating-point runs ``build/spice/char_POINT_CELL_op``. At slow_125C the fixed point is 210 to 214 mV wide, and VREF sits 88 to 94 mV above its low end. The rows of typ_m40C, typ_125C, slow_m40C and slow_27C come from before the sink loop of ``ecl_bias``, because ``make libs`` no longer finds every operating point at those points, which is listed.

.. list-table::
   :header-rows: 1

   * - pin capacitance of A
     - ``_p1``, typ_27C / slow_125C
     - ``_p3``, typ_27C / slow_125C
   * - ``capacitance``
     - 4.82 / 5.10 fF
     - 13.09 / 13.71 fF
   * - ``rise_capacitance``
     - 5.64 / 6.03 fF
     - 16.18 / 17.14 fF
   * - ``fall_capacitance``
     - 3.33 / 4.08 fF
     - 8.70 / 10.80 fF

One ngspice process of one thread finds the levels and the operating point of each cell and point, one process for each input edge sweeps all 99 table points with straight ramps, and one more sweeps them again with the driver waveforms. The processes are spread over the cores by a pool of ``CHAR_WORKERS`` (default: the core count). Both cells at the two CI points took 11.2 min with 8 workers. The sweeps at slow_125C take three to four times as long as at typ_27C, because every operating point there needs gmin stepping.

The Verilog models ``verilog/ecl_buf_conv_p1.v`` and ``_p3.v`` are written from the typical Liberty by ``python -m ecl.liberty verilog``. Their ``specify`` delays are the ``cell_rise`` and ``cell_fall`` entries at 55 ps input slew and 40 fF load.

Sign-off
--------

``signoff run signoff/ecl.toml`` holds both cells to drc, abutment, lvs, pex, lef and original, to logic, liberty and arcs at typ_27C and slow_125C, and to the two power rows and the two chain rows. The arcs check simulates every table again at one grid point and at each sharp bend, and compares pin capacitance and leakage. It holds ``fall_capacitance`` within a factor of 1.35 of the charge over a whole edge, and at typ_27C the stated charge up to the crossing lies below that (3.33 against 4.71 fF for ``_p1``, 8.70 against 12.77 fF for ``_p3``). These two items stay on the pending list as a difference of definition, and the chain bench, which walks the capacitances against ngspice, stands in for them. The stress bench places each buffer twice, with its input low and high at DC, and toggles both through the transient (``doc/stress.rst``). The rebuilt check holds the committed Liberty to a fresh characterisation within 1 % or 0.5 ps.
