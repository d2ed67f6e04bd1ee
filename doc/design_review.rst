Design review
=============

Before any design work, reviewers who had only the requirements and the plan read it and worked concrete cases through it. Each finding below was shown with a failing case. The table gives the case, its severity, the change made to the plan (or the reason for none), and the test or run that covers it. Where the part is not built yet, the entry names the order item of the plan that builds it, and the item stands on ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - One VREF cannot centre both families. The cross-coupled mid-swing sits about 90 mV above the conventional one at 27 °C, against a ±8 % window of about ±24 mV.
     - serious
     - VREF is centred on the cross-coupled family from a replica of its output stage. Conventional outputs drive cross-coupled inputs only differentially, and comparison benches give conventional chains a reference at their own mid-swing.
     - levels bench, ``vref_centring`` row (order item 3)
   * - 2
     - A VTT fixed to VCC does not hold the off pull-down at cut-in over temperature. At 125 °C the off branch carried 23 to 40 % of the on branch and the swing fell to 0.23 V.
     - serious
     - VTT is made on chip by ecl_vtt, which tracks temperature. The off/on current ratio is a stretch row, and the centring row is two-sided.
     - supply study (``doc/supply.rst``), ``pulldown_off_on`` and levels rows (order items 2 and 4)
   * - 3
     - A fixed VCS over a small emitter drop lets the tail current rise about 1.9 times from -40 to 125 °C, moving the swing out of its window.
     - serious
     - VCS is a replica VBE plus a nearly flat drop, trimmed so that the output swing stays constant.
     - ``bias`` bench, levels bench swing rows
   * - 4
     - The level-2 clock follower of the latch sees 1.85 to 1.89 V collector to emitter at -40 °C on the slow corner.
     - serious
     - A diode-connected HBT sits in the collector of every level-2 follower. The stress bench covers every HBT of every cell.
     - supply study headroom table, stress bench (order item 2)
   * - 5
     - With a level-matching diode, the single-level current source falls to 0.12 to 0.25 V collector to emitter at 3.135 V, -40 °C, slow.
     - serious
     - A level resistor replaces the diode, and every forward-active HBT is held below 0.45 V forward base to collector.
     - supply study headroom table, stress bench ``vbc`` row
   * - 6
     - cap_cmim uses Metal5 and TopMetal1, so supply straps on those layers short to a capacitor plate in the routed block.
     - serious
     - Supply straps run on TopMetal2, with via stacks outside capacitors. Metal5 and TopMetal1 are obstructions over capacitors in the LEF.
     - row template, LEF writer, routed block (order items 3 and 4)
   * - 7
     - A separate VTT supply with VCC at 0 V reverse biases each follower's emitter-base junction by 1.6 V.
     - serious
     - VTT comes from ecl_vtt, fed from VCC. The stress bench ramps VCC from 0 V.
     - stress bench ``veb`` row over the ramp (order item 2)
   * - 8
     - The signed centring figure had only a maximum, so a well-centred design at -1 % failed.
     - minor
     - The row is two-sided (-8 to +8 %).
     - locked ``vref_centring`` row, VREF-tracking fault (order item 3)
   * - 9
     - A fixed-VREF twin placed as a row cell would drive the same tracks as ecl_bias.
     - minor
     - ecl_bias_fixed is a block with its own output names.
     - routed block LVS (order item 2)
   * - 10
     - At 3.0 mW the followers sink about 0.6 mA each gate into VTT, twice the first figure.
     - minor
     - The VTT track and ecl_vtt are sized for 0.7 mA a gate, 10 mA in all.
     - row template, ``vtt_load`` row (order item 2)
   * - 11
     - The kit's current-density limits hold at 105 °C. At 125 °C about half is allowed.
     - minor
     - Rails, tracks, vias and contacts are sized at half the 105 °C limits.
     - row template (``doc/row_template.rst``)
   * - 12
     - A latch at 0.2 mA tail is 0.95 mW before its clock followers, so sequential cells cannot be held to 1.0 mW.
     - minor
     - Sequential cells are named by tail current and report their total power.
     - power figures in the tables (order item 5)
   * - 13
     - The first table of worst device voltages could not come from its own VTT and levels.
     - minor
     - The table was removed. The supply study gives the figures for the schematic, and the stress bench for the drawn cells.
     - ``doc/supply.rst``, stress bench
   * - 14
     - With 0.2 V collector swing and the off branch at a few µA, the rising output stalls and the chain is 2 to 2.5 times slower than the baseline. Between two working regions of VCC - VTT the chain stops switching.
     - serious
     - The design point is fixed by the supply study with margin from the non-switching window at every corner.
     - supply study (``doc/supply.rst``)
   * - 15
     - An emitter drop that rises with temperature moves the tail current 1.67 times, so the swing leaves its window at 125 °C.
     - serious
     - The emitter drop is flat (about 0.1 V), with the replica VCS cancelling VBE, and the level resistor drops about 0.6 V at the 125 °C tail current.
     - supply study headroom table, ``bias`` bench
   * - 16
     - With the off pull-down far below cut-in, about 0.17 V of the DC swing settles over tens of ns, so a VREF centred on DC levels sits near the high level reached at speed.
     - serious
     - The design point fixes the off branch's share of the on current, and VREF is centred on the levels reached at speed.
     - supply study, levels bench ``swing_fast_min_mv`` (order item 3)
   * - 17
     - The level-2 low sits below VTT, so the level-2 follower must sink to VEE, and a VCS-biased source there sees 1.98 V.
     - serious
     - The level-2 follower is loaded by an rppd resistor to VEE.
     - supply study headroom table, stress bench with the latch (order item 5)
   * - 18
     - The shunt of ecl_vtt sits across 1.8 to 2.2 V with only its standing current at no load.
     - serious
     - The shunt is cascoded, with its cascode base referenced to VEE, and spread over several HBTs.
     - stress bench with ecl_vtt (order item 2)
   * - 19
     - During power-up, while VCS is below one VBE, a current source sits across its whole tail voltage.
     - serious
     - VCS comes from a diode-and-resistor path present as soon as VCC is.
     - ``bias_start`` row, supply study ramp

