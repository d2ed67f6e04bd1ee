Bias cell ecl_bias
==================

``ecl_bias`` makes VREF and VCS for the row tracks. VREF comes from a replica of the cross-coupled output stage and follows the output levels of the cross-coupled family with temperature. VCS is one replica VBE above VEE plus a nearly flat drop of about 0.1 V, so every current source of the library carries the design point's tail current with its emitter resistor dropping that flat voltage. Both are made from resistor and diode paths fed from VCC, so they exist as soon as VCC does and have no dead state at power-up. The schematic is ``cdl/ecl_bias.cdl``, written by hand.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VCC
     - supply
     - 3.3 V ± 5 %
   * - VEE
     - supply
     - 0 V, bulk of every device
   * - VTT
     - input
     - termination rail made by ``ecl_vtt``, into which the replica followers sink
   * - VREF
     - output
     - reference of single-ended inputs, about VCC - 0.899 V at 27 °C
   * - VCS
     - output
     - base voltage of every current source, about VEE + 0.902 V at 27 °C

Circuit
-------

VCS is built in three steps. A three-diode rail (``rail``, about 2.47 V at 27 °C) is fed from VCC through XRFEED. From that rail XRTOP feeds a diode pair and a flat-drop resistor, XQTOP, XQREP and XRFLAT. XQREP and XRFLAT are a replica of a 1 mW current source (one emitter at 147 µA, 680 Ω), so its base node ``vcsi`` is the VCS that the library needs. Because the current in XRTOP is set by one VBE of the rail against the diode path below it, the flat drop depends only weakly on VCC, and it falls slightly with temperature. This partly offsets the rise of the follower part of the output swing (the VBE difference of the on and off followers). The output follower XQOUT (four emitters) has its base one diode above ``vcsi`` and runs at the same current density as XQTOP, so VCS equals ``vcsi``. Its emitter load is XQLOAD with XRLOAD, a four-emitter copy of the replica source that holds the follower's current at four times the replica current. XROUT keeps XQOUT below 1.6 V collector to emitter at 3.465 V.

VREF is built like the output stage. XQSRC with XRSRC is a current source of a 1 mW gate, biased from VCS, so it carries the design point's tail current at every corner and temperature. That current flows through the cascode XQCAS (base at VCC) and XRHALF, which is half of the gate's collector resistor, so the node ``half`` sits half a collector swing below VCC. XRLEVEL plays the level resistor of the gates and keeps XQSRC below 1.6 V. Two four-emitter followers, XQFOL1 and XQFOL2, drive VREF. They are terminated to VTT through XRTERM, like the followers of the gates, and each emitter carries about 66 µA, the geometric mean of the design point's on and off follower currents (120 µA and 36 µA a 1 mW emitter). VREF is then half a collector swing plus the mean of the two follower VBEs below VCC, which is the mid-swing of the DC levels. The design point gives VCC - VREF = 0.898 V at 27 °C, and the cell gives 0.899 V.

