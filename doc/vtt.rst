Termination regulator ecl_vtt
=============================

``ecl_vtt`` makes VTT, the rail that terminates the follower branches of the cross-coupled output stage. It is a shunt regulator from VTT to VEE. Its reference is a replica of the plain 1.0 mW output stage of the design point (``tech/design.toml``, table ``apd.p1``), whose pull-downs end on the real VTT. The loop holds the current of the replica's off follower at 60 % of its on follower (``off_on_share_pct``) at every corner, temperature and supply, whatever current the gates push into VTT (59.3 to 60.0 % in the runs below). The schematic is ``cdl/ecl_vtt.cdl``, written by hand. The sections from the circuit to the device voltages give schematic ngspice runs, made before the mirror got its emitter resistors and before the bleed XRBLEED. The dc part of the study on the present schematic (``$PYTHON_EXE -m benches.vtt.study dc``, runs ``build/spice/vtt_dc_CORNER_TEMPERATURE_VCC``) puts VTT within 4.7 mV of the schematic without the bleed at every point, the change from 0 to 12 mA within 1.5 mV of it (at most 10.44 mV) and the supply current up to 12.5 µA higher. Its loop run gives 63.1° of phase margin at the typical corner, -40 °C, 3.57 V and no load, against 64.4° without the bleed (trial runs of the loop part at that point, not kept). They are with the kit's npn13G2, rppd and cap_cmim models and the schematic of ``ecl_bias`` on VREF, VCS and VTT. The last sections give the layout and the sign-off figures of the extracted cell.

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
     - output
     - termination rail, VCC - 2.303 V at 27 °C (typical, 3.4 V), sinking the follower current of the gates
   * - VREF
     - input
     - from ``ecl_bias``, base of the replica switch
   * - VCS
     - input
     - from ``ecl_bias``, base of the replica current source

Circuit
-------

The replica is the reference side of a 1.0 mW gate with its output stage: source XQRSRC with XRRSRC on VCS, level resistor XRRLEV, switch XQRSW on VREF, cascode XQRCAS and collector resistor XRRCL. XRRCH is the collector resistor of the side that is off, so ``rhigh`` sits at VCC less the base current of its follower, as in a gate. The followers XQFH (off branch) and XQFL (on branch) feed the cross-coupled pull-downs XQPH and XQPL, whose emitter resistors XRPH and XRPL end on VTT. These resistors have the widths and lengths that ``ecl.design.rppd_size`` gives for the design point's values, as the gates will.

The follower collectors carry the sense resistors. XQFH sees five 600 Ω units (3 kΩ) and XQFL three (1.8 kΩ), so ``soff`` and ``son`` are equal when the off branch carries 60 % of the on branch. The units are identical, so the ratio does not depend on the end resistance of rppd or on its spread. The 3 kΩ chain drops about 0.26 V at the off follower's 86 µA, which leaves XQFH 0.22 to 0.27 V of forward base-collector bias. When VTT rises, both branch currents fall by the same amount, the share falls, and ``soff`` rises against ``son``. The replica turns a VTT change into a sense difference of about 0.2 times that change.

Three differential pairs amplify the sense difference: XQ1A and XQ1B, XQ2A and XQ2B, XQ3A and XQ3B, each with a resistor tail to VEE and resistor loads from VCC. Their bases sit close to VCC, so a load may drop only 0.15 to 0.20 V at balance. During start-up a pair is steered fully with one base at VCC, and a larger drop would then forward bias its collector junction beyond 0.45 V. Each pair's gain is its load drop over VT, so the loop gain is highest at -40 °C, where it sets the compensation, and lowest at 125 °C, where it sets the load regulation. Three pairs are needed for the latter. Earlier versions with two pairs either moved VTT by 50 mV from 0 to 12 mA on the slow corner at 125 °C and 3.23 V (deck ``build/spice/vtt_s_m_slow_125_3p23``) or, with larger load drops, forward biased a pair by 0.50 V during the 100 ns ramp (deck ``build/spice/vtt_s_t3r100_slow_m40_3p23``).

The bridge turns the output of the third pair into a current into the drive node ``sb``. The follower XQBA and XREA push current into ``sb``. The follower XQBB and XREB push current into the diodes XQDA and XQDM, and XQMO mirrors it out of ``sb`` through the diode XQDS, which keeps XQMO below 1.6 V collector to emitter. XQDM and XQMO have 6 kΩ emitter resistors (XREM, XREO), so about 0.2 V of resistor drop rather than the VBE of one emitter sets the mirror ratio under mismatch, and XREB is shorter by the same 6 kΩ. Both branches then end two diode drops and the same resistance above VEE, so the common-mode current of the bridge cancels and only the difference of the two pair outputs drives ``sb``. XREA is 24.3 kΩ rather than the 30 kΩ of that balance, so that it also supplies the bleed XRBLEED (below) with the third pair near balance.

