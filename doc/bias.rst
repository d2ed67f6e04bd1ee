Bias cell ecl_bias
==================

``ecl_bias`` makes VREF and VCS for the row tracks. VREF comes from a replica of the cross-coupled output stage at the design point (``tech/design.toml``, table ``apd.p1``) and sits on the mid-swing of the levels settled within a cycle, following them with temperature. VCS is one replica VBE above VEE plus a nearly flat drop of 0.1 V, so every current source of the library carries the design point's tail current with its emitter resistor dropping that flat voltage. While VCC rises from 0 V, a clamp holds VCS down to what the room of a series-gated stack allows, so no current source saturates during power-up and none is left without VCS once its stack can conduct. The schematic is ``cdl/ecl_bias.cdl``, written by hand.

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
     - reference of single-ended inputs, VCC - 0.938 V at 27 °C
   * - VCS
     - output
     - base voltage of every current source, VEE + 0.877 V at 27 °C

The figures in the port table are those of the typical corner at 3.4 V (run ``build/spice/bias_typical_27_3p4``).

Layout
------

The cell is 106.08 µm wide (221 sites) and 22.68 µm high, 2405.9 µm² (``ecl_bias.area_um2``). It is drawn in two groups, each with its HBTs in the three tiers of the row template and its resistors side by side beside them, so that the wiring of each group stays within it, and the two cap_cmim lie over the resistors. Every wire, via and resistor contact carries its worst current (both corners, -40 to 125 °C, 3.23 to 3.57 V, 16 gates at 3 mW on the tracks, with a 25 % margin) within the current-density table of the row template, and a test holds the drawn wiring to that table. The 0.93 mA of the followers and XRTERM run on a 1.2 µm bus of their own, so the 0.6 µm VREF track carries only the gates' base current. ``layout/ecl_bias.py`` draws it, and ``make gds lef`` builds ``build/gds/ecl_bias.gds`` and the LEF.

.. figure:: images/ecl_bias.png

   Layout of ``ecl_bias``, made by ``$PYTHON_EXE doc/picture.py build/gds/ecl_bias.gds doc/images/ecl_bias.png``.

Circuit
-------

VCS is built in three steps. A three-diode rail (``rail``) is fed from VCC through XRFEED. From that rail XRTOP1 and XRTOP2 feed a diode pair and a flat-drop resistor, XQTOP, XQREP and XRFLAT. XQREP and XRFLAT are a replica of a 1.0 mW current source (one emitter at 65 µA, 1538 Ω), so its base node ``vcsi`` is the VCS that the library needs. Because the current in XRTOP1 and XRTOP2 is set by one VBE of the rail against the diode path below it, the flat drop depends only weakly on VCC. The output followers XQOUT and XQOUT2 (five emitters) have their base one diode above ``vcsi``. Their load is XQLOAD with XRLOAD, a four-emitter copy of the replica source, and XRBLEED, about five replica currents in all, so the followers run at the density of XQTOP and VCS equals ``vcsi``.

The follower collector is fed through the diode XQODIO and XROUT. While the clamp holds VCS low the follower carries little current, and the diode keeps it below 1.6 V collector to emitter. XRBYP1 and XRBYP2 bypass the diode at very low current, because at VCC near 1 V the diode drop alone would saturate the follower. XRBLEED keeps enough current in the follower during the ramp for the diode to conduct.

VREF is built like the reference side of a gate. XQSRC with XRSRC is a current source of a 1.0 mW gate, biased from VCS, so it carries the design point's tail current at every corner and temperature. That current flows through XRLEVEL (the gate's level resistor), the switch XQSW with its base on VREF, the cascode XQCAS with its base at VCC, and XRHALF, half of the gate's collector resistor, so the node ``half`` sits half a collector swing below VCC. The followers XQFOL1 and XQFOL2 (eight emitters) drive VREF and are terminated to VTT through XRTERM. XRTERM sets about 108 µA an emitter at 27 °C, which puts VCC - VREF on the design point's settled mid-swing, 0.9382 V. That current is close to the geometric mean of the design point's on and off follower currents (110.7 µA).

