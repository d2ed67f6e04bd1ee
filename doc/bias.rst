Bias cell ecl_bias
==================

``ecl_bias`` makes VREF and VCS for the row tracks. VREF comes from a replica of the cross-coupled output stage at the design point (``tech/design.toml``, table ``apd.p1``) and sits on the mid-swing of the levels settled within a cycle, following them with temperature. VCS is one replica VBE above VEE plus a nearly flat drop of 0.1 V, so every current source of the library carries the design point's tail current with its emitter resistor dropping that flat voltage. While VCC rises from 0 V, a clamp holds VCS down to what the room of a series-gated stack allows, so no current source saturates during power-up and none is left without VCS once its stack can conduct. Both outputs have local feedback around their followers, so that they hold against the kick-back of 16 gates switching together from a few tens of MHz up. The schematic is ``cdl/ecl_bias.cdl``, written by hand.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VCC
     - supply
     - 3.4 V ± 5 %
   * - VEE
     - supply
     - 0 V, bulk of every device
   * - VTT
     - input
     - termination rail made by ``ecl_vtt``, into which the replica followers sink
   * - VREF
     - output
     - reference of single-ended inputs, VCC - 0.937 V at 27 °C
   * - VCS
     - output
     - base voltage of every current source, VEE + 0.877 V at 27 °C

The figures in the port table are those of the typical corner at 3.4 V (run ``build/spice/bias_typical_27_3p4``).

Layout
------

The cell is 216.00 µm wide (450 sites) and 22.68 µm high, 4898.9 µm² (``ecl_bias.area_um2``). It is drawn in four groups, each with its HBTs in the three tiers of the row template and its resistors side by side beside them, so that the wiring of each group stays within it: the VCS followers with their load, the rail with the replica source and the clamp, the VREF replica, and the VREF followers with their sense resistors, termination and sink. The seven cap_cmim lie over the devices, each near the nets it joins. Every wire, via and resistor contact carries its worst current (both corners, -40 to 125 °C, 3.23 to 3.57 V, 16 gates at 3 mW on the tracks, with a 25 % margin) within the current-density table of the row template, and a test holds the drawn wiring to that table. The 1.90 mA of the followers runs on a 2.4 µm bus of their own to XRTERM, XRMIR and XQSINK, so the 0.6 µm VREF track carries only the gates' base current. The same 1.90 mA enters the 2.4 µm VTT track, within its 2.4 mA. ``layout/ecl_bias.py`` draws it, and ``make gds lef`` builds ``build/gds/ecl_bias.gds`` and the LEF.

.. figure:: images/ecl_bias.png

   Layout of ``ecl_bias``, made by ``$PYTHON_EXE doc/picture.py build/gds/ecl_bias.gds doc/images/ecl_bias.png``.

Circuit
-------

VCS is built in three steps. A three-diode rail (``rail``) is fed from VCC through XRFEED. From that rail XRTOP1 and XRTOP2 feed a diode pair and a flat-drop resistor, XQTOP, XQREP and XRFLAT. XQREP and XRFLAT are a replica of a 1.0 mW current source (one emitter at 65 µA, 1538 Ω), so its base node ``vcsi`` is the VCS that the library needs. Because the current in XRTOP1 and XRTOP2 is set by one VBE of the rail against the diode path below it, the flat drop depends only weakly on VCC. The output followers XQOUT and XQOUT2 (five emitters) have their base one diode above ``vcsi``. Their load is XQLOAD with XRLOAD, a four-emitter copy of the replica source, and XRBLEED, about five replica currents in all, so the followers run at the density of XQTOP and VCS equals ``vcsi``.

XQLOAD is a diode at DC through XRLB. Above a few tens of MHz, XCLB drives its base from the follower collector ``vcsc``, where XROUT turns any change of the follower current into a voltage, so XQLOAD sinks more current while VCS rises and less while it falls. XCLOAD bypasses XRLOAD at those frequencies, and XCVCSB holds the base of the followers to VEE, so that VCS does not follow its own kick-back through them.

The follower collector is fed through the diode XQODIO and XROUT. While the clamp holds VCS low the follower carries little current, and the diode keeps it below 1.6 V collector to emitter. XRBYP1 and XRBYP2 bypass the diode at very low current, because at VCC near 1 V the diode drop alone would saturate the follower. XRBLEED keeps enough current in the follower during the ramp for the diode to conduct.

VREF is built like the reference side of a gate. XQSRC with XRSRC is the current source of four 1.0 mW gates, biased from VCS, so it carries four times the design point's tail current at every corner and temperature. That current flows through XRLEVEL (a quarter of the gate's level resistor), the switch XQSW with its base on VREF, the cascode XQCAS with its base at VCC, and XRHALF, an eighth of the gate's collector resistor, so the node ``half`` sits half a collector swing below VCC at a quarter of the impedance of a single replica. XCHALF holds ``half`` to VCC at high frequency. The followers XQFOL1 to XQFOL4 (16 emitters) drive VREF and give their current to XRTERM, the termination to VTT, to XRMIR with the diode XQMD, and to the sink XQSINK, which mirrors XQMD four times. XRMIR and XRTERM both carry a current set by VREF - VTT, so the follower current tracks the termination of a gate. The followers carry about 107 µA an emitter at 27 °C, which puts VCC - VREF within 1 mV of the design point's settled mid-swing, 0.9382 V.

