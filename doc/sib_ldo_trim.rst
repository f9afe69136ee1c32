sib_ldo_trim
============

sib_ldo_trim is sib_ldo with the 4-bit trim DAC at LPI. The DAC is a res_high_po string from
VDD_1V2 to VSS with a switch tree that picks one of its taps for LPI, so the string also carries
the bleeder current and the cell is drawn without R_b. The cell is not built yet. Its ports are
fixed now because the loop-stability bench needs a break outside the cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD_1V8
     - supply
     - 1.8 V input supply
   * - VDD_1V2
     - output
     - Regulated output, drain of the pass device
   * - SENSE
     - input
     - Top of the DAC string. Users tie it to VDD_1V2 outside the cell
   * - CODE[3:0]
     - input
     - Trim code, 0 for 1.2 V and 15 for 1.5 V
   * - VSS
     - ground
     - Ground, substrate and every p-tap

SENSE and VDD_1V2 are never joined inside the cell, in the schematic, the layout or the LEF. An
extracted instance can't take a series source, so trim_lstb places Tian's probe between VDD_1V2
and SENSE, the same break that lstb uses between VDD_1V2 and LPI on sib_ldo.
