# colwear

colwear is a 16-word by 16-bit 6T SRAM hard macro in SKY130 for an automotive controller, 1.62 to 1.98 V and -40 to 125 C. Besides reading and writing, every column can oscillate on the read current of one cell. In test mode the precharge is released and the addressed word line stays on, so the selected cell discharges one bitline of each column through its access and pull-down nMOS. A level sensor fires a one-shot when a bitline falls below its threshold, the pulse recharges the bitlines, and a divide-by-16 brings the oscillation out on MON. A cell whose read current has dropped (an aged access device, an oxide breakdown path) slows its column, so weak words can be found and remapped before they fail.

```
            EN --> always-on: header driver, wake timer, WL clamps --> READY
                         | high-Vt pMOS header (VDD -> VDDP)
                         v
 A,WE,D,TM,MCAP --> control (registers, access enable, WLEN, SAE) -----+
 CLK ------------>                                                     |
                  row decoder (NAND) + WL drivers --> WL[15:0] --------+
                                                                       v
              column[0..15]: 16 bitcells | precharge+equalizer | write driver
                             sense amp + output latch --> Q[c]
                             monitor caps | level sensor | one-shot | /16 --> MON[c]
```

The array stays on VDD. Control, decoder and columns run on VDDP behind the header, which is off in power-down while the array keeps its data. In test mode the D register holds a column mask, and only the enabled columns run their loops. The self-test sequencer and the real-number model are not built yet.

The column is drawn by a Magic script (`layout/column.tcl`, `make layout`): 16 bitcells, array precharge, write driver, sense amplifier, monitor capacitors and refill, level sensor, one-shot and divider on a 10.24 um pitch. The column is 10.24 x 584.01 um (5981.5 um2) and the bitcell 10.24 x 4.95 um (50.7 um2). The picture is [doc/column_layout.png](doc/column_layout.png) (`make layout-png`).

![column layout](doc/column_layout.png)

## Results

From the clean-clone `.ci/run` of the commit that ended the read word line at SAE: `signoff run signoff/column.toml` ends SIGNOFF PASS and `signoff run signoff/colwear.toml` ends SIGNOFF OPEN. Every bench that holds a column runs the extracted column (Magic, capacitance only); the bitcell of the snm bench, the decoder, control and always-on block are simulated from their netlists (xschem leaf cells with junction areas, SPICE above them). ngspice 45. Limits are the specification's, except monitor_macro, which is this project's own row.

| Row (limit) | Worst figure | Where | Circuit | Status |
|---|---|---|---|---|
| function_tt, failures (0) | 0 wrong bits, 0 silent columns | tt | extracted column | met |
| function, failures (0) | 0 (fewest sensor edges in a window: 4) | all five corners | extracted column | met |
| read_access, CLK to Q (at most 5 ns) | 3.27 ns | ss_cold | extracted column | met, in both configurations |
| read_snm, mean minus 3 sigma at 1.62 V (at least 60 mV) | 323.9 mV | sf_hot, 30 samples | schematic bitcell | met |
| monitor_sensitivity, drop for 50 mV (at least 3 %) | 5.07 % | ff_hot | extracted column | met |
| separation (at least 3 sigma) | 4.66 sigma | tt, least of 10 samples a corner | extracted column | met |
| monitor_macro, drop for 50 mV in the macro (at least 3 %) | 6.57 % | ff_hot (tt 6.92, ss_cold 7.25) | extracted column | met |
| wakeup, EN to first correct read (at most 50 ns) | 38.26 ns | ss_cold, worst CLK phase | extracted column | met, every word read back |
| pd_leakage (at most 40 uA) | 1.21 uA | ff_hot | extracted column | met |
| active_power at 50 MHz (at most 0.5 mW) | 0.787 mW | tt | extracted column | not met after three recorded attempts, listed in signoff/pending |
| monitor_startup (at most 50 ns) | 18.0 ns | sf_hot, three entry states | extracted column | met |
| model_agreement, logic and flow rows | none | | | not built yet, listed in signoff/pending |

In the macro one enabled column runs at 13.36 ns at tt and dips VDDP by 38 mV. The read bench gives a word-line 50 % time of 1.38 ns and a split of 347 mV at SAE at ss_cold. Both planted faults are caught: the keeper gate on MENB by monitor_startup, and a missing bitline via by LVS. The whole `.ci/run` took 138.5 CPU minutes (48.4 minutes of wall time, three simulations at once). Crossing runs, the wake-up phase sweep and the spread between columns are recorded in [doc/verification.rst](doc/verification.rst).

Open items are listed in [signoff/pending](signoff/pending), which CI prints.

## Use

Set up (tools are those of the image: ngspice, xschem, Magic, Netgen, KLayout, signoff, and the sky130A kit under `$PDK_ROOT`):

    make netlists

Run the tests and the whole sign-off, as CI does:

    make check

`signoff` is a required tool. It runs every bench of each configuration in `signoff/` (colwear.toml for the macro, column.toml for the drawn column) at its corners and compares each figure with the locked limits. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

One bench at one corner while designing:

    make sim BENCH=read CORNER=tt

A block bench of `benches/block/` in plain ngspice:

    make block BENCH=monitor_slice CORNER=ss_cold

The macro benches (function, read, wakeup, leakage, power, monitor_macro) are written by `scripts/gen_benches.py` (`make benches`). `make layout` draws the column, and `make crossings`, `make wakeup-sweep` and `make spread` make the records outside CI.

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): ports, operation and timing.
- [doc/verification.rst](doc/verification.rst): benches, what each covers, and their CPU time.
- [doc/design_review.rst](doc/design_review.rst): faults found in the plan, their fixes and the runs that cover them.
- [doc/design_notes.rst](doc/design_notes.rst): design failures met on the way, with cause and fix.