The shunt is six npn13G2 of four emitters (24 emitters, 0.55 mA an emitter at 12 mA plus the standing current, against ICMAX of 3.5 mA). Their bases are driven by the emitter follower XQD, so ``sb`` needs almost no current and the loop's error at 12 mA comes only from the voltage change of ``sb`` over the gain of the chain. XRBB sets a standing current in XQD. XQD has its collector on ``dc``, one diode (XQDC) above VTT, fed by XRPU. A collector at VTT would put XQD up to 0.99 V into forward base-collector bias at -40 °C, and a collector at VCC would give it more than 2 V collector to emitter. XRX from ``dc`` to the shunt bases holds them at a quarter of ``dc`` while the loop is idle, so XQD stays below 1.6 V collector to emitter while VTT floats during the VCC ramp. In operation XRX carries 31 to 135 µA less than XRBB, so it never turns the shunt on by itself.

XRBLEED (100 kΩ) lies across the base junction of XQD, from ``sb`` to ``sbb``, which XRBB ties to VEE. When VCC falls, the junctions around ``sb`` stop conducting at about 0.45 V, and without the bleed the Miller capacitor keeps that charge through the off time. A power-up that follows would then turn the shunt on while VTT is still low, and VTT would rise only as fast as the bridge can move ``sb`` against the Miller capacitor, while VREF follows VCC. XRBLEED discharges ``sb`` with VCC (about 0.3 µs with the Miller capacitor), so a second power-up starts like the first (``doc/stress.rst``, second power-up bench). In operation it carries one VBE over 100 kΩ, 6.5 to 8.7 µA, and the third pair sits 0.12 V below to 0.28 V above balance (c3b less c3a, 0 to 12 mA, every corner of the study's dc part), of its range of about 0.4 V. In 30 seeds of the kit's mismatch models (20 at slow, -40 °C, 3.23 V and 10 at typical, 125 °C, 3.57 V, schematic, trial runs not kept) every seed regulates, with the third pair at most 0.31 V from balance and a VTT change from 0 to 12 mA of at most 6.1 mV.

Start-up needs help because with VTT high both replica branches are off, ``soff`` and ``son`` both sit at VCC and the first pair sees no error. XRSU and the diodes XQDSU1 and XQDSU2 hang ``st`` two diode drops above VTT. XQSU, a third input of the first pair on the off side, has its base on ``st``. In operation ``st`` lies 0.50 to 0.54 V below the bases of the pair and XQSU carries nothing. While VTT is high, ``st`` rises to VCC, XQSU takes half of the first tail and the loop pulls VTT down until the replica takes over. The diodes end on VTT and not on ``dc``. With ``st`` one diode above ``dc``, a dc sweep of VCC with 12 mA of sink current rising with it settled with VTT at 2.0 V on the slow corner at -40 °C and 3.23 V (run ``build/spice/vtt_scratch_loadsweep_dcchain_slow_m40_3p23``), because the current of XQD pulled ``st`` below the bases of the pair. With the diodes on VTT the same sweep ends at 0.790 V (run ``build/spice/vtt_scratch_loadsweep_slow_m40_3p23``). XRST (4.7 kΩ) holds VTT down while VCC is too low for the loop to run. It takes part of the standing current from the shunt, not from VCC.

The Miller capacitor XCM1 and XCM2 (2 × 49 × 18 µm, 2.65 pF) lies between ``sb`` and VTT and sets the dominant pole of the loop. XCD1 (25 × 16 µm, 0.60 pF) decouples VTT to VEE. The 2 pF of the VTT track is in every bench.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - function
   * - replica
     - XQRSRC, XRRSRC, XRRLEV, XQRSW, XQRCAS, XRRCL, XRRCH, XQFH, XQFL, XQPH, XQPL, XRPH, XRPL
     - the apd.p1 output stage at the design point, its pull-downs on VTT
   * - sense
     - XRSOFF1 to XRSOFF5, XRSON1 to XRSON3 (600 Ω each)
     - equal voltages at 60 % share
   * - first pair
     - XQ1A, XQ1B, XRT1 (23 kΩ), XRL1A, XRL1B (3.3 kΩ)
     - first gain stage
   * - second pair
     - XQ2A, XQ2B, XRT2 (24 kΩ), XRL2A, XRL2B (3.6 kΩ)
     - second gain stage
   * - third pair
     - XQ3A, XQ3B, XRT3 (24 kΩ), XRL3A, XRL3B (3.4 kΩ)
     - third gain stage, output range for the drive
   * - bridge
     - XQBA, XQBB, XREA (24.3 kΩ), XREB (24 kΩ), XQDA, XQDM, XQMO, XQDS, XREM, XREO (6 kΩ)
     - difference of the pair outputs as a current into ``sb``
   * - driver
     - XQD, XRBB (5 kΩ), XRPU (5.6 kΩ), XQDC (four emitters), XRX (15 kΩ), XRBLEED (100 kΩ)
     - emitter follower to the shunt bases, its collector one diode above VTT, and the bleed that discharges ``sb`` with VCC
   * - start-up
     - XQSU (two emitters), XRSU (20 kΩ), XQDSU1, XQDSU2, XRST (4.7 kΩ)
     - pulls VTT down while the replica is off
   * - shunt
     - XQSH1 to XQSH6 (four emitters each)
     - sinks the VTT current into VEE
   * - capacitors
     - XCM1, XCM2 (Miller, 2.65 pF), XCD1 (0.60 pF)
     - compensation and decoupling

The cell has 30 npn13G2 (52 emitters), 31 rppd and 3 cap_cmim (2164 µm² of MIM). Every npn13G2 and rppd has its bulk on VEE. The values in the table are those of the kit's rppd model at res_typ. ``ecl_vtt`` draws 0.84 to 1.05 mA from VCC (0.99 mA at 3.4 V and 27 °C on the typical corner), most of it in the replica, the three pairs and XRPU. As a second computation, the currents of the resistors and bridge followers fed from VCC, taken from the node voltages of run ``build/spice/vtt_test_dc_typical_27_3p4`` and the rppd values at res_typ, add up to 0.984 mA against 0.992 mA in the ammeter, and ``tests/test_vtt.py`` holds the two within 3 %. The standing current of the shunt comes from the VREF termination of ``ecl_bias`` (about 0.86 mA), the replica and XRPU, less the current of XRST.

Range of VTT and the shunt
--------------------------

At this design point VTT - VEE runs from 0.789 V (slow corner, -40 °C, 3.23 V) to 1.482 V (typical corner, 125 °C, 3.57 V) with no sink current, and to 1.488 V with 12 mA (runs ``build/spice/vtt_dc_CORNER_TEMPERATURE_VCC``). The shunt sees VTT collector to emitter, so a single shunt stays below 1.6 V everywhere and misses only the 1.4 V stretch row, by 0.09 V.

The shunt is not cascoded. A shunt and a cascode in series share VTT, and each needs a collector voltage of at least VBE - 0.45 V. ``$PYTHON_EXE -m benches.vtt.cascode`` (run ``build/spice/vtt_cascode``, results in ``build/vtt/cascode.json``) places a cascode of the same 24 emitters on top of the shunt at VTT = 0.790 V, slow corner, -40 °C, drives the shunt base for 12 mA and sweeps the cascode base from 0 V to VCC in 10 mV steps. The pair carries 12 mA with the cascode base between 0.98 and 1.98 V. The best base, 1.31 V, leaves 0.512 V of forward base-collector bias on the shunt and 0.520 V on the cascode, against the 0.45 V limit. By hand, two VBE of 0.911 V (the shunt base voltage of that run) less VTT leave 1.03 V for the two junctions, 0.52 V each. At 1.48 V, the top of the range, the single shunt is already below 1.6 V, so a cascode would only serve the 1.4 V stretch row.

Operating points
----------------

``$PYTHON_EXE -m benches.vtt.study`` runs the study. Its dc part sweeps VCC from a few millivolts to its value and then the sink current from 0 to 12 mA, an ideal source from VCC into VTT, in one dc sweep (runs ``build/spice/vtt_dc_CORNER_TEMPERATURE_VCC``). A sweep that stops is run again from another starting supply and step, because a plain operating point from zero failed at some corners (self-heating of the HBT model). The sink current comes in only once VCC is up. An ideal source that follows VCC from 0 V has nowhere to go while the loop cannot yet run, and such sweeps stopped at 4 of the 18 points (runs ``build/spice/vtt_scratch_loadsweep_CORNER_TEMPERATURE_VCC``). The replica share is the collector current of XQFH over that of XQFL. A second sweep of each point adds one apd.p1 stage on the made VTT, VREF and VCS, with its input 150 mV above VREF and each output loaded by three gate inputs (runs ``build/spice/vtt_gate_CORNER_TEMPERATURE_VCC``). Its share is the off over the on follower current, and its swing is the dc output swing. Results are in ``build/vtt/dc.json``.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC (V)
     - VTT (V)
     - VCC - VTT (V)
     - VCC - VTT less the design point's (mV)
     - replica share at 0 / 12 mA (%)
     - VTT change, 0 to 12 mA (mV)
     - supply (mA)
     - apd.p1 stage share at 0 / 12 mA (%)
     - stage swing at 0 / 12 mA (mV)
   * - typical
     - -40
     - 3.23
     - 0.7966
     - 2.4334
     - -6.6
     - 59.96 / 59.91
     - 0.95
     - 0.955
     - 60.08 / 60.03
     - 301.1 / 301.1
   * - typical
     - -40
     - 3.40
     - 0.9439
     - 2.4561
     - +16.1
     - 59.97 / 59.93
     - 0.75
     - 1.000
     - 60.09 / 60.05
     - 309.6 / 309.6
   * - typical
     - -40
     - 3.57
     - 1.0959
     - 2.4741
     - +34.2
     - 59.98 / 59.95
     - 0.61
     - 1.042
     - 60.10 / 60.07
     - 316.4 / 316.4
   * - typical
     - 27
     - 3.23
     - 0.9484
     - 2.2816
     - -18.2
     - 59.92 / 59.79
     - 2.55
     - 0.944
     - 60.32 / 60.19
     - 293.1 / 293.2
   * - typical
     - 27
     - 3.40
     - 1.0974
     - 2.3026
     - +2.8
     - 59.95 / 59.84
     - 2.04
     - 0.987
     - 60.34 / 60.24
     - 300.7 / 300.8
   * - typical
     - 27
     - 3.57
     - 1.2491
     - 2.3209
     - +21.1
     - 59.96 / 59.88
     - 1.68
     - 1.029
     - 60.35 / 60.28
     - 307.4 / 307.4
   * - typical
     - 125
     - 3.23
     - 1.1843
     - 2.0457
     - -49.1
     - 59.93 / 59.49
     - 8.44
     - 0.926
     - 61.20 / 60.79
     - 278.7 / 279.0
   * - typical
     - 125
     - 3.40
     - 1.3330
     - 2.0670
     - -27.8
     - 59.98 / 59.63
     - 6.94
     - 0.968
     - 61.24 / 60.91
     - 285.9 / 286.1
   * - typical
     - 125
     - 3.57
     - 1.4824
     - 2.0876
     - -7.2
     - 60.02 / 59.73
     - 5.88
     - 1.010
     - 61.25 / 60.98
     - 293.1 / 293.3
   * - slow
     - -40
     - 3.23
     - 0.7891
     - 2.4409
     - +0.9
     - 59.94 / 59.88
     - 1.17
     - 0.868
     - 60.15 / 60.10
     - 300.8 / 300.8
   * - slow
     - -40
     - 3.40
     - 0.9346
     - 2.4654
     - +25.5
     - 59.96 / 59.91
     - 0.92
     - 0.910
     - 60.16 / 60.12
     - 310.0 / 310.0
   * - slow
     - -40
     - 3.57
     - 1.0861
     - 2.4839
     - +44.0
     - 59.97 / 59.93
     - 0.75
     - 0.949
     - 60.17 / 60.14
     - 316.9 / 316.9
   * - slow
     - 27
     - 3.23
     - 0.9396
     - 2.2904
     - -9.4
     - 59.90 / 59.73
     - 3.19
     - 0.857
     - 60.47 / 60.31
     - 292.6 / 292.6
   * - slow
     - 27
     - 3.40
     - 1.0881
     - 2.3119
     - +12.1
     - 59.93 / 59.80
     - 2.53
     - 0.897
     - 60.49 / 60.37
     - 300.3 / 300.4
   * - slow
     - 27
     - 3.57
     - 1.2394
     - 2.3306
     - +30.8
     - 59.94 / 59.84
     - 2.07
     - 0.935
     - 60.50 / 60.41
     - 307.1 / 307.2
   * - slow
     - 125
     - 3.23
     - 1.1751
     - 2.0549
     - -39.9
     - 59.89 / 59.32
     - 10.86
     - 0.839
     - 61.48 / 60.94
     - 277.2 / 277.6
   * - slow
     - 125
     - 3.40
     - 1.3236
     - 2.0764
     - -18.4
     - 59.95 / 59.49
     - 8.81
     - 0.877
     - 61.52 / 61.10
     - 284.5 / 284.8
   * - slow
     - 125
     - 3.57
     - 1.4730
     - 2.0970
     - +2.3
     - 59.99 / 59.62
     - 7.40
     - 0.915
     - 61.52 / 61.18
     - 291.7 / 291.9

The replica holds its share between 59.89 and 60.02 % with no sink current and between 59.32 and 59.95 % at 12 mA. VTT rises by 0.61 to 10.86 mV from 0 to 12 mA, against the 25 mV limit, most on the slow corner at 125 °C and 3.23 V, where the pairs have the least gain and the shunt and XQD the largest VBE change.

VCC - VTT lies within 2.8 mV of the design point's 2.2998 V at 27 °C and 3.4 V on the typical corner, and differs from the design point's line (2.2998 V at 27 °C, falling 2.092 mV/°C) by -49.1 to +44.0 mV elsewhere. The design point's line comes from the stage of Supply, levels and headroom (section Output stage design point), which runs on an ideal VCS with a flat 0.1 V drop. The flat drop of ``ecl_bias`` rises with VCC and falls with temperature, and the collector swing follows it, so the VCC - VTT that gives a 60 % share moves by 2.5 to 3 times the change of the swing (39.3 mV for 14.3 mV of swing from 3.23 to 3.57 V at 27 °C on the typical corner). The replica follows the stage on the real VCS, which the check stage confirms: on the made VTT its share lies between 60.08 and 61.52 % at every point, and its swing between 277 and 317 mV. The stage's share is higher than the replica's because the high output also supplies the base current of the three loading gates, 1.2 to 1.6 points at 125 °C where β is lowest.

Start-up
--------

The start part ramps VCC from 0 V in 100 ns, every node starting at 0 V, and runs to 1.5 µs, with no load and with the followers and pull-downs of 16 apd.p3 stages in one state on VTT, each pull-down through its emitter resistor (runs ``build/spice/vtt_start_CORNER_TEMPERATURE_VCC_open`` and ``_gates``). VTT is settled from the last time it lies outside 1 % of its value at 1.5 µs. Results are in ``build/vtt/start.json``.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC (V)
     - settled, no load (ns)
     - settled, 16 apd.p3 stages (ns)
     - current of the stages (mA)
     - VTT with the stages, against no load (mV)
   * - typical
     - -40
     - 3.23
     - 287
     - 359
     - 11.17
     - 0.9
   * - typical
     - -40
     - 3.40
     - 225
     - 277
     - 11.58
     - 0.7
   * - typical
     - -40
     - 3.57
     - 175
     - 213
     - 11.91
     - 0.6
   * - typical
     - 27
     - 3.23
     - 203
     - 276
     - 10.62
     - 2.4
   * - typical
     - 27
     - 3.40
     - 151
     - 202
     - 10.99
     - 1.9
   * - typical
     - 27
     - 3.57
     - 108
     - 143
     - 11.31
     - 1.6
   * - typical
     - 125
     - 3.23
     - 114
     - 131
     - 9.80
     - 7.6
   * - typical
     - 125
     - 3.40
     - 141
     - 109
     - 10.17
     - 6.4
   * - typical
     - 125
     - 3.57
     - 168
     - 127
     - 10.52
     - 5.5
   * - slow
     - -40
     - 3.23
     - 346
     - 443
     - 10.16
     - 1.1
   * - slow
     - -40
     - 3.40
     - 269
     - 340
     - 10.56
     - 0.9
   * - slow
     - -40
     - 3.57
     - 206
     - 259
     - 10.87
     - 0.7
   * - slow
     - 27
     - 3.23
     - 244
     - 346
     - 9.63
     - 2.8
   * - slow
     - 27
     - 3.40
     - 179
     - 251
     - 9.98
     - 2.3
   * - slow
     - 27
     - 3.57
     - 125
     - 175
     - 10.28
     - 1.9
   * - slow
     - 125
     - 3.23
     - 104
     - 170
     - 8.82
     - 9.0
   * - slow
     - 125
     - 3.40
     - 140
     - 99
     - 9.17
     - 7.5
   * - slow
     - 125
     - 3.57
     - 174
     - 125
     - 9.49
     - 6.5

Every run settles within 99 to 443 ns, well before 1 µs. ``ecl_vtt`` draws the same current as in the dc runs.

Stability
---------

The step part starts the cell as above, then switches an ideal 12 mA source from VCC into VTT on at 1.0 µs and off at 1.5 µs, each edge 1 ns long, with the 2 pF of the track (runs ``build/spice/vtt_step_CORNER_TEMPERATURE_VCC``, results in ``build/vtt/step.json``). The excursion is the extreme of VTT after the edge against its value before it, the swing back is the largest deviation of the other sign from the final value after that extreme, and the settling time runs from the edge to the last time VTT lies more than 2 mV from its final value.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC (V)
     - 0 to 12 mA: excursion (mV)
     - swing back (mV)
     - settled (ns)
     - 12 to 0 mA: excursion (mV)
     - swing back (mV)
     - settled (ns)
   * - typical
     - -40
     - 3.23
     - +71.9
     - -0.6
     - 29
     - -69.1
     - +0.7
     - 15
   * - typical
     - -40
     - 3.40
     - +72.0
     - -0.7
     - 24
     - -69.5
     - +0.8
     - 14
   * - typical
     - -40
     - 3.57
     - +72.2
     - -0.7
     - 21
     - -70.1
     - +1.0
     - 14
   * - typical
     - 27
     - 3.23
     - +94.0
     - -0.3
     - 41
     - -90.6
     - +0.5
     - 20
   * - typical
     - 27
     - 3.40
     - +94.7
     - -0.4
     - 34
     - -91.7
     - +0.6
     - 20
   * - typical
     - 27
     - 3.57
     - +95.6
     - -0.5
     - 29
     - -93.1
     - +0.7
     - 19
   * - typical
     - 125
     - 3.23
     - +139.0
     - -0.1
     - 66
     - -132.4
     - +0.2
     - 36
   * - typical
     - 125
     - 3.40
     - +141.5
     - -0.1
     - 54
     - -135.8
     - +0.3
     - 35
   * - typical
     - 125
     - 3.57
     - +142.8
     - -0.2
     - 46
     - -139.7
     - +0.3
     - 35
   * - slow
     - -40
     - 3.23
     - +80.1
     - -0.4
     - 42
     - -77.7
     - +0.7
     - 20
   * - slow
     - -40
     - 3.40
     - +80.3
     - -0.5
     - 34
     - -78.1
     - +0.8
     - 19
   * - slow
     - -40
     - 3.57
     - +80.6
     - -0.6
     - 29
     - -78.9
     - +0.9
     - 18
   * - slow
     - 27
     - 3.23
     - +104.4
     - -0.2
     - 61
     - -101.2
     - +0.4
     - 27
   * - slow
     - 27
     - 3.40
     - +105.3
     - -0.3
     - 49
     - -102.5
     - +0.5
     - 26
   * - slow
     - 27
     - 3.57
     - +106.5
     - -0.4
     - 42
     - -104.3
     - +0.6
     - 25
   * - slow
     - 125
     - 3.23
     - +154.8
     - -0.0
     - 104
     - -147.6
     - +0.1
     - 48
   * - slow
     - 125
     - 3.40
     - +158.0
     - -0.0
     - 83
     - -151.4
     - +0.1
     - 47
   * - slow
     - 125
     - 3.57
     - +160.5
     - -0.1
     - 70
     - -155.8
     - +0.2
     - 47

Within the 1 ns edge the loop cannot follow, and the Miller capacitor carries the change of VTT to ``sb``, so VTT moves by the change of ``sb`` between 0 and 12 mA at dc, 69 to 161 mV. ``tests/test_vtt.py`` compares the two at the typical corner, 27 °C and 3.4 V (runs ``build/spice/vtt_test_dc_typical_27_3p4`` and ``vtt_test_step_typical_27_3p4``, within 10 %), and over the 18 runs the excursions of both edges lie within 4 % of that dc change. VTT then returns without ringing, the swing back staying within 1.1 mV, in 14 to 104 ns.

The loop part breaks the loop between VTT and the two replica emitter resistors, drives the break with an ac source and takes the loop gain as the response on VTT over that on the replica side (runs ``build/spice/vtt_loop_CORNER_TEMPERATURE_VCC_LOADma``, results in ``build/vtt/loop.json``). The operating point starts from the end of a dc sweep of the same deck (``_dc`` runs). At the slow corner, 125 °C, 3.23 V and 12 mA no operating point converged, although the sweep reached it.

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC (V)
     - sink (mA)
     - loop gain at 100 Hz (dB)
     - unity gain (MHz)
     - phase margin (°)
   * - typical
     - -40
     - 3.23
     - 0
     - 67.1
     - 142
     - 71.4
   * - typical
     - -40
     - 3.23
     - 12
     - 80.8
     - 125
     - 77.7
   * - typical
     - -40
     - 3.40
     - 0
     - 69.0
     - 176
     - 66.4
   * - typical
     - -40
     - 3.40
     - 12
     - 83.9
     - 162
     - 73.6
   * - typical
     - -40
     - 3.57
     - 0
     - 70.5
     - 211
     - 60.8
   * - typical
     - -40
     - 3.57
     - 12
     - 86.6
     - 200
     - 69.1
   * - typical
     - 27
     - 3.40
     - 0
     - 58.4
     - 87
     - 77.8
   * - typical
     - 27
     - 3.40
     - 12
     - 68.9
     - 78
     - 82.7
   * - typical
     - 125
     - 3.40
     - 0
     - 44.8
     - 37
     - 84.6
   * - typical
     - 125
     - 3.40
     - 12
     - 53.6
     - 34
     - 87.3
   * - slow
     - -40
     - 3.40
     - 0
     - 67.8
     - 136
     - 68.5
   * - slow
     - -40
     - 3.40
     - 12
     - 80.4
     - 122
     - 75.5
   * - slow
     - 27
     - 3.40
     - 0
     - 57.4
     - 67
     - 79.0
   * - slow
     - 27
     - 3.40
     - 12
     - 67.3
     - 58
     - 83.7
   * - slow
     - 125
     - 3.23
     - 0
     - 43.8
     - 24
     - 86.6
   * - slow
     - 125
     - 3.23
     - 12
     - no operating point
     - -
     - -
   * - slow
     - 125
     - 3.40
     - 0
     - 44.2
     - 29
     - 85.3
   * - slow
     - 125
     - 3.40
     - 12
     - 53.4
     - 24
     - 87.9
   * - slow
     - 125
     - 3.57
     - 0
     - 43.9
     - 33
     - 83.8
   * - slow
     - 125
     - 3.57
     - 12
     - 50.8
     - 31
     - 87.0

The phase margin is at least 60.8° (typical corner, -40 °C, 3.57 V, no sink current), where the pairs have the most gain and the shunt the least current. The step runs agree with that, because no run swings back by more than 1.1 mV. As a second computation, at the typical corner, 27 °C and 3.4 V, ``sb`` moves 38 times as far as VTT between 0 and 12 mA at dc, XREA turns that into a current and the Miller capacitor integrates it, which puts the unity gain at 38 / (24.3 kΩ × 2π × 2.65 pF) = 94 MHz, against 89 MHz in the loop run. ``tests/test_vtt.py`` holds the two within 20 % (runs ``build/spice/vtt_test_dc_typical_27_3p4`` and ``vtt_test_loop_typical_27_3p4_0ma``).

Device voltages
---------------

The stress bench (``doc/stress.rst``) holds every HBT of the extracted cell, with ``ecl_bias`` and ``ecl_bias_fixed``, to the device limits. In ``ecl_vtt`` the largest figures are 1.480 V collector to emitter on the shunt during the VCC ramp (slow, -40 °C, 3.57 V), 0.4247 V forward base to collector on the replica's on pull-down XQPL just after the ramp (typical, -40 °C, 3.23 V) and 0.018 V reverse emitter to base on XQD early in the ramp (runs ``build/signoff/ecl/spec/stress/CORNER_temp_T_vdd_V``, read with the table restricted to the cell's rows). The shunt reaches 1.6120 V 1 ns after a 12 mA load step with a 1 ns edge, which is listed as a miss. The second power-up bench holds the cell after a power-down or a brown-out, where the shunt reaches up to 1.5618 V and XQD 1.5176 V at the end of a 50 ns rise (slow, -40 °C).

