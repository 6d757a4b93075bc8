# fradq

fradq is one DQ slice of a GDDR-style byte lane for a memory controller on SKY130.
It reads and writes one single-ended pin at 1.0 Gb/s with a forwarded 1 GHz clock, and it samples reads with a DLL-slaved 15-tap clock delay per bit, so latency stays fixed while training and tracking move the sampling phase.
The receive path uses StrongARM samplers against a programmable VREF, and the write path a calibrated pseudo-open-drain 40 ohm driver.

```
 DQ pad ──┬── RTERM 60R to VDD (odt_en)
 (ESD)    ├── SAMPLER data (StrongARM vs VREF) ── DESER4 ──┐
          └── SAMPLER edge (StrongARM vs VREF) ── DESER4 ──┤── rx_data, rx_edge (CK250)
 VREF ladder (vref_code) ── filter per bit                 │
 RCK pads ── CLKRX ── CKBUF ──┬── DLL: front cell + 8 cells, BBPD, CP + DAC, filter ── VCTRL
                              └── 3 padding cells, line15: 15 slaved taps ── MUX15 data / MUX15 edge
                                  (one-hot enables rx_sel_d, rx_sel_e from the logic)
 tx_data (CK250) ── SER4 (1 GHz) ── pre-driver ── DRV (pull-down legs, drv_pd_code) ── DQ pad
```

## Quick start

```
make lane      # installs the Python packages, builds the cells and the channel, runs the lane at tt
make test      # installs, builds and runs the tests of the project's own measurement code
```

`make lane` takes about an hour of wall time at tt on this machine (the block runs and the logic on the model, then the read and write decks side by side).
`make lane`, `make dll` and `make muxdeser` run a bench of the sign-off at `CORNER=tt` (or `CORNER=ss_hot`, `CORNER=ff_cold`), `make tx`, `make clocks`, `make mux15`, `make tapgate_tau`, `make deser` and `make dffq` run the longer block benches of `bench/long.toml`, and `make signoff` runs the sign-off as CI does.

The logic has its own targets: `make -C rtl lint`, `make -C rtl synth` and `make -C rtl reset` (the Icarus reset test), and `make -C tb logic` runs the self-checking logic bench around the real-number model, as bench `logic` of the sign-off does.
`make crossed BENCH=NAME CORNER=C` runs a block bench at one of the crossed corners of `bench/crossed.toml` (slow and cold, fast and hot at low supply, and passives against transistors).

Both need the tools of the machine image on PATH: ngspice 45, xschem, Verilator 5, Icarus Verilog, Yosys, g++, the SKY130 PDK under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is a tool the project needs; it is not part of the project.
`signoff run signoff/fradq.toml` runs every bench at the corners of the specification and compares each figure with the locked limits in `signoff/fradq.limits.toml`.
Only SIGNOFF PASS on its last line is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Results

Every transistor figure below is from a schematic simulation with junction areas and estimated wire loads.
Nothing is extracted yet, so the DLL line in every lane and DLL row is the schematic's, not the drawn line that the specification names for `prbs_read`, `prbs_write` and the DLL rows.
"CI" means the figure comes from the whole `signoff run signoff/fradq.toml` of `.ci/run` on a clean clone of the commit before the one that carries this table (the two differ only in documents); "long" means `signoff sim bench/long.toml BENCH --corner C` (the make target of the same name), which is too slow for CI.
At each corner the lane first makes the block runs of bench blocks, trains the logic on the model with their parameters, and samples at the data tap, VREF code and driver codes that the logic found there. Its word latency and edge slot still come from the lane script's own alignment at the trained taps (pending `training_standin`).
A short run proves no low error rate: the lane compares 128 bits each way at each corner, and ngspice's devices are silent in transient.

