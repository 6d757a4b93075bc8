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
                              └── line15: 15 slaved taps ── MUX15 data / MUX15 edge
 tx_data (CK250) ── SER4 (1 GHz) ── pre-driver ── DRV (pull-down legs, drv_pd_code) ── DQ pad
```

## Quick start

```
make lane      # installs the Python packages, builds the cells and the channel, runs the lane at tt
make test      # installs, builds and runs the tests of the project's own measurement code
```

`make lane` runs for several CPU hours today and does not yet finish with a result.
`make tx`, `make clocks` and `make muxdeser` run the other long benches, `make dll` runs the dll bench of the sign-off, at `CORNER=tt` (or `CORNER=ss_hot`, `CORNER=ff_cold`), and `make signoff` runs the sign-off as CI does.

Both need the tools of the machine image on PATH: ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is a tool the project needs; it is not part of the project.
`signoff run signoff/fradq.toml` runs every bench at the corners of the specification and compares each figure with the locked limits in `signoff/fradq.limits.toml`.
Only SIGNOFF PASS on its last line is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Results

The transistor lane is built but has not yet carried PRBS7 to the end of a run, because one corner costs an estimated 2.5 to 3 CPU hours on this design (see the lane-cost note in doc/notes).
Every figure below is from a schematic simulation with junction areas and estimated wire loads; nothing is extracted yet and no model exists yet.
"CI" means the figure comes from `signoff run signoff/fradq.toml`; "long" means `signoff sim bench/long.toml BENCH --corner C` (the make target of the same name), which is too slow for CI today.
The DLL figures come from the split dll bench (start-up deck, then the slaved-step deck), as run by `make dll CORNER=...`.

| figure | tt | ss_hot | ff_cold | run |
| --- | --- | --- | --- | --- |
| channel loss at 500 MHz (dB) | 6.00 | | | CI, bench channel (channel model, no corner) |
| channel FEXT at 500 MHz (dB) | -22.0 | | | CI, bench channel |
| ngspice AC against scikit-rf (dB) | 0.036 | | | CI, bench channel |
| ladder pulse against FFT of S21 (%) | 0.035 | | | CI, bench channel |
| far-end coupling (ps), crosstalk peak per aggressor (mV) | 57.6, 111.7 | | | CI, bench channel |
| slicer offset, mean plus 3 sigma of 10 samples (mV) | 25.7 | | | CI, bench slicer (stretch row) |
| slicer clock to q at 10 mV overdrive (ps) | 316 | 416 | 244 | CI, bench slicer |
| VREF kickback (mV) | 4.6 | 4.3 | 4.9 | CI, bench slicer |
| eight DLL cells at VCTRL = VDD (UI) | 0.561 | 0.735 | 0.427 | CI, bench dll |
| tap 0 to tap 8 at the end of start-up (ps) | 1001.8 | 1002.4 | 951.3, still slewing | CI, bench dll |
| slaved step, smallest and largest (ps) | 124.8, 125.4 | 125.4, 125.8 | 124.5, 125.4 | CI, bench dll |
| slaved step over 10 mismatch samples, smallest and largest (ps) | 116.7, 136.0 | | | CI, bench dll |
| driver pull-down code at 40 ohm | 34 | 45 | 26 | long, bench tx |
| driver code step at 40 ohm (%) | 2.86 | 2.18 | 3.75 | long, bench tx |
| RCK pad to 1 GHz clock (ps) | 452 | 558 | 380 | long, bench clocks |
| PRBS7 read and write errors | not run to the end | | | long, bench lane |

Every row of the specification that is not met in CI stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | leaf blocks as xschem schematics and symbols |
| netlist/ | hand-written SPICE levels above the leaves |
| bench/ | ngspice decks and the lane script |
| channel/ | the coupled channel generator and its check |
| rtl/, model/, tb/, layout/, flow/ | logic, model, logic benches, layout and flow (not built yet) |
| signoff/ | the sign-off configuration, locked limits and the pending list |
| doc/ | design review, design notes, block ports, plots |
| tests/ | tests of the measurement code, test cases and fault patches |