Each follower has its own collector resistor, XRSENSE1 to XRSENSE4. When a gate returns charge to VREF, the follower current falls and the collector of XQFOL1 rises, and XCSINK carries that step to the base of XQSINK, whose DC bias comes through XRBIAS. XQSINK then sinks the charge. At 125 °C on the slow corner and 3.23 V the loop lowers the output impedance of VREF from about 65 Ω to 13 to 14 Ω between 0.1 and 6 GHz (19 Ω at 10 GHz), and the driven load that of VCS from 120 to 270 Ω to 26 to 70 Ω (AC runs of the schematic with the extracted ``ecl_vtt``, not kept). The sense resistors are as large as the forward base-collector bias of the followers allows at the end of the VCC ramp, where VTT still lags and the followers carry more than their DC current (0.420 V at most against 0.45 V, runs ``build/spice/bias_ramp_*_100ns``). At DC the followers see at most 0.20 V.

The ramp clamp compares ``vcsb``, the base node of the VCS followers, with ``cref``. XQCM with XRCM1 and XRCM2 multiplies its VBE by about 1.5 and hangs ``cref`` that far below VCC, with XRCB drawing its current. XQCA (diode-connected, from ``vcsb``) and XQCB (base on ``cref``, collector through the diode XQCD) share the tail XRCT. At the full supply ``cref`` lies well above ``vcsb`` and XQCB carries the tail. While VCC rises, ``cref`` is the lower of the two, XQCA takes the tail current from ``vcsb`` and holds it at ``cref``, so VCS follows VCC about 1.5 VBE plus one follower VBE below it, which is the room of a latch stack (data level, level-2 follower, clock switch). At VCC below about 2 V, XQCA and XRCT alone hold ``vcsb`` near one VBE above VEE, so VCS stays at a few hundred millivolts while the stacks have no room at all (0.36 V at VCC = 2.0 V on the slow corner at -40 °C, run ``build/spice/bias_ramp_slow_m40_3p23_100ns`` below). XCREF holds VREF to VCC and XCCS holds VCS to VEE at the highest frequencies.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - size
     - value at res_typ
   * - XRFEED
     - feed of the three-diode rail
     - rppd 1 × 17.91 µm
     - 4.70 kΩ
   * - XQRAIL1, XQRAIL2, XQRAIL3
     - three-diode rail
     - npn13G2, Nx = 1 each
     -
   * - XRTOP1, XRTOP2
     - set the replica current from the rail
     - rppd 0.5 × 10.85 µm each
     - 5.72 kΩ each
   * - XQTOP
     - diode matching the VBE of the VCS followers
     - npn13G2, Nx = 1
     -
   * - XQREP
     - replica of a current source (VBE)
     - npn13G2, Nx = 1
     -
   * - XRFLAT
     - replica of a source emitter resistor (flat drop)
     - rppd 1 × 5.68 µm
     - 1538 Ω
   * - XQOUT, XQOUT2
     - VCS followers
     - npn13G2, Nx = 4 and Nx = 1
     -
   * - XQODIO
     - collector diode of the followers (VCE limit during the ramp)
     - npn13G2, Nx = 1
     -
   * - XRBYP1, XRBYP2
     - bypass of XQODIO at low current
     - rppd 0.5 × 18.80 µm each
     - 9.80 kΩ each
   * - XROUT
     - collector resistor of the followers (VCE limit)
     - rppd 1.35 × 10.165 µm
     - 2.00 kΩ
   * - XQLOAD
     - load of the followers, copy of the replica source, driven from ``vcsc``
     - npn13G2, Nx = 4
     -
   * - XRLB
     - DC bias of the XQLOAD base from VCS
     - rppd 0.5 × 3.62 µm
     - 2.00 kΩ
   * - XCLB
     - drive of the XQLOAD base from ``vcsc``
     - cap_cmim 18.5 × 18 µm
     - about 0.5 pF
   * - XRLOAD
     - emitter resistor of XQLOAD
     - rppd 2 × 2.70 µm
     - 385 Ω
   * - XCLOAD
     - bypass of XRLOAD
     - cap_cmim 37 × 18 µm
     - about 1.0 pF
   * - XRBLEED
     - bleed of the followers
     - rppd 0.5 × 18.80 µm
     - 9.80 kΩ
   * - XCCS
     - VCS decoupling to VEE
     - cap_cmim 10 × 10 µm
     - about 150 fF
   * - XCVCSB
     - holds the base of the VCS followers to VEE
     - cap_cmim 18.5 × 18 µm
     - about 0.5 pF
   * - XQCM
     - VBE multiplier of the clamp reference
     - npn13G2, Nx = 1
     -
   * - XRCM1, XRCM2
     - its ratio
     - rppd 0.5 × 9.20 µm, 0.5 × 18.80 µm
     - 4.87 kΩ, 9.80 kΩ
   * - XRCB
     - current of the clamp reference
     - rppd 1 × 37.65 µm
     - 9.80 kΩ
   * - XQCA, XQCB
     - clamp pair
     - npn13G2, Nx = 1 each
     -
   * - XQCD
     - collector diode of XQCB (VCE limit)
     - npn13G2, Nx = 1
     -
   * - XRCT
     - clamp tail
     - rppd 1 × 22.935 µm
     - 6.00 kΩ
   * - XQSRC
     - replica switch current, four 1.0 mW sources
     - npn13G2, Nx = 4
     -
   * - XRSRC
     - its emitter resistor
     - rppd 4 × 5.655 µm
     - 385 Ω
   * - XRLEVEL
     - level resistor of four 1.0 mW gates
     - rppd 2 × 17.525 µm
     - 2.31 kΩ
   * - XQSW
     - reference switch, base on VREF
     - npn13G2, Nx = 4
     -
   * - XQCAS
     - cascode, base at VCC
     - npn13G2, Nx = 4
     -
   * - XRHALF
     - half of the collector resistor of four gates
     - rppd 4 × 8.325 µm
     - 558 Ω
   * - XCHALF
     - holds ``half`` to VCC
     - cap_cmim 37 × 18 µm
     - about 1.0 pF
   * - XQFOL1 to XQFOL4
     - replica followers, VREF
     - npn13G2, Nx = 4 each
     -
   * - XRSENSE1 to XRSENSE4
     - collector resistors of the followers, sense of their current
     - rppd 2 × 7.88 µm each
     - 1.06 kΩ each
   * - XRTERM
     - termination of the replica followers to VTT
     - rppd 1.4 × 16.92 µm
     - 3.18 kΩ
   * - XRMIR
     - feed of the sink mirror from VREF
     - rppd 2 × 16.00 µm
     - 2.11 kΩ
   * - XQMD
     - diode of the sink mirror, emitter on VTT
     - npn13G2, Nx = 1
     -
   * - XRBIAS
     - DC bias of the sink base from XQMD
     - rppd 0.5 × 3.62 µm
     - 2.00 kΩ
   * - XQSINK
     - sink on VREF, emitter on VTT
     - npn13G2, Nx = 4
     -
   * - XCSINK
     - drive of the sink base from the collector of XQFOL1
     - cap_cmim 37 × 18 µm
     - about 1.0 pF
   * - XCREF
     - VREF decoupling to VCC
     - cap_cmim 10 × 10 µm
     - about 150 fF