Cases from the second review
----------------------------

A second review read the plan and the specification without simulating. Each case was run in the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - Swing and centring rows judged on DC levels pass while the levels reached at speed miss both limits.
     - serious
     - The supply study reads the levels 20 ps before the next edge (plateau) beside the DC levels. At the 30 % off-branch share they agree within 7 mV, and VREF sits within 0.6 % of the plateau mid-swing. The levels read 150 ps after an edge measure the slew of a 0.3 pF load (53 to 60 mV of swing at 1.0 mW), so they miss 250 mV and the ±8 % window. Rows for the 150 ps levels and for the plateau levels stand in ``signoff/ecl.toml``. The 150 ps rows are listed misses.
     - supply study, levels bench rows ``swing_fast_*``, ``swing_plateau_*``, ``vref_centring_fast``, ``vref_centring_plateau`` (order item 3)
   * - R2
     - Function is judged only at 3.3 V, so a chain that stops switching at a supply limit passes every row.
     - serious
     - The locked rows now run the swing, centring, pull-down, start-up and VTT load figures at 3.23, 3.4 and 3.57 V, the device voltages at 3.23 and 3.57 V and the divider at all three supplies, so the project's own rows at the supply limits were removed. The supply study switched every chain of the new design point at the three supplies.
     - supply study matrix, locked rows ``swing_low``, ``swing_high``, ``vref_centring``, ``pulldown_vbc``, ``bias_start``, ``divides``
   * - R3
     - The latch current source exceeds 0.45 V forward base to collector where the differential clock crosses.
     - serious
     - Confirmed by the first supply study (0.500 V at 3.135 V, -40 °C, slow), where 3.5 V ± 5 % failed the other end with 1.604 V collector to emitter. The supply moved to 3.4 V ± 5 %. At the new design point the latch source reaches 0.407 V and its conventional twin 0.405 V at 3.23 V, -40 °C, slow, and the worst collector-emitter voltage is 1.573 V at 3.57 V, 125 °C.
     - supply study headroom and range tables (``headroom_switching_slow_m40_3p23``, ``range_3p4_5_*``), stress bench with the latch (order item 5)
   * - R4
     - The FI/FO = 3 comparison and the demonstrator have no gate with a fan-in of three.
     - serious
     - Three-input OR/NOR cells, cross-coupled and conventional at both power points, are added to the cell list. The power-delay bench and the demonstrator's gate chain use them.
     - powerdelay bench, demonstrator (order items 4 and 7)

