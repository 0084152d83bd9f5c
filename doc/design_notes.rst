Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was kept. Figures are from the schematic.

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
   With the sensor and one-shot delays as built, the recharge stays under 15 % of the period only with 0.92 pF a bitline, above the 0.4 to 0.7 pF of the plan. The capacitor is a stacked pair of 15 x 15 um MIM layers.

Control and always-on
---------------------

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
   The whole macro took over 200 s and 3.7 GB before its first analysis, and its first transient ran at 12 s a nanosecond. Each kit transistor expands into a subcircuit with every size bin of its model. The kit's own ngspice settings (``ngbehavior=hsa``, ``ng_nomodcheck``) cut the set-up to 26 s, and the KLU solver brought the transient to about 1.2 s a nanosecond. The macro still needs about 4.9 GB, so sign-off runs at most four simulations at once.

Threshold read on an undefined operating point
   The separation bench first read the shifted device's threshold from an operating point. Under mismatch three samples in ten settled the cell in the other state, and the reported shift was -38 or 239 mV instead of 100 mV. The threshold is now read 20 ps into a transient that starts from the cell states, with the precharge on.

Supply sag in test mode (open)
   In the function bench at tt every recharge pulse pulls VDDP from 1.77 V down to about 1.26 V, because the 16 columns draw their refill current together through the 80 um header, which was sized for wake-up and the average read current. The bitlines and monitor capacitors then only reach about 1.3 V, the columns lock to one another, and the sensor period in the macro is about 5.2 ns against 9.9 ns for one column fed from a stiff VDDP (sensitivity bench). The column benches feed VDDP through 2 ohm, which holds for one column but not for sixteen pulsing together, so their figures are optimistic for the macro. The fix, a header sized for the summed refill current with decoupling on VDDP, is not made yet and the case stands in ``signoff/pending``.

Wake-up run voided by expected misses
   The first sign-off run of the wake-up bench gave no figure. A Q bit that powers up at the value it will read never crosses mid-rail, so its ``meas ... LAST`` finds nothing and keeps -1 by design, and sign-off voids a run whose figure rests on a failed measure. The sixteen crossing measures are now listed in the bench's ``may_fail``, and the run gives 37.7 ns.
