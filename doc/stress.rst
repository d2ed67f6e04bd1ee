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
   * - every logic cell (ecl_buf_conv_p1, ecl_buf_conv_p3)
     - ``xbuf_conv_p1`` and ``xbuf_conv_p1_b``, and so on
     - the shared nodes for VCC, VEE, VTT, VREF and VCS; the input on ``data`` (first copy) or ``datab`` (second copy); each output on a node of its own, such as ``buf_conv_p1_b_y_n``, with 0.3 pF to ground

One sweep variable drives VCC and the external VTT load. VCC rises with it to ``{vdd}`` at 1, and the load, a current pushed from VCC into VTT, rises to 12 mA between 1 and 2, so that it never meets a VCC that is still low. VCC starts at 0.4 % of ``{vdd}``, where the loop of ``ecl_vtt`` converges. Each run writes two files into its run folder, with the voltage of every node on an HBT terminal and of ``vcc``:

.. list-table::
   :header-rows: 1

   * - file
     - analysis
   * - ``stress_dc.txt``
     - DC sweep of VCC from 0 V to ``{vdd}`` and then of the VTT load from 0 to 12 mA, 100 steps
   * - ``stress_tran.txt``
     - transient from every node at 0 V (``uic``), VCC rising to ``{vdd}`` in 100 ns and held, the VTT load stepped from 0 to 12 mA at 1.2 µs and back at 1.6 µs with 1 ns edges, to 2 µs

The DC state is taken from sweeps because a plain operating point from zero can fail to converge (self-heating of the HBTs).

Each logic cell is placed twice, so that both input states are held through the DC sweep: ``data`` is low and ``datab`` high at DC. Both sit 150 mV either side of the design point's VREF (``tech/design.toml``, VCC less 0.9382 V at 27 °C, rising 0.985 mV/°C) and never below 0 V, and they toggle in antiphase every 10 ns through the whole transient, VCC ramp included, with 200 ps edges. The inputs follow VCC rather than ``v(vref)``, so that the stimulus does not load the bias loop. With 50 or 100 ps edges and the deck's 1 ns largest step, ngspice stops at the first input edge after the ramp with a time step too small. A trial with 50 ps edges and a 0.2 ns largest step ran eight times as long, and against 200 ps edges it moved the buffers' largest figures by 2.4 mV (VCE, 1.5845 against 1.5821 V on the p3 source), 5.2 mV (reverse VEB) and -5.2 mV (forward VBC) (slow, 125 °C, 3.57 V, schematic buffers with the extracted bias cells, runs in ``build/spice/stress_edge_trial``, decks edited from the generated one). A cell with inputs that ``ecl/stress.py`` does not list (``INPUTS``) is refused with a message instead of leaving its inputs open.

Generation
----------

``$PYTHON_EXE -m ecl.stress deck benches/stress.sp`` reads ``[library] cells`` and the ports of each ``[[cell]]`` entry from ``signoff/ecl.toml``, and each cell's ``build/extracted/CELL.spice`` as ``signoff extract signoff/ecl.toml`` writes it. It stops with a message when a netlist is missing, when a cell has no wiring, when a port has no bench node, when the extracted port order differs from the configuration, and when a shared node lacks its driving cell (VTT without ``ecl_vtt``, VREF and VCS without ``ecl_bias``). ``$PYTHON_EXE -m ecl.stress check benches/stress.sp`` compares the committed deck with a fresh generation.

The deck begins with a comment table of the probed HBTs, one row an emitter as the extraction splits them (``* hbt`` rows). A terminal on a port is probed at its bench node, and any other at ``INSTANCE.NET`` (for example ``xbias.vcsb``). The last column names the schematic device on the same three nets, so the split devices ``xbias.X20`` to ``xbias.X24`` read as XQOUT/XQOUT2. The probes use the schematic's net names that the extraction keeps, so the same deck runs with ``--schematic``. An HBT terminal on a net that the extraction names by itself would have no such node in the schematic, and the post script would then stop on the missing node.

Post script
-----------

