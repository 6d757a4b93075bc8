# fradq

fradq is one DQ slice of a GDDR-style byte lane for a memory controller on SKY130.
It reads and writes one single-ended pin at 1.0 Gb/s with a forwarded 1 GHz clock, and it samples reads with a DLL-slaved 15-tap clock delay per bit, so latency stays fixed while training and tracking move the sampling phase.
The receive path uses StrongARM samplers against a programmable VREF, and the write path a calibrated pseudo-open-drain 40 ohm driver.

```
 DQ pad ──┬── RTERM 60R to VDD (odt_en)
 (ESD)    ├── SAMPLER data (StrongARM vs VREF) ── DESER4 ──┐
          └── SAMPLER edge (StrongARM vs VREFE) ─ DESER4 ──┤── rx_data, rx_edge (CK250)
 VREF ladder ─┬─ decoder (vref_code) ── filter per bit ── VREF
              └─ decoder (vref_edge_code) ── filter per bit ── VREFE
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

`make lane` runs the block runs and the logic on the model, then the two read decks and the write deck side by side; in the CI run below the lane at tt took 38.5 minutes with the other benches on the same eight cores.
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
"CI" means the figure comes from the whole `.ci/run` on a clean clone of commit 70da79f, which ended SIGNOFF OPEN (spec 46 of 55 items passed and faults 2 of 3, every failed item in `signoff/pending`) and passed `make -C rtl synth` and `make test` (221 tests). "long" means `signoff sim bench/long.toml BENCH --corner C` (the make target of the same name), which is too slow for CI.
At each corner the lane makes the block runs of bench blocks (or reads them when bench blocks made them first in the same sign-off run), trains the logic on the model with their parameters on the lane's footing, and samples at the data tap, data and edge VREF codes and driver codes that the logic found there. It compares its words at the word latency and edge slot of the logic's deserialiser on the model, with no search. Its eye is taken at each decision instant (the sampler clock's crossing plus the aperture of the corner's block run) against the bit centre from the step run of the written ladder, and the model's eye on the same footing (model footing note).
A short run proves no low error rate: the lane compares 128 bits each way at each corner, and ngspice's devices are silent in transient.

| figure | tt | ss_hot | ff_cold | run |
| --- | --- | --- | --- | --- |
| PRBS7 read errors, 128 bits compared, aggressors switching (schematic DLL line) | 0 | 0 | 0 | CI, bench lane |
| PRBS7 write errors, 128 bits compared, aggressors switching (schematic DLL line) | 0 | 0 | 0 | CI, bench lane |
| edge samples wrong, of those compared where the data holds | 0 of 64 | 0 of 63 | 0 of 64 | CI, bench lane |
| aggressor transitions during the compared bits | 135 | 134 | 134 | CI, bench lane |
| read eye at the data slicer input at the logic's tap, at the decision instants (mV) | 520 | 570 | 507 | CI, bench lane |
| the model's eye of the same bit at the same tap (mV), difference (%, at most 20) | 493, 5.3 | 545, 4.4 | 479, 5.6 | CI, bench lane (model) |
| decision instant from the bit centre, lane and model (ps) | -16, -29 | 22, 10 | 50, 23 | CI, bench lane |
| write eye at the memory pad (mV, stretch row) | 360 | 483 | 199 | CI, bench lane |
| receive energy with DLL and clock buffers, termination excluded (pJ/bit) | 11.7 | 10.6 | 13.1 | CI, bench lane |
| the logic's data tap, edge tap, data and edge VREF codes on the model, word latency (UI) and edge slot | 9, 5, 34, 32, 12, 0 | 7, 3, 30, 32, 12, 0 | 11, 7, 38, 32, 12, 0 | CI, bench lane (model, then schematic) |
| driver pull-down and pull-up at the logic's ZQ code (ohm) | 40.0, 58.9 (code 34) | 39.3, 52.1 (code 46) | 38.7, 62.3 (code 27) | CI, bench lane and bench blocks |
| write aggressors after the victim's edges (ps, 500 intended) | 474 | 248 | 687 | CI, bench lane |
| read and write decks, ngspice seconds a simulated ns | 15.2, 9.0 | 14.7, 8.7 | 18.5, 9.9 | CI, bench lane |
| DQ step delay of the written ladder at the slicer, the model's, difference (ps, at most 5) | 902.1, 901.3, 0.8 | 905.5, 904.9, 0.6 | 899.5, 898.5, 0.9 | CI, bench blocks (schematic step run, model) |
| centre tap from the measured clock insertion, mux delay, aperture, step and data path | 9.04 | 6.71 | 10.92 | CI, bench blocks (schematic) |
| data sampler clock high time (% of the UI), from the settled start (clock path start note) | 45.8 | 43.9 | 47.9 | CI, bench blocks (schematic) |
| training from reset, 8 bits, DLL and calibration included, slowest of four wander phases (us) | 127.2 | 126.7 | 128.0 | CI, bench blocks (model) |
| PRBS31 tracking errors, 8.0e6 bits a phase, at 0, 90, 180 and 270 degrees of wander, with jitter, noise, skew, neighbours 0.5 UI off | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 1, 0 | CI, bench blocks (model estimate) |
| eye with crosstalk over the quiet eye, worst bit and phase under tracking (stretch row) | 0.35 | 0.62 | 0.15 | CI, bench blocks (model) |
| eye scan halves in which the loop lost its edge, all bits and phases | 0 | 0 | 0 | CI, bench blocks (model) |
| pin capacitance at the DQ pad (fF) | 1181 | 1348 | 1009 | CI, bench blocks (schematic) |
| crosstalk pulse peak at the victim's slicer, one aggressor (mV) | 103.6 | 104.1 | 102.3 | CI, bench blocks (schematic step run) |
| locked DLL jitter (ps rms, stretch row) | 3.7 | 1.9 | 4.7 | CI, bench blocks (model) |
| DLL detector's rise spacing at the acquisition code from the lock point (RCK cycles), the model's loop latency from it (RCK cycles) | 8.48, 2 | 11.00, 2.5 | 7.14, 1.5 | CI, bench blocks (schematic block run, model) |
| eight DLL cells at VCTRL = VDD (UI) | 0.561 | 0.735 | 0.427 | CI, bench dll |
| start-up from reset with the logic at its reset values: lock declared after the release of `rst_n` (us); tap 0 to tap 8 at the end (ps), locked, tap-3 detector | 0.75; 1002.0, 1, 0 | 0.83; 992.3, 1, 0 | 0.68; 1008.1, 1, 0 | CI, bench dll (schematic and logic) |
| detector's rise spacing in acquisition (RCK cycles), slowest steady dither the reset lock window accepts over it (at least 2) | 8.56, 3.77 | 11.00, 2.93 | 7.09, 4.55 | CI, bench dll |
| duty cycle of master tap 0 at lock (%) | 48.8 | 48.5 | 48.7 | CI, bench dll |
| slaved step, smallest and largest (ps) | 124.9, 125.4 | 125.2, 125.6 | 125.3, 125.8 | CI, bench dll |
| VCTRL floor, where the line's own length holds it (V), tap 0 to tap 8 there (ps), slaved steps there (ps) | 0.822, 1367, 171.6 to 173.0 | 0.828, 1403, 173.1 to 174.3 | 0.802, 1368, 165.3 to 171.9 | CI, bench dll |
| tap mux stepping: sampler clock edges added or lost, single steps, word errors | 0, 20, 0 | 0, 20, 0 | 0, 20, 0 | CI, bench muxdeser |
| VREF full-range step, settling to 1 mV (ns) | 43.5 | 52.2 | 35.7 | CI, bench vref |
| VREF and edge VREF source impedance, largest (kohm); one-code step settling of each (ns) | 5.9; 11.3, 12.4 | 7.3; 12.9, 14.0 | 4.8; 9.7, 10.8 | CI, bench vref |
| channel loss and FEXT at 500 MHz (dB) | 6.00, -22.0 | | | CI, bench channel (no corner) |
| far-end coupling (ps), crosstalk peak per aggressor (mV) | 57.6, 111.7 | | | CI, bench channel |
| logic bench: cases, failed cases, outputs unknown after reset | 31, 1 (`track_3_4`, pending), 0 | | | CI, bench logic (no corner) |
| CK125 edges from the release of `rst_n` to 1 us after the first, and in the first 1 us of a retrain, dividers reset as `netlist/lane.spice` resets the slice's | 126, 125 | | | CI, bench logic (model) |
| logic without wires, worst slack: CK125 setup, hold of both clocks, reset recovery, reset removal (ns); cells, flops | 35,166, 6,020 | 0.028, 0.548, 1.807, 0.283 (ss_100C_1v60) | 3.595, 0.095, 3.135, 0.057 (ff_n40C_1v95) | CI, `make -C rtl synth` |
| RCK pad to 1 GHz clock (ps) | 452 | 558 | 380 | long, bench clocks (earlier run) |

The model's tracking run scans the eye on a PRBS31 of each lane's own seed under the running edge loop, which votes through the scan from a PRBS31 reference while the edge sampler keeps its own VREF code (design review R35 and R36), and sets the common VREF at the mean of the bits' range centres, on the registered logic that closes timing (R30). In the CI run it was clean at tt and ss_hot and lost no scan half anywhere, but missed at ff_cold, the thinnest eye of the three, with 1 error at 180 degrees (pending `tracking_errors`, tracking attempts note). The logic bench case `track_3_4` fails with one read bit error on bit 6 since the model's DLL takes the transistor loop's latency; over seeds 1 to 8 it fails at its own seed 1 alone, and at seeds 4 and 7 without the latency, so it is the same tracking spread (pending `logic_failures`; while that row fails, the faults check cannot judge the planted logic bug, pending `logic_votes_in_writes`). The read decks run without device bypass, which had left both VREFs up to 4 mV above their codes' values (read deck bypass note).
The full-range VREF step misses its 15 ns (VREF ladder and decoder note, pending).
The crossed corners outside the locked three (slow and cold, fast and hot at low supply, passives against transistors) were run outside CI with the shortest bench of each block. The first round found the DLL's VCTRL floor, then a comparator against a resistor-set current, stopping the line at two of them; the floor now follows the line's own length (DLL floor note), and in the second round every row that those benches carry held at all four, except the full-range VREF step, which misses at every corner (crossed-corners note). Bench dll's start-up with the logic at ss, 1.71 V, -30 C declared lock 0.83 us after the release with a dither of 11.0 RCK cycles, a margin of 2.93.

In that run `.ci/run` took 3991 s (66.5 minutes) on eight cores with nothing else running: the spec check 2610 s and the faults check 980 s, so `signoff run signoff/fradq.toml` took 59.8 minutes, just under the 60 minutes that it must stay under; the logic's timing check and the tests took the rest. The CI run of commit 90e8d75, with nearly the same benches, took 61.6 minutes (2775 s and 918 s), and that of fba990a 53.7, so the margin is within the scatter between runs. Bench lane and bench blocks share one set of block runs a corner (block bench note). Each bench of the spec check finished this long after the check began (lane-cost note):

| bench | runs | finished after (minutes) |
| --- | --- | --- |
| dll | 3 corners (start-up with the logic) and 10 mismatch samples at tt | 3.7 to 16.2 |
| blocks | 3 corners, four wander phases each | 14.9 to 20.6 |
| slicer | 10 mismatch samples at tt | 14.1 to 17.3 |
| logic | once, 31 cases | 20.3 |
| muxdeser | 3 corners | 24.3 to 26.2 |
| vref | 3 corners | 23.9 to 27.0 |
| channel | once | 24.7 |
| lane | 3 corners | 33.4, 34.6 and 43.5 (tt, ss_hot, ff_cold) |

In the faults check the dll bench on the detector fault took 16.3 minutes at three corners, the blocks bench on the driver fault 13.0 and the logic bench on the logic fault 5.6, side by side.
The times are those of the last file written in each run folder, counted from the first file of the check.

The read eye at tt, at the trained tap with both aggressors switching, from the CI run of commit 70da79f (plotted by `bench/lane_eye.py` from the run folder):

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
