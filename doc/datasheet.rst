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
     - High powers the periphery. Low is power-down, in which the array keeps its data. While EN is low, every other input must be held low. An input held high feeds VDDP through the input stages, and the power-down current then exceeds the 40 uA limit at ff_hot.
   * - READY
     - out
     - 1
     - Rises a fixed delay after EN. At fast, cold corners VDDP can still be below its final level when READY rises. Falls at once with EN.
   * - CLK
     - in
     - 1
     - Inputs are registered on the rising edge. An access runs in the high phase. Every input must stay steady after the rising edge. D is registered through a gated clock and needs the longest hold, longer than the clock-to-output delay of a sky130_fd_sc_hd flip-flop at the slow and fast corners, so a host must delay D that it launches on the same edge.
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
     - Switches the monitor capacitance onto the monitor nodes of the enabled columns in test mode.
   * - MON
     - out
     - 16
     - Column oscillation divided by 16, counted from the level sensor. Held low while test mode is off.

Operation
---------

A read registers the address on the rising edge of CLK. The word lines and the write drivers are enabled only after a replica of the address register and decoder has settled, so the previous row never turns on. The selected word line rises, SAE fires from a replica word line, and the sense amplifier's latch drives Q. SAE ends the read's word line and is latched until the replica of the address path clears after CLK falls, so no word line rises again as the precharge turns on, and a read leaves only a partial split on the bitlines (see the read waveform under Plots). When CLK falls the bitlines precharge. A write drives the bitlines from the registered D under the same enable.

WE, TM and MCAP are cleared while READY is low. An access-enable flop, also cleared while READY is low, samples READY on the rising edge of CLK and alone enables the word lines, the write drivers and SAE. The word-line clamps are held by the always-on NAND of READY and the access enable. An access registered before the access enable is set does nothing.

In test mode the addressed word line stays on, and the D register, which also loads on the edge that registers TM, holds a column mask. In an enabled column the array precharge is released, a switch on each bitline joins it to its monitor node (M, MB), the monitor capacitors are switched onto those nodes, and the selected cell discharges one bitline and its node. A Schmitt trigger on each monitor node and a NAND form the level sensor, which fires the one-shot, and the pulse recharges both nodes, and the bitlines through the switches, through the column's refill pMOS. The one-shot also fires when the column is enabled and fires again while the sensor still reports a low bitline. The divider counts rising edges of the sensor, one for each discharge, so a re-fired pulse is never counted. A column whose mask bit is 0 keeps its switches open, its monitor nodes and capacitors held at VDDP, its array precharge on and its MON low, so its bitlines stay high and carry a steady read current. One column is enabled at a time for a measurement, because loops that share VDDP pull one another. The monitor capacitors are held at VDDP by a pMOS keeper while switched off, which fills them while VDDP rises at wake-up. The first cycle after TM falls only precharges. Writing 0 and then 1 into the measured word measures both halves of every cell.

Self-test sequencer
-------------------

rtl/sequencer.sv sits between the host and the macro and runs the read-current test of every cell. It is synthesised logic on sky130_fd_sc_hd cells, clocked by the macro's CLK.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - CLK
     - in
     - 1
     - The macro's clock, 50 MHz.
   * - RST_N
     - in
     - 1
     - Asynchronous reset, active low. It is not synchronised inside: release it synchronously to CLK.
   * - START
     - in
     - 1
     - Starts a test when high in a cycle while the sequencer is idle.
   * - LIMIT
     - in
     - 11
     - A count below LIMIT marks its word weak. Held steady by the host during a test.
   * - READY
     - in
     - 1
     - The macro's READY, through a two-flop synchroniser.
   * - MON
     - in
     - 16
     - The macro's MON. Only the measured column's bit is used, through a two-flop synchroniser.
   * - HOST_A, HOST_WE, HOST_D, HOST_TM, HOST_MCAP
     - in
     - 4, 1, 16, 1, 1
     - The host's access, passed to the macro while the sequencer is idle.
   * - A, WE, D, TM, MCAP
     - out
     - 4, 1, 16, 1, 1
     - To the macro: the host's signals while idle, the sequencer's own while BUSY. Combinational from the state register and the host inputs.
   * - BUSY
     - out
     - 1
     - High from START until the test completes or stops.
   * - DONE
     - out
     - 1
     - Set when a test completes, cleared by the next START.
   * - ABORTED
     - out
     - 1
     - Set when READY falls while BUSY after the writes have begun, cleared by the next START. WEAK then keeps its value from before the test.
   * - WEAK
     - out
     - 16
     - One bit a word: a count of one of its 32 cell halves fell below LIMIT. Loaded only when a test completes.

