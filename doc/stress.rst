Stress bench
============

The stress bench holds every npn13G2 of every cell to the device limits of the specification: collector to emitter at most 1.6 V (``stress.vce_max_v``, with a stretch row at 1.4 V), reverse emitter to base at most 1.0 V (``stress.veb_max_v``) and forward base to collector at most 0.45 V (``stress.vbc_max_v``). Each figure is the largest value over every HBT and every recorded point of a run, and the rows hold at both corners, at -40, 27 and 125 °C and at VCC - VEE of 3.23 and 3.57 V. The on pull-downs of cross-coupled cells are held to their own limit by the pulldown bench. The replica inside ``ecl_vtt`` counts here.

The deck ``benches/stress.sp`` is generated from the configuration and the extracted netlists, so it follows the library without hand edits. A post script reads what the deck records and prints the three figures.

Stimulus
--------

The bias cells are wired as a block wires them. ``ecl_bias`` and ``ecl_vtt`` share the VTT, VREF and VCS nodes. ``ecl_bias_fixed`` has nodes of its own for its outputs, because it never drives the tracks of a block.

.. list-table::
   :header-rows: 1

   * - cell
     - instance
     - ports and bench nodes
   * - ecl_bias
     - ``xbias``
     - VCC ``vcc``, VEE ``vee``, VTT ``vtt``, VREF ``vref``, VCS ``vcs``
   * - ecl_vtt
     - ``xvtt``
     - the same nodes as ``ecl_bias``
   * - ecl_bias_fixed
     - ``xbias_fixed``
     - VCC ``vcc``, VEE ``vee``, VREF_FIXED ``vref_fixed``, VCS ``vcs_fixed``

VCC comes from ``{vdd}``. An external VTT load of 0 or 12 mA is a current pushed from VCC into VTT and scaled by VCC over ``{vdd}``, so that it cannot lift VTT above VCC while VCC is low. Each run writes three files into its run folder, with the voltage of every node on an HBT terminal and of ``vcc``:

.. list-table::
   :header-rows: 1

   * - file
     - analysis
   * - ``stress_dc_0ma.txt``
     - DC sweep of VCC from 0 V to ``{vdd}`` in 100 steps, no VTT load
   * - ``stress_dc_12ma.txt``
     - the same sweep with 12 mA of VTT load at the full supply
   * - ``stress_tran.txt``
     - transient from every node at 0 V (``uic``), VCC rising to ``{vdd}`` in 100 ns and held, the VTT load stepped from 0 to 12 mA at 1.2 µs and back at 1.6 µs with 1 ns edges, to 2 µs

The DC state is taken from sweeps because a plain operating point from zero can fail to converge (self-heating of the HBTs). Cells with inputs (buffers, latches, dividers) need stimulus that the generator does not have yet, so it refuses such a cell with a message instead of leaving its inputs open.

Generation
----------

``$PYTHON_EXE -m ecl.stress deck benches/stress.sp`` reads ``[library] cells`` and the ports of each ``[[cell]]`` entry from ``signoff/ecl.toml``, and each cell's ``build/extracted/CELL.spice`` as ``signoff extract signoff/ecl.toml`` writes it. It stops with a message when a netlist is missing, when a cell has no wiring, when a port has no bench node, when the extracted port order differs from the configuration, and when a shared node lacks its driving cell (VTT without ``ecl_vtt``, VREF and VCS without ``ecl_bias``). ``$PYTHON_EXE -m ecl.stress check benches/stress.sp`` compares the committed deck with a fresh generation.

The deck begins with a comment table of the probed HBTs, one row an emitter as the extraction splits them (``* hbt`` rows). A terminal on a port is probed at its bench node, and any other at ``INSTANCE.NET`` (for example ``xbias.vcsb``). The last column names the schematic device on the same three nets, so the split devices ``xbias.X20`` to ``xbias.X24`` read as XQOUT/XQOUT2. The probes use the schematic's net names that the extraction keeps, so the same deck runs with ``--schematic``. An HBT terminal on a net that the extraction names by itself would have no such node in the schematic, and the post script would then stop on the missing node.

Post script
-----------

The bench runs ``python3 -m ecl.stress post benches/stress.sp`` after each run, in the project's root with ``$SIGNOFF_DIR`` set. ``$PYTHON_EXE`` in place of ``python3`` also expands there, because signoff runs the command through bash; both were run. The script reads the HBT table from the deck, because signoff drops comments from the deck it runs, and the three files from the run folder. It prints ``vce_max_v``, ``veb_max_v`` and ``vbc_max_v`` in volts, and for each figure a line naming the worst device, its value and where it occurred (the sweep and its VCC, or the time and VCC of the transient). It exits non-zero on a missing file, a garbled or empty file, a node of the table that was not recorded, a recorded node that the table does not hold, and a garbled or missing table.

``ecl/stress.py`` holds the only device-voltage code of the project. The supply study (``benches/study/headroom.py``), the bias sweep (``benches/bias_sweep.py``) and the bias ramp (``benches/bias_ramp.py``) read their HBTs and evaluate their waveforms through it.

