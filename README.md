# Geldub

Geldub is a regulated switched-capacitor voltage doubler for IHP SG13G2. It turns the 1.2 V core supply into a trimmed 2.0 V rail for up to 0.5 mA, with no inductor. Four cross-coupled (Favrat) doubler cells run 45 degrees apart, and their output switches are driven so that each conducts only while its bottom plate is high, which stops reverse current at the phase edges. A five-transistor OTA sets the rate of a current-starved ring VCO, and two 2-bit Johnson counters of kit standard cells turn the VCO into the eight phases.

```
 vref ──────────────┐                                 ┌──────────── vout (2.0 V, 0 to 0.5 mA)
 trim[3:0] ─► fb_divider (rhigh, 16 taps) ◄───────────┤
                    │ vfb                             ├── output cap 120 pF, precharge switch (vin to vout)
                    ▼                                 │
   bias ──────────► ota ──vctrl──► vco ──clk──► phase_gen ──► 4 x (cap_driver, switch_cell, 2 x 12 pF)
                      soft_start ──┘     en ──►    ▲ plate sense                       │
                                                   └───────────────────────────────────┘
```

## Results

RESULTS_TABLE

## Running it

The project needs `signoff` (the sign-off command installed on this machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and make. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

    make sim     # the doubler at the typical corner, 0.5 mA, with its figures
    make test    # unit tests, then signoff run on every configuration in signoff/

`.ci/run` installs what is missing and calls `make test`.

CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; `geldub.spice` and `phase_gen.spice` are typed out by the scripts beside them |
| benches/ | ngspice decks, the shared fixture and `measure.py`, which reads the whole-circuit waveforms |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the open list |
| tests/ | unit tests of the measurement code and of the MIM budget |
| doc/ | design note, design review, design failures |
