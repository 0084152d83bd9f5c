Design review
=============

The plan was reviewed before design by readers who had no part in it, working concrete cases at the worst corner on paper. Nothing was simulated in the review. Each finding below is fixed in the architecture, and the last column names the bench or run that covers it. A bench named here is run by ``signoff run signoff/colwear.toml`` unless the row says otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The address reaches the decoder about 0.9 ns after CLK rises while the high phase already enables the word lines, so the previous row is on for 0.3 to 0.6 ns and a write of word 2 after word 1 also writes word 1.
     - high
     - WLEN enables the word lines and the write driver only after a replica of the register and decode path has settled.
     - function (pattern in address order, neighbouring words complementary), read prints ``wl_prev_peak_v`` (2.3 mV at ss_cold against 0.2 V, read from the log, not a sign-off row).
   * - R2
     - After power-up a switched-off monitor capacitor floats near 0 V, so the first test-mode entry shares the bitlines down to about 0.3 V and the loop stops with both cell sides in write conditions.
     - high
     - A weak pMOS holds each capacitor at VDDP while it is switched off, and the one-shot fires again while the sensor still reports a low bitline.
     - startup (capacitors at 0 V), function (starts with empty capacitors and reads the word back after test mode).
   * - R3
     - The kit's sf corner has fast nMOS and slow pMOS, the reverse of the usual naming, so the first corner list tested read stability and writing at their easiest skews.
     - medium
     - Corners are sf_hot (read stability) and fs_cold (writing and SAE tracking).
     - snm and function at sf_hot and fs_cold. The crossing of snm at sf, 125 C, 1.98 V is not run yet.
   * - R4
     - A lower word line is not a threshold shift. With mobmod 0 the mobility term moves differently, so the proxy reads about 1.5 points low against a 3 % row.
     - medium
     - Benches alter the conducting access device's delvto to its drawn value plus the shift.
     - sensitivity and separation print ``vth_shift_mv``, the threshold change of the shifted device.
   * - R5
     - MON first toggles after 8 periods, so a function run that waits for MON at slow corners takes 320 ns a half on top of the pattern.
     - medium
     - Oscillation is judged on the level sensor of every column, and the period is at most 16 ns at ss_cold.
     - function counts sensor edges of every column with 0 and with 1 stored.
   * - L1
     - READY is not tied to CLK, so a high phase that spans READY raises a word line onto low bitlines and a write registered before READY lands.
     - high
     - WE, TM and MCAP are cleared while READY is low. An access-enable flop samples READY on CLK and alone enables word lines, write driver and SAE.
     - wakeup (CLK parked high, a write registered before READY, every word read back). The phase sweep is not run yet.
   * - L2
     - On the edge that clears TM one bitline of each column can be anywhere above the sensor threshold, so a read of another word is wrong in most columns and can flip a cell.
     - high
     - The first cycle after TM falls only precharges.
     - function reads another word on the edge that ends test mode, then both words again.
   * - L3
     - With both bitlines high at entry the first pulse waits a full discharge, so start-up takes two periods.
     - medium
     - The one-shot also fires on the rising edge of the registered test mode.
     - startup from both bitlines high, one bitline low and empty capacitors.
   * - L4
     - The sequencer ignores READY, so START before READY leaves words unwritten and EN falling mid-window flags every later word.
     - medium
     - START waits for READY, and READY falling while busy sets ABORTED without changing WEAK.
     - logic bench (model around the sequencer): START before READY waits, then measures both halves; EN falling mid-window sets ABORTED and leaves WEAK as it was; a cell planted on each half is flagged.
   * - L5
     - ff at -40 C and 1.98 V is 15 % faster than ff_hot, so a 4 ns floor set at ff_hot leaves MON's half period short of 1.5 CLK periods.
     - low
     - The 4 ns period floor is set at ff, -40 C, 1.98 V.
     - ``make crossings`` at ff_cold_hv: 8.08 ns on the column bench, extracted column (doc/verification.rst).
   * - B1
     - The macro in test mode resolves 16 out-of-step oscillators, so a function run with 40 ns periods takes 30 minutes a corner.
     - high
     - Sensor edges instead of MON in function, a period of at most 16 ns at ss_cold, cells set by .ic in separation, faults on column benches.
     - doc/verification.rst keeps the CPU time of every bench.
   * - B2
     - After a power-down with TM left set, the loop is dead and the held word line meets low bitlines at READY, which writes the word.
     - high
     - Covered by the L1 fix. The registered TM is also gated by the access enable.
     - wakeup with TM and MCAP forced to 1 over bitlines at 0 V, reading every word back.
   * - B3
     - A Schmitt threshold sigma of 25 mV spreads the period by 1.8 % between columns, more than a 100 mV cell moves a count.
     - medium
     - Spread between columns budgeted at 1 % (threshold sigma at most 8 mV).
     - ``make spread``, 30 mismatch samples at tt outside CI: threshold sigma 3.05 mV, period spread 0.81 % (doc/verification.rst), offsets in model/column_offsets.csv. The logic bench takes those offsets for its 16 columns and checks that one LIMIT flags the two planted cells and no healthy word. ``make records`` carries the column spread and the cell mismatch over 100,000 arrays a corner (doc/verification.rst).
   * - B4
     - At ss_cold the register, decode and word-line stages take 1.9 ns, so an SAE sized from the first budget fires on a half-risen word line.
     - medium
     - Budget rebuilt from the kit's delays (3.7 ns). SAE tracks a replica word line.
     - read prints ``wl50_ns``, ``split_at_sae_mv`` and ``access_ns`` at every corner.
   * - B5
     - ff at -40 C and 1.98 V is 30 % faster than ff_hot, and holding 4 ns there needs 0.4 to 0.7 pF a bitline.
     - medium
     - Capacitance sized at that corner, as stacked MIM over the cell strip.
     - Crossing run at that corner, not run yet. The column area is not drawn yet.

