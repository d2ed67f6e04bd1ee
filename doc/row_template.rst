Row template
============

Differential cells sit in rows of one height on one site, ``ecl_site``. VCC and VEE are Metal1 rails along the top and bottom edges and are shared by abutment. VTT, VREF and VCS run on Metal3 tracks at fixed heights across the whole width of every row cell, so a row of abutted cells joins them without routing. Signal pins are Metal2 shapes on the 0.48 µm routing grid, inside the cell outline. Every number in this page comes from ``tech/row.toml``, which the layout scripts and the LEF writer read.

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - note
   * - site width
     - 0.48 µm
     - the kit's Metal2 routing pitch
   * - row height
     - 22.68 µm
     - six times the kit's CoreSite height of 3.78 µm, so ECL and CMOS rows share one floorplan grid
   * - VEE rail
     - Metal1, 1.2 µm inside the cell at the bottom edge
     - 2.4 µm wide where two rows share it
   * - VCC rail
     - Metal1, 1.2 µm inside the cell at the top edge
     - 2.4 µm wide where two rows share it
   * - signal pins
     - Metal2, 0.26 µm wide, centred on x = k · 0.48 µm
     - never on the cell edge

Alternate rows are flipped about the x axis, so VCC and VEE rails are shared between neighbouring rows. A flipped row carries its tracks at the mirrored heights, and the block joins the rows with vertical Metal4 straps.

Bias tracks
-----------

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - centre from the VEE edge
     - width
     - current it is sized for
   * - VCS
     - Metal3
     - 6.72 µm
     - 0.6 µm
     - base currents of the current sources
   * - VREF
     - Metal3
     - 8.16 µm
     - 0.6 µm
     - base currents of the reference side of the switches
   * - VTT
     - Metal3
     - 14.40 µm
     - 2.4 µm
     - 2.4 mA, the follower current of about three 3 mW gates between straps
   * - VDD
     - Metal3
     - 17.28 µm
     - 1.0 µm
     - the CMOS supply of the converter, drawn only in ecl_cml2cmos and left free in every other cell

Every row cell has the pins VCC, VEE, VTT, VREF and VCS, whether it uses them or not, so the tracks run through the whole row. The centres lie on the 0.48 µm Metal3 grid.

Current density
---------------

The kit gives its current-density limits for 11 years at 105 °C (SG13G2 Process Specification, section 2.15). The library runs to 125 °C, so rails, tracks, vias and contacts are sized at half of those limits:

.. list-table::
   :header-rows: 1

   * - layer
     - limit used
   * - Metal1
     - 0.5 mA/µm
   * - Metal2 to Metal5
     - 1.0 mA/µm
   * - via
     - 0.2 mA each
   * - contact
     - 0.15 mA each

A 2.4 µm VEE or VCC rail carries 1.2 mA. A 3 mW gate draws about 0.88 mA from VCC at 3.4 V, so the block places its TopMetal2 supply straps, with their via stacks down to the rails, close enough that no rail segment carries more than that.

Substrate ties
--------------

A tie of Activ and pSD runs under the VEE rail, contacted to it every 0.48 µm. Its Activ stops 0.2 µm short of each side edge, because the HBT ties join it and pSD must enclose an NPN tie by 0.2 µm (rule npnG2.c). The pSD under it runs to the edges, so abutted cells form one implant along the row.

Every HBT keeps the NPN substrate tie that the layout rules require (SG13G2 Layout Rules, section 6.1.3). Ties of neighbouring HBTs may overlap (rule npnG2.f), and the cells use this: HBTs sit in three tiers whose tie rings share their sides, and the lowest tier's rings lie on the row tie. The rings carry no contacts of their own and reach VEE through the silicided Activ of the overlapping rings and the contacted row tie. No tap cells are needed.

.. list-table::
   :header-rows: 1

   * - tier
     - first-emitter centre from the VEE edge
     - orientation
   * - 1
     - 3.38 µm
     - collector up
   * - 2
     - 10.04 µm
     - flipped, collector down
   * - 3
     - 15.80 µm
     - collector up

Every implant of a cell stays 0.2 µm inside its side edges, so that the pSD of two cells placed back to back is either merged or at least 0.4 µm apart (rule pSD.b).

Capacitors
----------

cap_cmim lies between Metal5 and TopMetal1. Over a capacitor those two layers are obstructions in the LEF, and the block runs no strap there. VCC and VEE straps of a block run on TopMetal2, with their via stacks outside capacitors.
