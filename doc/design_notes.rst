Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was kept. Figures are from the schematic unless the entry names the extracted column.

Array and column periphery
--------------------------

Slow sense amplifier at ss_cold
   The first sense amplifier took 0.73 ns from SAE to Q on a 151 mV split. Both latch nodes dipped to about 0.9 V when the tail turned on, and the output inverter, which had a weak pMOS, then rose slowly. The set and reset inverters were balanced (1/1) and the NAND and latch devices widened, which brought it to 0.54 ns.

Sense amplifier loading the bitlines
   The latch follows the bitlines while SAE is low, and the first sizes (input pair 2/0.5, pull-downs 3 um wide) added about a third to the discharge time in test mode. The input pair was cut to 1/0.5, the loads to 0.5/0.15 and the pull-downs to 1.5 um.

Comparisons inside ngspice expressions
   ``<`` and ``>`` inside a ``let`` are read as redirections. Benches use ``lt`` and ``gt``.

Vectors lost between analyses
   Vectors made with ``let`` belong to the current plot and vanish when the next analysis starts a new one, so the second butterfly sweep lost its range. Values that must survive an analysis are kept as ``set`` variables.

Threshold shifts dropped by reset
   ``alterparam`` followed by ``reset`` rebuilt the circuit and dropped threshold shifts made with ``alter``. Offset runs step the split with a source instead.

Monitor
-------

Schmitt trigger tripping far too low
   A Schmitt trigger of standard-Vt devices tripped at 0.55 V at tt and below 0.33 V at ss_cold, because the pMOS threshold magnitude at these lengths is close to 1 V. The trigger now has one low-Vt pull-up pMOS (8/0.5) with the feedback on the nMOS side.

Sensor lag on a slow bitline
   The six-transistor Schmitt trigger lagged about 0.9 ns on the slowly falling bitline, because it trips on a few microamperes. The one-pMOS form with a low-threshold inverter after it lags 0.25 to 0.54 ns.

Refill limited by the precharge
   The first precharge and capacitor switch needed 31 % of the period to refill at tt. The precharge pMOS and the switch pMOS were widened to 36 um and the equalizer to 12 um, with a pulse of about 0.3 to 0.6 ns.

Slow path from sensor to precharge
   S reached the precharge gates through five gates (0.35 ns at tt). A complex gate in the one-shot now pulls PULSEB low in one stage.

Needless re-fire
   S falls just after the pulse ends, which risked a second pulse on every discharge. A weak pull-down on the last delay stage stretches the gap so that S falls first.

Monitor capacitance above the plan
   With the sensor and one-shot delays as built, the recharge stays under 15 % of the period only with 0.92 pF a bitline, above the 0.4 to 0.7 pF of the plan. The first cut used a stacked pair of 15 x 15 um MIM layers, which is wider than a column and breaks the kit's capm.6 and capm.10 once shaped to the pitch. The capacitor is now nMOS gate capacitance (60/2 in 15 fingers, 7.7 fF per um2 at 1.1 V), whose 2 um fingers keep the channel resistance well below the refill time.

Precharge sized for the refill
   The first cut refilled the bitlines through its precharge (36 um a bitline and a 12 um equalizer), which PREB switched on every access. The precharge cell alone drew 0.50 pJ a cycle at tt and active power was 0.73 mW. The array precharge is now 1.5 um a bitline with a 0.84 um equalizer (0.041 pJ a cycle, benches/block/precharge_energy.sp at tt), and a separate refill cell with the 36 um pMOS is driven by the one-shot alone.

Columns locked through the header
   With all 16 loops running, VDDP sagged from 1.77 V to 1.26 V at tt and the columns locked at 5.2 ns. The D register now loads on the edge that registers TM, and only the columns whose mask bit is 1 switch in their capacitors and run. The others keep their array precharge on through IDLEB. One column alone dips VDDP by 55 mV at tt and runs at its own period.