Findings of the supply study
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - finding
     - severity
     - fix or reason
     - covered by
   * - S1
     - With the off branch at 10 % of the on branch, the 1.0 mW chain is 60 % slower and at 125 °C it lies at the edge of the region where the chain stops switching.
     - serious
     - The first point held the off branch at 30 %. The point at 3.4 V holds it at 60 %, where the plain buffer is fastest and the dotted output stays centred (finding 21), so the 10 % stretch row is missed further.
     - supply study sweep, ``pulldown_off_on`` (order item 4)
   * - S2
     - At equal power and swing the cross-coupled chain is slower than the conventional one (224 against 196 ps at 1.0 mW, 93 against 79 ps at 3.0 mW), against the paper's loaded gain of 1.7 and 1.3.
     - serious
     - The design point was chosen again (finding 20). The gain rows are stretch rows and never a pass mark.
     - supply study delay table, ``gain_loaded_*`` rows (order item 4)
   * - S3
     - VREF rises 1.03 mV/°C with the levels, below the 1.2 mV/°C of the plan and the 1.5 mV/°C of the lecture notes, because VTT tracking holds the follower currents steady.
     - minor
     - VREF follows the measured levels, which is what centring needs. At the point of 3.4 V the study gives 0.98 mV/°C and ecl_bias 1.05 to 1.07 mV/°C after extraction, inside the stretch row.
     - ``vref_tempco``, levels bench ``vref_centring``
   * - S4
     - Sixteen 3 mW gates switching together in 50 ps move VREF by 34 to 44 mV and VCS by 13 to 15 mV in the schematic of the first ecl_bias.
     - minor
     - Open. At the point of 3.4 V the extracted cell gives 26 to 33 mV on VREF and 12 to 14 mV on VCS. One ecl_bias is rated for 16 gates at 3.0 mW. Two 10 × 10 µm capacitors are too small to absorb the edge, and the levels bench must show whether the chain tolerates it.
     - bias sweep (``benches/bias_sweep.py``), levels bench (order item 3)

Findings of the review of the changed plan
------------------------------------------