| figure | tt | ss_hot | ff_cold | run |
| --- | --- | --- | --- | --- |
| PRBS7 read errors, 128 bits compared, aggressors switching (schematic DLL line) | 0 | 0 | 0 | CI, bench lane |
| PRBS7 write errors, 128 bits compared, aggressors switching (schematic DLL line) | 0 | 0 | 0 | CI, bench lane |
| edge samples wrong, of those compared where the data holds | 0 of 64 | 0 of 63 | 0 of 64 | CI, bench lane |
| aggressor transitions during the compared read bits | 135 | 135 | 135 | CI, bench lane |
| read eye at the data slicer input at the trained tap (mV) | 537 | 590 | 516 | CI, bench lane |
| write eye at the memory pad (mV, stretch row) | 370 | 492 | 283 | CI, bench lane |
| receive energy with DLL and clock buffers, termination excluded (pJ/bit) | 11.3 | 10.2 | 12.6 | CI, bench lane |
| trained data tap, edge tap and VREF code (the lane's own eye scan), word latency (UI) | 10, 6, 34, 12 | 8, 4, 29, 13 | 11, 7, 40, 14 | CI, bench lane |
| centre tap of a skew-free bit from the lane's eye scan, three padding cells | 8.77 | 6.73 | 10.15 | CI, bench lane |
| tap 9 to sampler clock through the data mux (ps) | 484 | 620 | 388 | CI, bench lane |
| driver pull-down at the chosen code (ohm), pull-up on the same code (ohm) | 40.0, 58.9 (code 34) | 40.1, 53.1 (code 45) | 40.5, 65.0 (code 26) | CI, bench lane |
| write aggressors after the victim's edges (ps, 500 intended) | 504 | 269 | 706 | CI, bench lane |
| read, scan and write decks, ngspice seconds a simulated ns | 12.5, 9.4, 8.0 | 11.6, 9.1, 7.7 | 16.1, 10.6, 9.8 | CI, bench lane |
| centre tap from the measured clock insertion, mux delay, aperture, step and data path | 8.62 | 6.38 | 9.99 | CI, bench blocks (schematic) |
| driver pull-down at the code that the logic's ZQ calibration found on the model (ohm) | 40.0 (code 34) | not printed (the model run stops) | 39.0 | CI, bench blocks (schematic at the model's code) |
| training from reset, 8 bits, DLL and calibration included (us) | 101.8 | not printed | 100.5 | CI, bench blocks (model) |
| PRBS31 tracking errors, 8.0e6 bits, wander, jitter, noise, skew, neighbours 0.5 UI off | 781 | not printed | 5261 | CI, bench blocks (model estimate) |
| locked DLL jitter (ps rms, stretch row) | 3.1 | not printed | 4.5 | CI, bench blocks (model) |
| eight DLL cells at VCTRL = VDD (UI) | 0.561 | 0.735 | 0.427 | CI, bench dll |
| tap 0 to tap 8 at the end of start-up (ps), locked, tap-3 detector | 1002.2, 1, 0 | 994.2, 1, 0 | 1006.6, 1, 0 | CI, bench dll |
| duty cycle of master tap 0 at lock (%) | 48.9 | 48.6 | 48.8 | CI, bench dll |
| slaved step, smallest and largest (ps) | 125.0, 125.6 | 125.3, 125.8 | 125.4, 125.9 | CI, bench dll |
| VCTRL floor (V), tap 0 to tap 8 held there (ps) | 0.806, 1520 | 0.797, 1618 | 0.799, 1395 | CI, bench dll |
| tap mux stepping: sampler clock edges added or lost, single steps, word errors | 0, 20, 0 | 0, 20, 0 | 0, 20, 0 | CI, bench muxdeser |
| VREF one-code and full-range step, settling to 1 mV (ns) | 10.9, 32.2 | 12.9, 39.1 | 9.2, 26.1 | CI, bench vref |
| VREF source impedance, largest (kohm) | 5.9 | 7.3 | 4.8 | CI, bench vref |
| channel loss and FEXT at 500 MHz (dB) | 6.00, -22.0 | | | CI, bench channel (no corner) |
| far-end coupling (ps), crosstalk peak per aggressor (mV) | 57.6, 111.7 | | | CI, bench channel |
| logic bench: cases, failed cases, outputs unknown after reset | 15, 1 (dll_no_jitter), 0 | | | CI, bench logic (no corner) |
| RCK pad to 1 GHz clock (ps) | 452 | 558 | 380 | long, bench clocks (earlier run) |

The read failures of the previous CI run (latency moved by a step at ss_hot, edge slot moved at ff_cold) had two causes, both in the lane bring-up note: the read deck started the delay cells' pMOS bias a supply's worth high, so the words at the reset tap were taken on a slow line, and the edge sample was retimed on the falling data clock, which races the edge sampler's next decision.
The model's tracking run misses at every corner because the eye scan's offset does not keep the tracking spread away from the crosstalk peak (model eye note); three attempts at the offset choice are in the eye-scan offset note, and the row stands in `signoff/pending`.
The crossed corners outside the locked three (slow and cold, fast and hot at low supply, passives against transistors) were run once outside CI; every block bench held there except the DLL's VCTRL floor at two of them (crossed-corners note, pending `dll_floor_crossed`).

The read eye at tt, at the trained tap with both aggressors switching, from the same CI run (plotted by `bench/lane_eye.py` from the run folder):

![read eye at tt](doc/read_eye_tt.png)

Every row of the specification that is not met in CI stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | leaf blocks as xschem schematics and symbols |
| netlist/ | hand-written SPICE levels above the leaves |
| bench/ | ngspice decks and the lane script |
| channel/ | the coupled channel generator and its check |
| rtl/ | the logic in SystemVerilog, with its Makefile (lint, synthesis check, reset test) |
| model/ | the real-number SystemVerilog model of every block and of the channel, and the block characterisation |
| tb/ | the logic bench around the model (Verilator) and the reset test (Icarus) |
| layout/, flow/ | layout and flow (not built yet) |
| signoff/ | the sign-off configuration, locked limits and the pending list |
| doc/ | design review, design notes, block ports, plots |
| tests/ | tests of the measurement code, test cases and fault patches |
