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

The array stays on VDD. Control, decoder and columns run on VDDP behind the header, which is off in power-down while the array keeps its data. The self-test sequencer and the real-number model are not built yet.

## Results

Every figure below is from the schematic (xschem leaf cells with junction areas, SPICE above them, estimated wire loads), simulated in ngspice 45 through `signoff run signoff/colwear.toml`. Limits are the specification's.

| Row (limit) | Worst figure | Where | Status |
|---|---|---|---|
| function_tt, failures (0) | 0 wrong bits, 0 silent columns | tt | met |
| function, failures (0) | 0 | all five corners | met |
| read_access, CLK to Q (at most 5 ns) | 2.90 ns | ss_cold | met on the schematic; the extracted column is not drawn yet |
| read_snm, mean minus 3 sigma at 1.62 V (at least 60 mV) | 323.9 mV | sf_hot, 30 samples | met |
| monitor_sensitivity, drop for 50 mV (at least 3 %) | 5.02 % | ff_hot | met on the column bench, whose VDDP is stiffer than the macro's |
| separation (at least 3 sigma) | 3.87 sigma | fs_cold, 10 samples a corner | met on the column bench, whose VDDP is stiffer than the macro's |
| wakeup, EN to first correct read (at most 50 ns) | 37.7 ns | ss_cold | met, every word read back |
| pd_leakage (at most 40 uA) | 1.20 uA | ff_hot | met |
| active_power at 50 MHz (at most 0.5 mW) | 0.73 mW | tt | not met, listed in signoff/pending |
| monitor_startup (at most 50 ns) | 13.7 ns | sf_hot, three entry states | met |
| model_agreement, logic and flow rows | none | | not built yet, listed in signoff/pending |

Beside these the read bench gives a word-line 50 % time of 1.47 ns, a split of 461 mV at SAE and a previous-row word-line peak of 2.3 mV at ss_cold. The sensitivity bench reads a threshold change of 50.0 mV on the shifted device at every corner. In the macro at tt the sixteen columns pulsing together sag VDDP to 1.26 V in test mode, which the column benches do not see (listed as monitor_supply).

Open items are listed in [signoff/pending](signoff/pending), which CI prints.

## Use

Set up (tools are those of the image: ngspice, xschem, signoff, and the sky130A kit under `$PDK_ROOT`):

    make netlists

Run the tests and the whole sign-off, as CI does:

    make check

`signoff` is a required tool. It runs every bench of `signoff/colwear.toml` at its corners and compares each figure with the locked limits. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

One bench at one corner while designing:

    make sim BENCH=read CORNER=tt

A block bench of `benches/block/` in plain ngspice:

    make block BENCH=monitor_slice CORNER=ss_cold

The macro benches (function, read, wakeup, leakage, power) are written by `scripts/gen_benches.py` (`make benches`).

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): ports, operation and timing.
- [doc/verification.rst](doc/verification.rst): benches, what each covers, and their CPU time.
- [doc/design_review.rst](doc/design_review.rst): faults found in the plan, their fixes and the runs that cover them.
- [doc/design_notes.rst](doc/design_notes.rst): design failures met on the way, with cause and fix.
