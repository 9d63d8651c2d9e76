======================================================
Attempts at fine_bank_floor
======================================================

The row holds the drawn fine bank's differential capacitance at code 0
and 2.44 GHz to 90 fF at every corner (signoff/haudo_fine_bank.toml, bench
fine, bank alone, from its extraction). The schematic reads 40.1 fF at tt
without wire loads and 59.9 fF with the 0.92 fF mid-plate estimates it
carried before the bank was drawn.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - What was tried
     - Figure at tt
     - Why it fell short
   * - First drawing (revision a395fc7): 8 x 8 units of 17.4 um by
       19.4 um, the switch and both plate strings inside each unit, drain
       lines of 0.45 um metal4 shared by neighbouring rows.
     - 126.6 fF (fine bench, Magic's extraction)
     - The plate strings (216 um of res_high_po a unit) set a 139 um by
       155 um array, and its drain lines and trunks put 57 fF on vdp and
       54 fF on vdn to ground. With each class of parasitic removed from
       the extraction in turn, the drain wiring made up 28.7 fF of the
       figure, the mid plates 22.7 fF, the switch-node wiring 8.3 fF and
       the sp to sn coupling 5.2 fF.
   * - The sp and sn strings 1.6 um apart and each drain trunk narrowed
       below every line it feeds (revision 54ecf62).
     - 126.6 fF (134.4 fF at ss_cold, 118.7 fF at ff_hot)
     - The switch-node coupling fell from 0.57 to 0.31 fF a unit, but
       the drain wiring and mid plates, which dominate, were unchanged.
   * - MIMs of 2.8 um by 2 um in place of 2 um by 2 um, to restore the
       span from code 0 to 63 over the largest coarse step (fine_overlap,
       which the 2 um units missed at tt and ff_hot; revision 5b34a63).
     - 145.9 fF (153.4 fF at ss_cold, 138.1 fF at ff_hot)
     - The larger plates raise the code-0 capacitance with the span. The
       span is 111.4 fF at tt, against 72.5 fF for the 2 um units.

With the kit's MIM models alone (the schematic with the generator's plates
and no wiring) the figure is already 71.4 fF at tt, and this floorplan's
floor was estimated at about 93 fF with 2 um units, from the classes
removed above. The row needs a bank whose plate bias does not take the
area of two 108 um strings a unit, or a unit with a smaller off-state
capacitance, which is a change of the circuit.

The drain lines were then widened from 0.45 to 0.6 um for the 2.8 um
units' plate current, and the figure is 147.2 fF at tt, 154.7 fF at
ss_cold and 139.4 fF at ff_hot (clean-clone run of da40111).