Layout
------

``layout/ecl_vtt.py`` draws the cell from the table of devices in ``cdl/ecl_vtt.cdl``, which it reads at every build, and places them in groups so that the wiring of each group stays within it. The cell is 249.12 × 22.68 µm (519 sites). The six shunt HBTs sit in three tiers at the right end, under a Metal4 VTT pin 23.2 µm wide and beside a Metal4 VEE pin 14.4 µm wide, so that a block strap lands on each. Every wire, via and resistor contact carries its worst current (0 to 12 mA of load, both corners, -40 to 125 °C, 3.23 to 3.57 V, with a 25 % margin) within the current-density table of the row template. A test holds the drawn wiring against that table of currents. The capacitors are split into pieces that fit the row (XCM1, XCM2 and XCD1), and the schematic lists the same pieces. Resistors longer than the row can hold are drawn as series pieces, which the extraction reads 0.8 to 1.4 % higher because of the added end resistance.

.. image:: images/ecl_vtt.png

Sign-off figures
----------------

``signoff run signoff/ecl.toml`` passes drc, lvs (66 devices), pex (620 fF of wiring), lef, original and abutment (beside ``ecl_bias``) for the cell. The bias bench instantiates the extracted ``ecl_bias`` and ``ecl_vtt``, with 16 gates at 3 mW on VREF and VCS, and sweeps VCC from a few millivolts to its value and then the VTT load from 0 to 12 mA in one DC sweep. It prints the VTT change as ``bias.vtt_load_mv`` and the start-up from a VCC ramp of 100 ns as ``bias.starts``. Both rows hold at every point (runs ``build/signoff/ecl/spec/bias/CORNER_temp_T_vdd_V``).