The bench runs ``python3 -m ecl.stress post benches/stress.sp`` after each run, in the project's root with ``$SIGNOFF_DIR`` set. ``$PYTHON_EXE`` in place of ``python3`` also expands there, because signoff runs the command through bash; both were run. The script reads the HBT table from the deck, because signoff drops comments from the deck it runs, and the three files from the run folder. It prints ``vce_max_v``, ``veb_max_v`` and ``vbc_max_v`` in volts, and for each figure a line naming the worst device, its value and where it occurred (the sweep and its VCC, or the time and VCC of the transient). It exits non-zero on a missing file, a garbled or empty file, a node of the table that was not recorded, a recorded node that the table does not hold, and a garbled or missing table.

``ecl/stress.py`` holds the only device-voltage code of the project. The supply study (``benches/study/headroom.py``), the bias sweep (``benches/bias_sweep.py``), the bias ramp (``benches/bias_ramp.py``) and the second power-up bench (``ecl/repower.py``, below) read their HBTs and evaluate their waveforms through it.

Results
-------

The runs below hold ``ecl_bias``, ``ecl_vtt``, ``ecl_bias_fixed`` and both conventional buffers in the generated deck. They are those of ``signoff run signoff/ecl.toml`` on the extracted netlists (``build/signoff/ecl/spec/stress/CORNER_temp_T_vdd_V``). The deck no longer runs with ``--schematic``: the collectors of XQFOL2 to XQFOL4 of ``ecl_bias`` are interchangeable in the schematic, so the extraction names them by position (``xbias.net_130_675_8_76`` and two more), and the schematic has no such nodes (``signoff sim signoff/ecl.toml stress --schematic``, run ``build/signoff/stress_sch``). This is listed.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC - VEE (V)
     - VCE (V)
     - reverse VEB (V)
     - forward VBC (V)
   * - typ_27C
     - -40
     - 3.23
     - 1.4809
     - 0.1426
     - 0.4247
   * - typ_27C
     - -40
     - 3.57
     - 1.5153
     - 0.1424
     - 0.4090
   * - typ_27C
     - 27
     - 3.23
     - 1.4121
     - 0.1708
     - 0.3899
   * - typ_27C
     - 27
     - 3.57
     - 1.4478
     - 0.1631
     - 0.3915
   * - typ_27C
     - 125
     - 3.23
     - 1.3145
     - 0.2257
     - 0.3288
   * - typ_27C
     - 125
     - 3.57
     - 1.6022
     - 0.3333
     - 0.4233
   * - slow_125C
     - -40
     - 3.23
     - 1.4913
     - 0.1474
     - 0.4237
   * - slow_125C
     - -40
     - 3.57
     - 1.5285
     - 0.1475
     - 0.4074
   * - slow_125C
     - 27
     - 3.23
     - 1.4242
     - 0.1645
     - 0.3911
   * - slow_125C
     - 27
     - 3.57
     - 1.4618
     - 0.1575
     - 0.3923
   * - slow_125C
     - 125
     - 3.23
     - 1.3280
     - 0.2135
     - 0.3473
   * - slow_125C
     - 125
     - 3.57
     - 1.6120
     - 0.2997
     - 0.4204

Reverse VEB and forward VBC meet their rows in every run. The largest forward VBC is 0.4247 V on the replica's on pull-down XQPL of ``ecl_vtt`` just after the VCC ramp, while VTT overshoots (typical, -40 °C, 3.23 V), and next 0.4233 V on the follower XQFOL1 of ``ecl_bias`` at the end of the ramp, where VTT still lags and the sense resistor drops more (typical, 125 °C, 3.57 V). The largest reverse VEB is 0.3333 V on XQCA of ``ecl_bias`` (typical, 125 °C, 3.57 V).

The conventional buffers stay inside every limit. Their largest VCE is 1.5861 V on the source XQS of ``ecl_buf_conv_p3`` with its input high (typical, 125 °C, 3.57 V; 1.5811 V on the slow corner), their largest reverse VEB 0.2013 V on the switch XQA of the same cell, and their largest forward VBC 0.3217 V on its cascode XKA (typical, -40 °C, 3.57 V). These figures were read from the runs of the whole sign-off by the stress module's own functions, with the table restricted to the buffers' rows, before the sink loop of ``ecl_bias`` was added, and were not read again.