Second reading of the control and monitor
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The access-enable flop is on VDDP, so it powers up at random. With CLK parked high at wake-up no edge samples READY, and a flop that comes up set releases the clamps and opens a row onto bitlines near 0 V.
     - high
     - The access-enable flop is cleared asynchronously while READY is low, and the word-line clamps are held by the always-on NAND of READY and the access enable.
     - wakeup with CLK parked high across READY over bitlines at 0 V, reading every word back. The block bench benches/block/control_tb.sp forces the flop to 1 with READY low and CLK parked high, outside sign-off.
   * - S2
     - A divider clocked by the one-shot counts re-fired pulses, so a column whose pulse is slightly short counts twice as fast and a weak cell in it is never flagged.
     - high
     - The divider is clocked by the level sensor, which rises once a discharge. Start-up and the function check count sensor edges after the bitlines have recovered.
     - startup (``start_ns`` from the first sensor edge after recovery), function (sensor edges per column).
   * - S3
     - A host that steps A while TM stays high connects a new row to a partly discharged bitline, with no precharge in between.
     - high
     - The address register holds while the registered TM is high, so a new word needs TM to fall first.
     - function steps the address during test mode and reads the stepped-to word after.

Review of the first cut
-----------------------

The first transistor-level cut was read as netlists and waveforms, and its precharge cell was simulated on its own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The precharge pMOS (36 um a bitline), the 12 um equalizer and their driver were sized to refill 0.92 pF in one pulse and switched with PREB on every access. The cell alone drew 0.50 pJ a cycle at tt, 0.40 mW for 16 columns, and active power was 0.73 mW.
     - high
     - A small array precharge (1.5 um a bitline, 0.84 um equalizer) driven by PREB, and a refill pMOS on each bitline (36 um) driven by the one-shot alone, its gate at VDDP outside test mode. Once the column was drawn, a read's word line was also ended at SAE and the level sensor turned off outside test mode. The monitor then moved behind a switch on each bitline, the column was drawn short, and the sense amplifier was isolated from the bitlines in writes.
     - power at tt: 0.460 mW on the extracted column with bypass off (``signoff sim ... power``), met. The block bench benches/block/precharge_energy.sp prints 0.041 pJ a cycle for the array precharge at tt (schematic cell).
   * - C2
     - All 16 loops refilled together through the 80 um header, so VDDP sagged from 1.77 V to 1.26 V at tt and the columns locked at 5.2 ns against 9.9 ns alone. A locked column cannot show its own cell.
     - high
     - The D register also loads on the edge that registers TM, as a column mask. An enabled column switches in its capacitors and runs its loop. A column that is not enabled keeps its array precharge on and its capacitors held at VDDP.
     - monitor_macro: one enabled column, its cell shifted by 50 mV in the same deck, drop_pct at least 3 at tt, ss_cold and ff_hot, and vddp_droop_mv. The logic bench checks that the sequencer holds a one-hot mask on D and never raises TM for two columns at once.
   * - C3
     - A bitline falls about 78 mV a ns at tt, so a dip of VDDP at another loop's refill moves a period by 7 to 12 %, more than a 50 mV shift does. No droop budget keeps shared loops apart.
     - high
     - Covered by the C2 fix. All 16 loops run together only as the function check.
     - monitor_macro. function still enables every column and counts their sensor edges.
   * - C4
     - MIM plates shaped to the column pitch break the kit's capm.6 and capm.10, which the sign-off DRC decks do not check.
     - high
     - The monitor capacitor is nMOS gate capacitance (nfet_01v8, 60/2 in 15 fingers), so the column has no MIM.
     - The column layout has no MIM layer. Its DRC and LVS run in ``signoff/column.toml``.
   * - C5
     - After power-up the capacitors are near 0 V, and TM may be set on the first edge after READY, before a weak keeper has filled them.
     - medium
     - The keeper is 1/0.15, which fills the capacitors while VDDP rises, and only the enabled column switches its capacitors in.
     - monitor_macro enters test mode on the first edge after READY from capacitors at 0 V and reads the word back after.
   * - C6
     - The first cut took 236 simulation-minutes in CI, which does not fit a 2-core machine.
     - medium
     - The read bench runs one column in transistors with the other 15 as their input capacitance, the function run is shorter, the separation run measures one period a cell in a single transient, and test mode runs one loop in monitor_macro.
     - doc/verification.rst sums the CPU time of every bench of the clean-clone run against 150 minutes.