A test runs in this order:

#. START moves the sequencer from idle to waiting for READY; it waits as long as READY is low.
#. It writes 0 to the 16 words, one word a cycle.
#. For each word and each column in turn it raises TM with MCAP, with the word on A and a one-hot mask of the column on D, waits 8 cycles for the loop to start, counts rising edges of that column's synchronised MON over 4096 cycles, lowers TM, idles one cycle, and compares the count with LIMIT. The count saturates at 2047.
#. It writes 1 to the 16 words and repeats the 256 windows.
#. It loads WEAK, sets DONE and returns to idle.

A test takes 2,102,306 cycles from START with READY up, 42.0 ms at 50 MHz. One column runs at a time, so no loop pulls another through VDDP. The count is the sensor's edges divided by 16 over the window, 4096 T_CLK / (16 T_period): 458 at tt for the typical 11.2 ns period, 337 at sf_hot and 586 at ff_hot (model). The count's own noise is far below one count: a period jitter of 2 ps (see Model) over the 7,300 sensor periods of a window at tt moves the last edge by about 0.17 ns, under 0.001 of a MON period, so the ±1 of counting edges in a fixed window dominates.

LIMIT is the host's. The long records (doc/verification.rst) assume LIMIT = floor(N_nom (1 - m)), where N_nom is the healthy count at the part's corner and m is half the frequency drop of a cell with a 100 mV access shift, so LIMIT sits midway between a healthy and a shifted cell. This gives LIMIT 374 at tt, 321 at ss_cold, 482 at ff_hot, 274 at sf_hot and 353 at fs_cold. As N_nom moves by 75 % over the corners, LIMIT must follow the part's temperature and supply. At the midpoint LIMIT a 100 mV cell is missed 0.16 to 0.35 % of the time, and 3.0 to 4.0 % of healthy words are flagged, so about 40 % of arrays show at least one healthy word as weak (model, 100,000 arrays a corner). A weak word is therefore a candidate to be measured again, not a proven failure.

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
   * - Monitor switch
     - An nMOS (1/0.15) and a pMOS (6/0.15 in two fingers) in parallel from each bitline to its monitor node, closed only in an enabled column in test mode, and a 0.42/0.15 pMOS that holds the node at VDDP while the switch is open. In normal operation a bitline carries only the array, the array precharge, the write driver, the sense amplifier and the switch's junctions.
   * - Refill
     - Two 36 um pMOS on the monitor nodes, driven by the one-shot alone, through two inverters. The gate rests at VDDP outside test mode.
   * - Column enable
     - Static gates that combine TMEN and MEN with the column's registered D bit.
   * - Write driver
     - Two series nMOS a bitline with cross-coupled pMOS keepers that are cut off while WEN is low.
   * - Sense amplifier
     - Latch type with an input pair of 1/0.5 behind two series pMOS isolation devices a side, one cut off by SAE and one by WEN, so the latch is isolated once SAE rises and never follows a bitline that a write drives to ground. A NAND output latch holds Q.
   * - Monitor capacitor
     - nMOS gate capacitance (nfet_01v8, 60/2 in 15 fingers), 0.92 pF a monitor node in inversion, behind a transmission gate, with a 1/0.15 pMOS keeper.
   * - Level sensor
     - A low-Vt Schmitt trigger per monitor node into a NAND whose pull-down is two half-width stacks in opposite order, so both inputs see the same path. A footer nMOS (2/0.15) under each trigger and a pull-up on its trip node, both driven by the column's test-mode enable, keep it still outside test mode.
   * - Divider
     - Four static toggle flip-flops, reset while test mode is off.
   * - Header
     - High-Vt pMOS from VDD to VDDP.

