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