VCE misses its row at 3.57 V and 125 °C on both corners: 1.6120 V (slow) and 1.6022 V (typical), both on the shunt of ``ecl_vtt`` 1 ns after the VTT load steps from 0 to 12 mA. The shunt answers the 1 ns edge like a diode until the loop takes over, so VTT rises by about 160 mV and returns within about 50 ns. More decoupling does not change this much: 2 and 4 pF added from VTT to VEE gave 1.6335 and 1.6332 V on the schematic of an earlier design (``signoff sim`` on copies of the deck with the capacitor added, runs ``build/signoff/lead2.sim.stress`` and ``build/signoff/lead4.sim.stress``), and the design review found 1.624 V with 100 pF (finding 29). At the other points the largest VCE is on the sink XQSINK of ``ecl_bias`` at the load steps, up to 1.5285 V (slow, -40 °C, 3.57 V), VREF - VTT with the dip of VTT. The load of a row changes with VCC and temperature, far more slowly than 1 ns, but the step stays in the bench and the miss is listed. Every run above 1.4 V also misses the stretch row.

Before the sink loop, ``ecl_bias`` alone, with the ideal VTT source that the bias bench used before ``ecl_vtt`` existed, gave 1.4052 V, 0.3279 V and 0.2034 V for the three figures, within 0.6 mV (VCE) and 1.9 mV (VBC) of its schematic. Its extracted reverse VEB of 0.07 to 0.12 V on XQSW early in the ramp, against at most 0.016 V on the schematic, came from 2.85 fF of wiring from ``level`` to ``rail`` while both HBTs of that branch were off.

Second power-up bench
---------------------

The repower bench holds every HBT of a small block to 1.6 V collector to emitter from the start of each rise of VCC that follows a power-down or a brown-out (``repower.vce_max_v``, row ``repower_vce``). The block is the extracted ``ecl_bias`` and ``ecl_vtt`` on shared VCC, VEE, VTT, VREF and VCS with 2 pF on VTT, and three extracted buffers. An ``ecl_buf_conv_p3`` has A held 0.85 V below VCC (never below 0 V). Its Y drives an ``ecl_buf_conv_p1`` with 0.3 pF on that cell's Y, and its Y_N drives a second ``ecl_buf_conv_p3``.

.. list-table::
   :header-rows: 1

   * - window
     - VCC before the window
     - rise
   * - ``first``
     - every node at 0 V (``uic``), VCC at 0.4 % of ``{vdd}``
     - 100 ns
   * - ``brownout``
     - ``{vdd}`` to 2.0 V in 50 ns, 200 ns at 2.0 V
     - 50 ns
   * - ``off300ns_rise50ns``
     - ``{vdd}`` to 0 V in 10 µs, 0.3 µs at 0 V
     - 50 ns
   * - ``off2us_rise50ns``
     - the same, 2 µs at 0 V
     - 50 ns
   * - ``off20us_rise50ns``
     - the same, 20 µs at 0 V
     - 50 ns
   * - ``off2us_rise200ns``
     - the same, 2 µs at 0 V
     - 200 ns
   * - ``off20us_rise200ns``
     - the same, 20 µs at 0 V
     - 200 ns

The cases follow one another in one transient. Each starts 3 µs after the end of the rise before it, from the settled state at ``{vdd}``. A window runs from the start of its rise to the start of the next case. The row takes the largest VCE over every window but the first, and the post script (``python3 -m ecl.repower post benches/repower.sp``) also prints the first power-up's figure as ``vce_first_v`` and, for each window, the worst device with the time, VCC, VREF and VTT of its peak. The largest step is 20 ns, and a pacing source (``vpace``, loaded by 1 kΩ) puts a breakpoint every 1 ns from 5 ns before each rise (before the fall, for the brown-out) to 500 ns after its end. With a largest step of 2 to 5 ns and no pacing, ngspice stopped at a second rise with a time step too small at some corners (trouble in the output follower XFN of the second ``_p3``). A test runs the paced deck and one with a 1 ns largest step and no pacing through the brown-out and the 0.3 µs power-down at the fast corner, 125 °C and 3.57 V, and holds the two within 5 mV.

The sign-off runs the bench at its two corners, at -40, 27 and 125 °C and at 3.23 and 3.57 V. ``make repower-fast`` (part of ``make test``) runs the same deck at the fast corner (``ff`` with ``bcs`` HBT, resistor and capacitor models) at the same six points on the extracted netlists, writes ``build/repower/fast.json`` and fails when a point exceeds 1.6 V or a run fails. ``$PYTHON_EXE -m ecl.repower deck benches/repower.sp`` generates the deck from the extracted netlists, with the same HBT table as the stress deck, and ``make test`` compares the committed deck with a fresh generation.