The cell has 22 npn13G2 (52 emitters), 24 rppd and 7 cap_cmim. Every npn13G2 and rppd has its bulk on VEE. Resistor values follow the kit's rppd model (260 Ω/sq at res_typ, 35 Ω·µm at each end). ``tests/test_bias.py`` holds XRHALF, XRSRC, XRFLAT, XRLOAD and XRLEVEL to the design point in ``tech/design.toml``, the replica ones at four gates. The cell draws 2.99 mA from VCC at 3.4 V and 27 °C on the typical corner, of which 1.71 mA ends in VTT, and 2.42 to 3.24 mA over all corners, temperatures and supplies (runs of the sweep below).

VTT in the benches
------------------

VTT is an input of ``ecl_bias``. It comes from ``ecl_vtt`` (``doc/vtt.rst``), which the bias bench, ``benches/bias_sweep.py`` and ``benches/bias_ramp.py`` now instantiate beside ``ecl_bias``. The figures of the sections below were made before ``ecl_vtt`` existed, with an ideal source at the design point's VCC - VTT of 2.2998 V at 27 °C, falling 2.092 mV/°C and held at 0 V while VCC was below that difference, unless a run says otherwise. On the extracted cells at 3.4 V, VCC - VREF with ``ecl_vtt`` and the present layout lies within 1.3 mV of the figures with the ideal source at both corners and -40, 27 and 125 °C (runs ``build/signoff/ecl/spec/bias/CORNER_temp_T_vdd_3.4`` of ``signoff run signoff/ecl.toml``, against the table of the comparison twin below).

The decks take every design-point value from ``benches/design_point.inc``, a list of ``.param`` lines that ``python -m ecl.design spice benches/design_point.inc`` writes from ``tech/design.toml``. ``tests/test_design.py`` compares the committed file with a fresh generation.

Bias bench
----------

``benches/bias.sp`` is the sign-off deck of the bench ``bias``. It instantiates ``ecl_bias`` with a load of 16 gates at 3.0 mW (table ``apd.p3``) on VREF and VCS (input, reference and source devices of each gate, merged by ``m``, with the reference collectors at a cascode level and the level resistors in place). The gate inputs sit 150 mV either side of the design point's VREF at each temperature. It prints these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - vref_v, vref_below_vcc_v, vcs_v, vcs_flat_drop_v, vtt_v
     - DC values at the corner (the flat drop is the voltage across XRFLAT)
   * - supply_ma, vtt_sink_ma
     - current of ``ecl_bias`` from VCC and into VTT
   * - starts
     - 1 when VREF, VCS and VTT each stay within 1 % of their DC value from some time before 1 µs until 1.19 µs, after VCC ramps from 0 V in 100 ns, else 0
   * - vref_settle_ns, vcs_settle_ns, vtt_settle_ns
     - last time before 1.19 µs at which each was outside that band
   * - vref_load_mv
     - step of VREF when the 16 reference devices turn off
   * - vref_kick_fast_mv, vcs_kick_fast_mv
     - largest deviation after the inputs of all 16 gates rise together by 300 mV in 50 ps
   * - vref_kick_slow_mv, vcs_kick_slow_mv
     - the same for a fall in 200 ps
   * - vref_tempco_uv_per_c
     - VREF slope from -40 °C to 125 °C, from two more DC sweeps inside the deck at those temperatures (``option temp``), whatever the corner's temperature

The DC values are the last point of a sweep of VCC from 0 V, because a plain operating point from zero failed to converge at some corners (self-heating of the HBTs), and the start-up transient begins from the unpowered state (``uic``).

