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

One sweep variable drives VCC and the external VTT load. VCC rises with it to ``{vdd}`` at 1, and the load, a current pushed from VCC into VTT, rises to 12 mA between 1 and 2, so that it never meets a VCC that is still low. VCC starts at 0.4 % of ``{vdd}``, where the loop of ``ecl_vtt`` converges. Each run writes two files into its run folder, with the voltage of every node on an HBT terminal and of ``vcc``:

.. list-table::
   :header-rows: 1

   * - file
     - analysis
   * - ``stress_dc.txt``
     - DC sweep of VCC from 0 V to ``{vdd}`` and then of the VTT load from 0 to 12 mA, 100 steps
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

Results
-------

The runs below hold ``ecl_bias``, ``ecl_vtt`` and ``ecl_bias_fixed`` in the generated deck. The extracted runs are those of ``signoff run signoff/ecl.toml`` (``build/signoff/ecl/spec/stress/CORNER_temp_T_vdd_V``), and the schematic runs come from ``signoff sim signoff/ecl.toml stress --schematic`` on the same deck (``build/signoff/ecl.sim.stress/spec/stress/CORNER_temp_T_vdd_V``).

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
     - 1.4602 / 1.4571
     - 0.1128 / 0.1191
     - 0.4291 / 0.4320
   * - typ_27C
     - -40
     - 3.57
     - 1.4701 / 1.4670
     - 0.1100 / 0.1171
     - 0.4141 / 0.4228
   * - typ_27C
     - 27
     - 3.23
     - 1.3335 / 1.3316
     - 0.0921 / 0.1005
     - 0.4047 / 0.4109
   * - typ_27C
     - 27
     - 3.57
     - 1.3492 / 1.3454
     - 0.0891 / 0.0986
     - 0.4105 / 0.4118
   * - typ_27C
     - 125
     - 3.23
     - 1.3307 / 1.3258
     - 0.0603 / 0.0705
     - 0.3514 / 0.3420
   * - typ_27C
     - 125
     - 3.57
     - 1.6333 / 1.6283
     - 0.3317 / 0.3287
     - 0.4218 / 0.4030
   * - slow_125C
     - -40
     - 3.23
     - 1.4858 / 1.4830
     - 0.1045 / 0.1160
     - 0.4245 / 0.4260
   * - slow_125C
     - -40
     - 3.57
     - 1.4947 / 1.4920
     - 0.1010 / 0.1135
     - 0.4128 / 0.4206
   * - slow_125C
     - 27
     - 3.23
     - 1.3636 / 1.3622
     - 0.0853 / 0.0972
     - 0.4045 / 0.4097
   * - slow_125C
     - 27
     - 3.57
     - 1.3740 / 1.3727
     - 0.0818 / 0.0946
     - 0.4121 / 0.4105
   * - slow_125C
     - 125
     - 3.23
     - 1.3374 / 1.3329
     - 0.0575 / 0.0684
     - 0.3424 / 0.3451
   * - slow_125C
     - 125
     - 3.57
     - 1.6416 / 1.6369
     - 0.2964 / 0.2933
     - 0.4107 / 0.4015

Reverse VEB and forward VBC meet their rows in every run. The largest forward VBC is 0.4291 V on the replica's on pull-down XQPL of ``ecl_vtt`` (typical, -40 °C, 3.23 V, 108.5 ns into the ramp, just after VCC arrives), 21 mV inside the limit. The largest reverse VEB is 0.3317 V on XQCA of ``ecl_bias`` (typical, 125 °C, 3.57 V, at the load step).

VCE misses its row at 3.57 V and 125 °C on both corners: 1.6416 V (slow) and 1.6333 V (typical), both on the shunt of ``ecl_vtt`` 1 ns after the VTT load steps from 0 to 12 mA. Before the step VTT sits at 1.474 V on the slow corner. The shunt answers the 1 ns edge like a diode until the loop takes over, so VTT rises by about 160 mV and returns within about 50 ns (``stress_tran.txt`` of the slow run). More decoupling does not change this much: 2 and 4 pF added from VTT to VEE gave 1.6335 and 1.6332 V on the schematic of that time, before the mirror's emitter resistors (``signoff sim`` on copies of the deck with the capacitor added, runs ``build/signoff/lead2.sim.stress`` and ``build/signoff/lead4.sim.stress``), and the design review found 1.624 V with 100 pF (finding 29). Without the step, in the DC sweeps up to 12 mA and during the VCC ramp, the largest VCE is 1.495 V (slow, -40 °C, 3.57 V, the shunt at 84 ns into the ramp). The load of a row changes with VCC and temperature, far more slowly than 1 ns, but the step stays in the bench and the miss is listed. Every run above 1.4 V also misses the stretch row.

The extracted and schematic runs agree within 5.0 mV in VCE, 18.8 mV in forward VBC and 12.8 mV in reverse VEB. The VCE and VBC peaks lie in the ramp or at the load step, where the extracted wiring capacitance of ``ecl_vtt`` (591 fF in all) changes the transient of the pairs. The largest difference is on XQ3A of the third pair at the load step (typical, 125 °C, 3.57 V: 0.4218 V extracted, 0.4030 V on XQ3B at the end of the ramp on the schematic). The reverse VEB peaks at -40 and 27 °C lie on XQD of ``ecl_vtt`` early in the ramp (VCC below 1 V), where its base and emitter are held only by capacitance.

``ecl_bias`` alone, with the ideal VTT source that the bias bench used before ``ecl_vtt`` existed, gave 1.4052 V, 0.3279 V and 0.2034 V for the three figures, within 0.6 mV (VCE) and 1.9 mV (VBC) of its schematic. Its extracted reverse VEB of 0.07 to 0.12 V on XQSW early in the ramp, against at most 0.016 V on the schematic, came from 2.85 fF of wiring from ``level`` to ``rail`` while both HBTs of that branch were off.