The ramp clamp compares ``vcsb``, the base node of the VCS followers, with ``cref``. XQCM with XRCM1 and XRCM2 multiplies its VBE by about 1.5 and hangs ``cref`` that far below VCC, with XRCB drawing its current. XQCA (diode-connected, from ``vcsb``) and XQCB (base on ``cref``, collector through the diode XQCD) share the tail XRCT. At the full supply ``cref`` lies well above ``vcsb`` and XQCB carries the tail. While VCC rises, ``cref`` is the lower of the two, XQCA takes the tail current from ``vcsb`` and holds it at ``cref``, so VCS follows VCC about 1.5 VBE plus one follower VBE below it, which is the room of a latch stack (data level, level-2 follower, clock switch). At VCC below about 2 V, XQCA and XRCT alone hold ``vcsb`` near one VBE above VEE, so VCS stays at a few hundred millivolts while the stacks have no room at all (0.36 V at VCC = 2.0 V on the slow corner at -40 °C, run ``build/spice/bias_ramp_slow_m40_3p23_100ns`` below). XCREF holds VREF to VCC and XCCS holds VCS to VEE against switching kick-back.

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
     - load of the followers, copy of the replica source
     - npn13G2, Nx = 4
     -
   * - XRLOAD
     - emitter resistor of XQLOAD
     - rppd 2 × 2.70 µm
     - 385 Ω
   * - XRBLEED
     - bleed of the followers
     - rppd 0.5 × 18.80 µm
     - 9.80 kΩ
   * - XCCS
     - VCS decoupling to VEE
     - cap_cmim 10 × 10 µm
     - about 150 fF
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
     - replica switch current, a 1.0 mW source
     - npn13G2, Nx = 1
     -
   * - XRSRC
     - its emitter resistor
     - rppd 1 × 5.68 µm
     - 1538 Ω
   * - XRLEVEL
     - level resistor of a 1.0 mW gate
     - rppd 0.5 × 17.68 µm
     - 9.23 kΩ
   * - XQSW
     - reference switch, base on VREF
     - npn13G2, Nx = 1
     -
   * - XQCAS
     - cascode, base at VCC
     - npn13G2, Nx = 1
     -
   * - XRHALF
     - half of the gate's collector resistor
     - rppd 1 × 8.36 µm
     - 2.23 kΩ
   * - XQFOL1, XQFOL2
     - replica followers, VREF
     - npn13G2, Nx = 4 each
     -
   * - XRTERM
     - termination of the replica followers to VTT
     - rppd 2.8 × 16.885 µm
     - 1.59 kΩ
   * - XCREF
     - VREF decoupling to VCC
     - cap_cmim 10 × 10 µm
     - about 150 fF

The cell has 18 npn13G2 (30 emitters), 17 rppd and 2 cap_cmim. Every npn13G2 and rppd has its bulk on VEE. Resistor values follow the kit's rppd model (260 Ω/sq at res_typ, 35 Ω·µm at each end). ``tests/test_bias.py`` holds XRHALF, XRSRC, XRFLAT, XRLOAD and XRLEVEL to the design point in ``tech/design.toml``. The cell draws 1.96 mA from VCC at 3.4 V and 27 °C on the typical corner, of which 0.86 mA ends in VTT, and 1.70 to 2.05 mA over all corners, temperatures and supplies (runs of the sweep below).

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
     - 1.0025
     - 0.9443
     - 101.8
     - 301.0
     - -0.3
     - +0.6
     - 1.88
   * - typical
     - -40
     - 3.40
     - 1.0067
     - 0.9478
     - 104.5
     - 309.9
     - -0.3
     - -0.8
     - 1.96
   * - typical
     - -40
     - 3.57
     - 1.0100
     - 0.9505
     - 106.5
     - 317.0
     - -0.4
     - -1.8
     - 2.05
   * - typical
     - 27
     - 3.23
     - 0.9345
     - 0.8737
     - 98.3
     - 292.7
     - -0.2
     - +1.3
     - 1.87
   * - typical
     - 27
     - 3.40
     - 0.9382
     - 0.8770
     - 100.6
     - 300.8
     - -0.2
     - +0.0
     - 1.96
   * - typical
     - 27
     - 3.57
     - 0.9414
     - 0.8798
     - 102.6
     - 307.9
     - -0.2
     - -1.1
     - 2.04
   * - typical
     - 125
     - 3.23
     - 0.8259
     - 0.7615
     - 93.3
     - 277.4
     - +0.8
     - +5.7
     - 1.87
   * - typical
     - 125
     - 3.40
     - 0.8294
     - 0.7649
     - 95.5
     - 285.2
     - +0.7
     - +4.3
     - 1.95
   * - typical
     - 125
     - 3.57
     - 0.8330
     - 0.7682
     - 97.7
     - 292.9
     - +0.7
     - +3.0
     - 2.03
   * - slow
     - -40
     - 3.23
     - 1.0077
     - 0.9483
     - 101.5
     - 300.8
     - -0.6
     - -1.2
     - 1.71
   * - slow
     - -40
     - 3.40
     - 1.0122
     - 0.9521
     - 104.4
     - 310.4
     - -0.6
     - -2.6
     - 1.79
   * - slow
     - -40
     - 3.57
     - 1.0156
     - 0.9549
     - 106.5
     - 317.7
     - -0.6
     - -3.6
     - 1.86
   * - slow
     - 27
     - 3.23
     - 0.9414
     - 0.8789
     - 98.1
     - 292.4
     - -0.7
     - -1.1
     - 1.70
   * - slow
     - 27
     - 3.40
     - 0.9452
     - 0.8823
     - 100.5
     - 300.6
     - -0.7
     - -2.3
     - 1.78
   * - slow
     - 27
     - 3.57
     - 0.9485
     - 0.8852
     - 102.6
     - 307.9
     - -0.8
     - -3.3
     - 1.85
   * - slow
     - 125
     - 3.23
     - 0.8350
     - 0.7681
     - 93.0
     - 276.1
     - -0.2
     - +2.4
     - 1.70
   * - slow
     - 125
     - 3.40
     - 0.8385
     - 0.7716
     - 95.3
     - 284.0
     - -0.2
     - +1.1
     - 1.77
   * - slow
     - 125
     - 3.57
     - 0.8421
     - 0.7749
     - 97.5
     - 291.7
     - -0.2
     - -0.1
     - 1.84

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
     - 1.071
     - 1.071
     - 1.051
     - -1.108
     - -52
   * - typical
     - 3.40
     - 1.074
     - 1.074
     - 1.055
     - -1.108
     - -54
   * - typical
     - 3.57
     - 1.073
     - 1.073
     - 1.054
     - -1.104
     - -54
   * - slow
     - 3.23
     - 1.047
     - 1.047
     - 1.037
     - -1.092
     - -51
   * - slow
     - 3.40
     - 1.052
     - 1.052
     - 1.042
     - -1.094
     - -55
   * - slow
     - 3.57
     - 1.052
     - 1.052
     - 1.042
     - -1.091
     - -55