Results
-------

The table below comes from ``benches/bias_sweep.py``, which runs ``benches/bias.sp`` on the schematic (runs ``build/spice/bias_CORNER_TEMPERATURE_VCC``) and one cross-coupled 1.0 mW stage at the design point, fed by the cell, with its input 150 mV above VREF and a load of three gate inputs on each output (runs ``build/spice/bias_gate_CORNER_TEMPERATURE_VCC``). The swing is the DC swing of that stage. The DC offset is VREF less the stage's DC mid-swing, and the settled offset is VREF less the design point's settled mid-swing at that temperature (``vref_below_vcc_v_27c`` and ``vref_slope_mv_per_c``), both over the swing.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC (V)
     - VCC - VREF (V)
     - VCS (V)
     - flat drop (mV)
     - swing (mV)
     - DC offset (%)
     - settled offset (%)
     - supply (mA)
   * - typical
     - -40
     - 3.23
     - 1.0023
     - 0.9443
     - 101.8
     - 301.2
     - -0.3
     - +0.6
     - 2.97
   * - typical
     - -40
     - 3.40
     - 1.0073
     - 0.9478
     - 104.5
     - 309.7
     - -0.3
     - -1.0
     - 3.11
   * - typical
     - -40
     - 3.57
     - 1.0112
     - 0.9505
     - 106.5
     - 316.5
     - -0.3
     - -2.2
     - 3.24
   * - typical
     - 27
     - 3.23
     - 0.9328
     - 0.8737
     - 98.3
     - 293.3
     - +0.1
     - +1.8
     - 2.86
   * - typical
     - 27
     - 3.40
     - 0.9374
     - 0.8770
     - 100.6
     - 300.9
     - +0.1
     - +0.2
     - 2.99
   * - typical
     - 27
     - 3.57
     - 0.9415
     - 0.8799
     - 102.6
     - 307.6
     - +0.1
     - -1.1
     - 3.12
   * - typical
     - 125
     - 3.23
     - 0.8222
     - 0.7616
     - 93.3
     - 279.1
     - +0.8
     - +7.0
     - 2.73
   * - typical
     - 125
     - 3.40
     - 0.8270
     - 0.7650
     - 95.5
     - 286.3
     - +0.8
     - +5.1
     - 2.86
   * - typical
     - 125
     - 3.57
     - 0.8318
     - 0.7684
     - 97.7
     - 293.5
     - +0.9
     - +3.4
     - 2.99
   * - slow
     - -40
     - 3.23
     - 1.0062
     - 0.9484
     - 101.5
     - 300.9
     - -0.1
     - -0.7
     - 2.65
   * - slow
     - -40
     - 3.40
     - 1.0115
     - 0.9521
     - 104.4
     - 310.1
     - -0.1
     - -2.4
     - 2.78
   * - slow
     - -40
     - 3.57
     - 1.0155
     - 0.9549
     - 106.5
     - 317.1
     - -0.1
     - -3.6
     - 2.90
   * - slow
     - 27
     - 3.23
     - 0.9376
     - 0.8790
     - 98.1
     - 292.9
     - +0.4
     - +0.2
     - 2.54
   * - slow
     - 27
     - 3.40
     - 0.9423
     - 0.8824
     - 100.5
     - 300.6
     - +0.4
     - -1.4
     - 2.66
   * - slow
     - 27
     - 3.57
     - 0.9464
     - 0.8853
     - 102.6
     - 307.5
     - +0.4
     - -2.7
     - 2.78
   * - slow
     - 125
     - 3.23
     - 0.8279
     - 0.7683
     - 93.0
     - 277.8
     - +1.3
     - +5.0
     - 2.42
   * - slow
     - 125
     - 3.40
     - 0.8327
     - 0.7718
     - 95.3
     - 285.1
     - +1.3
     - +3.2
     - 2.54
   * - slow
     - 125
     - 3.57
     - 0.8374
     - 0.7752
     - 97.5
     - 292.3
     - +1.3
     - +1.5
     - 2.65

Slopes from -40 °C to 125 °C. The first VREF column is the deck's ``vref_tempco_uv_per_c`` in the 27 °C run, the second the slope between the separate -40 °C and 125 °C runs of the sweep.

.. list-table::
   :header-rows: 1

   * - corner
     - VCC (V)
     - VREF, deck (mV/°C)
     - VREF, sweep (mV/°C)
     - DC mid-swing of the stage (mV/°C)
     - VCS (mV/°C)
     - flat drop (µV/°C)
   * - typical
     - 3.23
     - 1.092
     - 1.092
     - 1.069
     - -1.107
     - -52
   * - typical
     - 3.40
     - 1.093
     - 1.093
     - 1.069
     - -1.108
     - -54
   * - typical
     - 3.57
     - 1.088
     - 1.088
     - 1.064
     - -1.104
     - -54
   * - slow
     - 3.23
     - 1.081
     - 1.081
     - 1.053
     - -1.091
     - -51
   * - slow
     - 3.40
     - 1.084
     - 1.084
     - 1.055
     - -1.093
     - -55
   * - slow
     - 3.57
     - 1.080
     - 1.080
     - 1.051
     - -1.090
     - -55