Review of the monitor switch and the pull-up test
-------------------------------------------------

The plan that moves the monitor behind a switch, adds the pull-up test and reads the counts out was reviewed on paper against the measured first drawn column. The pull-up test is not built yet, so D1, D2, D3 and D5 have no test yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A pull-up window that ends by precharge and equalize leaves both cell nodes below the pull-downs' threshold with the word line on, so about half of the measured cells settle by mismatch.
     - high
     - The window ends as a write of the latched bit before the word line falls. EN falling mid-window may lose the measured bit, which ABORTED reports.
     - Not built yet (pull-up test).
   * - D2
     - At fs, -40 C, 1.62 V the access device saturates once the 1-side bitline passes about 0.44 V, while an nMOS-input sensor cannot trip below about 0.65 V, so the access device sets half of the period.
     - high
     - A rising detector with its trip near 0.25 V keeps the access device linear at every corner.
     - Not built yet (pull-up test).
   * - D3
     - A pull-up separation bench that runs the loop for 16 cells, 10 samples and 5 corners would take about 40 times the read separation bench.
     - high
     - CI takes the pull-up separation from each cell's DC current at the trip and runs the loop once at tt.
     - Not built yet (pull-up test).
   * - D4
     - A read cycle took 2.5 pJ of precharge for a 0.36 V split that should cost about 1.5 pJ with the precharge's own gate drive, and the budget compared a schematic and an extracted figure taken with different bypass settings.
     - medium
     - Energy is simulated with bypass off everywhere, and the energy of every block is measured with read and write cycles apart.
     - ``make energy`` (outside CI), with its tables in doc/verification.rst. The power bench runs with bypass off.
   * - D5
     - A 16384-cycle pull-up window with an 11-bit count wraps for any period under 10 ns.
     - medium
     - The pull-up window is 8192 cycles, and the count saturates with an overflow bit.
     - Not built yet (pull-up test and sequencer pull-up pass).