Loop slower once drawn
   The first column, about 580 um tall, oscillated at 12.8 ns at tt against 9.7 ns for the schematic, and at 14.6 ns against 10.8 ns at ss_cold. The column now stands 389 um tall with the monitor's cells next to each other below the bitline loads, which cut the sensor output from 50 to 27 fF and the refill gate from 51 to 15 fF, and still runs at 12.99 ns at tt against 9.79 ns for the schematic (sensitivity bench, extracted column and schematic). One-off runs of the extracted netlist with the wiring capacitance of chosen nets removed placed the cause. Without any wiring the loop runs at 9.45 ns, and with only the bitlines, m and mb wired at 9.92 ns. The rest comes from the level sensor, the one-shot and the refill driver together, whose inner nodes carry 4 to 15 fF of wiring each, about as much as their gates. The longer delay chain widens the refill pulse from 0.45 to 0.95 ns, which refills m to 1.81 V instead of 1.74 V, and the slower sensor holds its output high until the pulse ends. With only the delay chain unwired the one-shot fires twice and the period grows to 13.6 ns, so these cells must be made fast together. Reordering their rows to shorten the tracks changed these nets by under 1 fF, since most of their capacitance is in each terminal's straps and stubs. With their wiring scaled to 30 % in the same netlist the loop still runs at 11.35 ns, 16 % over the schematic, because on the schematic the sensor output falls only 0.05 ns after the timeout ends the pulse, and any later fall holds or repeats the pulse. A compact drawing of these cells with their inner nets on local interconnect is needed, and so are delay-chain and sensor sizes that keep that margin with the drawn loads. Neither is done yet, and at ss_cold the loop runs at 15.65 ns against 11.56 ns for the schematic.

Loop gap not closed by sizes
   With the balanced NAND drawn, the sensitivity bench at tt gives 13.13 ns on the extracted column (BLB side, 13.05 ns on BL) against 9.77 ns on the schematic. One-off 60 ns runs of copies of that deck, timing the BL side, with chosen devices of the extracted netlist rescaled in place and the schematic netlisted with the same sizes, showed why sizes alone do not close the gap. The period follows the refill pulse steeply, because the pulse ends while m is still rising. On the schematic, a pulse 30 ps shorter (0.445 against 0.475 ns) lowers m's peak from 1.747 to 1.737 V and the period from 9.99 to 9.71 ns. Doubling the delay chain's devices shortens the drawn pulse from 0.99 to 0.70 ns and the extracted period from 13.04 to 12.30 ns, still 23 % above the unchanged schematic's 9.99 ns in the same runs. A faster sensor output inverter and NAND (pMOS three times, nMOS twice as wide) move the drawn sensor's fall from 1.04 to 0.82 ns after its rise and leave the period at 13.04 ns, since the timeout still ends the pulse. With a pulse long enough for m to settle near VDDP on both (delay chain doubled, M13n 0.84/3), the schematic runs at 12.04 ns with a 0.92 ns pulse and the extracted column at 13.86 ns with a 1.65 ns pulse, still 15 % apart, and every period grows by 2 ns, more than the ss_cold limit allows. What remains is the drawn delay chain's 0.7 ns of extra pulse and the wiring on m and the bitline, which slows the discharge by 4.5 %. The delay chain, PULSEB and the sensor's inner nodes must be drawn with local wiring so that the drawn pulse stays within about 0.15 ns of the schematic's, and no size change was kept.

Delay chain drawn as a strip
   The one-shot's four delay stages (PULSEB to delay1, delay2, done and ready) now form one strip with its own taps, each stage an nMOS under its pMOS on one poly gate, joined in local interconnect. Only PULSEB, done and ready reach tracks. delay1 went from 6.0 to 0.7 fF of wiring and delay2 from 8.0 to 1.0 fF, done from 12.0 to 8.0 fF and PULSEB from 20.5 to 16.9 fF. The drawn pulse shortened from 0.99 to 0.68 ns and the sensitivity bench gave 12.19 ns at tt on the extracted column, against 13.13 ns before and 9.77 ns on the schematic.

