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

Both need the tools of the machine image on PATH: ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT`, and `signoff`.

## Sign-off

`signoff` is a tool the project needs; it is not part of the project.
`signoff run signoff/fradq.toml` runs every bench at the corners of the specification and compares each figure with the locked limits in `signoff/fradq.limits.toml`.
Only SIGNOFF PASS on its last line is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Results

RESULTS_TABLE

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
