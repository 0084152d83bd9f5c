Verification
============

Every bench is a plain ngspice deck run by ``signoff run signoff/colwear.toml`` at the corners of the locked limits (tt, ss_cold, ff_hot, sf_hot, fs_cold) unless its row names fewer. The leaf cells are the xschem schematics with junction areas, the column and the macro are the SPICE above them with estimated wire loads, and every figure is from the schematic until the column is drawn. Inputs come from PWL sources with 100 ps edges through 100 ohm. Q drives 10 fF, and MON and READY each drive the D input of a sky130_fd_sc_hd__dfxtp_1. The column benches feed VDDP through 2 ohm, an estimate of the header for one column. It does not hold for sixteen columns pulsing together, which sag VDDP in the macro (``monitor_supply`` in ``signoff/pending``).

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
     - Powers up from EN with the monitor capacitors at 0 V, writes 16 words in address order (neighbouring words complementary), reads them back, holds test mode on word 4, reads word 9 on the edge that ends it and then words 9 and 4, holds test mode on word 5 while the address steps to word 7, then reads words 5, 7 and 4. ``failures`` is the sum of wrong bits and of columns with fewer than three level-sensor edges in either test-mode window (``wrong_bits``, ``silent_columns``).
   * - read
     - macro
     - ``access_ns``
     - Writes word 0 with zeros and word 1 with ones, then reads 0 after 1 and 1 after 0. ``access_ns`` is the slowest CLK to Q over the 16 bits of both reads. It also prints ``wl_prev_peak_v`` (previous row in the first 2 ns), ``wl50_ns`` and ``split_at_sae_mv``. A wrong bit makes ``access_ns`` 1000.
   * - snm
     - bitcell
     - ``read_snm_mv``
     - Butterfly curves of one cell instance with the word line on and both bitlines at VDD, 30 mismatch samples at 1.62 V. ``scripts/snm.py`` takes the largest square of the smaller lobe.
   * - sensitivity
     - column
     - ``drop_pct``
     - Test mode on word 3 holding 0, period over five sensor periods, then the same with the access device's delvto raised by 50 mV. Prints ``vth_shift_mv``, read 20 ps into a run with the precharge on.
   * - separation
     - column
     - ``separation_sigma``
     - Every word holds 0 and word 7 has its access delvto raised by 100 mV. Each word in turn is measured over three sensor periods, 10 mismatch samples. ``scripts/separation.py`` divides the gap between the healthy mean frequency and the shifted cell's by the healthy standard deviation.
   * - wakeup
     - macro
     - ``wakeup_ns``
     - Starts powered down with data held, VDDP, bitlines and monitor capacitors at 0 V, and TM, MCAP and WE forced high. A CLK edge registers a write before READY, CLK is then parked high and its next edge falls 1 ns before READY at ss_cold, so the first access waits a whole period. ``wakeup_ns`` is EN to the last Q bit of word 0, then every word is read back. A wrong bit makes it 1000.
   * - leakage
     - macro
     - ``pd_leakage_ua``
     - EN low with data held, VDDP starting at 0 V, mean VDD current from 400 to 500 ns.
   * - power
     - macro
     - ``active_power_mw``
     - After wake-up and eight writes, four writes and four reads alternate with every data bit toggling. Mean VDD power over those eight cycles.
   * - startup
     - column (three copies)
     - ``start_ns``
     - Test-mode entry on word 3 from both bitlines high, from a bitline left low by a write of 0, and from the monitor capacitors at 0 V. ``start_ns`` runs from TMEN to the first sensor edge after the sensor has been low, which is the first full discharge after the bitlines have recovered.

The model, logic and flow benches are not built yet and stand in ``signoff/pending``.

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
     - 16 cells with precharge and monitor, period, discharge share, start-up, divider
   * - control_tb
     - control and decoder, previous-row glitch, access-enable clear with CLK parked high and the flop forced to 1, address hold in test mode, precharge-only cycle
   * - aon_tb
     - header, wake timer, READY, VDDP settling, power-down current

CPU time
--------

CPU time of one run on this machine, from the sign-off run with four simulations at once (each ngspice run is single-threaded). The whole sign-off took 68 to 71 minutes of wall time (two runs) for about 236 minutes of simulation, which is over the 30 minutes that CI aims at. The macro benches need about 4.9 GB each, which sets the limit of four at once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Minutes in all
   * - function
     - 5
     - 1238 to 1461
     - 109
   * - read
     - 5
     - 286 to 297
     - 24
   * - wakeup
     - 1
     - 1055
     - 18
   * - power
     - 1
     - 647
     - 11
   * - leakage
     - 1
     - 114
     - 2
   * - separation
     - 50 (10 samples at 5 corners, 16 transients each)
     - 74 to 88
     - 68
   * - startup
     - 5
     - 30 to 43
     - 3
   * - sensitivity
     - 5
     - 11 to 13
     - 1
   * - snm
     - 150
     - under 1
     - 1

The test-mode part of the function bench runs at about 1.5 s a simulated nanosecond against about 1.1 s for reads and writes. One separation sample at ss_cold took 76 s.
