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

The array stays on VDD. Control, decoder and columns run on VDDP behind the header, which is off in power-down while the array keeps its data. In test mode the D register holds a column mask, and only the enabled columns run their loops.

The self-test sequencer (`rtl/sequencer.sv`, synthesised on sky130hd) writes 0 and then 1 to every word, runs each column of each word alone in test mode, counts its MON over 4096 cycles and flags in WEAK[15:0] every word with a count below LIMIT. The real-number model (`model/colwear_model.sv`) carries the records too long for SPICE; its parameters are fitted at each corner by the model bench from the level sensor and the drawn column.

The column is drawn by a Magic script (`layout/column.tcl`, `make layout`): 16 bitcells, array precharge, sense amplifier, monitor switches, write driver, monitor capacitors and refill, level sensor, one-shot and divider on a 10.24 um pitch. The column is 10.24 x 380.29 um (3895.4 um2) and the bitcell 10.24 x 4.95 um (50.7 um2). The bitline loads and the test-mode gates sit at the foot of the array, and the monitor's cells below them are drawn as a mirror pair about the column's axis. The picture is [doc/column_layout.png](doc/column_layout.png) (`make layout-png`).

![column layout](doc/column_layout.png)

## Results

From the clean-clone `.ci/run` of the commit that isolated the sense amplifier in writes (45.1 minutes of wall time, 125.8 CPU minutes, three simulations at once on an 8-core machine): `signoff run signoff/column.toml` ends SIGNOFF PASS. `signoff run signoff/colwear.toml` gave every locked row met, with side_offset, a row of this project, at 2.18 % at ff_hot against 1 %, and the planted regular-Vt trip fault not caught because the sensitivity bench was too short for its slow loop. The bench was lengthened and the fault check rerun alone, and side_offset at ff_hot is listed in signoff/pending. Every bench that holds a column runs the extracted column (Magic, capacitance only, parallel fingers merged); the bitcell of the snm bench, the level sensor of the model bench, the decoder, control and always-on block are simulated from their netlists (xschem leaf cells with junction areas, SPICE above them). ngspice 45. Limits are the specification's, except monitor_macro, side_offset and monitor_period, which are this project's own rows.

| Row (limit) | Worst figure | Where | Circuit | Status |
|---|---|---|---|---|
| function_tt, failures (0) | 0 wrong bits, 0 silent columns | tt | extracted column | met |
| function, failures (0) | 0 (fewest sensor edges in a window: 4) | all five corners | extracted column | met |
| read_access, CLK to Q (at most 5 ns) | 2.81 ns | ss_cold | extracted column | met, in both configurations |
| read_snm, mean minus 3 sigma at 1.62 V (at least 60 mV) | 323.9 mV | sf_hot, 30 samples | schematic bitcell | met |
| monitor_sensitivity, drop for 50 mV, worse side (at least 3 %) | 5.25 % | ff_hot | extracted column | met |
| separation, both sides (at least 3 sigma) | 4.27 sigma | tt, least of 10 samples a corner | extracted column | met |
| monitor_macro, drop for 50 mV in the macro, worse side (at least 3 %) | 5.03 % | ff_hot (tt 5.07, ss_cold 8.10; rerun alone once both sides were shifted) | extracted column | met |
| side_offset, BL against BLB in the macro (at most 1 %) | 2.18 % | ff_hot (tt 0.10, ss_cold 0.16) | extracted column | not met, listed in signoff/pending |
| monitor_period, one column (at most 16 ns) | 13.44 ns | ss_cold | extracted column | met |
| wakeup, EN to first correct read (at most 50 ns) | 37.97 ns | ss_cold, worst CLK phase | extracted column | met, every word read back |
| pd_leakage (at most 40 uA) | 1.21 uA | ff_hot, with every input low | extracted column | met |
| active_power at 50 MHz (at most 0.5 mW) | 0.460 mW | tt, bypass off, power bench data (see the datasheet) | extracted column | met |
| monitor_startup (at most 50 ns) | 17.0 ns | sf_hot, three entry states | extracted column | met |
| model_agreement, model against column at a 50 mV shift (at most 5 %) | 3.48 % | ss_cold (0.38 to 3.48 over the corners) | model against extracted column | met |
| logic_bench, failures (0) | 0 | one run | model around the sequencer RTL | met |
| logic_reset, unknown outputs in Icarus (0) | 0 | one run | sequencer RTL | met |
| flow_routing, violations (0) | 0 | sky130hd | routed sequencer | met |
| flow_setup, worst slack at slow and fast, 5 % derate (at least 0) | 10.64 ns | slow | routed sequencer | met |
| flow_hold, worst slack at slow and fast, 5 % derate (at least 0) | 0.130 ns | slow (RST_N removal) | routed sequencer | met |