VREF stays within 1.3 % of the swing of the stage's DC mid-swing at every corner, temperature and supply, and within -3.6 % to +7.0 % of the design point's settled mid-swing. The largest settled offset (typical corner, 125 °C, 3.23 V) comes from the VREF slope, 1.07 to 1.09 mV/°C against the design point's 0.985 mV/°C, and from the supply, because the design point gives the settled mid-swing at 3.4 V only. The DC swing of the stage stays between 277.8 and 317.1 mV, and the flat drop between 93.0 and 106.5 mV, highest at -40 °C and 3.57 V.

As a hand check, ``tests/test_bias.py`` computes the VBE of the replica follower at its measured current (106.6 µA an emitter, the current into VTT over the 16 emitters) at -40 °C and 125 °C from the model card's saturation current, emission coefficient and its slope, activation energy and saturation-current exponent. The resulting VREF slope, 997 µV/°C, is within 15 % of the 1093 µV/°C of the deck on the typical corner at 27 °C and 3.4 V (run ``build/spice/bias_typical_27_3p4``). Before the sink loop the gap was 8 %, most of it from the flat drop, which falls about 54 µV/°C and lowers the drop across XRHALF at 125 °C. The rest of the present 10 % was not separated by a run.

Sign-off
--------

``signoff run signoff/ecl.toml`` passes drc, lvs (53 devices and 5 ports), pex, lef, original and rebuilt for ``ecl_bias``. Abutment passes every rule on the sign-off's test array, the kit's recommended count of 4000 npn13G2 emitters per chip (npn13G2.bR) included since ``ecl_vtt`` grew to 249.12 µm. That count belongs to a whole chip, so a block with many ``ecl_bias`` and ``ecl_vtt`` must still be held to it. On the extracted netlist, ``bias_start`` is 1 at both corners, -40, 27 and 125 °C and 3.23, 3.4 and 3.57 V (18 runs, ``build/signoff/ecl/spec/bias``), and ``vref_tempco`` is 1081.2 and 1093.1 µV/°C on the slow and typical corners. The extracted DC values of VREF and VCS equal the schematic ones within 0.21 mV. VCS enters its 1 % band between 88 and 97 ns after the start of the ramp, VREF between 98 and 163 ns and VTT between 82 and 353 ns, and each stays there. VTT settles last. ``ecl_bias`` now gives it 1.3 to 1.9 mA (schematic sweep), against 0.86 mA on the typical corner at 27 °C before the sink loop, and no run has separated how much of the later settling that causes. A variant with 20 nF added on VCS (run ``build/spice/test_bias_late``, made by ``tests/test_bias.py``) is still outside the band at the end of the window and gives ``starts = 0``.

Start-up and the VCC ramp
-------------------------

``benches/bias_ramp.py`` ramps VCC from 0 V in 100 ns with ``ecl_bias`` (from its CDL) feeding a 1.0 mW cross-coupled buffer and a series-gated latch at the design point (source with 0.1 V emitter drop, clock pair driven by level-2 followers with diodes in their collectors, data and hold pairs with cascodes, 0.3 pF on each output). The data and clock inputs follow VCC at the design point's levels, half a collector swing either side of VREF, with the clock high. It records every HBT of the cell and of the stack and reports the worst of each over the whole run (runs ``build/spice/bias_ramp_CORNER_TEMPERATURE_VCC_100ns``).

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC (V)
     - latch source, forward VBC (V) at VCC
     - buffer source, forward VBC (V)
     - buffer source, VCE (V)
     - cell, forward VBC (V)
     - cell, VCE (V)
   * - typical
     - -40
     - 3.23
     - 0.391 at 2.93 V
     - 0.059
     - 1.271
     - 0.209 (XQFOL1)
     - 1.431 (XQSINK)
   * - typical
     - -40
     - 3.57
     - 0.393 at 2.92 V
     - 0.063
     - 1.272
     - 0.226 (XQFOL1)
     - 1.463 (XQSINK)
   * - typical
     - 27
     - 3.23
     - 0.347 at 2.71 V
     - 0.057
     - 1.165
     - 0.183 (XQFOL1)
     - 1.348 (XQSINK)
   * - typical
     - 27
     - 3.57
     - 0.346 at 2.71 V
     - 0.060
     - 1.302
     - 0.305 (XQFOL1)
     - 1.379 (XQSINK)
   * - typical
     - 125
     - 3.23
     - 0.288 at 2.26 V
     - 0.053
     - 1.234
     - 0.280 (XQFOL1)
     - 1.230 (XQSINK)
   * - typical
     - 125
     - 3.57
     - 0.285 at 2.24 V
     - 0.055
     - 1.539
     - 0.420 (XQFOL1)
     - 1.476 (XQSINK)
   * - slow
     - -40
     - 3.23
     - 0.387 at 2.93 V
     - 0.061
     - 1.280
     - 0.172 (XQOUT)
     - 1.309 (XQSINK)
   * - slow
     - -40
     - 3.57
     - 0.388 at 2.96 V
     - 0.063
     - 1.280
     - 0.212 (XQFOL1)
     - 1.468 (XQSINK)
   * - slow
     - 27
     - 3.23
     - 0.341 at 2.68 V
     - 0.058
     - 1.178
     - 0.169 (XQFOL1)
     - 1.352 (XQSINK)
   * - slow
     - 27
     - 3.57
     - 0.339 at 2.74 V
     - 0.060
     - 1.299
     - 0.273 (XQFOL1)
     - 1.384 (XQSINK)
   * - slow
     - 125
     - 3.23
     - 0.279 at 2.29 V
     - 0.053
     - 1.232
     - 0.256 (XQFOL1)
     - 1.225 (XQSINK)
   * - slow
     - 125
     - 3.57
     - 0.276 at 2.31 V
     - 0.054
     - 1.537
     - 0.396 (XQFOL1)
     - 1.444 (XQSINK)