Level sensor drawn as strips
   One-off 60 ns runs of copies of that tt deck, timing the BL side with the wiring capacitance of chosen nets removed from the extracted netlist, showed that a shorter done and ready alone made things worse. With both unwired the loop ran at 13.74 ns, because the pulse then ended before the sensor output fell and the one-shot fired again, while the sensor's trip and full nodes unwired gave 11.58 ns. Each side of the sensor's trigger and inverter is now a strip across the column, the trip pMOS as five 1.6 um fingers over the nMOS stack on shared gates, with the BLB side turned half a turn about the n-well tap the two sides share. trip went from 9.7 to 3.3 fF of wiring and lower and foot to under 1 fF, and the column shrank to 387.78 um. The sensitivity bench on the extracted column gives 12.05 ns at tt, 14.58 ns at ss_cold and 9.26 ns at ff_hot (BL side, BLB within 0.4 %), with drops of 6.20, 7.26 and 5.20 %, against 9.77, 11.52 and 7.53 ns on the schematic. The drawn pulse is 0.70 ns against 0.45 ns on the schematic.

Loop gap left after the strips
   The drawn loop is still 23 % slower than the schematic at tt. The same kind of one-off runs on the column with both strips place the rest in full_a and full_b (8.8 and 7.7 fF, on tracks to the NAND rows), done and ready (7.5 and 8.5 fF, on tracks into the one-shot's complex gate) and PULSEB (16.6 fF). With done and ready unwired the loop now runs at 10.97 ns without firing again, and with full, PULSEB, done and ready all unwired at 10.46 ns, 7 % over the schematic. PULSEB, done and ready unwired without full gives 13.43 ns, as the one-shot fires again, so the sensor's output stage must get faster along with them. Placing the one-shot's nMOS and pMOS rows on either side of the delay strip cut ready from 8.5 to 6.9 fF and left the period at 12.01 ns, and giving m and mb the outer tracks (tried on the column with the delay strip alone) took 5 fF off m with no change in period, so neither was kept. Most of the remaining wiring on these nets is in the stubs and straps at their terminals, since much shorter tracks changed them little. The one-shot's request latch and PULSEB gate need to be drawn as strips of their own, with the sensor's NAND next to the full pins, which the next entries do.

PULSEB gate drawn as a strip
   The complex gate that drives PULSEB now forms one strip, with each pull-up finger of ready and S over the pull-down finger of the same input on one gate, and the TMEN and armed devices in a second island. upper stays on a metal 1 bus above the pMOS and lower and middle in local interconnect, and the PULSEB drains join in metal 1 across the gap. PULSEB went from 16.6 to 10.5 fF of wiring, ready from 8.5 to 5.0 fF and upper from 9.4 to 4.9 fF, and the sensitivity bench on the extracted column gave 11.60 ns at tt, with the column 383.62 um tall.

Request latch drawn as a strip
   The two NOR gates of the latch form one strip whose pull-up path runs from armed through VDDP to request, with the pull-downs under it on the same gates and the TMEN inverter beside it. The NOR2 pull-ups drawn with done next to armed failed LVS, because netgen keeps the order of series devices, so the order of the cell was kept. With done's pin at the foot of the strip, done's track ran past the PULSEB gate strip and grew to 7.2 fF, and the loop slowed to 11.70 ns. The done and ready pins now sit at the edges of their strips that face the delay strip. armed went from 10.2 to 6.3 fF, request from 8.7 to 1.7 fF and idle from 8.0 to 1.4 fF, and the loop runs at 11.55 ns at tt.

Sensor NAND drawn as a strip
   The NAND is now one strip of four shared gates in the order full_b, full_a, full_b, full_a, which keeps each input on one top and one bottom nMOS. full_b joins on the left and full_a on the right, on the sides where their tracks leave the sensor strip, and the strip sits on the sensor's top substrate tap. full_a went from 9.2 to 4.1 fF and full_b from 8.1 to 4.5 fF, S from 17.6 to 15.0 fF, and the loop runs at 11.44 ns at tt, with the column 376.51 um tall.

PULSEB on the refill inverter
   Moving the PULSEB gate strip above the delay strip, next to the refill driver, gave 11.32 ns but raised PULSEB to 14.2 fF, as its track then ran from the delay strip's input to the refill driver's rows, so it was not kept. The refill driver's input inverter (6 and 3 um) is now a third island of the PULSEB gate strip, whose finger heights it shares, and only its output leaves on a track. PULSEB went to 7.3 fF and the loop runs at 11.31 ns at tt. Placing the latch above the delay strip instead of below the PULSEB gate strip gave 11.35 ns and was not kept either.

Delay strip turned onto the PULSEB gate strip
   With the delay strip above the PULSEB gate strip and the latch below it, done ran past the whole gate strip to the latch. The delay strip is now turned half a turn onto the gate strip's n-well tap, so ready leaves next to that strip, and the latch sits on the delay strip's substrate tap with done taken from its nMOS drain. done went from 5.2 to 3.4 fF, while ready stayed near 5 fF and PULSEB rose from 7.3 to 8.8 fF, and the loop runs at 11.21 ns at tt against 11.31 ns before, with the column 372.87 um tall.

Loop gap left after the one-shot strips
   The sensitivity bench on the extracted column gives 11.21 ns at tt (BLB side, 11.20 ns on BL), 13.47 ns at ss_cold and 8.66 ns at ff_hot, with drops of 6.33, 7.44 and 5.37 %, against 9.77, 11.52 and 7.53 ns on the schematic. The loop is 14.8 % slower than the schematic at tt, and the column is 10.24 x 372.87 um. One-off runs of the tt deck with the wiring of chosen nets removed from the extracted netlist of the drawing before the delay strip was turned gave 10.53 ns with done and ready unwired and 10.31 ns with all the one-shot's and the sensor output's nets unwired, so done and ready hold most of what remains. Their wiring is now spread over couplings of about 1 fF each or less, ready to PULSEB, upper and the supplies and done to the supplies, S and TMEN, and their tracks are only a few um long. The PULSEB gate strip fills 8.95 um of the 10.24 um pitch, so the delay chain cannot join its rows. Taking ready's gate contact to the left edge of the gate strip, beside one upper finger instead of between two, left the period at 11.21 ns and was not kept. Where ready picks up its 1.0 fF to PULSEB is the next thing to find. This is open.

BL and BLB halves apart in the level sensor
   A cell holding 0 is timed through BL and the first Schmitt trigger, one holding 1 through BLB and the second, and one LIMIT serves both. The sensor's NAND had full_a on the top nMOS of its stack and full_b on the bottom one, so an edge from BLB also had to move the node between the two devices. On the schematic at tt, with a cell on each side of one column and reltol 1e-5 (a one-off diagnostic copy of the sensitivity bench timing five periods a side), BLB ran 0.128 % slower than BL (9.746 against 9.733 ns) with drops for 50 mV of 6.29 and 6.30 %. The NAND pull-down is now two half-width stacks in opposite order (M6na to M6nd, 1.5/0.15 each, in place of two 3/0.15), so each input drives one top and one bottom device. The same run then gives 9.740 and 9.741 ns and a drop of 6.30 % on both sides. At the benches' default reltol of 1e-3 one period scatters by about 0.4 % from the next, so an offset of a few tenths of a percent is below what a bench that times one or two periods resolves.

BL and BLB halves apart once drawn
   The extracted column of the first drawing runs 3.8 % slower through BLB at tt (13.54 against 13.03 ns, sensitivity bench on the extracted column, with the old NAND), with drops of 5.99 and 5.90 %, and monitor_macro on the extracted column gives a side_offset_pct of 3.68 % at tt against 0.15 % with the schematic column. The drawing loads the b side more than the a side: 3.3 fF more wire on BLB and 5.0 fF on MB, 1.5 fF more on trip_b, and more drain diffusion where the even-finger devices share their inner strips the other way on the b side (switch pMOS on BLB, refill and capacitor-switch devices on MB, trip pMOS on trip_b). trip_b also couples 2.1 fF to full_b, against the sensor's own edge, where trip_a couples 1.2 fF to S, with it. Moving the a side's loads and couplings to the b side's values in copies of the extracted netlist accounts for about half of the offset. The two halves must be drawn as exact mirrors, with the same terminal on the inner diffusion strips, and the side_offset row of the macro holds the result. The drawing with each side of the level sensor drawn as a strip, the BLB side the BL side turned half a turn about a shared well tap, gives the two sides within 0.4 % of each other at tt, ss_cold and ff_hot (sensitivity bench, extracted column).

Active power on the extracted column
   The power bench, started from power-down with the words preloaded, gave 1.31 mW at tt on the extracted column against the 0.5 mW limit. The mean current of each of the last eight cycles was flat, so the keepers filling the monitor capacitors after wake-up were not the cause. A copy of the power bench that fed each block of the 16 extracted columns from a source of its own (a one-off diagnostic run, not kept) showed the array precharge at 261 uA, which restores the bitlines, the level sensors at 199 uA, the sense amplifiers at 99 uA, the divider at 56 uA and the array, control and decoder at 117 uA. Every read held the word line for the whole high phase and so discharged a bitline fully, and each slow bitline swing drove the level sensor's Schmitt triggers through their crowbar region and clocked the first divider stage. A latch now holds SAE until CLK falls and ends a read's word line when SAE fires, which leaves a read split of about 0.36 V (1.02 mW). A footer on each Schmitt trigger and a pull-up on its trip node, both driven by the column's test-mode enable, keep the level sensor still outside test mode (0.787 mW). The rest is in the write bitlines, about 180 fF each once drawn (estimated from that run's precharge current), of which the sensor gates and the refill and switch drains are about half, in the sense amplifiers and in the clock. With the word-line pulse at the fall of CLK removed (below) and the bench's window cut to two writes and two reads, the figure is 0.714 mW, and active_power stays in signoff/pending.

