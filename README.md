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
`make lane`, `make dll` and `make muxdeser` run a bench of the sign-off at `CORNER=tt` (or `CORNER=ss_hot`, `CORNER=ff_cold`), `make tx`, `make clocks`, `make mux15`, `make tapgate_tau`, `make mux_phase`, `make deser` and `make dffq` run the longer block benches of `bench/long.toml`, and `make signoff` runs the sign-off as CI does.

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
"CI" means the figure comes from the whole `signoff run signoff/fradq.toml` of `.ci/run` on a clean clone of commit dde6360, the commit before the pending row for `model_agreement` at ff_cold was added. That run ended SIGNOFF FAIL on exactly that row (35.0 % at ff_cold, not yet in `signoff/pending` then); every other failure was listed, and the faults check passed 3 of 3. The commits after it change only `signoff/pending` and documents, and the whole CI has not been run again on them. "long" means `signoff sim bench/long.toml BENCH --corner C` (the make target of the same name), which is too slow for CI.
At each corner the lane first makes the block runs of bench blocks, trains the logic on the model with their parameters, and samples at the data tap, VREF code and driver codes that the logic found there. Its word latency and edge slot still come from the lane script's own alignment at the trained taps (pending `training_standin`).
A short run proves no low error rate: the lane compares 128 bits each way at each corner, and ngspice's devices are silent in transient.

| figure | tt | ss_hot | ff_cold | run |
| --- | --- | --- | --- | --- |
| PRBS7 read errors, 128 bits compared, aggressors switching (schematic DLL line) | 0 | 0 | 0 | CI, bench lane |
| PRBS7 write errors, 128 bits compared, aggressors switching (schematic DLL line) | 0 | 0 | 0 | CI, bench lane |
| edge samples wrong, of those compared where the data holds | 0 of 64 | 0 of 63 | 0 of 64 | CI, bench lane |
| aggressor transitions during the compared bits | 135 | 135 | 135 | CI, bench lane |
| read eye at the data slicer input at the logic's tap (mV) | 519 | 569 | 378 | CI, bench lane |
| the model's eye of the same bit at the same tap (mV), difference (%) | 550, 6.0 | 557, 2.2 | 511, 35.0 (row missed) | CI, bench lane (model) |
| write eye at the memory pad (mV, stretch row) | 370 | 492 | 295 | CI, bench lane |
| receive energy with DLL and clock buffers, termination excluded (pJ/bit) | 11.3 | 10.2 | 12.5 | CI, bench lane |
| the logic's data tap, edge tap and VREF code on the model, word latency (UI) | 9, 5, 33, 12 | 7, 3, 31, 12 | 10, 6, 38, 12 | CI, bench lane (model, then schematic) |
| driver pull-down and pull-up at the logic's ZQ code (ohm) | 40.0, 58.9 (code 34) | 40.1, 53.1 (code 45) | 39.0, 62.6 (code 27) | CI, bench lane and bench blocks |
| write aggressors after the victim's edges (ps, 500 intended) | 504 | 269 | 708 | CI, bench lane |
| read and write decks, ngspice seconds a simulated ns | 17.0, 11.7 | 16.4, 11.6 | 19.9, 12.9 | CI, bench lane |
| centre tap from the measured clock insertion, mux delay, aperture, step and data path | 8.62 | 6.38 | 9.99 | CI, bench blocks (schematic) |
| training from reset, 8 bits, DLL and calibration included (us) | 101.8 | 102.8 | 100.5 | CI, bench blocks (model) |
| PRBS31 tracking errors, 8.0e6 bits, wander, jitter, noise, skew, neighbours 0.5 UI off | 955 | 1775 | 4769 | CI, bench blocks (model estimate) |
| eye with crosstalk over the quiet eye, worst bit under tracking (stretch row) | -0.15 | -0.47 | -0.24 | CI, bench blocks (model) |
| locked DLL jitter (ps rms, stretch row) | 3.1 | 2.1 | 4.5 | CI, bench blocks (model) |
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
| logic bench: cases, failed cases, outputs unknown after reset | 16, 0, 0 | | | CI, bench logic (no corner) |
| RCK pad to 1 GHz clock (ps) | 452 | 558 | 380 | long, bench clocks (earlier run) |

The first lane run on the logic's codes read wrong words at ff_cold: the read deck released the deserialisers before the sampler clock ran, so the release was taken on the clock's first edge more than two CK250 cycles late, and at the logic's tap 10 the capture on CK250 took words that had not fully formed. The deck now releases at 48 ns with the clock running (lane release note).
At ff_cold the transistor eye at the logic's tap is 378 mV while the model gives 511 mV there; the model's eye peaks about one tap earlier than the transistor's at that corner, and the cause is not traced yet (model eye note, pending `model_agreement`).
The model's tracking run misses at every corner because the eye scan's offset does not keep the tracking spread away from the crosstalk peak (model eye note); three attempts at the offset choice are in the eye-scan offset note, and the row stands in `signoff/pending`.
The crossed corners outside the locked three (slow and cold, fast and hot at low supply, passives against transistors) were run once outside CI; every block bench held there except the DLL's VCTRL floor at two of them (crossed-corners note, pending `dll_floor_crossed`).

In that run the spec check took 5322 s (89 minutes) and the faults check 826 s, about 105 minutes of wall time for `.ci/run` in all, over the 75 minutes that the plan allows. The benches share eight cores; each finished this long after the spec check began:

| bench | runs | finished after (minutes) |
| --- | --- | --- |
| dll | 3 corners and 10 mismatch samples at tt | 9 to 34 |
| slicer | 10 mismatch samples at tt | 24 to 32 |
| logic | once | 35 |
| blocks | 3 corners | 35 to 46 |
| muxdeser | 3 corners | 41 to 42 |
| vref | 3 corners | 42 to 43 |
| channel | once | 43 |
| lane | 3 corners | 73, 73 and 89 (tt, ss_hot, ff_cold) |

The times are those of the last file written in each run folder, counted from the first.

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