VREF stays within 0.8 % of the swing of the stage's DC mid-swing at every corner, temperature and supply, and within -3.6 % to +5.7 % of the design point's settled mid-swing. The largest settled offset (typical corner, 125 °C, 3.23 V) comes from the VREF slope, 1.05 to 1.07 mV/°C against the design point's 0.985 mV/°C, and from the supply, because the design point gives the settled mid-swing at 3.4 V only. The DC swing of the stage stays between 276.1 and 317.7 mV, and the flat drop between 93.0 and 106.5 mV, highest at -40 °C and 3.57 V.

As a hand check, ``tests/test_bias.py`` computes the VBE of the replica follower at its measured current (107.7 µA an emitter) at -40 °C and 125 °C from the model card's saturation current, emission coefficient and its slope, activation energy and saturation-current exponent. The resulting VREF slope, 996 µV/°C, is within 15 % of the 1074 µV/°C of the deck on the typical corner at 27 °C and 3.4 V (run ``build/spice/test_bias_typical``). Most of the remaining 8 % comes from the flat drop, which falls about 54 µV/°C and lowers the drop across XRHALF at 125 °C.

Sign-off
--------

``signoff run signoff/ecl.toml --only drc,abutment,lvs,pex,lef,original,rebuilt,spec`` passes drc, abutment, lvs (37 devices and 5 ports), pex, lef, original and rebuilt for ``ecl_bias``. On the extracted netlist, ``bias_start`` is 1 at both corners, -40, 27 and 125 °C and 3.23, 3.4 and 3.57 V (18 runs, ``build/signoff/ecl/spec/bias``), and ``vref_tempco`` is 1052.5 and 1074.4 µV/°C on the slow and typical corners. The extracted DC values of VREF and VCS equal the schematic ones within 0.11 mV. VREF, VCS and VTT enter their 1 % band between 83 and 99 ns after the start of the ramp, that is before its end, and stay there. A variant with 20 nF added on VCS (run ``build/spice/test_bias_late``, made by ``tests/test_bias.py``) is still outside the band at the end of the window and gives ``starts = 0``.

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
     - 0.400 at 2.90 V
     - 0.059
     - 1.226
     - 0.203 (XQOUT)
     - 1.283 (XQCM)
   * - typical
     - -40
     - 3.57
     - 0.401 at 2.92 V
     - 0.058
     - 1.224
     - 0.202 (XQOUT)
     - 1.292 (XQCM)
   * - typical
     - 27
     - 3.23
     - 0.357 at 2.68 V
     - 0.029
     - 1.105
     - 0.162 (XQOUT)
     - 1.195 (XQCM)
   * - typical
     - 27
     - 3.57
     - 0.358 at 2.64 V
     - 0.029
     - 1.286
     - 0.162 (XQOUT)
     - 1.205 (XQCM)
   * - typical
     - 125
     - 3.23
     - 0.306 at 2.22 V
     - 0.041
     - 1.216
     - 0.138 (XQCAS)
     - 1.099 (XQOUT)
   * - typical
     - 125
     - 3.57
     - 0.305 at 2.24 V
     - 0.040
     - 1.518
     - 0.146 (XQCAS)
     - 1.404 (XQOUT)
   * - slow
     - -40
     - 3.23
     - 0.399 at 2.93 V
     - 0.052
     - 1.233
     - 0.202 (XQOUT)
     - 1.289 (XQCM)
   * - slow
     - -40
     - 3.57
     - 0.395 at 2.96 V
     - 0.051
     - 1.235
     - 0.204 (XQOUT)
     - 1.299 (XQCM)
   * - slow
     - 27
     - 3.23
     - 0.353 at 2.71 V
     - 0.026
     - 1.118
     - 0.161 (XQOUT)
     - 1.203 (XQCM)
   * - slow
     - 27
     - 3.57
     - 0.355 at 2.67 V
     - 0.025
     - 1.280
     - 0.162 (XQOUT)
     - 1.214 (XQCM)
   * - slow
     - 125
     - 3.23
     - 0.301 at 2.26 V
     - 0.037
     - 1.210
     - 0.140 (XQCAS)
     - 1.084 (XQOUT)
   * - slow
     - 125
     - 3.57
     - 0.300 at 2.28 V
     - 0.036
     - 1.512
     - 0.148 (XQCAS)
     - 1.388 (XQOUT)