XCREF holds VREF to VCC and XCCS holds VCS to VEE against switching kick-back.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - size
     - value at res_typ
   * - XRFEED
     - feed of the three-diode rail
     - rppd 1 × 7.47 µm
     - 2.00 kΩ
   * - XQRAIL1, XQRAIL2, XQRAIL3
     - three-diode rail
     - npn13G2, Nx = 1 each
     -
   * - XRTOP
     - sets the replica current from the rail
     - rppd 0.5 × 9.80 µm
     - 5.18 kΩ
   * - XQTOP
     - diode matching the VBE of the VCS follower
     - npn13G2, Nx = 1
     -
   * - XQREP
     - replica of a current source (VBE)
     - npn13G2, Nx = 1
     -
   * - XRFLAT
     - replica of a source emitter resistor (flat drop)
     - rppd 2 × 4.98 µm
     - 680 Ω
   * - XQOUT
     - VCS follower
     - npn13G2, Nx = 4
     -
   * - XROUT
     - collector resistor of the VCS follower (VCE limit)
     - rppd 1 × 8.63 µm
     - 2.30 kΩ
   * - XQLOAD
     - load of the VCS follower, copy of the replica source
     - npn13G2, Nx = 4
     -
   * - XRLOAD
     - emitter resistor of XQLOAD
     - rppd 2 × 1.04 µm
     - 170 Ω
   * - XCCS
     - VCS decoupling to VEE
     - cap_cmim 10 × 10 µm
     - about 150 fF
   * - XQSRC
     - replica switch current, a 1 mW source
     - npn13G2, Nx = 1
     -
   * - XRSRC
     - its emitter resistor
     - rppd 2 × 4.98 µm
     - 680 Ω
   * - XRLEVEL
     - level resistor (VCE limit of XQSRC)
     - rppd 0.5 × 18.80 µm
     - 9.80 kΩ
   * - XQCAS
     - cascode, base at VCC
     - npn13G2, Nx = 1
     -
   * - XRHALF
     - half of the gate's collector resistor
     - rppd 2 × 6.03 µm
     - 817 Ω
   * - XQFOL1, XQFOL2
     - replica followers, VREF
     - npn13G2, Nx = 4 each
     -
   * - XRTERM
     - termination of the replica followers to VTT
     - rppd 1 × 7.05 µm
     - 1.89 kΩ
   * - XCREF
     - VREF decoupling to VCC
     - cap_cmim 10 × 10 µm
     - about 150 fF

The cell has 11 npn13G2 (23 emitters), 9 rppd and 2 cap_cmim. Every npn13G2 and rppd has its bulk on VEE. Resistor values follow the kit's rppd model (260 Ω/sq at res_typ, 35 Ω·µm at each end). XRHALF, XRSRC, XRFLAT and XRLOAD are held to the design point in ``tech/design.toml`` by ``tests/test_bias.py``. The cell draws 1.71 mA from VCC at 3.3 V and 27 °C on the typical corner, of which 0.53 mA ends in VTT.

VTT in the benches
------------------

VTT is an input of ``ecl_bias``. Until ``ecl_vtt`` exists, ``benches/bias.sp`` drives it from an ideal source at the design point's VCC - VTT of 1.893 V at 27 °C, falling 2.15 mV/°C, and held at 0 V while VCC is below that difference, because ``ecl_vtt`` is fed from VCC. The same source feeds the runs of ``benches/bias_sweep.py``. The figures below therefore do not include the output resistance or start-up of ``ecl_vtt``.

Bias bench
----------

``benches/bias.sp`` is the signoff deck of the bench ``bias``. It instantiates ``ecl_bias`` with a load of 16 gates at 3 mW on VREF and VCS (input, reference and source devices of each gate, merged by ``m``, with the reference collectors at a cascode level and the level resistors in place). The gate inputs sit 150 mV either side of the design point's VREF at each temperature. It prints these figures:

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

The deck's own -40 °C and 125 °C points equal the signoff runs at those temperatures (0.96998 V and 0.78668 V below VCC on the typical corner in ``signoff sim signoff/ecl.toml bias --schematic``), so the temperature change takes effect, and the ideal VTT source follows it through ``temper``. The deck then returns to the corner's temperature, read from a source that follows ``temper``, before the transient. The DC values are the last point of a sweep of VCC from 0 V, because a plain operating point from zero failed to converge at some corners (self-heating of the HBTs), and the start-up transient begins from the unpowered state (``uic``).

Results
-------