Monitor devices on every bitline
   With the sensors, refill, capacitor switches and capacitors on the bitlines themselves, one bitline measured 69.5 fF on the schematic, 54 fF of it in the monitor's devices, and every write swung them rail to rail. Each bitline now reaches its monitor node (M or MB) through a switch that closes only in an enabled column in test mode, and a weak pMOS holds the monitor node at VDDP while the switch is open. A bitline now measures 18.0 fF on the schematic at tt (``make bitline-cap``), and the power bench on the extracted column of the earlier, longer drawing fell from 0.708 to 0.585 mW at tt with bypass off.

Control and always-on
---------------------

Word line pulsing as CLK falls
   The read waveform drawn for the datasheet showed the addressed word line rising to VDDP for about half a nanosecond after every read, as CLK fell and the precharge turned on. The latch that holds SAE and keeps WLEN off was cleared by CLK itself, one gate after the falling edge, while the replica flop that also gates WLEN is cleared through three more gates, so WLEN rose for the difference. No bench looked for a word line after CLK fell; function and read still passed. The latch is now cleared by the replica (``repd``), so it lets go only once WLEN is already held off. The read bench now prints the word line's peak after CLK falls (``wl_after_fall_v``): 1.77 V at tt with the latch cleared by CLK, 0.2 mV with the fix.

