colwear datasheet
=================

colwear is a 16-word by 16-bit single-port 6T SRAM hard macro in SKY130 with a read-current monitor on every column. It runs from one supply of 1.62 to 1.98 V at -40 to 125 C and is clocked at 50 MHz.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - VDD, VSS
     - supply
     - 1
     - 1.62 to 1.98 V. The array is on VDD, the periphery on VDDP behind the header.
   * - EN
     - in
     - 1
     - High powers the periphery. Low is power-down, in which the array keeps its data.
   * - READY
     - out
     - 1
     - Rises a fixed delay after EN, once VDDP and the bitlines have settled. Falls at once with EN.
   * - CLK
     - in
     - 1
     - Inputs are registered on the rising edge. An access runs in the high phase.
   * - A
     - in
     - 4
     - Word address. The address register holds while the registered TM is high, so a new word is taken only after TM has fallen.
   * - WE
     - in
     - 1
     - Write when high, read when low.
   * - D
     - in
     - 16
     - Write data. Registered on the edge that registers TM, it is the column mask of test mode.
   * - Q
     - out
     - 16
     - Read data. Holds until the next read. Undefined after power-up until the first read.
   * - TM
     - in
     - 1
     - Test mode. The addressed word line stays on and no access takes place. Only the columns whose mask bit is 1 run their loops.
   * - MCAP
     - in
     - 1
     - Switches the monitor capacitance onto the bitlines of the enabled columns in test mode.
   * - MON
     - out
     - 16
     - Column oscillation divided by 16, counted from the level sensor. Held low while test mode is off.

Operation
---------

A read registers the address on the rising edge of CLK. The word lines and the write drivers are enabled only after a replica of the address register and decoder has settled, so the previous row never turns on. The selected word line rises, SAE fires from a replica word line, and the sense amplifier's latch drives Q. SAE is latched until CLK falls and ends the read's word line, so a read leaves a split of about 0.36 V on the bitlines at tt (power bench, extracted column). When CLK falls the bitlines precharge. A write drives the bitlines from the registered D under the same enable.

WE, TM and MCAP are cleared while READY is low. An access-enable flop, also cleared while READY is low, samples READY on the rising edge of CLK and alone enables the word lines, the write drivers and SAE. The word-line clamps are held by the always-on NAND of READY and the access enable. An access registered before the access enable is set does nothing.

In test mode the addressed word line stays on, and the D register, which also loads on the edge that registers TM, holds a column mask. In an enabled column the array precharge is released, the monitor capacitors are switched onto the bitlines, and the selected cell discharges one bitline. A Schmitt trigger on each bitline and a NAND form the level sensor, which fires the one-shot, and the pulse recharges both bitlines through the column's refill pMOS. The one-shot also fires when the column is enabled and fires again while the sensor still reports a low bitline. The divider counts rising edges of the sensor, one for each discharge, so a re-fired pulse is never counted. A column whose mask bit is 0 keeps its array precharge on, its capacitors held at VDDP and its MON low, so its bitlines stay high and carry a steady read current. One column is enabled at a time for a measurement, because loops that share VDDP pull one another. The monitor capacitors are held at VDDP by a pMOS keeper while switched off, which fills them while VDDP rises at wake-up. The first cycle after TM falls only precharges. Writing 0 and then 1 into the measured word measures both halves of every cell.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Implementation
   * - Bitcell
     - Access 0.42/0.5, pull-down 1.26/0.5 (cell ratio 3), pull-up pMOS 0.42/0.5.
   * - Array precharge
     - Two 1.5 um pMOS and a 0.84 um equalizer, on while PREB is low, or in test mode while the column's mask bit is 0.
   * - Refill
     - Two 36 um pMOS driven by the one-shot alone, through two inverters. The gate rests at VDDP outside test mode.
   * - Column enable
     - Static gates that combine TMEN and MEN with the column's registered D bit.
   * - Write driver
     - Two series nMOS a bitline with cross-coupled pMOS keepers that are cut off while WEN is low.
   * - Sense amplifier
     - Latch type with an input pair of 1/0.5 behind pMOS isolation devices, and a NAND output latch.
   * - Monitor capacitor
     - nMOS gate capacitance (nfet_01v8, 60/2 in 15 fingers), 0.92 pF a bitline in inversion, behind a transmission gate, with a 1/0.15 pMOS keeper.
   * - Level sensor
     - A low-Vt Schmitt trigger per bitline into a NAND. A footer nMOS (2/0.15) under each trigger and a pull-up on its trip node, both driven by the column's test-mode enable, keep it still outside test mode.
   * - Divider
     - Four static toggle flip-flops, reset while test mode is off.
   * - Header
     - High-Vt pMOS from VDD to VDDP.

Timing and power
----------------

Figures are from the clean-clone sign-off run of ``signoff/colwear.toml`` on the extracted column, unless marked as a block bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - CLK to Q, read (ns)
     - 2.13
     - 3.27
     - 1.71
     - 2.53
     - 2.63
   * - CLK to selected word line 50 % (ns)
     - 0.93
     - 1.38
     - 0.75
     - 1.08
     - 1.14
   * - Bitline split at SAE (mV)
     - 253
     - 347
     - 191
     - 178
     - 288
   * - Monitor period, one enabled column in the macro (ns)
     - 13.36
     - 15.50
     - 10.25
     -
     -
   * - Frequency drop for a 50 mV access shift, in the macro (%)
     - 6.92
     - 7.25
     - 6.57
     -
     -
   * - Monitor period, column bench on a 2 ohm supply (ns)
     - 12.87
     - 14.74
     - 10.01
     - 17.48
     - 13.41
   * - Frequency drop for a 50 mV access shift, column bench (%)
     - 6.04
     - 7.58
     - 5.07
     - 6.33
     - 7.76
   * - Test-mode start, worst of three entry states (ns)
     - 13.3
     - 15.2
     - 10.4
     - 18.0
     - 13.8

Wake-up from EN to the first correct read is 38.26 ns at ss_cold with the worst CLK phase. READY follows EN by 15.8 ns at ss_cold and 11.1 ns at tt (block bench aon_tb, schematic). Power-down current is 1.21 uA at ff_hot. Active power at 50 MHz with alternating reads and writes is 0.787 mW at tt, over the 0.5 mW limit. In test mode one enabled column dips VDDP by 38 mV at tt. The monitor period ranges from 8.08 ns (ff, -40 C, 1.98 V, ``make crossings``) to 17.48 ns (sf_hot), both on the column bench with the extracted column; MON is the period divided by 16.

Areas
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - Column, drawn
     - 10.24 x 584.01 um
     - 5981.5 um2
   * - Bitcell, drawn
     - 10.24 x 4.95 um
     - 50.7 um2

The decoder, control and always-on block are not drawn yet.