All figures below are schematic figures of ``cdl/ecl_bias.cdl`` with the kit's models (ngspice 45). The table of levels comes from ``benches/bias_sweep.py``, which runs ``benches/bias.sp`` (runs ``build/spice/bias_CORNER_TEMPERATURE_VCC``) and one cross-coupled 1 mW stage at the design point of ``tech/design.toml``, fed by the cell, with its input 150 mV above VREF and a load of three gate inputs on each output (runs ``build/spice/bias_gate_CORNER_TEMPERATURE_VCC``). The swing is the DC swing of that stage, and the VREF offset is VREF less its mid-swing, over the swing.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC (V)
     - VCC - VREF (V)
     - VCS (V)
     - flat drop (mV)
     - swing (mV)
     - VREF offset (%)
     - supply (mA)
   * - typical
     - -40
     - 3.135
     - 0.9658
     - 0.9630
     - 100.0
     - 264.2
     - -0.3
     - 1.60
   * - typical
     - -40
     - 3.300
     - 0.9700
     - 0.9673
     - 103.3
     - 274.4
     - -0.5
     - 1.69
   * - typical
     - -40
     - 3.465
     - 0.9735
     - 0.9708
     - 105.9
     - 283.1
     - -0.7
     - 1.78
   * - typical
     - 27
     - 3.135
     - 0.8956
     - 0.8983
     - 97.4
     - 263.8
     - +0.0
     - 1.62
   * - typical
     - 27
     - 3.300
     - 0.8995
     - 0.9024
     - 100.4
     - 273.5
     - -0.2
     - 1.71
   * - typical
     - 27
     - 3.465
     - 0.9028
     - 0.9060
     - 102.9
     - 282.1
     - -0.4
     - 1.80
   * - typical
     - 125
     - 3.135
     - 0.7832
     - 0.7949
     - 93.8
     - 257.1
     - +2.0
     - 1.64
   * - typical
     - 125
     - 3.300
     - 0.7867
     - 0.7989
     - 96.5
     - 266.1
     - +1.6
     - 1.73
   * - typical
     - 125
     - 3.465
     - 0.7900
     - 0.8027
     - 99.0
     - 274.6
     - +1.4
     - 1.82
   * - slow
     - -40
     - 3.135
     - 0.9700
     - 0.9673
     - 99.7
     - 264.0
     - -0.7
     - 1.46
   * - slow
     - -40
     - 3.300
     - 0.9744
     - 0.9718
     - 103.2
     - 274.6
     - -0.9
     - 1.55
   * - slow
     - -40
     - 3.465
     - 0.9780
     - 0.9755
     - 106.0
     - 283.5
     - -1.0
     - 1.63
   * - slow
     - 27
     - 3.135
     - 0.9011
     - 0.9036
     - 97.2
     - 263.3
     - -0.6
     - 1.48
   * - slow
     - 27
     - 3.300
     - 0.9051
     - 0.9078
     - 100.3
     - 273.3
     - -0.8
     - 1.56
   * - slow
     - 27
     - 3.465
     - 0.9085
     - 0.9115
     - 103.0
     - 282.2
     - -1.0
     - 1.65
   * - slow
     - 125
     - 3.135
     - 0.7907
     - 0.8015
     - 93.7
     - 256.0
     - +1.1
     - 1.50
   * - slow
     - 125
     - 3.300
     - 0.7942
     - 0.8057
     - 96.5
     - 265.2
     - +0.8
     - 1.59
   * - slow
     - 125
     - 3.465
     - 0.7976
     - 0.8095
     - 99.0
     - 273.8
     - +0.6
     - 1.67

Slopes from -40 °C to 125 °C. The first VREF column is the deck's ``vref_tempco_uv_per_c`` in the 27 °C run, the second the slope between the separate -40 °C and 125 °C runs of the sweep.

.. list-table::
   :header-rows: 1

   * - corner
     - VCC (V)
     - VREF, deck (mV/°C)
     - VREF, sweep (mV/°C)
     - mid-swing of the stage (mV/°C)
     - VCS (mV/°C)
     - flat drop (µV/°C)
   * - typical
     - 3.135
     - 1.107
     - 1.107
     - 1.074
     - -1.019
     - -37
   * - typical
     - 3.300
     - 1.111
     - 1.111
     - 1.079
     - -1.020
     - -41
   * - typical
     - 3.465
     - 1.112
     - 1.112
     - 1.081
     - -1.019
     - -42
   * - slow
     - 3.135
     - 1.087
     - 1.087
     - 1.063
     - -1.005
     - -37
   * - slow
     - 3.300
     - 1.092
     - 1.092
     - 1.068
     - -1.007
     - -41
   * - slow
     - 3.465
     - 1.094
     - 1.094
     - 1.071
     - -1.006
     - -42