The latch source stays below 0.393 V of forward base-collector bias during the ramp, at VCC between 2.2 and 3.0 V, against 0.45 V. With a 2 µs ramp the worst is 0.400 V (runs ``build/spice/bias_ramp_CORNER_TEMPERATURE_VCC_2000ns``). With the clamp opened (XQCA taken off ``vcsb``), the same bench gives 0.893 V at VCC = 2.48 V on the slow corner at -40 °C and 3.23 V (run ``build/spice/test_bias_ramp_open_slow_m40_3p23_100ns``, made by ``tests/test_bias.py``), like the 0.911 V of the supply study. At the full supply the clamp lowers VCS by 0.4 mV on the slow corner at -40 °C and 3.23 V (0.9485 V against 0.9489 V in the same two runs). No HBT of the cell passes 0.420 V of forward base-collector bias (XQFOL1, whose sense resistor drops more while VTT lags the ramp) or 1.476 V collector to emitter (XQSINK) during the ramp. The buffer source reaches 1.539 V collector to emitter at 3.57 V and 125 °C on the typical corner, once the supply is up. That figure belongs to the design point's level resistor, not to the ramp.

Device voltages
---------------

``benches/bias_sweep.py`` also records the collector, base and emitter of every npn13G2 in the cell through the whole transient of the bias bench (the VCC ramp from 0 V, the DC state and the switching of the 16 load gates). Over the 18 runs the largest collector-to-emitter voltage is 1.484 V (the sink XQSINK at the end of the VCC ramp, typical corner, 125 °C, 3.57 V), below the 1.6 V limit and above the 1.4 V stretch. The largest forward base-to-collector voltage is 0.427 V (XQFOL1 at the same point, while VTT still lags and the followers carry more than their DC current), and the largest reverse emitter-to-base voltage is 0.329 V (XQCA, typical corner, 125 °C, 3.57 V). These figures cover only the devices of ``ecl_bias``. The stress bench of the library covers every cell. After a power-down or a brown-out the second power-up bench of ``doc/stress.rst`` holds the extracted cell with ``ecl_vtt`` and three buffers, and XQSINK reaches at most 1.5734 V there, at the return from the brown-out (fast corner, 125 °C, 3.57 V), because ``ecl_vtt`` discharges its drive node with VCC.

Load and fan-out
----------------

``python -m benches.bias_sweep fanout`` runs the bias bench at 3.4 V with 1, 16, 32, 64 and 128 gates at 3.0 mW on the tracks, on both corners at -40 °C and 125 °C (runs ``build/spice/bias_fanout_CORNER_TEMPERATURE_3p4_GATES``). The table gives the worst of the four runs at each count. The DC shifts are against the run with one gate. The switch current is that of the gates on VCS.

.. list-table::
   :header-rows: 1

   * - gates at 3.0 mW
     - switch current (mA)
     - VCS droop (mV)
     - VREF shift (mV)
     - VREF load step (mV)
     - VREF kick, 50 ps (mV)
     - VREF kick, 200 ps (mV)
     - VCS kick, 50 ps (mV)
   * - 16
     - 3.1
     - 1.0
     - 1.0
     - 0.12
     - 4.9 to 12
     - 1.1 to 3.2
     - 3.2 to 6.0
   * - 32
     - 6.2
     - 2.0
     - 2.1
     - 0.30
     - 9.7 to 21
     - 2.0 to 6.9
     - 5.4 to 9.0
   * - 64
     - 12.5
     - 4.0
     - 4.0
     - 0.61
     - 18 to 33
     - 4.7 to 13
     - 8.3 to 12
   * - 128
     - 25.0
     - 7.5
     - 7.5
     - 1.16
     - 32 to 47
     - 9.7 to 22
     - 12 to 15

The DC load is small. Each source draws only its base current from VCS, and each reference device its base current from VREF, so 16 gates lower VCS by 1.0 mV (1 % of the flat drop, so about 1 % of every tail current) and move VREF by 1.0 mV. The DC limit of about 2 mV on VCS, 2 % of the tail currents, is reached at 32 gates. The kick-back when the inputs of every gate switch together is 4.9 to 12 mV on VREF with 50 ps edges for 16 gates, 2 to 4 % of the swing, and 3.2 to 6.0 mV on VCS. The sink loop on VREF and the driven load on VCS hold both nets from a few tens of MHz up, and the sense resistors, which set the gain of the VREF loop, are as large as the forward base-collector bias of the followers allows during the VCC ramp (0.420 V at most against 0.45 V, runs ``build/spice/bias_ramp_*_100ns``). One ``ecl_bias`` is rated for 16 gates at 3.0 mW (3.1 mA of switch current, or 48 gates at 1.0 mW), the load of its bench and of the one-way chain bench of ``doc/conventional.rst``. The sign-off runs on the extracted netlist give 6.2 to 13.1 mV of VREF kick and 4.2 to 6.8 mV of VCS kick for 16 gates.

Misses and open items
---------------------