.. list-table::
   :header-rows: 1

   * - corner
     - °C
     - VCC - VEE (V)
     - VCC - VTT (V)
     - VTT - VEE (V)
     - VTT change, 0 to 12 mA (mV)
     - VTT settled (ns)
     - ecl_vtt supply (mA)
   * - typ_27C
     - -40
     - 3.23
     - 2.4299
     - 0.8001
     - 1.76
     - 401
     - 0.946
   * - typ_27C
     - -40
     - 3.4
     - 2.4533
     - 0.9467
     - 0.94
     - 265
     - 0.991
   * - typ_27C
     - -40
     - 3.57
     - 2.4718
     - 1.0982
     - 0.65
     - 187
     - 1.034
   * - typ_27C
     - 27
     - 3.23
     - 2.2772
     - 0.9528
     - 3.16
     - 229
     - 0.936
   * - typ_27C
     - 27
     - 3.4
     - 2.2993
     - 1.1007
     - 2.13
     - 159
     - 0.980
   * - typ_27C
     - 27
     - 3.57
     - 2.3182
     - 1.2518
     - 1.64
     - 115
     - 1.022
   * - typ_27C
     - 125
     - 3.23
     - 2.0430
     - 1.1870
     - 8.15
     - 101
     - 0.921
   * - typ_27C
     - 125
     - 3.4
     - 2.0658
     - 1.3342
     - 6.69
     - 135
     - 0.964
   * - typ_27C
     - 125
     - 3.57
     - 2.0881
     - 1.4819
     - 5.90
     - 171
     - 1.008
   * - slow_125C
     - -40
     - 3.23
     - 2.4369
     - 0.7931
     - 2.60
     - 501
     - 0.860
   * - slow_125C
     - -40
     - 3.4
     - 2.4622
     - 0.9378
     - 1.25
     - 325
     - 0.902
   * - slow_125C
     - -40
     - 3.57
     - 2.4812
     - 1.0888
     - 0.84
     - 223
     - 0.941
   * - slow_125C
     - 27
     - 3.23
     - 2.2849
     - 0.9451
     - 4.37
     - 279
     - 0.850
   * - slow_125C
     - 27
     - 3.4
     - 2.3076
     - 1.0924
     - 2.81
     - 189
     - 0.890
   * - slow_125C
     - 27
     - 3.57
     - 2.3270
     - 1.2430
     - 2.12
     - 131
     - 0.929
   * - slow_125C
     - 125
     - 3.23
     - 2.0499
     - 1.1801
     - 10.89
     - 107
     - 0.834
   * - slow_125C
     - 125
     - 3.4
     - 2.0731
     - 1.3269
     - 8.67
     - 132
     - 0.873
   * - slow_125C
     - 125
     - 3.57
     - 2.0953
     - 1.4747
     - 7.49
     - 175
     - 0.913

