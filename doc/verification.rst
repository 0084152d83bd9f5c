Verification
============

Every bench is a plain ngspice deck or a command around one, run by ``signoff run signoff/colwear.toml`` at the corners of the locked limits (tt, ss_cold, ff_hot, sf_hot, fs_cold) unless its row names fewer. The leaf cells are the xschem schematics with junction areas. The column is the drawn one: Magic extracts it (capacitance only) and every bench that holds a column runs the extracted netlist. The bitcell of the snm bench, the row decoder, the control and the always-on block are simulated from their netlists. Inputs come from PWL sources with 100 ps edges through 100 ohm. Q drives 10 fF, and MON and READY each drive the D input of a sky130_fd_sc_hd__dfxtp_1.

``signoff run signoff/column.toml`` checks the drawn column on its own: DRC, LVS, extraction, and read_access through the extracted column at tt, ss_cold and ff_hot.

The column benches (sensitivity, separation, startup) feed VDDP through 2 ohm. In the macro one enabled column sees about 59 ohm from VDD at tt (80 at ss_cold, 100 at ff_hot; ``supply_ohms`` of monitor_macro, the droop over the loop's mean current), but the header and the idle columns' read current also hold VDDP 60 to 100 mV lower, so the column benches run on the stiffer supply and monitor_macro carries the macro's own. The period in the macro is 4 to 5 % longer than on the column bench, and the drop for 50 mV is within 1 point of it.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figure
     - What it does
   * - function
     - macro
     - ``failures``
     - Starts powered down with data held and the monitor capacitors at 0 V. Writes words 0, 1, 14 and 15 in address order (neighbouring words complementary, every address bit toggling), reads them back, holds test mode with all 16 columns enabled on word 14, reads word 1 on the edge that ends it and then word 14, holds test mode on word 15 while the address steps to word 0, then reads words 15, 0 and 14. ``failures`` is the sum of wrong bits and of columns with fewer than three level-sensor edges in either test-mode window (``wrong_bits``, ``silent_columns``, ``fewest_sensor_edges``). 520 ns, print step 0.5 ns.
   * - read
     - macro, column 0 in transistors
     - ``access_ns``
     - Column 0 is the extracted column; the other 15 are their input capacitance on the word lines and control nets (spice/column_load.spice, from benches/block/column_inputs.sp). Writes word 0 with zeros and word 1 with ones, then reads 0 after 1 and 1 after 0. ``access_ns`` is CLK to Q of both reads. It also prints ``wl_prev_peak_v`` (previous row in the first 2 ns), ``wl50_ns`` and ``split_at_sae_mv``. A wrong bit makes ``access_ns`` 1000. The same deck serves signoff/column.toml.
   * - snm
     - bitcell
     - ``read_snm_mv``
     - Butterfly curves of one cell instance with the word line on and both bitlines at VDD, 30 mismatch samples at 1.62 V. ``scripts/snm.py`` takes the largest square of the smaller lobe.
   * - sensitivity
     - column
     - ``drop_pct``
     - Test mode on word 3 holding 0, period over five sensor periods, then the same with the access device's delvto raised by 50 mV. Prints ``vth_shift_mv``, read 20 ps into a run with the precharge on. ``scripts/run_deck.py`` finds the access device in the extracted column by its nets.
   * - separation
     - column
     - ``separation_sigma``
     - Every word holds 0 and word 7 has its access delvto raised by 100 mV. One transient holds each word line for 45 ns in turn and measures the first whole period after it rises, 10 mismatch samples a corner. ``scripts/separation.py`` divides the gap between the healthy mean frequency and the shifted cell's by the healthy standard deviation.
   * - monitor_macro
     - macro
     - ``drop_pct``
     - Starts powered down with the monitor capacitors at 0 V and enters test mode with MCAP on the first CLK edge after READY, with only column 5 enabled, on word 3. Measures the period from the second to the third sensor rise as drawn, then in a second transient with the conducting access device 50 mV higher, and reads word 3 back after the first. Prints ``drawn_period_ns``, ``shifted_period_ns``, ``vddp_droop_mv``, ``supply_ohms`` and ``wrong_bits``. A row of this project (at least 3 % at tt, ss_cold and ff_hot) in signoff/colwear.toml.
   * - wakeup
     - macro
     - ``wakeup_ns``
     - Starts powered down with data held, VDDP, bitlines and monitor capacitors at 0 V, and TM, MCAP and WE forced high. A CLK edge registers a write before READY, CLK is then parked high and its next edge falls 1 ns before READY at ss_cold, so the first access waits a whole period; this is the worst phase of the sweep below. ``wakeup_ns`` is EN to the last Q bit of word 0, then every word is read back. A wrong bit makes it 1000.
   * - leakage
     - macro
     - ``pd_leakage_ua``
     - EN low with data held, VDDP starting at 0 V, mean VDD current from 400 to 500 ns.
   * - power
     - macro
     - ``active_power_mw``
     - Starts powered down with the words preloaded, wakes over 16 edges, then seven writes and seven reads alternate with every data bit toggling. Mean VDD power from the eighth to the sixteenth rising edge.
   * - startup
     - column (three copies)
     - ``start_ns``
     - Test-mode entry on word 3 from both bitlines high, from a bitline left low by a write of 0, and from the monitor capacitors at 0 V. ``start_ns`` runs from TMEN to the first sensor edge after the sensor has been low, which is the first full discharge after the bitlines have recovered.

The macro benches that start powered down set every cell, VDDP, the bitlines, the monitor capacitors and the header gate with ``.ic`` and start the transient with ``uic``. The model, logic and flow benches are not built yet and stand in ``signoff/pending``.

Results of the clean-clone run
------------------------------

From the clean-clone ``.ci/run`` of the commit that ended the read word line at SAE: ``SIGNOFF PASS`` for signoff/column.toml and ``SIGNOFF OPEN`` for signoff/colwear.toml, with active_power and the model, logic and flow rows open. Extracted column except snm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - function: wrong bits, silent columns
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - function: fewest sensor edges in a window
     - 7
     - 5
     - 8
     - 4
     - 6
   * - read: CLK to Q (ns)
     - 2.13
     - 3.27
     - 1.71
     - 2.53
     - 2.63
   * - read: split at SAE (mV)
     - 253
     - 347
     - 191
     - 178
     - 288
   * - sensitivity: period, drop for 50 mV
     - 12.87 ns, 6.04 %
     - 14.74 ns, 7.58 %
     - 10.01 ns, 5.07 %
     - 17.48 ns, 6.33 %
     - 13.41 ns, 7.76 %
   * - separation: least of 10 samples (sigma)
     - 4.66
     - 4.74
     - 4.73
     - 4.81
     - 4.82
   * - startup: worst of three entries (ns)
     - 13.3
     - 15.2
     - 10.4
     - 18.0
     - 13.8
   * - monitor_macro: period, drop for 50 mV
     - 13.36 ns, 6.92 %
     - 15.50 ns, 7.25 %
     - 10.25 ns, 6.57 %
     -
     -
   * - monitor_macro: VDDP droop, supply seen
     - 38.1 mV, 59 ohm
     - 33.5 mV, 80 ohm
     - 52.8 mV, 100 ohm
     -
     -

read_snm is 323.9 mV at sf_hot (mean minus 3 sigma of 30 samples, schematic bitcell), wakeup 38.26 ns at ss_cold with every word read back, pd_leakage 1.21 uA at ff_hot, and active_power 0.787 mW at tt, over the 0.5 mW limit (signoff/pending). The planted fault keeper_gate_on_menb turned monitor_startup from met to failed (start 1e9 ns, no recovery, at every corner).

Block benches
-------------

The benches in ``benches/block/`` check one block group on its own (``make block BENCH=NAME CORNER=CORNER``). They are not part of sign-off.

.. list-table::
   :header-rows: 1

   * - Bench
     - Covers
   * - array_rw
     - 16 cells with write driver and sense amplifier, a bench precharge, writes and reads of neighbouring words
   * - monitor_slice
     - 16 cells with precharge and monitor, period, discharge share, start-up, divider (9.58 ns at tt with the gated level sensor, schematic)
   * - control_tb
     - control and decoder, previous-row glitch, access-enable clear with CLK parked high and the flop forced to 1, address hold in test mode, precharge-only cycle, precharge after the word line falls (0 failures at tt, 0.67 ns lag, schematic)
   * - aon_tb
     - header, wake timer, READY, VDDP settling, power-down current
   * - precharge_energy
     - the array precharge toggled by PREB at 50 MHz with the bitlines at VDD: 0.041 pJ a cycle at tt on the schematic cell (0.50 pJ for the first cut's precharge)
   * - column_inputs
     - input capacitance of the column on its word lines and control nets, which spice/column_load.spice carries for the read bench
   * - spread
     - one column's sensor thresholds, refill top, discharge slope and the fixed and discharge parts of the period, for ``make spread``

Records outside CI
------------------

These runs are made by ``make crossings``, ``make wakeup-sweep`` and ``make spread``, each into its own folder under build/. None of them gates CI.

Crossings
   Each block's shortest bench once at the crossings of the ranges: slow and cold at 1.98 V (ss_cold_hv), fast and hot at 1.62 V (ff_hot_lv), ff at -40 C and 1.98 V (ff_cold_hv, the period floor of MON's synchroniser), sf at 125 C and 1.98 V (sf_hot_hv), and passives against transistors (ss_cold_rc_low: ss, 1.62 V, -40 C, res and cap low; ff_hot_rc_high: ff, 1.98 V, 125 C, res and cap high). Leakage runs at the three hot crossings. Every run held, from the circuit with the read word line ended at SAE and the gated level sensor:

   .. list-table::
      :header-rows: 1

      * - Crossing
        - read_snm (mV)
        - period, drop for 50 mV
        - start (ns)
        - control_tb, aon_tb failures
        - pd_leakage (uA)
      * - ss_cold_hv
        - 481.1
        - 11.59 ns, 5.59 %
        - 12.0
        - 0, 0
        -
      * - ff_hot_lv
        - 346.4
        - 12.88 ns, 6.32 %
        - 13.2
        - 0, 0
        - 0.63
      * - ff_cold_hv
        - 443.6
        - 8.08 ns, 5.22 % (floor 4 ns)
        - 8.5
        - 0, 0
        -
      * - sf_hot_hv
        - 363.0
        - 13.12 ns, 5.16 %
        - 13.6
        - 0, 0
        - 0.13
      * - ss_cold_rc_low
        - 401.6
        - 14.74 ns, 7.58 %
        - 15.2
        - 0, 0
        -
      * - ff_hot_rc_high
        - 381.0
        - 10.01 ns, 5.07 %
        - 10.4
        - 0, 0
        - 1.21

   read_snm is locked at 1.62 V; at the crossings above 1.62 V it is shown at the crossing's supply. The 33 runs took 3115 s of CPU.

Wake-up phase sweep
   ``make wakeup-sweep`` runs the wakeup bench at ss_cold with the first CLK edge after READY stepped over one period in eight phases, reading every word back. The worst phase is the committed bench's, which the clean-clone run also gives as 38.26 ns.

   .. list-table::
      :header-rows: 1

      * - First edge (ns)
        - 16.8
        - 19.3
        - 21.8
        - 24.3
        - 26.8
        - 29.3
        - 31.8
        - 34.3
      * - wakeup_ns
        - 38.26
        - 21.37
        - 23.75
        - 26.10
        - 28.51
        - 30.92
        - 33.35
        - 35.81

   No phase read a wrong bit. 4575 s of CPU.

Spread between columns
   ``make spread`` runs benches/block/spread.sp at tt over 30 mismatch samples (seeds 101 to 130) of the schematic column, and takes each sample's level-sensor falling threshold, the fixed delay of sensor, one-shot and refill, and the period recomputed at the mean discharge slope, so that the selected cell's own current does not count. With the level sensor gated as built, the falling threshold has a sigma of 3.05 mV (budget 8 mV), the fixed delay 10.7 ps, and the period 0.81 % (budget 1 %); offsets run from -1.69 % to +1.86 % (seed 123, a cell holding 1). 60 runs, 2742 s of CPU. The per-column offsets are in model/column_offsets.csv (generated by scripts/spread.py), where the logic bench will take them.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - keeper_gate_on_menb
     - tests/faults/keeper_gate_on_menb.patch takes the monitor capacitor keeper's gate from MENB instead of MEN, in the schematic and the layout script alike, so the keeper is on while the capacitor is switched onto the bitline and off while it should hold the capacitor at VDDP
     - signoff/colwear.toml: monitor_startup turns from met to failed at every corner (no recovery, 1e9 ns)
   * - layout_missing_via
     - tests/faults/layout_missing_via.patch leaves out a via on one bitline in layout/column.tcl
     - signoff/column.toml: lvs (bl and blb unmatched)

CPU time
--------

Seconds of one run, from the clean-clone ``.ci/run`` with three simulations at once on an 8-core machine (each ngspice run is single-threaded, so a run's wall time is its CPU time). The whole ``.ci/run`` took 48.4 minutes of wall time and 138.5 minutes of CPU (user and system, every configuration and planted fault included), within the 150 simulation-minutes. A repeat on the commit that recorded these results gave the same figures in 44.7 minutes of wall time and 126.9 minutes of CPU. A macro run with the extracted column needs about 6.4 GB, which sets the limit of three at once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Minutes in all
   * - function
     - 5
     - 577 to 696
     - 53.9
   * - separation
     - 50 (10 samples at 5 corners)
     - 25 to 49
     - 27.8
   * - monitor_macro
     - 3
     - 292 to 341
     - 15.7
   * - wakeup
     - 1
     - 618
     - 10.3
   * - power
     - 1
     - 593
     - 9.9
   * - read
     - 5
     - 57 to 84
     - 5.9
   * - startup
     - 5
     - 34 to 39
     - 3.0
   * - sensitivity
     - 5
     - 23 to 28
     - 2.2
   * - snm
     - 150
     - under 1
     - 1.7
   * - leakage
     - 1
     - 69
     - 1.2
   * - keeper_gate_on_menb (startup at 5 corners)
     - 5
     -
     - 1.2
   * - signoff/column.toml (DRC, LVS, extraction, read at 3 corners, layout fault)
     -
     -
     - 1.5

The rest (netlists, the layout, 76 tests) took under 2 minutes.