Replica word-line load
   The replica word line carried a 130 fF MIM capacitor to match the array's word line, and charged it on every access. The smallest MIM (1 x 1 um, about 2 fF) still leaves a split of more than 200 mV at SAE at every corner (read bench, schematic: 275 to 365 mV at tt, 335 to 430 mV at ss_cold and 237 to 315 mV at ff_hot, against 251, 347 and 192 mV before), because the replica's own wiring and gate loads set most of its delay.

Clock energy of the control
   The first control used 3.7 pJ a cycle, 1.09 pJ of it in the clock, because every flop had its own clock inverters. One shared two-phase clock and a latch-gated clock on the 16 data flops, which clock only when WE is high, brought it down. It is still above the 2 pJ budget, mostly from the column loads on PREB and SAE.

Replica flop reset racing the clock
   The clear of the replica flop reached its master, whose keeper could pull the stored 1 away when the clear released near a clock edge. The replica flop (dff_rep) clears only its slave keeper.

Precharge release after the precharge-only cycle
   PREB led the word line by only 0.14 ns after the precharge-only cycle, because the previous-TM flop falls one clock-to-Q late. A falling-edge copy of the previous TM now drives the PREB term alone. Driving WLEN from that copy glitched word line 5 to 1.05 V against the replica clear, so WLEN, WEN and SAE keep the rising-edge flop.

Slow test-mode enables
   TMEN and MEN were still rising 2 ns after test-mode entry at ss_cold with the column loads. They now have an inv, inv4, inv16 taper.

Macro simulation
----------------

Netlist expansion of the kit devices
   The whole macro took over 200 s and 3.7 GB before its first analysis, and its first transient ran at 12 s a nanosecond. Each kit transistor expands into a subcircuit with every size bin of its model. The kit's own ngspice settings (``ngbehavior=hsa``, ``ng_nomodcheck``) cut the set-up to 26 s, and the KLU solver brought the transient to about 1.2 s a nanosecond. The macro still needs about 4.9 GB with the schematic column and 6.4 GB with the extracted one, so sign-off runs at most three simulations at once.