Results for ecl_bias alone
--------------------------

``ecl_vtt`` and ``ecl_bias_fixed`` were not built when these runs were made. The figures below are for ``ecl_bias`` alone, in a development copy of the deck that differs from the generated one only in VTT, which is the ideal source of the bias bench (the design point's VCC - VTT, 2.2998 V at 27 °C falling 2.092 mV/°C, held at 0 V while VCC is below it). That source absorbs the 12 mA load, so these runs do not show the load step at all. They are to be run again on the generated deck once the other bias cells are in the library.

The extracted runs are in ``build/signoff/st_extracted/spec/stress/CORNER_temp_T_vdd_V`` and the schematic runs in ``build/signoff/st_schematic/spec/stress/CORNER_temp_T_vdd_V``, both from ``signoff sim`` on that copy of the deck.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC - VEE (V)
     - VCE (V), extracted / schematic
     - reverse VEB (V), extracted / schematic
     - forward VBC (V), extracted / schematic
   * - typ_27C
     - -40
     - 3.23
     - 1.2834 / 1.2829
     - 0.1195 / 0.0014
     - 0.2027 / 0.2031
   * - typ_27C
     - -40
     - 3.57
     - 1.2929 / 1.2924
     - 0.1186 / 0.0013
     - 0.2030 / 0.2025
   * - typ_27C
     - 27
     - 3.23
     - 1.1950 / 1.1946
     - 0.1021 / 0.0018
     - 0.1620 / 0.1621
   * - typ_27C
     - 27
     - 3.57
     - 1.2058 / 1.2053
     - 0.1014 / 0.0018
     - 0.1598 / 0.1606
   * - typ_27C
     - 125
     - 3.23
     - 1.1003 / 1.0998
     - 0.0757 / 0.0164
     - 0.1399 / 0.1384
   * - typ_27C
     - 125
     - 3.57
     - 1.4052 / 1.4046
     - 0.3279 / 0.3279
     - 0.1473 / 0.1456
   * - slow_125C
     - -40
     - 3.23
     - 1.2900 / 1.2895
     - 0.1151 / 0.0014
     - 0.2034 / 0.2026
   * - slow_125C
     - -40
     - 3.57
     - 1.2999 / 1.2994
     - 0.1144 / 0.0013
     - 0.2023 / 0.2033
   * - slow_125C
     - 27
     - 3.23
     - 1.2037 / 1.2032
     - 0.0982 / 0.0017
     - 0.1616 / 0.1611
   * - slow_125C
     - 27
     - 3.57
     - 1.2150 / 1.2145
     - 0.0973 / 0.0017
     - 0.1618 / 0.1620
   * - slow_125C
     - 125
     - 3.23
     - 1.0846 / 1.0843
     - 0.0727 / 0.0001
     - 0.1421 / 0.1403
   * - slow_125C
     - 125
     - 3.57
     - 1.3891 / 1.3886
     - 0.2923 / 0.2923
     - 0.1495 / 0.1476

Every run meets the three rows. The largest VCE is 1.4052 V on XQOUT (``xbias.X20``) at the end of the unloaded DC sweep on the typical corner at 125 °C and 3.57 V (extracted run ``typ_27C_temp_125_vdd_3.57``), 5 mV over the 1.4 V stretch row. There VCS is lowest (0.769 V) and the collector node ``vcsc`` follows VCC one diode and XROUT below it, so the VCE of XQOUT rises volt for volt with VCC. At -40 and 27 °C the largest VCE is that of XQCM at the end of the ramp (1.2999 V, slow_125C at -40 °C and 3.57 V). The largest reverse VEB is 0.3279 V on XQCA in the same typical run at 125 °C and 3.57 V, where the ramp clamp is off and ``ctail`` sits above ``vcsb``. The largest forward VBC is 0.2034 V on XQOUT at 98.7 ns of the ramp with VCC at 3.19 V (extracted run ``slow_125C_temp_-40_vdd_3.23``).

The extracted and schematic runs agree within 0.6 mV in VCE and 1.9 mV in forward VBC. Those worst values are DC values or come near the end of the ramp, where wiring capacitance barely counts, and the 0.5 mV of VCE is a DC difference at ``vcsc``, the collector of XQOUT, which the extraction splits into five single-emitter devices. The reverse VEB of the extracted runs at -40 and 27 °C, and at 125 °C and 3.23 V, is 0.07 to 0.12 V on XQSW between 16 and 24 ns of the ramp (VCC 0.54 to 0.78 V), against at most 0.016 V on the schematic. At that point XQSW and XQSRC are both off, so the nodes ``swe`` and ``level`` are held only by capacitance, and the extraction adds 2.85 fF from ``level`` to ``rail``, which follows VCC there, with 1.3 fF from ``level`` to VEE and 2.8 fF from ``swe`` to VTT (still at 0 V). That divider lifts ``swe`` above VREF while VCC rises (at 17.7 ns in ``typ_27C_temp_27_vdd_3.57``, ``swe`` is at 0.111 V and VREF at 0.013 V, against 0.005 V and 0.012 V on the schematic). The value is a tenth of the 1.0 V limit.
