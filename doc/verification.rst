Verification
============

Every bench is a plain ngspice deck or a command around one, run by ``signoff run signoff/colwear.toml`` at the corners of the locked limits (tt, ss_cold, ff_hot, sf_hot, fs_cold) unless its row names fewer. The leaf cells are the xschem schematics with junction areas. The column is the drawn one: Magic extracts it (capacitance only), ``scripts/merge_fingers.py`` merges the parallel fingers of each drawn transistor into one device with nf set to their count, and every bench that holds a column runs that netlist, which signoff checks against the schematic as it does Magic's own. The bitcell of the snm bench, the row decoder, the control and the always-on block are simulated from their netlists. Inputs come from PWL sources with 100 ps edges through 100 ohm. Q drives 10 fF, and MON and READY each drive the D input of a sky130_fd_sc_hd__dfxtp_1.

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
     - Starts powered down with the complement of every pattern word held and the monitor capacitors at 0 V, so every write flips all 16 bits. Writes words 0, 1, 14 and 15 in address order (every address bit toggling), holds test mode for three cycles with all 16 columns enabled on word 14, reads word 1 on the edge that ends it, holds test mode for three cycles on word 15 while the address steps to word 0, then reads words 0, 15 and 14, so every pattern word is read back after test mode. ``failures`` is the sum of wrong bits and of columns with fewer than three level-sensor edges in either window, counted from 5 ns after TM is registered (``wrong_bits``, ``silent_columns``, ``fewest_sensor_edges``). 17 cycles, 349.5 ns, print step 0.5 ns.
   * - read
     - macro, column 0 in transistors
     - ``access_ns``
     - Column 0 is the extracted column; the other 15 are their input capacitance on the word lines and control nets (spice/column_load.spice, from benches/block/column_inputs.sp). Writes word 0 with zeros and word 1 with ones, then reads 0 after 1 and 1 after 0. ``access_ns`` is CLK to Q of both reads. It also prints ``wl_prev_peak_v`` (previous row in the first 2 ns), ``wl_after_fall_v`` (the read's own word line from the fall of CLK to 0.5 ns before the next edge), ``wl50_ns`` and ``split_at_sae_mv``. A wrong bit makes ``access_ns`` 1000. The same deck serves signoff/column.toml.
   * - snm
     - bitcell
     - ``read_snm_mv``
     - Butterfly curves of one cell instance with the word line on and both bitlines at VDD, 30 mismatch samples at 1.62 V. ``scripts/snm.py`` takes the largest square of the smaller lobe.
   * - sensitivity
     - column
     - ``drop_pct``
     - Test mode on word 3 holding 0, which discharges BL, then on word 4 holding 1, which discharges BLB. Each side is timed over three sensor periods from the second sensor edge, then the same in a second transient with both conducting access devices' delvto raised by 50 mV. ``drop_pct`` is the smaller drop of the two sides and ``period_ns`` the longer period, and each side's figures are printed too. The period at ss_cold is also held to the period budget (monitor_period, at most 16 ns, a row of this project). Prints ``vth_shift_mv``, read 20 ps into a run with the precharge on. Runs at reltol 3e-4. ``scripts/run_deck.py`` finds the access devices in the extracted column by their nets.
   * - separation
     - column
     - ``separation_sigma``
     - Words 0 to 7 hold 0 (BL discharges) and words 8 to 15 hold 1 (BLB discharges). Word 3 and word 12 have their conducting access delvto raised by 100 mV. One transient holds each word line in turn (45 ns, 60 ns for word 8, which is timed from its second edge, since its first can still be the last trip of the BL side) and measures one whole period, 10 mismatch samples a corner. ``scripts/separation.py`` takes the healthy cells of both sides as one population, since one LIMIT serves both, and reports the worse shifted cell's gap to the healthy mean frequency over the healthy standard deviation.
   * - monitor_macro
     - macro
     - ``drop_pct``
     - Starts powered down with the monitor capacitors at 0 V and enters test mode with MCAP on the first CLK edge after READY, with only column 5 enabled, on word 3, whose cell in column 5 discharges BLB. After one precharge cycle it enters test mode again on word 2, which discharges BL. Each window is timed over three sensor periods from the second sensor rise, and both words are read back. A second transient repeats both windows with the conducting access devices of words 3 and 2 50 mV higher. Prints ``drop_pct`` (the smaller drop of the two sides, each also printed), ``side_offset_pct`` (the absolute offset between the two sides' periods), each side's period, ``vddp_droop_mv``, ``supply_ohms`` and ``wrong_bits``. Two rows of this project in signoff/colwear.toml: drop_pct at least 3 % and side_offset_pct at most 1 %, at tt, ss_cold and ff_hot.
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
     - Starts powered down with the words preloaded and wakes with the clock running, then five writes and five reads alternate from the second edge. Mean VDD power from the eighth to the twelfth rising edge: a write that changes 4 of the 16 cells of its word, a read that changes 16 Q bits, a write of the data that its word already holds, which changes no cell, and a read that changes 8 Q bits. D changes 16 and then 8 bits at the two writes.
   * - model
     - level sensor, drawn cell, column
     - ``error_pct``
     - ``scripts/model_bench.py`` simulates through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: benches/model/blocks.sp (level-sensor thresholds of the schematic on a slow triangle, and .noise at the falling trip) and benches/model/column.sp (read current of the drawn cell in the extracted column with its bitline forced, at shifts of 0, 100 and 150 mV; a discharge at the cell's current with the word line off, with and without the monitor capacitors, its trips and refill top read on the monitor node M; the column's period as drawn and with the access device 50 mV higher). It fits the model's parameters, runs model/frequency_tb.sv in Icarus at 0 and 50 mV, and prints ``error_pct``, the model's frequency against the column's at 50 mV, a shift the fit does not use.
   * - logic
     - sequencer and model
     - ``failures``, ``unknown_outputs``
     - ``scripts/logic.py``. benches/logic/logic_tb.sv (Verilator) runs rtl/sequencer.sv around the model with the tt parameters, the 16 column offsets of model/column_offsets.csv and seed 1: a cell with a 100 mV shift planted on word 5, column 3, measured holding 0, and one on word 11, column 12, measured holding 1, LIMIT between the planted and the healthy counts, START before READY, LIMIT at the lowest count of the run and one above it, a count held at its top, EN falling mid-window, reset mid-window, and the host's signals passed through while idle. It checks every window's word, one-hot mask, TM and MCAP, and every count against the model's period within one count. benches/logic/reset_tb.sv (Icarus) asserts reset before the first clock edge, while every register is unknown, and counts the output bits that are ever unknown in reset, idle and the first cycles of a test.
   * - flow
     - sequencer
     - ``route_violations``, ``setup_slack_ns``, ``hold_slack_ns``
     - ``scripts/flow.py`` runs the kit's stock OpenROAD flow on rtl/sequencer.sv for sky130hd (flow/config.mk, flow/constraint.sdc: 20 ns clock, 5 % early and late derate, both corners repaired), then times the routed design at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries.
   * - startup
     - column (three copies)
     - ``start_ns``
     - Test-mode entry on word 3 from both bitlines high, from a bitline left low by a write of 0, and from the monitor capacitors at 0 V. ``start_ns`` runs from TMEN to the first sensor edge after the sensor has been low, which is the first full discharge after the bitlines have recovered.

The macro benches that start powered down set every cell, VDDP, the bitlines, the monitor capacitors and the header gate with ``.ic`` and start the transient with ``uic``. The model, logic and flow benches are described below.

Results of the clean-clone run
------------------------------

From the clean-clone ``.ci/run`` of the commit that isolated the sense amplifier in writes: ``SIGNOFF PASS`` for signoff/column.toml, and for signoff/colwear.toml every locked row met at all its corners, side_offset missed at ff_hot (signoff/pending), and the planted regular-Vt trip fault not caught. That fault's loop was too slow for the sensitivity bench, whose windows were 82 ns a side, so the bench gave no value. The windows are now 140 ns a side, which leaves the normal figures unchanged (13.44 ns and 7.48 % at ss_cold before and after), and the fault check was rerun alone (Planted faults below). Figures are from the extracted column.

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
     - 5
     - 4
     - 5
   * - read: CLK to Q (ns)
     - 1.90
     - 2.81
     - 1.52
     - 2.26
     - 2.28
   * - read: split at SAE, smaller of two reads, read bench with 15 columns as capacitance (mV)
     - 272
     - 350
     - 218
     - 204
     - 264
   * - sensitivity: period, drop for 50 mV (worse side)
     - 11.20 ns, 6.32 %
     - 13.44 ns, 7.48 %
     - 8.69 ns, 5.25 %
     - 15.17 ns, 6.50 %
     - 11.89 ns, 7.85 %
   * - sensitivity: offset between the sides (%)
     - 0.01
     - 0.07
     - 0.07
     - 0.06
     - 0.12
   * - separation: least of 10 samples (sigma)
     - 4.28
     - 4.70
     - 5.17
     - 4.99
     - 4.99
   * - startup: worst of three entries (ns)
     - 12.6
     - 15.0
     - 9.8
     - 17.1
     - 13.2
   * - monitor_macro: periods through BLB, BL (ns)
     - 11.55, 11.54
     - 13.78, 13.76
     - 8.83, 8.64
     - 
     - 
   * - monitor_macro: drop for 50 mV (BLB side in this run), side offset
     - 6.50 %, 0.10 %
     - 8.11 %, 0.16 %
     - 5.03 %, 2.18 %
     - 
     - 
   * - monitor_macro: VDDP droop, supply seen
     - 44.7 mV, 60 ohm
     - 36.1 mV, 80 ohm
     - 63.1 mV, 99 ohm
     - 
     - 
   * - model: error at 50 mV, error as drawn
     - 1.08 %, 0.77 %
     - 3.48 %, 3.11 %
     - 0.38 %, 0.19 %
     - 0.49 %, 0.04 %
     - 0.66 %, 0.36 %
   * - model: column period as drawn, model period as drawn
     - 11.24, 11.16 ns
     - 13.43, 13.02 ns
     - 8.75, 8.73 ns
     - 15.18, 15.19 ns
     - 11.91, 11.87 ns


read_snm is 323.9 mV at sf_hot (mean minus 3 sigma of 30 samples, schematic bitcell), wakeup 37.97 ns at ss_cold with every word read back, pd_leakage 1.21 uA at ff_hot, and active_power 0.460 mW at tt with bypass off. monitor_period is 13.44 ns at ss_cold (at most 16). The logic bench ran with 0 failures and the reset test with 0 unknown outputs. The flow routed the sequencer with 0 violations, and the worst slacks with a 5 % derate are 10.64 ns setup and 0.130 ns hold at the slow corner.

In this run monitor_macro shifted only the BLB side's cell. It now shifts both and reports the smaller drop; rerun alone at the three corners it gives 5.07 % at tt (BL 5.07, BLB 6.50), 8.10 % at ss_cold (8.12, 8.10) and 5.03 % at ff_hot (6.80, 5.03), with the drawn periods unchanged. monitor_macro times three sensor periods a side. At ff_hot the BLB window runs at 8.83 ns and the BL window at 8.64 ns, 2.18 % apart, while the column bench on a 2 ohm supply gives the two sides within 0.07 % at ff_hot. The slower side is the first window, entered on the first edge after READY with the monitor capacitors filling from 0 V, and the windows also come at different times against CLK and VDDP, which droops by 63 mV at ff_hot. The cause of the offset is not found yet (signoff/pending).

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

These runs are made by ``make crossings``, ``make wakeup-sweep``, ``make spread``, ``make model-inputs`` and ``make records``, each into its own folder under build/. None of them gates CI.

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

   read_snm is locked at 1.62 V; at the crossings above 1.62 V it is shown at the crossing's supply. The 33 runs took 3115 s of CPU. After the sense-enable latch was changed to clear from the replica, control_tb was run again at all six crossings (``scripts/crossings.py --benches control_tb``) with 0 failures at each, 1820 s of CPU; the column and bitcell benches above do not hold the control.

Wake-up phase sweep
   ``make wakeup-sweep`` runs the wakeup bench at ss_cold with the first CLK edge after READY stepped over one period in eight phases, reading every word back. The worst phase is the committed bench's. The sweep below was run before the sense-enable latch was cleared from the replica; on the current circuit the clean-clone run gives 38.28 ns at that phase.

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
   ``make spread`` runs benches/block/spread.sp at tt over 30 mismatch samples (seeds 101 to 130) of the schematic column, and takes each sample's level-sensor falling threshold, the fixed delay of sensor, one-shot and refill, and the period recomputed at the mean discharge slope, so that the selected cell's own current does not count. With the monitor behind its switch and the sensor's NAND balanced (before the sense amplifier was isolated in writes, which does not act in test mode), the falling threshold has a sigma of 3.19 mV (budget 8 mV), the fixed delay 27.3 ps, and the period 0.79 % over both halves (0.85 % for cells holding 0, 0.75 % for cells holding 1; budget 1 %). The largest offset is -1.81 % (seed 121, a cell holding 0). 60 runs, 2437 s of CPU. The per-column offsets are in model/column_offsets.csv (generated by scripts/spread.py), where the logic bench will take them.

Long records
   ``make records`` runs the model (model/records.sv, Verilator, ``scripts/records.py``) over 100,000 arrays at each corner, with the parameters that the model bench fits there (model/params, ``make model-inputs``) and seeds 4101 to 4105. Each array draws a threshold shift for each of its 512 cell halves, with the sigma that gives the model the healthy frequency spread of the separation run at that corner (15.5 to 16.2 mV, model/mismatch.csv), and a period offset for each column with the spread run's 0.81 %, plus the model's period jitter. One cell half of each array, at a random place, carries a further 100 mV. The sequencer's count is the model's, over a 4096-cycle window. With one LIMIT for the macro at each corner, LIMIT = floor(N_nom (1 - m)), N_nom the healthy count and m half the frequency drop of a 100 mV cell, so LIMIT sits midway between the healthy and the shifted count:

   .. list-table::
      :header-rows: 1

      * - Corner
        - N_nom
        - LIMIT
        - 100 mV cell missed
        - Healthy words flagged
        - Arrays with a healthy word flagged
      * - tt
        - 397
        - 374
        - 0.22 %
        - 3.99 %
        - 43.8 %
      * - ss_cold
        - 345
        - 321
        - 0.23 %
        - 3.96 %
        - 44.5 %
      * - ff_hot
        - 507
        - 482
        - 0.35 %
        - 3.70 %
        - 40.5 %
      * - sf_hot
        - 291
        - 274
        - 0.28 %
        - 2.97 %
        - 35.2 %
      * - fs_cold
        - 381
        - 353
        - 0.16 %
        - 2.97 %
        - 35.7 %

   A miss is an array whose shifted cell half counts at or above LIMIT; a flagged word is a word without the shifted cell that counts below LIMIT in either half. The midpoint sits about 2.9 sigma from both the healthy and the shifted counts, which meets the separation of the specification cell by cell, but over 512 measured cell halves an array has a healthy word below LIMIT about four times in ten. Moving LIMIT trades one rate for the other (tt, 100,000 arrays each, ``--margin``):

   .. list-table::
      :header-rows: 1

      * - m
        - LIMIT
        - 100 mV cell missed
        - Healthy words flagged
        - Arrays with a healthy word flagged
      * - 0.040
        - 381
        - 0.005 %
        - 43.2 %
        - 99.9 %
      * - 0.057 (midpoint)
        - 374
        - 0.22 %
        - 3.99 %
        - 43.8 %
      * - 0.075
        - 367
        - 2.56 %
        - 0.13 %
        - 1.97 %

   The seven runs took 2.3 minutes of simulation CPU.

Bitline load, energy and bypass
-------------------------------

``make bitline-cap`` sweeps each bitline of a column in turn from a source, with the precharge off, every word line low and every cell holding 0, and divides the charge by the swing: 0.4 V below VDD, a read's swing (read), and then down to ground (full). It runs on the schematic column and on the drawn column as signoff extracts it, at tt. The budget is 40 fF on the schematic and 60 fF drawn.

.. list-table::
   :header-rows: 1

   * - Column
     - BL, read (fF)
     - BL, full (fF)
     - BLB, read (fF)
     - BLB, full (fF)
   * - Schematic
     - 20.8
     - 17.6
     - 20.7
     - 17.3
   * - Drawn, extracted
     - 50.3
     - 48.8
     - 55.6
     - 49.7

Before the monitor switch the schematic bitline measured 69.5 fF and the drawn one 136.5 fF. ``make energy`` (scripts/energy.py) feeds each block of the macro and of the column from its own 0 V source in a copy of the netlists and prints the energy a cycle of each block, with read and write cycles apart. Its runs on this drawing did not finish (signoff/pending), so the energy split is not given here. The power bench itself gives 0.460 mW at tt on the extracted column with bypass off (``signoff sim signoff/colwear.toml power``, 0.514 mW before the sense amplifier was isolated in writes, 0.551 mW before the write driver moved).

The power and leakage benches run with ``.options bypass=0``, since bypass loses charge. Every other bench was run at one corner with bypass on and off on the same drawing (the column before the sense amplifier was isolated in writes, extracted and merged), in copies of the benches that differ only in that option. Bypass is kept where the figure moved by less than a tenth of its margin.

.. list-table::
   :header-rows: 1

   * - Bench (corner)
     - Figure
     - Bypass on
     - Bypass off
     - Kept
   * - read (tt)
     - access_ns
     - 1.981
     - 1.981
     - on
   * - sensitivity (tt)
     - drop_pct, period_ns
     - 6.226, 11.186
     - 6.299, 11.187
     - on
   * - startup (tt)
     - start_ns
     - 12.565
     - 12.596
     - on
   * - snm (tt)
     - read_snm_mv
     - 382.41
     - 382.41
     - ngspice's default
   * - model (tt)
     - error_pct
     - 0.373
     - 0.353
     - ngspice's default
   * - separation (tt, 10 samples)
     - separation_sigma
     - 4.05
     - 3.31
     - off
   * - monitor_macro (tt)
     - drop_pct, side_offset_pct
     - 6.88, 0.160
     - not run
     - on (signoff/pending)
   * - function, wakeup
     - failures, wakeup_ns
     - not run
     - not run
     - on (signoff/pending)

monitor_macro times three sensor periods a side at the default reltol. The same bench at reltol 3e-4 gave a drop of 6.51 % and an offset of 0.162 % against 6.88 % and 0.160 % at tt, at 1.4 times the CPU (733 against 516 s), on the drawing before the one-shot strips.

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
   * - level_sensor_trip_regular_vt
     - tests/faults/level_sensor_trip_regular_vt.patch draws the trip pMOS of both Schmitt triggers as regular-Vt pfet_01v8 in place of pfet_01v8_lvt, in the schematic and the layout script alike. It moves the model's sensor threshold v_low and with it the period: on the fault copy the model bench at ff_hot gives v_low 1.016 V against 1.433 V and a column period of 16.46 ns against 10.01 ns, with the model still within 2.6 % of the column.
     - signoff/colwear.toml: monitor_period turns from met to failed at ss_cold (23.25 ns against at most 16, sensitivity bench with 140 ns windows on the faulted copy, run alone; in the clean-clone run the 82 ns windows gave no value and the fault was not counted as caught)
   * - limit_at_count_flagged
     - tests/faults/limit_at_count_flagged.patch makes the sequencer flag a word whose count equals LIMIT (``<=`` in place of ``<``)
     - signoff/colwear.toml: logic_bench turns from met to failed (2 failures in the clean-clone run)

CPU time
--------

Seconds of one run, from the clean-clone ``.ci/run`` of the commit that isolated the sense amplifier in writes, with three simulations at once on an 8-core machine (each ngspice run is single-threaded, so a run's wall time, taken from its run folder, is its CPU time; the flow and the Verilator build use two threads). The whole ``.ci/run`` took 45.1 minutes of wall time and 125.8 minutes of CPU (user 7416.6 s and system 134.1 s, every configuration and planted fault included, from ``/usr/bin/time``), within the 150 simulation-minutes. After this run the sensitivity bench was lengthened, which adds about 15 s to each of its runs, and monitor_macro's shifted transient was extended to time both sides, from 150 to 290 ns, which adds about two minutes to each of its runs; the whole is then about 133 CPU minutes. A macro run with the extracted column peaks at 5.4 GB (monitor_macro, power and function at tt, and the whole ``.ci/run``), against 9.4 GB before the parallel fingers were merged, so three at once fit the 24 GiB machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Minutes in all
   * - function
     - 5
     - 338 to 488
     - 32.5
   * - monitor_macro
     - 3
     - 494 to 566
     - 26.9
   * - separation
     - 50 (10 samples at 5 corners)
     - 23 to 41
     - 24.8
   * - wakeup
     - 1
     - 498
     - 8.3
   * - read
     - 8 (5 in colwear.toml, 3 in column.toml)
     - 46 to 67
     - 7.3
   * - power
     - 1
     - 416
     - 6.9
   * - model
     - 5
     - 40 to 49
     - 3.9
   * - startup
     - 5
     - 30 to 42
     - 3.0
   * - flow
     - 1
     - 123 of wall time
     - 2.1
   * - sensitivity
     - 5
     - 19 to 22
     - 1.7
   * - leakage
     - 1
     - 56
     - 0.9
   * - snm
     - 150
     - under 1
     - 0.7
   * - logic
     - 1
     - 42 of wall time
     - 0.7
   * - planted faults of colwear.toml (startup at 5 corners, sensitivity at ss_cold, logic)
     - 3
     - 160 in all
     - 2.7
   * - signoff/column.toml apart from read (DRC, LVS, extraction, layout fault)
     - 
     - 12 in all
     - 0.2

The rest (netlists, the layout and its extraction, 244 tests) took under 2 minutes.