The latch source stays below 0.401 V of forward base-collector bias during the ramp, at VCC between 2.2 and 3.0 V, against 0.45 V. With a 2 µs ramp the worst is 0.400 V (runs ``build/spice/bias_ramp_CORNER_TEMPERATURE_VCC_2000ns``). With the clamp opened (XQCA taken off ``vcsb``), the same bench gives 0.893 V at VCC = 2.48 V on the slow corner at -40 °C and 3.23 V (run ``build/spice/test_bias_ramp_open_slow_m40_3p23_100ns``, made by ``tests/test_bias.py``), like the 0.911 V of the supply study. At the full supply the clamp lowers VCS by 0.4 mV on the slow corner at -40 °C and 3.23 V (0.9485 V against 0.9489 V in the same two runs). No HBT of the cell passes 0.204 V of forward base-collector bias or 1.404 V collector to emitter during the ramp. The buffer source reaches 1.518 V collector to emitter at 3.57 V and 125 °C on the typical corner, once the supply is up. That figure belongs to the design point's level resistor, not to the ramp.

Device voltages
---------------

``benches/bias_sweep.py`` also records the collector, base and emitter of every npn13G2 in the cell through the whole transient of the bias bench (the VCC ramp from 0 V, the DC state and the switching of the 16 load gates). Over the 18 runs the largest collector-to-emitter voltage is 1.450 V (XQOUT at the 50 ps input edge, typical corner, 125 °C, 3.57 V), below the 1.6 V limit and just above the 1.4 V stretch. The largest forward base-to-collector voltage is 0.246 V (XQOUT at the 200 ps input edge, slow corner, -40 °C, 3.23 V), and the largest reverse emitter-to-base voltage is 0.336 V (XQCA, typical corner, 125 °C, 3.57 V). These figures cover only the devices of ``ecl_bias``. The stress bench of the library covers every cell.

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
     - 0.4
     - 0.49
     - 30 to 35
     - 12 to 15
     - 13 to 14
   * - 32
     - 6.2
     - 2.0
     - 0.9
     - 0.92
     - 44 to 52
     - 19 to 23
     - 17 to 18
   * - 64
     - 12.5
     - 4.0
     - 1.7
     - 1.81
     - 57 to 69
     - 28 to 40
     - 19 to 21
   * - 128
     - 25.0
     - 7.5
     - 3.0
     - 3.49
     - 67 to 81
     - 37 to 57
     - 21 to 22

The DC load is small. Each source draws only its base current from VCS, and each reference device its base current from VREF, so 16 gates lower VCS by 1.0 mV (1 % of the flat drop, so about 1 % of every tail current) and move VREF by 0.4 mV. The DC limit of about 2 mV on VCS, 2 % of the tail currents, is reached at 32 gates. The kick-back when the inputs of every gate switch together is larger: 30 to 35 mV on VREF with 50 ps edges for 16 gates, 10 to 12 % of the swing, and 44 to 52 mV for 32 gates. One ``ecl_bias`` is therefore rated for 16 gates at 3.0 mW (3.1 mA of switch current, or 48 gates at 1.0 mW), the load of its bench, although the DC load alone would allow 32. The sign-off runs on the extracted netlist give 26 to 33 mV of VREF kick and 12 to 14 mV of VCS kick for 16 gates.

Misses and open items
---------------------

- The kick-back of 16 gates switching together (26 to 33 mV on VREF with 50 ps edges after extraction) is well above a few millivolts. On chains whose loads all switch one way it makes the Liberty of the conventional buffers up to 22 % fast (``doc/conventional.rst``).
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