Timing and power
----------------

Figures are from the clean-clone sign-off run of ``signoff/colwear.toml`` (the commit that isolated the sense amplifier in writes) on the extracted column, unless marked otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - CLK to Q, read (ns)
     - 1.90
     - 2.81
     - 1.52
     - 2.26
     - 2.28
   * - CLK to selected word line 50 %, later of the two reads (ns)
     - 0.95
     - 1.40
     - 0.77
     - 1.10
     - 1.16
   * - Bitline split at SAE, smaller of the two reads, read bench with 15 columns as capacitance (mV)
     - 272
     - 350
     - 218
     - 204
     - 264
   * - Monitor period, one enabled column in the macro (ns)
     - 11.55
     - 13.78
     - 8.83
     -
     -
   * - Frequency drop for a 50 mV access shift in the macro, worse side (%, monitor_macro rerun alone with both sides shifted)
     - 5.07
     - 8.10
     - 5.03
     -
     -
   * - Monitor period, column bench on a 2 ohm supply (ns)
     - 11.20
     - 13.44
     - 8.69
     - 15.17
     - 11.89
   * - Frequency drop for a 50 mV access shift, column bench (%)
     - 6.32
     - 7.48
     - 5.25
     - 6.50
     - 7.85
   * - Model period at a 50 mV shift against the column (%, model bench)
     - 1.08
     - 3.48
     - 0.38
     - 0.50
     - 0.66
   * - Period jitter, one sigma (ps, estimate from .noise of the level sensor schematic over the column's slew)
     - 2.13
     - 1.33
     - 2.91
     - 3.68
     - 1.96
   * - Healthy count in a 4096-cycle window (model)
     - 458
     - 393
     - 586
     - 337
     - 431
   * - Test-mode start, worst of three entry states (ns)
     - 12.6
     - 15.0
     - 9.8
     - 17.0
     - 13.3

With every column in transistors the word line rises more slowly and a read of 0 has a markedly smaller split.

Wake-up from EN to the first correct read is 37.97 ns at ss_cold with the worst CLK phase. READY follows EN by 15.8 ns at ss_cold and 11.1 ns at tt (block bench aon_tb, schematic). Power-down current is 1.21 uA at ff_hot with every input low. Active power at 50 MHz with alternating reads and writes is 0.460 mW at tt (power bench, bypass off) for the power bench's data, in which the measured writes change 4 and 0 of the 16 cells of the word and the reads change 16 and 8 Q bits, within the 0.5 mW limit. Writes that flip every cell of the word, alternating with reads that change every Q bit, draw more than the 0.5 mW limit. In test mode one enabled column dips VDDP by 45 mV at tt. The monitor period of one column ranges from 8.69 ns (ff_hot) to 15.17 ns (sf_hot) on the column bench with the extracted column, and MON is the period divided by 16. The period budget of 16 ns holds at ss_cold (13.44 ns). These figures are from the clean-clone run of the commit that isolated the sense amplifier in writes.

The sequencer, routed by the stock OpenROAD flow on sky130hd, has 542 cells after synthesis (4198 um2) and 5528 um2 of placed cells on a 93.6 x 93.6 um die. Its worst setup slack with a 5 % derate is 10.64 ns at the slow corner (ss, 100 C, 1.60 V) and its worst hold slack 0.130 ns, the removal of RST_N at the slow corner (flow bench).

Model
-----

model/colwear_model.sv is a real-number SystemVerilog model of the macro with its ports, for records too long for SPICE. It reads and writes, keeps its data while EN is low, raises READY t_ready after EN and drives Q t_access after the clock edge of a read. In test mode each enabled column runs its loop: the selected cell discharges the bitline and monitor capacitance from the refill top v_top to the sensor's falling threshold v_low, and a fixed time for sensor, one-shot and refill follows.

.. code-block:: text

   I(v)     = beta (v_ov - dvt)^alpha (1 + lambda (v - v_low))
   t_dis    = (c_bitline + c_mon) ln(1 + lambda (v_top - v_low)) / (lambda beta (v_ov - dvt)^alpha)
   T        = (t_fixed + t_dis) (1 + offset) + jitter N(0, 1)
   MON      = sensor edges / 16

dvt is the shift of the conducting access device, set per cell half, and offset the column's period offset, set per column. The model bench fits the parameters at each corner: the read current of the drawn cell inside the extracted column with its bitline forced (shifts of 0, 100 and 150 mV), the level sensor's thresholds on a slow triangle (schematic), the capacitance from a discharge of the extracted column at a fixed current equal to the cell's, the bare bitline from the same discharge with the monitor capacitors off, and the fixed time from that discharge. It then compares the model with the extracted column at a 50 mV shift, which the fit does not use.

The jitter is an estimate from .noise, since ngspice's transient is noiseless: the level sensor's output noise at its falling trip point, referred to its input by the sensor's gain there and divided by the bitline's slew at the trip, times the square root of 2 for the two trips that bound a period.

.. list-table:: Model parameters, model bench on the extracted column (``make model-inputs``, model/params)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - beta (uA/V^alpha)
     - 75.4
     - 79.9
     - 67.0
     - 52.8
     - 88.4
   * - v_ov (V)
     - 0.942
     - 0.756
     - 1.114
     - 0.885
     - 0.739
   * - alpha
     - 1.308
     - 1.296
     - 1.314
     - 1.243
     - 1.333
   * - lambda (1/V)
     - 0.0608
     - 0.0715
     - 0.0690
     - 0.0793
     - 0.0570
   * - v_low, sensor falling threshold (V)
     - 1.152
     - 0.914
     - 1.433
     - 1.038
     - 1.061
   * - v_top, refill top (V)
     - 1.802
     - 1.620
     - 1.982
     - 1.624
     - 1.614
   * - c_mon (fF)
     - 1000
     - 802
     - 1017
     - 993
     - 1013
   * - c_bitline (fF)
     - 144
     - 138
     - 154
     - 145
     - 141
   * - t_fixed (ns)
     - 2.447
     - 3.172
     - 1.917
     - 3.186
     - 2.817
   * - jitter, one sigma a period (ps)
     - 2.10
     - 1.35
     - 3.03
     - 3.72
     - 2.00

Plots
-----

Each plot is drawn by ``scripts/plot_results.py`` (``make plots``) from the run named under it.

.. figure:: monitor_frequency.png

   Monitor frequency against the access-nMOS threshold shift at every corner. Lines: the model with the parameters above; points: the extracted column in the model bench as drawn and at +50 mV (``make model-inputs``).

.. figure:: separation.png

   Period of every word against its column's healthy mean, with word 7's access device 100 mV higher, 10 mismatch samples a corner (separation bench, extracted column, ``make model-inputs``).

.. figure:: read_waveform.png

   A read of word 0, which holds zeros, at the edge at 110 ns, after a read of word 1, then a read of word 1, which holds ones, at 130 ns (read bench at tt, extracted column 0 with the other 15 columns as loads).

.. figure:: wakeup_waveform.png

   Wake-up at ss_cold from power-down with VDDP, the bitlines and the monitor capacitors at 0 V and TM, MCAP and WE forced high, with the worst CLK phase (wakeup bench, extracted column).

.. figure:: column_layout.png

   The drawn column (``make layout-png``).

Areas
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - Column, drawn
     - 10.24 x 380.29 um
     - 3895.4 um2
   * - Bitcell, drawn
     - 10.24 x 4.95 um
     - 50.7 um2
   * - Sequencer, routed (sky130hd)
     - 93.6 x 93.6 um die
     - 5528 um2 of cells

Only the column is drawn, as the specification asks; the decoder, control and always-on block are not.