The runs below are those of ``signoff run signoff/ecl.toml`` (``build/signoff/ecl/spec/repower/CORNER_temp_T_vdd_V``) and of ``make repower-fast`` (``build/spice/repower_fast_T_V``), on the extracted netlists. The first power-up is the 100 ns ramp from 0 V, which the row leaves out. The row holds at every point, and the largest VCE after a second rise is 1.5734 V, on the sink XQSINK of ``ecl_bias`` at the return from the brown-out (fast, 125 °C, 3.57 V), when VCC is back at its value and VTT still lies 0.35 V below its final value.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC - VEE (V)
     - first power-up (V)
     - second power-ups (V)
     - worst case
     - device
   * - typ_27C
     - -40
     - 3.23
     - 1.4282
     - 1.4923
     - ``off20us_rise50ns``
     - XQD of ``ecl_vtt``
   * - typ_27C
     - -40
     - 3.57
     - 1.4612
     - 1.5342
     - ``off2us_rise50ns``
     - shunt of ``ecl_vtt``
   * - typ_27C
     - 27
     - 3.23
     - 1.3457
     - 1.4053
     - ``off20us_rise50ns``
     - shunt of ``ecl_vtt``
   * - typ_27C
     - 27
     - 3.57
     - 1.3780
     - 1.4250
     - ``off2us_rise50ns``
     - shunt of ``ecl_vtt``
   * - typ_27C
     - 125
     - 3.23
     - 1.2366
     - 1.3217
     - ``brownout``
     - XQSINK of ``ecl_bias``
   * - typ_27C
     - 125
     - 3.57
     - 1.4898
     - 1.5635
     - ``brownout``
     - XQSINK of ``ecl_bias``
   * - slow_125C
     - -40
     - 3.23
     - 1.4373
     - 1.5176
     - ``off2us_rise50ns``
     - XQD of ``ecl_vtt``
   * - slow_125C
     - -40
     - 3.57
     - 1.4667
     - 1.5618
     - ``off20us_rise50ns``
     - shunt of ``ecl_vtt``
   * - slow_125C
     - 27
     - 3.23
     - 1.3495
     - 1.4320
     - ``off2us_rise50ns``
     - shunt of ``ecl_vtt``
   * - slow_125C
     - 27
     - 3.57
     - 1.3828
     - 1.4572
     - ``off2us_rise50ns``
     - shunt of ``ecl_vtt``
   * - slow_125C
     - 125
     - 3.23
     - 1.2261
     - 1.3027
     - ``brownout``
     - XQSINK of ``ecl_bias``
   * - slow_125C
     - 125
     - 3.57
     - 1.4825
     - 1.5431
     - ``brownout``
     - XQSINK of ``ecl_bias``
   * - fast
     - -40
     - 3.23
     - 1.4248
     - 1.4673
     - ``off2us_rise50ns``
     - shunt of ``ecl_vtt``
   * - fast
     - -40
     - 3.57
     - 1.4567
     - 1.5033
     - ``off2us_rise50ns``
     - shunt of ``ecl_vtt``
   * - fast
     - 27
     - 3.23
     - 1.3422
     - 1.3772
     - ``off2us_rise50ns``
     - shunt of ``ecl_vtt``
   * - fast
     - 27
     - 3.57
     - 1.3736
     - 1.4358
     - ``brownout``
     - XQSINK of ``ecl_bias``
   * - fast
     - 125
     - 3.23
     - 1.2667
     - 1.3339
     - ``brownout``
     - XQSINK of ``ecl_bias``
   * - fast
     - 125
     - 3.57
     - 1.5131
     - 1.5734
     - ``brownout``
     - XQSINK of ``ecl_bias``

``ecl_vtt`` discharges ``sb`` with VCC through XRBLEED (``doc/vtt.rst``), so after a power-down the shunt turns on only once VTT is up, as in the first power-up. VTT then overshoots its final value at the end of a 50 ns rise, which puts the largest VCE on the shunt or on XQD at -40 and 27 °C (up to 1.5618 V on the shunt, slow, -40 °C, 3.57 V). At 125 °C the brown-out is the worst case. At 2.0 V the loop holds the Miller capacitor about 0.44 V above its voltage at the full supply (fast, 125 °C, 3.57 V), so on the return VTT follows VCC more slowly than VREF.
