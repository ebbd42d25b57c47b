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

Every figure is from the schematic; no block is drawn yet and the model is not built. The run that made each is named beside it: the CI run of `make test` on a clean clone, or a run of `signoff sim` (build/signoff/NAME) for the block benches; the open list, `signoff/pending`, gives the reason for every row that is not met or not measured.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| output at 0.5 mA, code 8 (output_typical) | 1.97 to 2.03 V | 2.001 V | not measured | 2.021 V | CI run (load at tt and fast_hot) |
| untrimmed error | within 3.5 % | +0.05 % | not measured | +1.06 % | as above |
| ripple at 0.5 mA | at most 20 mV | 11.3 mV | not measured | 26.7 mV, missed | as above |
| efficiency at 0.5 mA | at least 65 % (tt), 55 % | 70.5 % | not measured | 68.0 % | as above |
| reverse charge | at most 5 % | 0.19 % | not measured | 2.04 % | as above |
| no-load input current | at most 200 uA | not measured: the idle run overshoots to 2.32 V and never regulates | not run | not run | CI run (idle at tt) |
| step settling, overshoot, ringing | 5 us, 3 %, 4 mV | not measured yet | not measured | not measured | |
| start-up to 1.96 V | at most 25 us | not measured yet | not measured | not measured | |
| trimmed error, phase margin, noise, model agreement | | model not built | | | |
| output-switch edge margins (DR1) | at least 0 ns | 0.84 / 1.04 ns | 0.92 / 1.17 ns | 0.78 / 1.01 ns | switch_timing |
| charge-switch edge margins (DR1) | at least 0 ns | 0.83 / 0.71 ns | 0.96 / 0.82 ns | 0.70 / 0.69 ns | switch_timing |
| vctrl clamp above the VCO stop (DR2) | at least 0 V | 0.163 V | 0.145 V | 0.046 V | vco |
| top plate at the end of its charge phase (DR5) | within 30 mV of vin at slow_cold | -27 mV | -12 mV | -76 mV | switch_charge |
| largest hv gate stress (DR5) | at most 3.3 V | 2.556 V | 2.528 V | 2.552 V | switch_charge |

## Running it

The project needs `signoff` (the sign-off command installed on this machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and make. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

    make sim     # the doubler at the typical corner, 0.5 mA, with its figures
    make test    # unit tests, then signoff run on every configuration in signoff/

`.ci/run` installs what is missing and calls `make test`.

CI aims at 30 minutes but takes much longer, because a whole-circuit run costs 10 to 25 CPU minutes a simulated microsecond once the pump runs. Each whole-circuit bench has a time budget in `signoff/geldub.toml`, the runs that do not finish inside it are on the open list, and `make heavy` runs every whole-circuit bench at every corner to its end. `.ci/run` prints the wall time of `make test` at its end: 5883 s (98 minutes) on this machine's eight cores in the CI run on a clean clone, which ended in SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; `geldub.spice` and `phase_gen.spice` are typed out by the scripts beside them |
| benches/ | ngspice decks, the shared fixture and `measure.py`, which reads the whole-circuit waveforms |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the open list |
| tests/ | unit tests of the measurement code and of the MIM budget |
| doc/ | design note, design review, design failures |