In the macro one enabled column runs at 11.55 ns at tt and dips VDDP by 45 mV. The loop of the extracted column runs at 11.20 ns at tt against 9.78 ns on the schematic, 14.6 % slower, where 10 % is the aim (signoff/pending). A bitline measures 20.8 fF on the schematic and 50 to 56 fF drawn (`make bitline-cap`). The planted faults are caught: the keeper gate on MENB by monitor_startup, a sequencer that flags a count equal to LIMIT by logic_bench, a missing bitline via by LVS, and a regular-Vt trip pMOS in the level sensor by monitor_period once the sensitivity bench was lengthened (run alone, see doc/verification.rst). Crossing runs, the wake-up phase sweep and the long records were not rerun on the final drawing (signoff/pending), and doc/verification.rst gives their figures from the earlier column.

Open items are listed in [signoff/pending](signoff/pending), which CI prints.

## Use

Set up (tools are those of the image: ngspice, xschem, Magic, Netgen, KLayout, signoff, and the sky130A kit under `$PDK_ROOT`):

    make netlists

Run the tests and the whole sign-off, as CI does:

    make check

`make check` and `make test` install pytest and numpy into a virtual environment under build/venv, since a distribution Python refuses pip. `make check` runs the tests and the benches' scripts with that environment first on PATH.

`signoff` is a required tool. It runs every bench of each configuration in `signoff/` (colwear.toml for the macro, column.toml for the drawn column) at its corners and compares each figure with the locked limits. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

One bench at one corner while designing:

    make sim BENCH=read CORNER=tt

A block bench of `benches/block/` in plain ngspice:

    make block BENCH=monitor_slice CORNER=ss_cold

The macro benches (function, read, wakeup, leakage, power, monitor_macro) are written by `scripts/gen_benches.py` (`make benches`). signoff renames the inner nets and devices of the drawn column only where a deck instantiates the column directly, so the benches that reach it inside the macro or shift one of its devices (function, wakeup, power, leakage, monitor_macro, sensitivity, separation) run through `scripts/run_deck.py`, which gives those names their extracted form. That limit of signoff stands in signoff/pending. `make layout` draws the column. `make logic` runs the sequencer's benches and `make flow` its OpenROAD flow, as sign-off does. Outside CI, `make crossings`, `make wakeup-sweep` and `make spread` make the circuit records, `make model-inputs` fits the model at every corner (model/params) and takes the mismatch for the records from the separation run (model/mismatch.csv), `make records` runs the long records on the model, `make energy` splits the power bench's energy a cycle by block for the schematic and the extracted column, and `make plots` draws the datasheet's plots (it needs matplotlib).

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): ports, operation, the self-test sequencer, timing, the model, plots and areas.
- [doc/verification.rst](doc/verification.rst): benches, what each covers, and their CPU time.
- [doc/design_review.rst](doc/design_review.rst): faults found in the plan, their fixes and the runs that cover them.
- [doc/design_notes.rst](doc/design_notes.rst): design failures met on the way, with cause and fix.