Threshold read on an undefined operating point
   The separation bench first read the shifted device's threshold from an operating point. Under mismatch three samples in ten settled the cell in the other state, and the reported shift was -38 or 239 mV instead of 100 mV. The threshold is now read 20 ps into a transient that starts from the cell states, with the precharge on.

Supply sag in test mode
   In the function bench at tt every recharge pulse pulled VDDP from 1.77 V down to about 1.26 V, because the 16 columns drew their refill current together through the 80 um header. A larger header would not have kept the loops apart (design review C3). The test-mode mask runs one column at a time, and the function bench alone still enables all 16 as a check that each one oscillates.

Device paths lost in the extracted column
   The extracted column is flat and Magic numbers its devices, so the ``alter @m.xdut.xr3.xm1...`` lines of the sensitivity, separation and monitor benches named no device. These benches are now run by ``scripts/run_deck.py``, which finds the shifted access device in the supplied netlist by its nets (gate WL3, drain and source on BL and the cell's Q) and gives inner nets their flat names.

Schematic fault invisible to the extracted column
   A planted fault that patched only cells/monitor_cap.sch changed the schematic and not the layout, so LVS no longer matched, net names were not carried over and the run stopped on an ``.ic`` line instead of failing the row. The planted keeper fault now patches the schematic and the layout script alike.

Simulation time of the extracted macro
   The extracted column runs about 1.5 times slower per simulated nanosecond than the schematic. ``.options bypass=1``, which skips devices whose terminal voltages have not moved, cut the read bench from 88 s to 68 s at ss_cold with the same access time to 0.1 ps. The separation bench now measures each word over one whole period after its word line rises in a single transient, which took a sample at ss_cold from 126 s to 47 s with the same separation within 1 %.

Spread bench stopped by the gated sensor
   The spread bench read the level sensor's static thresholds with TMEN low, to stop the loop, and the bitline forced through 1 ohm. Once the sensor was turned off outside test mode, it never switched there and every sample lost its thresholds. The bench now keeps TMEN high and forces the bitlines through 1 mohm, which the refill pulses cannot move.

Memory of the extracted macro
   A macro run with the extracted column took about 6.4 GB with the first drawing (5.4 GB now, with the fingers merged). Four at once ran this 23 GB machine out of memory and the kernel ended one of them, which voided its run. ``make check`` and the wake-up sweep run at most three macros at once (``JOBS``, ``--jobs``).

Operating point of the powered-down macro
   The power, wake-up, leakage and monitor_macro benches set every cell and the powered-down VDDP, bitlines and capacitors with ``.ic``. An operating point over all of these sat in gmin stepping for about 9 minutes. The benches start the transient with ``uic``, with the header gate also set to VDD so that the header starts off.

Word-line fall found after the wrong edge
   Once a read's word line ended at SAE, control_tb reported that the precharge came on 0.9 ns before the word line fell. The bench searched for the word-line fall after CLK fell, and so found the fall of a later access. It now searches from the rising edge of the access, and reports a 0.67 ns lag at tt.

Wake-up run voided by expected misses
   The first sign-off run of the wake-up bench gave no figure. A Q bit that powers up at the value it will read never crosses mid-rail, so its ``meas ... LAST`` finds nothing and keeps -1 by design, and sign-off voids a run whose figure rests on a failed measure. The sixteen crossing measures are now listed in the bench's ``may_fail``, and the run gives 37.7 ns.

Energy split stalled by a source in every column
   ``make energy`` first fed each block of each of the 16 columns through its own 0 V source, 192 sources in the columns. The transient then stalled at 7.7 ns, as VDDP rose after EN, with "timestep too small" on the header gate, while the same deck with the column left whole ran at the power bench's speed. The column's block nodes are now global, one node a block for all 16 columns, and each is fed by one source in the macro.

Narrow fingers in the extracted macro
   The short column draws most transistors as fingers of 0.42 to 0.6 um, and Magic writes each finger as a device, 574 in the column against 334 in the schematic. A macro run then took 9.4 GB (monitor_macro at ss_cold), and a fourth large run ran the machine out of memory. The fingers of one model and length that share their gate, bulk and source and drain nets are now merged into one device (``scripts/merge_fingers.py``, in ``make layout``), which signoff simulates in place of Magic's netlist. Merged with nf = 1 the loop ran 2.9 % slower at tt (11.53 against 11.21 ns, sensitivity bench), because the model bins a wide device where the drawing has narrow fingers. With nf set to the finger count it gives 11.19 ns, and a macro run takes 5.4 GB.

Column layout
-------------

Gate contacts beside P+ taps
   The gate contact strip of an nMOS row sat 0.22 um from the P+ tap row above it, under the 0.235 um that licon.9 and psdm.5a require. A 0.1 um gap now precedes every tap row. The bitcell broke the same rule at its word-line poly contact (0.19 um from the substrate tap), and one cross-coupling contact sat 0.23 um from the pull-up diffusion. The tap strip was cut to 0.32 um and the contact moved down by 0.01 um.

Diffusion too far from a tap
   With a tap row only every ten device rows, the 15 um capacitor fingers and long nMOS runs broke the 15 um diffusion-to-tap rule (LU.2, LU.3). Tap rows are now placed by distance, so that no diffusion lies more than 10 um from a tap of its well.

Out of tracks
   The first floorplan, 14 vertical metal 3 tracks on a 9 um pitch, ran out in the flip-flops and the sense amplifier. Every second flip-flop is now mirrored, the sense amplifier rows are grouped by stage, and the pitch is 10.24 um with 16 tracks.

Long bitlines
   With the bitline loads spread down the column, the bitlines carried 90 to 100 fF of wiring. Placing every bitline load (precharge, write driver, sense amplifier, level sensor, refill, capacitor switches) next to the array brought them to 63 and 70 fF. With the monitor behind its switches and the periphery at 389 um, a read sees 53 fF on BL and 55 fF on BLB (``make bitline-cap`` at tt, extracted column). With the bitlines beside the sense nodes and the monitor redrawn it sees 46 and 54 fF, as BL and BLB now run beside the sense amplifier's flop nodes, which move with them while SAE is low.

Sense amplifier resolving against the split
   In the 389 um column a read of 0 failed at tt and ss_cold although the bitlines were 280 mV apart at SAE. The SAE track ran beside the track of SA and not beside that of SAB, and the 2.8 fF between them lifted SA as SAE rose, so the latch resolved the wrong way. The read passed once that one capacitor was taken out of the extracted netlist. The nets of a mirrored row of the bitlines, sense amplifier, level sensor and monitor capacitors now take mirrored tracks, which puts SA and SAB each between a supply track and a mirrored neighbour. The read then gives 1.98 ns at tt and 3.02 ns at ss_cold (read bench, extracted column).

SAE beside SA again after the NAND redraw
   Drawing the level sensor's NAND as two stacks changed the track ends low in the column, and the tracks above were given out anew. SAE landed on track 5 beside SA (track 6) and Q on track 10 beside SAB, and the read took 5.84 ns at ss_cold and 2.26 ns at tt (``signoff run signoff/column.toml``, read bench, extracted column) against 3.02 and 1.98 ns before. A router rule that keeps nets without a mirror off the tracks beside SA and SAB ran out of tracks for Q. The router now gives out the sense nodes and their neighbours before any other net: SA takes the track between VSS and BL, and SAB the track between VDDP and BLB, for the whole span of the sense amplifier. The read then takes 1.98 ns at tt, 3.01 ns at ss_cold and 1.56 ns at ff_hot (``signoff run signoff/column.toml``, read bench, extracted column), and this entry is closed.

Sense amplifier wiring in the active power
   The power bench gave 0.551 mW at tt on the extracted column against the 0.5 mW limit. A one-off run with the wiring of the sense amplifier's inner nets taken out of the extracted netlist gave 0.4375 mW. With the amplifier in one n run and one p run, every inner net ran from its stage in the one run to its stage in the other, 17 to 21 um of track, and the eight that swing on every access (SA, SAB, NA, NAB, RB, SB, X, XB) carried 75.1 fF of wiring in all. SA and SAB follow the bitlines while SAE is low, so they swing in writes too. The stages now take well runs of their own, p and n in turn (input and latch pMOS, latch and buffer nMOS, buffer and set pMOS, set and flop nMOS, flop pMOS), so each inner net spans only the stages it joins, 9 to 16 um of track. The eight nets carry 55.8 fF (``make layout``, extracted column), the column grows to 10.24 x 377.25 um, and the read takes 1.85 ns at tt, 2.73 ns at ss_cold and 1.50 ns at ff_hot (``signoff run signoff/column.toml``, read bench, extracted column). The power bench then gives 0.525 mW at tt (extracted column, bypass off), still above the limit. The rest of each net's wiring is in the metal 2 stubs and drain bars of its rows, which a strip in local interconnect like the level sensor's would remove. The two entries below brought the power under the limit without it.

Write driver placed below the monitor switches
   With the write driver nearest the array, D ran from it past the sense amplifier, the precharge and the switches to the test-mode gates, 22.8 fF of wire a column. The write driver now sits below the switches, next to the gates, since a bitline passes every bitline load whatever their order. D fell to 15.4 fF and the power bench to 0.514 mW at tt (extracted column, ``signoff sim ... power``).

Sense amplifier following the write bitlines
   The sense amplifier's isolation pMOS were cut off by SAE alone, so in every write its input node followed the bitline that the write driver pulled to ground, down to about a threshold above it, and its output inverter swung and conducted through the write. Each side now has a second isolation pMOS in series, gated by WEN, so the latch sits still through a write. The power bench fell from 0.514 to 0.460 mW at tt and read access at ss_cold stayed at 2.81 ns (extracted column, ``signoff run signoff/column.toml``).

Metal 3 stubs below the minimum area
   A net whose terminals all lay in one row got a track of 0.67 um, under the 0.24 um2 of m3.6. Every track is now at least 0.75 um long.

Wire-load capacitors refused by LVS
   column.spice still held the estimated bitline capacitors, which LVS rejects as ideal elements. They were removed once the drawn wiring was extracted.

Two-sided sensitivity bench too short for the planted fault
   Once the sensitivity bench timed a cell on each side, each side had 82 ns of the run. With the planted regular-Vt trip pMOS the loop at ss_cold runs at about 23 ns, so the BL side's fourth sensor edge fell in the BLB side's window and the BLB side's never came, and the bench stopped on a failed measure instead of failing monitor_period. Each side now has 140 ns, which gives the faulted loop 23.25 ns against the 16 ns limit and leaves the normal figures unchanged (13.44 ns and 7.48 % at ss_cold).

Clock stopped before monitor_macro's reads
   When monitor_macro's windows were lengthened to time three periods a side, the clock of the bench still stopped after edge 12, and the words read back after the windows came out as 16 wrong bits (ss_cold, extracted column). The clock now runs to the last read, and a test of the generator checks that an edge starts every read.

Model and self-test
-------------------

Model fit read on the bitline
   The model bench took the sensor's trips and the refill top from BL. Behind the monitor switch the sensor watches M, which lags BL through the switch, most at ss_cold, and the model missed the extracted column at a 50 mV shift by 5.37 % at ss_cold against the 5 % limit (t_fixed 5.2 ns). The bench now reads them on M, which gives 3.84 % at ss_cold (t_fixed 2.0 ns).

Schematic cell reading less than the drawn cell
   The model's first read current came from the bitcell schematic and gave a column period 4 % longer than the extracted column's. The schematic devices carry the kit symbol's source and drain resistance (nrd, nrs of 0.29/W), which the extracted cell does not, and at 0.42 um the access device loses about 4 % of its current to it. The model bench now sweeps the drawn cell inside the extracted column with its bitline forced, so the current and the period come from the same circuit.

Monitor benches too short for a slow loop
   With the level sensor's trip pMOS drawn as regular Vt (the planted fault level_sensor_trip_regular_vt), the period at ss_cold grew to 26 ns, and the sensitivity bench, which timed five periods after the third sensor edge in 170 ns, gave no figure; the model bench's read-current sweep, which stopped at half the supply, could not reach the lowered threshold. The sensitivity and model benches now time three periods from the second edge, which holds periods up to about 30 ns with the same run length, and the current sweep runs down to 0.3 of the supply.
