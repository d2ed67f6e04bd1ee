Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. Each finding below was shown with a failing case. The table gives the case, its severity, the change made to the plan (or the reason for none), and the test or run that covers it. Where the part is not built yet, the entry names the order item of the plan that builds it, and the item stands on ``signoff/pending``.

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