VTT settles within 1 % by 501 ns at the latest (slow, -40 °C, 3.23 V) and the change from 0 to 12 mA is at most 10.89 mV, against the 25 mV limit. At the typical corner, 27 °C and 3.4 V, VCC - VTT is 2.2993 V on the extracted cells, against 2.3024 V in the schematic study (run ``build/spice/vtt_dc_typical_27_3p4``) and the design point's 2.2998 V.

Misses and open items
---------------------

- The shunt and XQD reach 1.480 to 1.488 V collector to emitter at 125 °C and 3.57 V on both corners, above the 1.4 V stretch row. A cascode cannot serve the bottom of the range (see above).
- VCC - VTT leaves the design point's line by up to 49 mV, because the replica follows the real VCS. The share of a real stage on the made VTT stays between 60.1 and 61.5 %.
- During the 100 ns ramp the replica's on pull-down reaches 0.436 V of forward base-collector bias at -40 °C, 14 mV inside the limit, while VTT overshoots its final value.
- A 12 mA edge in 1 ns moves VTT by up to 161 mV for a few tens of nanoseconds. The excursion is the change of drive that the shunt needs for 12 mA, which the loop supplies only over that time. In the stress bench it lifts the shunt to 1.6416 V at 125 °C and 3.57 V, over the 1.6 V row; 2 and 4 pF of added decoupling gave 1.6335 and 1.6332 V on the schematic.
- One loop-gain point (slow, 125 °C, 3.23 V, 12 mA) has no operating point.
- Mismatch. Before the mirror had emitter resistors, the loop lost regulation in up to 22 % of samples at 125 °C, because the mirror's spread outran the range of the third pair (design review, finding 27). With them, 180 seeds of the kit's mismatch models (60 each at slow 125 °C 3.23 and 3.57 V and typical 27 °C 3.4 V, schematic, runs ``build/spice/mm_mc_d6_*``) all regulate, with a VTT change from 0 to 12 mA of at most 12.86 mV. VTT itself spreads with σ 41 to 51 mV from the offsets of the first pair and the sense ratio, which moves the share of a real gate by about 0.56 points each 10 mV, and the highest seed puts 1.591 V collector to emitter on the shunt at 125 °C and 3.57 V. These seeds predate the bleed XRBLEED, and 30 seeds of the present schematic regulate as well (section Circuit). Mismatch was not run on the extracted cell or during the ramp.
- The extracted cell has 53.4° of phase margin at typical, -40 °C, 3.57 V with no load and 59.1° with 12 mA, in a trial of the study's loop run on the extracted ``ecl_vtt`` beside the schematic of ``ecl_bias`` (runs ``build/spice/pmxnew2_loop_typical_m40_3p57_*``, script not kept), against 63.1° on the schematic. The sense and pair nets keep their buses away from the VCS and VREF tracks, whose coupling into the replica had lowered it to 37.8° (finding 28); the rest is the capacitance of the sense buses, which run about 60 µm from the replica to the pairs.
- Operating conditions. VCC must rise in 50 ns or more: faster ramps forward bias XQMO beyond 0.45 V and lift the shunt above 1.6 V (finding 30). The power-down itself is outside the limits, because VTT and ``sb`` stay up on their capacitors while VCC falls (finding 31). A power-up that follows a power-down or a brown-out is within them (second power-up bench, ``doc/stress.rst``).
- Each shunt HBT self-heats about 10 K at 125 °C, 3.57 V and 12 mA (finding 33).
- Not simulated on this page: the VTT that 16 switching gates with speed-up capacitors produce through 0.6 pF of decoupling and the track. The review's runs with 16 apdc.p3 gates switching in phase moved VTT by -11 to -21 mV and +73 to +86 mV per edge (runs ``build/spice/rev_sw_*``).