The VREF slope is 1.09 to 1.11 mV/°C. It follows the slope of the DC mid-swing of the stage to within 0.033 mV/°C, and VREF stays within 2.0 % of the swing of the mid-swing at every corner, temperature and supply above. The design point gives 1.03 mV/°C. The ``vref_tempco`` row of the locked limits (1000 to 2000 µV/°C, stretch) is met on the schematic at both corners, 1110.9 µV/°C on the typical corner at 27 °C and 1091.7 µV/°C on the slow corner at 125 °C, in ``signoff sim signoff/ecl.toml bias --schematic``. It is below the 1.5 mV/°C of the lecture notes ("Emitter-Coupled Logic (ECL)", ECL: Temperature Effects), because the npn13G2 VBE at 66 µA falls only about 1.04 mV/°C.

As a hand check, ``tests/test_bias.py`` computes the VBE of the replica follower at its measured current (66.0 µA an emitter) at -40 °C and 125 °C from the model card's saturation current, emission coefficient and its slope, activation energy and saturation-current exponent. The resulting VREF slope, 1041 µV/°C, is within 15 % of the 1111 µV/°C of the deck on the typical corner at 27 °C (run ``build/spice/test_bias_typical``). Most of the remaining 7 % comes from the flat drop, which falls about 41 µV/°C and lowers the drop across XRHALF at 125 °C, and from the follower current, which falls with VREF - VTT.

The DC swing of the stage stays between 256.0 and 283.5 mV. The flat drop is 93.7 to 106.0 mV over all corners, temperatures and supplies, highest at -40 °C and 3.465 V, and lowest at 125 °C and 3.135 V. The smallest swing (slow corner, 125 °C, 3.135 V) is 6 mV from the 250 mV limit, and 265 mV at 3.3 V.

Start-up
--------

``starts`` is 1 at both corners, -40, 27 and 125 °C and 3.135, 3.3 and 3.465 V, in the sweep and in ``signoff sim signoff/ecl.toml bias --schematic`` (rows ``bias_start`` and ``bias_start_supply``). VREF, VCS and VTT enter their 1 % band between 86 and 100 ns after the start of the ramp, that is at its end, and stay there. A variant with 20 nF added on VCS (run ``build/spice/test_bias_late``, made by ``tests/test_bias.py``) is still outside the band at 1189 ns, the end of the window, and gives ``starts = 0``.

Device voltages
---------------