- On chains whose loads all switch one way the Liberty of ``ecl_buf_conv_p3`` is up to 8 % fast at slow_125C (``doc/conventional.rst``). About 2 ps of that is the kick-back that the sink loop leaves. Its gain is bounded by the forward VBC of the followers during the VCC ramp, which sets the sense resistors, and by the 2.4 µm VTT track, which carries the sink current.
- The figures above the comparison twin were made with the ideal VTT source that stood in before ``ecl_vtt``. The sign-off runs on ``ecl_vtt`` are in ``doc/vtt.rst``.
- Centring on the settled levels of a loaded chain at every corner. VREF is set on the design point's settled mid-swing at 27 °C and 3.4 V, and its slope is 0.06 to 0.09 mV/°C above the design point's.
- The replica runs at the switch current of the plain cross-coupled point (65 µA). A source at another current per emitter on the same VCS (the speed-up capacitor variant's 100 µA) sees a VBE about 11 mV higher, so its emitter resistor must drop 0.089 V rather than 0.1 V.
- Mismatch (no sampled runs).

Comparison twin ecl_bias_fixed
------------------------------

``ecl_bias_fixed`` makes VCS exactly as ``ecl_bias`` does and holds VREF_FIXED at the 27 °C value of ``ecl_bias``, VCC - 0.9382 V (``vref_below_vcc_v_27c``), at every temperature. It serves only to compare a block fed with a fixed reference against one fed with the tracking VREF. It is a block, not a row cell (LEF CLASS BLOCK), and its output has its own name and its own Metal3 height, so it can never drive the VREF track of a row. It has no VTT port. The schematic is ``cdl/ecl_bias_fixed.cdl``, written by hand, and ``layout/ecl_bias_fixed.py`` draws the layout from the tables of ``ecl/cell.py``, the module that also draws ``ecl_bias``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VCC
     - supply
     - 3.4 V ± 5 %
   * - VEE
     - supply
     - 0 V, bulk of every device
   * - VREF_FIXED
     - output
     - fixed reference, VCC - 0.938 V from -40 to 125 °C; Metal3 pin at 11.28 µm, 0.6 µm wide
   * - VCS
     - output
     - base voltage of every current source, as in ``ecl_bias``

The VCS section is that of ``ecl_bias`` device for device, from XRFEED to XCCS. The VREF replica is replaced by a flat current and one resistor. XQSRC1 to XQSRC8 (32 emitters) have their bases on VCS and share the emitter resistor XRSRC. They carry 1.0 mA, 31 µA an emitter against the 65 µA of XQREP, so their emitter drop is the flat drop plus VT·ln(2.1), 0.120 V at 27 °C. That second term rises by about 64 µV/°C and cancels the fall of the flat drop (about -54 µV/°C). The current flows through XRLEVEL, the cascode XQCAS and XRSTR, and VREF_FIXED is the collector of XQCAS, so VCC - VREF_FIXED is the source drop times XRSTR over XRSRC. Both resistors are rppd of nearly one length (11.505 and 11.53 µm), so the end resistance takes the same share of each and the ratio holds over the resistor corners. The hand value, 0.1197 V × 942.8 Ω / 120.06 Ω = 0.9402 V, lies within 0.3 % of the extracted 0.9376 V (run ``build/signoff/fix_sim_bias_fixed/spec/bias_fixed/typ_27C_temp_27.0_vdd_3.4``).

The base of XQCAS sits at ``tap``, 0.75 V below VCC at 3.4 V, from the divider XRTAP and XRTAPB1 to XRTAPB3 (90 µA). A tap of XRSTR itself would follow the source current, which stays near zero while the clamp holds VCS down during the VCC ramp, and a design run with such a tap put 2.0 V collector to emitter on the sources at -40 °C. The divider carries none of the source current, so the cascode and the sources share the supply while VCS is clamped. At DC the cascode is forward biased 0.20 to 0.23 V base to collector, and XRLEVEL (0.6 V) keeps the sources below 1.32 V collector to emitter at 3.57 V and 125 °C. XCREF (24 × 17 µm) holds VREF_FIXED to VCC against kick-back, because the node is a resistor node. Its output resistance is XRSTR, 943 Ω at res_typ. Drawing 10 µA from VREF_FIXED moves it by 9.38 mV on the typical corner at 27 °C (run ``build/spice/test_bias_fixed_rout``, made by ``tests/test_bias_fixed.py``), 938 Ω. The current of 1.0 mA is chosen for that resistance.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - size
     - value at res_typ
   * - XQSRC1 to XQSRC8
     - flat current source, base on VCS
     - npn13G2, Nx = 4 each
     -
   * - XRSRC
     - their emitter resistor
     - rppd 25.55 × 11.53 µm
     - 120.1 Ω
   * - XRLEVEL
     - level resistor (VCE limit of the sources)
     - rppd 3.25 × 7.24 µm
     - 600 Ω
   * - XQCAS
     - cascode, collector on VREF_FIXED
     - npn13G2, Nx = 2
     -
   * - XRSTR
     - from VCC to VREF_FIXED
     - rppd 3.25 × 11.505 µm
     - 943 Ω
   * - XRTAP, XRTAPB1 to XRTAPB3
     - divider for the cascode base
     - rppd 0.5 × 15.92 µm, 0.5 × 18.80 µm each
     - 8.33 kΩ, 9.80 kΩ each
   * - XCREF
     - VREF_FIXED decoupling to VCC
     - cap_cmim 24 × 17 µm
     - about 0.6 pF

The cell has 22 npn13G2 (53 emitters), 20 rppd and 2 cap_cmim, and is 169.44 µm wide and 22.68 µm high, 3842.9 µm² (``ecl_bias_fixed.area_um2``), with its wiring sized for its currents as in ``ecl_bias``. It keeps the rails, the substrate tie and the VCS track of the row template, and has no VREF or VTT track.

The bench ``benches/bias_fixed.sp`` (bench ``bias_fixed``) follows the bias bench. It loads VREF_FIXED and VCS with the same 16 gates at 3.0 mW, with their inputs 150 mV either side of VCC - 0.9382 V at every temperature, and prints ``vref_fixed_below_vcc_v`` at the corner's temperature, ``vref_fixed_cold_below_vcc_v`` and ``vref_fixed_hot_below_vcc_v`` at -40 and 125 °C, ``vref_fixed_tempco_uv_per_c`` (positive when VREF_FIXED rises with temperature), ``vcs_v``, ``supply_ma``, ``starts``, the settling times, the load step and the kick-back, with the meanings of the bias bench.

The table gives VCC - VREF of ``ecl_bias`` from the bias bench (run ``build/signoff/fix_sim_bias``, ``signoff sim build/cfg/fix_.toml bias``) beside VCC - VREF_FIXED from the twin's bench (run ``build/signoff/fix_sim_bias_fixed``, ``signoff sim build/cfg/fix_.toml bias_fixed --at temp=-40,27,125 --at vdd=3.23,3.4,3.57``), both on the extracted netlists at 3.4 V, each in the folder ``CORNER_temp_T_vdd_3.4`` of its run. The figures of ``ecl_bias`` in the table use the ideal VTT source that stood in before ``ecl_vtt``. With ``ecl_vtt`` (runs ``build/signoff/ecl/spec/bias/CORNER_temp_T_vdd_3.4``) they are 1.0068, 0.9380 and 0.8280 V on the typical corner and 1.0124, 0.9451 and 0.8372 V on the slow corner, with the wiring and resistors of the present layout.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - ecl_bias, VCC - VREF (V)
     - ecl_bias_fixed, VCC - VREF_FIXED (V)
   * - typical
     - -40
     - 1.0066
     - 0.9386
   * - typical
     - 27
     - 0.9381
     - 0.9376
   * - typical
     - 125
     - 0.8293
     - 0.9374
   * - slow
     - -40
     - 1.0121
     - 0.9380
   * - slow
     - 27
     - 0.9451
     - 0.9353
   * - slow
     - 125
     - 0.8385
     - 0.9322

The slope of VREF_FIXED from -40 to 125 °C is 7.3 µV/°C on the typical corner and 35.5 µV/°C on the slow corner at 3.4 V, against 1074.4 and 1052.5 µV/°C for VREF. A separate run at -40 °C gives the same VCC - VREF_FIXED as the deck's own sweep at -40 °C in the 27 °C run (0.93864 V in both). On the schematic (run ``build/signoff/fix_sim_bias_fixed_schematic``) the values lie within 0.7 mV of the extracted ones.

VCC - VREF_FIXED scales with the flat drop, which rises with VCC. At 27 °C on the typical corner it is 0.9164, 0.9376 and 0.9560 V at 3.23, 3.4 and 3.57 V, a change of 39.6 mV over the supply range, where VCC - VREF of ``ecl_bias`` changes by 7.0 mV (0.9344 to 0.9413 V, same runs). Over the 18 extracted runs VCC - VREF_FIXED lies between 0.9112 and 0.9578 V, and the cell draws 1.79 to 2.28 mA from VCC (2.12 mA on the typical corner at 27 °C and 3.4 V). ``starts`` is 1 in all 18 runs. VREF_FIXED enters its 1 % band between 96 and 99 ns after the start of the ramp and VCS between 83 and 98 ns. The 16 reference devices move VREF_FIXED by 2.0 to 9.5 mV when they turn off, their base current times the output resistance, largest on the slow corner at 125 °C where the gain of the HBTs is lowest. The kick-back of the 16 gates is 19 to 26 mV on VREF_FIXED with 50 ps edges and 17 to 25 mV with 200 ps edges, and 8.8 to 12.3 mV on VCS.

Design runs of the bench on the schematic and the extracted netlist with every npn13G2 recorded through the transient (ramp, DC state and switching, runs ``build/spice/fix_s_cdl_CORNER_T_VCC`` and ``build/spice/fix_s_ext_CORNER_T_VCC``, both corners, three temperatures and supplies) give at most 1.446 V collector to emitter (XQOUT of the VCS section, typical corner, 125 °C, 3.57 V, as in ``ecl_bias``), 1.436 V on the twin's own devices (XQCAS during the ramp, slow corner, -40 °C, 3.4 V) and 1.409 V on XQSRC1, 0.237 V forward base to collector (XQOUT) and 0.336 V reverse emitter to base (XQCA). These are inside the 1.6, 0.45 and 1.0 V limits, and the first three exceed the 1.4 V stretch. They come from design runs, not from the stress bench of the library.

``signoff run build/cfg/fix_.toml --only drc,lvs,pex,lef,original,abutment`` passes drc, lvs (44 devices and 4 ports), pex, lef and original for ``ecl_bias_fixed``, and drc, lvs, lef and abutment for ``ecl_bias`` as drawn through ``ecl/cell.py`` (run ``build/signoff/fix_``).