The plan changed when the first supply study moved the supply to 3.4 V ± 5 % and found the first design point slower than the baseline. One reviewer read the changed plan with the study's results. Finding 20 came from reading the study and a probe on its own stage.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 20
     - A pull-down emitter resistor of 2.8 kΩ bounds the dynamic pull-down current near its 0.1 mA standby current, so the pull-down works as a current sink and the cross-coupled chain ran at 0.87 and 0.85 times the speed of the baseline. A 0.3 pF capacitor across each resistor gave about 86 ps against 219 ps on the study's stage.
     - serious
     - The design point was chosen again over R_D, C_D, VCC - VTT, the share and the collector swing, with standby and peak pull-down currents reported for each point, single-ended delays timed at VREF crossings, and a conventional baseline at its fastest split. The capacitor variant reaches 2.61 and 2.05 times the baseline at 1.0 and 3.0 mW, with peak pull-down currents eight to ten times the standby current. The plain buffer stays at 0.88 and 0.83, because without C_D its peak current equals its standby current, and it beats the baseline only with a swing below the window. That miss is listed.
     - supply study sweep and delay tables (``apd_x_*``, ``apd_apd_p1_typical_27_3p4``, ``apd_apdc_p1_typical_27_3p4``, ``base_p1_s30_w280_r1``, ``base_p3_s32p5_w280_r0``), ``gain_loaded_*`` stretch rows (order item 4)
   * - 21
     - With one input high and one low, the low gate's on pull-down also loads the dotted node of an emitter-dot OR, so the dotted swing falls by about VT·ln(1 + share) and VREF sat +8.8 to +11.2 % off the dotted mid-swing at the first point.
     - serious
     - The share was chosen with the dotted output in both data states as a condition. At 45 % and 52 % the plain dotted output left the ±8 % window at 125 °C. At the chosen 60 % the dotted swing is at least 261 mV and VREF at most +7.7 % off the dotted mid-swing, at every corner, temperature and supply.
     - supply study dotted table (``apd_dot_one_*``, ``apd_dot_both_*``); levels bench with ecl_dotor2_apd_p1 (later cells)
   * - 22
     - VREF centred on the levels 150 ps after an edge sits +23.8 % off the DC mid-swing of the plain 1.0 mW buffer, and the capacitor variant's 150 ps mid-swing differs from the plain one by about 57 mV, so one VREF cannot be centred at speed for both.
     - serious
     - VREF is centred on the settled levels within the cycle. The 150 ps figures are printed and their rows stay listed misses. At the new point VREF lies -3.3 to 0.0 % off the settled mid-swing of every cell.
     - supply study levels matrix; levels bench ``swing_plateau_*``, ``vref_centring_plateau`` and ``*_fast`` rows (order items 3 and 4)
   * - 23
     - With a different share for each variant, one ecl_vtt set for the capacitor variant would leave the plain 1.0 mW buffer at 0.82 mW and near the non-switching window at 125 °C.
     - serious
     - One VCC - VTT (2.300 V at 27 °C, falling 2.09 mV/°C) and one share (60 %) serve all four cross-coupled cells. R_D, C_D and the switch current are chosen per cell within that, and the four cells draw 1.000, 3.000, 0.999 and 2.999 mW.
     - supply study matrix and window tables; power rows of every cross-coupled cell (order item 4)
   * - 24
     - VTT - VEE spans about 1.19 to 1.90 V at the first point. A shunt cascode with its base referenced to VEE has a window of about 56 mV between saturating the shunt and saturating the cascode, and the VTT load row ran only at 3.4 V.
     - serious
     - The locked ``vtt_load`` row runs at 3.23, 3.4 and 3.57 V up to 12 mA. The new point moved the range to 0.79 V (3.23 V, -40 °C, slow) to 1.49 V (3.57 V, 125 °C), where no cascode fits (finding 26), so the shunt of ``ecl_vtt`` is six uncascoded HBTs of four emitters, 0.55 mA an emitter at 12 mA. On the extracted cells VTT moves 0.63 to 11.23 mV from 0 to 12 mA at every corner, temperature and supply, and the shunt stays below 1.6 V in DC up to 12 mA and during the VCC ramp (1.495 V at most). It reaches 1.6416 V only 1 ns after a 12 mA load step with a 1 ns edge, a listed miss of the ``vce`` row.
     - ``vtt_load`` rows (``build/signoff/ecl/spec/bias/*``); stress bench with ``ecl_vtt`` from 0 to 12 mA in DC and as a step (``build/signoff/ecl/spec/stress/*``); range runs ``build/spice/vtt_dc_*``
   * - 25
     - Minor cases: stale rail values in the plan; 16 gates at 0.7 mA need 11.2 mA; the conventional twin latch's source reached 0.433 V forward base to collector at the clock crossing and was not in the study; the converter's rows ran at one supply; the divider's full swing was undefined; the first point drew 1.031 and 3.098 mW at 3.4 V.
     - minor
     - The rails table of the supply study gives the new values. ``vtt_load`` runs to 12 mA. The twin latch joined the headroom study (0.405 V at the clock crossing, 0.401 V during the ramp). The converter rows run at three supplies and the divider row defines its swing as ±200 mV of Q - Q_N in the locked limits. The point was centred at 3.4 V.
     - supply study headroom, crossing and ramp tables; locked ``vtt_load``, ``cmos_*`` and ``divides`` rows (later order items)

Findings of the review of ecl_vtt
---------------------------------

The design of ``ecl_vtt`` at the point of 3.4 V changed the plan in one place: the shunt is not cascoded (finding 26, from the design's own cascode run). A reviewer who had no part in the design then read the requirements, the plan, the schematic and ``doc/vtt.rst``, and worked cases through them with runs of its own, including the kit's mismatch models and the extracted netlist (findings 27 to 33; runs ``build/spice/rev_*``, scripts and summaries in ``build/rev_/``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 26
     - At 3.23 V, -40 °C on the slow corner VTT - VEE is 0.790 V. A cascode on the shunt carrying 12 mA over 24 emitters needs two VBE of 0.911 V, so at the best cascode base (1.31 V) the shunt is forward biased 0.512 V and the cascode 0.520 V base to collector, against the 0.45 V limit. The plan's cascode referenced to VTT cannot be built at this point.
     - serious
     - The shunt is not cascoded. At the top of the range (1.49 V) a single shunt stays below the 1.6 V row and misses only the 1.4 V stretch row.
     - cascode run ``build/spice/vtt_cascode`` (``benches/vtt/cascode.py``); stress bench ``vce`` and ``vbc`` rows
   * - 27
     - With the kit's mismatch models (60 seeds a point) the VTT change from 0 to 12 mA exceeds 25 mV in 13 of 60 seeds at 3.23 V, 125 °C, slow (worst 751 mV), 9 of 60 at 3.57 V, 125 °C on both corners, 2 of 60 at 27 °C, typical. Some seeds lose regulation with no load (VTT held at 1.725 V, 1.725 V collector to emitter on the shunt; or pinned at 0.10 V). The third pair's output range is nearly used up by the 150 mV that the drive node moves from 0 to 12 mA, leaving about 4.2 µA of error current at the drive node, against a mirror ratio of σ 14.2 % on the 32 µA bridge current. Regulating seeds show VTT offsets of σ 31 to 51 mV.
     - serious
     - XQDM and XQMO got 6 kΩ emitter resistors, taken out of XREB so that the two bridge branches stay balanced over temperature. 180 seeds (60 each at slow 125 °C 3.23 and 3.57 V and typical 27 °C 3.4 V) all regulate, with at most 12.86 mV from 0 to 12 mA. The VTT offset (σ 41 to 51 mV, from the first pair and the sense ratio) is unchanged, and its highest seed gives the shunt 1.591 V at 125 °C and 3.57 V.
     - mismatch runs ``rev_mc_*`` (before), ``mm_mc_d6_*`` (after); nominal runs ``mm_d6_*``; sign-off ``vtt_load`` rows
   * - 28
     - On the extracted netlist the loop has 37.5° of phase margin at 175 MHz (typical, -40 °C, 3.57 V, no load; 37.8° after the mirror got its emitter resistors, run ``lead_extloop_typical_m40_3p57_0ma`` of the review's script ``build/rev_/ext_loop.py``), against 60.8° or more on the schematic; 9.4 fF from ``c3a`` to the VCS track alone gives 45.4°, and 5 to 20 pF more on VTT lower the margin to 31.5 and 19.0°. A 1 mA step rings back by 1.47 mV (0.31 mV on the schematic).
     - serious
     - The sense outputs and pair collectors may not take the bus heights beside the VCS and VREF tracks, and a test holds them 1.44 µm or more from both. The extracted margin is now 50.7° at the same point and 58.5° with 12 mA, and the 1 mA step rings back by 1.46 mV. The largest VTT capacitance a block may add is not stated yet.
     - ``rev_extloop_*``, ``rev_extstep_*`` (before), ``pm_t2_extloop_*``, ``pm_t2_extstep_*`` (after); ``tests/test_vtt_layout.py``
   * - 29
     - A 12 mA step of VTT load with a 1 ns edge lifts VTT by about 160 mV before the loop answers, 1.634 V collector to emitter on the shunt at 125 °C and 3.57 V on the slow corner (1.6416 V in the sign-off). 100 pF more on VTT still leaves 1.624 V, and 16 apdc.p3 gates switching in phase give 1.573 V.
     - serious
     - Open, listed on the ``vce`` row. The excursion is the VBE change of the shunt and its driver from 0.8 to 12.8 mA; a higher standing current, a clamp or a lower VTT at the top corner would reduce it.
     - stress bench ``vce`` row; ``rev_step_*``
   * - 30
     - VCC ramps faster than about 40 ns break the device limits: at 10 ns XQMO is forward biased 0.545 to 0.709 V base to collector and XQD sees 1.618 V; with 16 apdc.p3 gates the shunt sees 1.680 V at 10 ns and 1.627 V at 30 ns. 50 and 100 ns pass.
     - minor
     - The specification's ramp is 100 ns. ``doc/vtt.rst`` states a VCC rise time of at least 50 ns as an operating condition.
     - ``rev_start_*_{10,20,30,50}ns_*``
   * - 31
     - VCC falling from 3.23 V to 0 V in 100 ns at -40 °C on the slow corner forward biases XQD 0.963 V base to collector and reverse biases XQBA 1.0045 V emitter to base, because VTT and the drive node stay up on their capacitors.
     - minor
     - Power-down lies outside the specification's conditions; ``doc/vtt.rst`` lists it as a case outside the limits.
     - ``rev_dip_*``
   * - 32
     - The 2.4 µm Metal3 VTT track carries 2.4 mA at the row's current density, about three 3 mW gates (0.69 to 0.74 mA each); 16 gates need Metal4 straps on VTT at least every three 3 mW gates.
     - minor
     - The block plan takes the strap spacing (order item 3).
     - hand calculation from ``tech/row.toml`` and ``tech/design.toml``; pending ``density:vtt_track``
   * - 33
     - At 125 °C, 3.57 V and 12 mA each shunt HBT carries 2.13 mA and self-heats by about 10 K, so its junction sits near 135 °C, above the model's stated range of -40 to 125 °C.
     - minor
     - Open. More shunt emitters would lower the rise.
     - ``rev_heat_*``; pending ``vtt:self_heating``


Findings of the conventional buffers
------------------------------------

These came from the sign-off of the two conventional buffers, their characterisation and their tables, and were worked through the runs named in each row. The plan did not change.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 34
     - Drawn and extracted, the conventional baseline is slower into FI/FO = 3 and 0.3 pF than the baseline study found: the tables give 66 and 444 ps rising and falling for ``_p1`` and 42 and 173 ps for ``_p3`` at typical, 27 °C, timed at VREF, against 60 and 290 ps and 35 and 120 ps in the study. The falling output is pulled down by the follower resistor alone, about 0.105 mA in ``_p1``, and 0.32 pF through the 144 mV from the high level to VREF take about 440 ps by hand. Most of the gap is the input edge. The tables drive the cell from an unloaded cell of its own kind, so its input edge is fast, while in the study's chain every stage carries the full load and the next switch starts to turn over well before its slow input reaches VREF. In the chain bench, loaded so at every stage, the extracted stages take 68 and 323 ps for ``_p1`` and 43 and 141 ps for ``_p3``, and the Liberty walked along it 68 and 331 ps and 42 and 145 ps (finding 45). The extracted cells remain 13 to 23 % slower than the study's.
     - minor
     - Open. The power-delay bench (order item 4) will time both families in the same loaded chain on extracted cells, and the ratios of ``doc/supply.rst`` stand until then as schematic figures.
     - ``doc/tables/``, runs ``sheet_ecl_buf_conv_*_typ_27C_delay``; chain bench, rows ``chain_stage`` and ``chain_path``; pending ``baseline:delay``
   * - 35
     - The source of ``ecl_buf_conv_p3`` reaches 1.586 V collector to emitter with its input high at 3.57 V and 125 °C on the typical corner, 14 mV inside the 1.6 V limit (1.581 V on the slow corner). The supply study gave 1.50 V for the single-level source on its schematic stage.
     - minor
     - None: the row holds. A longer level resistor would add margin and take headroom from the bottom of the supply.
     - stress bench, ``vce`` row, 12 runs of ``signoff run signoff/ecl.toml``
   * - 36
     - The DC swing of both conventional buffers falls from 261 mV at typical, 27 °C to 225 to 228 mV at 125 °C on the slow corner, because their sources run on the VCS that ``ecl_bias`` makes for the cross-coupled replica.
     - minor
     - None: the swing rows hold the cross-coupled family, and the tables report the baseline's swing.
     - ``doc/tables/``, runs ``sheet_ecl_buf_conv_*_slow_125C_delay``
   * - 37
     - The input window of the Liberty characterisation is fixed over corners (VCC - 1.088 to VCC - 0.688 V), and VREF moves with temperature. At -40 °C VREF sits 75 to 80 mV above the window's low end, so the off side of the switch keeps about 2 % of the current at those two points; at the CI points the margin is 150 mV or more.
     - minor
     - A now swings between the cell's own levels at every point (finding 45), which VREF divides at 37.6 to 45.7 %, 77 mV or more above the low level.
     - operating-point runs ``char_*_op``; ``doc/conventional.rst``
   * - 38
     - The followers of ``ecl_buf_conv_p1`` carry up to 0.1198 mA, and one contact at each end of a 0.5 µm rppd allows 0.15 mA, which is 1.252 times the current against a margin of 1.25.
     - minor
     - None: the check passes. A 0.75 µm resistor would add a second contact and about 5 µm of width.
     - ``tests/test_buffer_layout.py``; runs ``cur_buf_*``
   * - 39
     - In the stress bench, input edges of 50 or 100 ps stop ngspice at the first edge after the VCC ramp (time step too small, in ``xbias.xqodio``), with the deck's 1 ns largest step.
     - minor
     - The bench uses 200 ps edges. A trial with 50 ps edges and a 0.2 ns step moved the buffers' largest figures by 2.4 mV (VCE) and 5.2 mV (VEB and VBC).
     - ``build/spice/stress_edge_trial``; ``doc/stress.rst``
   * - 45
     - Walked along a loaded chain, the Liberty missed by up to 29 %: slews indexed a 0.4 V ramp timed at VREF, transitions the 0.26 V swing.
     - serious
     - A spans the cell's own levels, with shaped edges and per-edge capacitance.
     - chain bench
   * - 46
     - The Pins table gave A no range; at 125 °C and 3.57 V an input at VREF + 0.2 V puts the source transistor above 1.6 V.
     - serious
     - The A row bounds A to the levels in the Liberty section.
     - stress bench, ``vce`` row
   * - 47
     - With 16 gates on one ``ecl_bias`` switching one way, VREF moves 10 mV and VCS 7 mV, and the Liberty is up to 22 % fast.
     - serious
     - Sensed follower collectors drive a sink on VREF, and the VCS follower collector drives its load. 16 gates now move VREF 4.9 to 12 mV. typ_27C holds. slow_125C misses by 1.65 allowances, listed.
     - one-way chain bench; pending ``chain_one_way_*``
   * - 48
     - After a slow power-down, a second power-up put 1.69 V on XQSINK, because charge left on ``sb`` held VTT back.
     - minor
     - XRBLEED across the base of XQD discharges ``sb``, and a shorter XREA supplies it.
     - second power-up bench

Findings of the third review
----------------------------

The plan changed a third time when the slow corner moved to the lowest supply, the capacitor variant gained power rows, and the baseline's return rail became a study variable. One reviewer read that change against the built project.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 40
     - With the slow corner at 3.23 V the table generator still set VCC to 3.4 V at every point, so the tables would state 3.4 V for slow_125C beside a Liberty at 3.23 V, where the conventional falling edge has less current.
     - serious
     - The generator takes each point's supply from the sign-off configuration and states it in every heading. At slow_125C the falling delay grew 5.6 and 5.3 % and the toggle rate fell about 3.5 %.
     - ``tests/test_datasheet.py``, which holds the tables' supply to the Liberty's; ``doc/tables/``
   * - 41
     - Copying the lock alone leaves CI failing: the two new power rows have no figure and no pending row, the slow Liberty still states 3.4 V, and the characterisation's make rule does not depend on the locked file.
     - serious
     - The lock copy, the pending rows ``power_apdc_p1`` and ``power_apdc_p3``, the slow Liberty at 3.23 V and the make dependency on ``signoff/ecl.limits.toml`` land together. The input window is now each cell's own levels, and VREF's place in it is stated at every point in ``doc/conventional.rst``.
     - CI on that landing; rebuilt check on ``lib/ecl_slow_125C.lib``
   * - 42
     - The changed plan said the VCE row holds at the 1 ns, 12 mA VTT step, but the built shunt reaches 1.6413 V (slow) and 1.6336 V (typical) at 125 °C and 3.57 V.
     - serious
     - The plan states the miss with its value. The repair will change the shunt, not the step.
     - stress bench, ``vce`` row; pending ``ecl:spec:vce``
   * - 43
     - The locked gain rows hold one ratio each while the plan reports two gains, and a baseline returned to a rail that no cell makes could not be drawn or signed off.
     - serious
     - The locked rows use the drawn baseline, extracted, at the same power. A faster return is a printed schematic figure at the same power.
     - powerdelay bench (order item 4); pending ``stretch:gain_*``
   * - 44
     - The plan said the level-2 low sits below VTT, but at the chosen point it sits about 0.35 V above it.
     - minor
     - The reason for the rppd load to VEE is restated: the level-2 follower's current must not depend on the off-branch share.
     - stress bench with the latch (order item 5)