The sweep records the collector, base and emitter of every npn13G2 in the cell through the whole transient of each run (the VCC ramp from 0 V, the DC state and the switching of the 16 load gates) and reports the worst of each.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC (V)
     - VCE max (V)
     - forward VBC max (V)
     - VREF load step (mV)
     - VREF kick, 50 / 200 ps (mV)
     - VCS kick, 50 / 200 ps (mV)
   * - typical
     - -40
     - 3.135
     - 0.979 (XQFOL1)
     - 0.283 (XQSRC)
     - 0.12
     - 34 / 9
     - 13 / 7
   * - typical
     - -40
     - 3.300
     - 1.052 (XQOUT)
     - 0.283 (XQSRC)
     - 0.12
     - 35 / 10
     - 14 / 7
   * - typical
     - -40
     - 3.465
     - 1.178 (XQOUT)
     - 0.284 (XQSRC)
     - 0.11
     - 36 / 10
     - 14 / 7
   * - typical
     - 27
     - 3.135
     - 1.003 (XQOUT)
     - 0.236 (XQSRC)
     - 0.49
     - 37 / 11
     - 13 / 7
   * - typical
     - 27
     - 3.300
     - 1.124 (XQOUT)
     - 0.236 (XQSRC)
     - 0.52
     - 38 / 11
     - 14 / 7
   * - typical
     - 27
     - 3.465
     - 1.252 (XQOUT)
     - 0.237 (XQSRC)
     - 0.68
     - 38 / 10
     - 14 / 9
   * - typical
     - 125
     - 3.135
     - 1.108 (XQOUT)
     - 0.171 (XQSRC)
     - 1.11
     - 36 / 13
     - 13 / 7
   * - typical
     - 125
     - 3.300
     - 1.232 (XQOUT)
     - 0.171 (XQSRC)
     - 1.11
     - 37 / 13
     - 13 / 7
   * - typical
     - 125
     - 3.465
     - 1.361 (XQOUT)
     - 0.172 (XQSRC)
     - 1.05
     - 38 / 13
     - 13 / 7
   * - slow
     - -40
     - 3.135
     - 0.981 (XQFOL1)
     - 0.279 (XQSRC)
     - 0.32
     - 39 / 12
     - 14 / 8
   * - slow
     - -40
     - 3.300
     - 1.029 (XQOUT)
     - 0.278 (XQSRC)
     - 0.34
     - 41 / 12
     - 14 / 8
   * - slow
     - -40
     - 3.465
     - 1.152 (XQOUT)
     - 0.278 (XQSRC)
     - 0.36
     - 42 / 12
     - 15 / 9
   * - slow
     - 27
     - 3.135
     - 0.980 (XQOUT)
     - 0.228 (XQSRC)
     - 0.86
     - 42 / 13
     - 14 / 10
   * - slow
     - 27
     - 3.300
     - 1.098 (XQOUT)
     - 0.230 (XQSRC)
     - 0.90
     - 43 / 14
     - 14 / 9
   * - slow
     - 27
     - 3.465
     - 1.220 (XQOUT)
     - 0.228 (XQSRC)
     - 0.96
     - 44 / 14
     - 15 / 9
   * - slow
     - 125
     - 3.135
     - 1.085 (XQSRC)
     - 0.168 (XQOUT)
     - 2.04
     - 41 / 16
     - 14 / 9
   * - slow
     - 125
     - 3.300
     - 1.203 (XQSRC)
     - 0.168 (XQOUT)
     - 2.08
     - 42 / 16
     - 14 / 9
   * - slow
     - 125
     - 3.465
     - 1.328 (XQOUT)
     - 0.168 (XQOUT)
     - 2.06
     - 43 / 16
     - 14 / 9

Over all 18 runs the largest collector-to-emitter voltage is 1.361 V (XQOUT at the 50 ps input edge, typical corner, 125 °C, 3.465 V), below both the 1.6 V limit and the 1.4 V stretch. The largest forward base-to-collector voltage is 0.284 V (XQSRC during the ramp, typical corner, -40 °C, 3.465 V). No emitter rises above its base. These figures cover only the devices of ``ecl_bias``. The stress bench of the library covers every cell.

The VREF load step, the change when the 16 reference devices turn off, is 0.11 to 2.1 mV. The kick-back of 16 gates whose inputs all rise together in 50 ps reaches 34 to 44 mV on VREF and 13 to 15 mV on VCS, and VREF is back within 5 mV 220 ps after the edge (run ``build/spice/bias_typical_27_3p3``). With 200 ps edges it is 9 to 16 mV on VREF and 7 to 10 mV on VCS. The peak is set by the output impedance of the emitter followers at high frequency rather than by their DC resistance, so more follower current helps little, and the two 10 × 10 µm capacitors hold only about 150 fF each.

Misses and open items
---------------------

- The kick-back of 16 gates switching together (34 to 44 mV on VREF with 50 ps edges, 9 to 16 mV with 200 ps edges) is well above a few millivolts.
- The layout, the extracted netlist and the runs of the bench on it.
- ``ecl_vtt``. VTT is ideal in every figure above, and ``bias.vtt_load_mv`` (row ``vtt_load``) is not printed by this deck.
- Centring against a 3 mW stage, and against the levels reached 150 ps after an edge in a loaded chain. VREF is centred on the DC mid-swing of the 1 mW stage.
- Mismatch (no sampled runs).
