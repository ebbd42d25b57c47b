# Geldub

Geldub is a regulated switched-capacitor voltage doubler for IHP SG13G2. It turns the 1.2 V core supply into a trimmed 2.0 V rail for up to 0.5 mA, with no inductor. Four cross-coupled (Favrat) doubler cells run 45 degrees apart, and their output switches are driven so that each conducts only while its bottom plate is high, which stops reverse current at the phase edges. A five-transistor OTA sets the rate of a current-starved ring VCO, divided by two for a 50 % clock, and a ring of four kit latches turns the clock into the eight phases. A soft start lifts the divider tap when the doubler is enabled, so the loop brings the output up along a rising target at every load.

```
 vref ──────────────┐                                 ┌──────────── vout (2.0 V, 0 to 0.5 mA)
 trim[3:0] ─► fb_divider (rhigh, 16 taps) ◄───────────┤
                    │ vfb                             ├── output cap 120 pF, precharge switch (vin to vout)
                    ▼                                 │
   bias ──────────► ota ──vctrl──► vco ──clk──► phase_gen ──► 4 x (cap_driver, switch_cell, 2 x 12 pF)
     en ──► soft_start ──► vfb           en ──►    ▲ plate sense                       │
                                                   └───────────────────────────────────┘
```

## Results

Every figure is from the schematic; no block is drawn yet and the model is not built. The figures come from `.ci/run` on a clean clone of commit 525e96e (this machine, 8 cores), whole-circuit and block benches alike; the open list, `signoff/pending`, gives the reason for every row that is not met or not measured.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| output at 0.5 mA, code 8 (output_typical) | 1.97 to 2.03 V | 1.999 V | does not start into the constant 0.5 mA (output -1.45 V in a run at chgtol 1e-14, build/s25/s26-Ksc); the CI run was ended by its 60-minute budget | 1.992 V | load |
| untrimmed error | within 3.5 % | -0.05 % | as above | -0.38 % | load |
| ripple at 0.5 mA | at most 20 mV | 8.0 mV | as above | 16.8 mV | load |
| efficiency at 0.5 mA | at least 65 % (tt), 55 % | 70.3 % | as above | 67.1 % | load |
| reverse charge | at most 5 % | 0.15 % | as above | 1.74 % | load |
| well minus gate (DR4) | at most 0.1 V | 0.017 V | as above | | load |
| output at slow devices, 1.14 V, 125 C | within 3.5 % | | still moving by 9.6 mV/us at 4.5 us, refused | | load |
| no-load input current | at most 200 uA | 7.6 uA (output 2.045 V) | | | idle |
| start-up to 1.96 V | at most 25 us | 11.8 us | 12.6 us | 11.6 us | ramp |
| start-up overshoot | at most 3 % | 0.01 % | 0.11 % | 0.00 % | ramp |
| lowest top plate at start-up (DR6) | at least -0.3 V | 0.0 V | 0.0 V | -0.016 V | ramp |
| recovery after en low and high at 0.5 mA (DR6) | at most 3 us | | | 1.85 us | en_toggle |
| lowest top plate after en low and high (DR6) | at least -0.3 V | | | +0.19 V | en_toggle |
| soft start target within 1 % | at most 1.5 us after en | 1.57 us | 1.77 us | 1.55 us | soft_start |
| clamp above the VCO's stop (DR2) | at least 0 V | 0.100 V | 0.055 V | 0.104 V | vco |
| loop offset at the 0.1 mA rate | within 6 mV | 9.0 mV | 8.6 mV | 7.2 mV | loop_dc |
| plate-edge spacing, VCO and phase generator | within 10 % | 1.1 % | 4.8 % | 0.27 % | interleave |
| output- and charge-switch timing margins (DR1) | at least 0 ns | 0.43 ns and more at every corner | | | switch_timing |
| step settling, overshoot, ringing | 5 us, 3 %, 4 mV | not run in CI | not run in CI | not run in CI | make heavy |
| lowest top plate when the load returns | at least -0.3 V | | not run in CI | | make heavy |
| trimmed error, phase margin, noise, model agreement | | model not built | | | |

At slow_cold the doubler does not start when its 0.5 mA load already draws a constant current: the charge switches' gate boost, kicked from vout, does not build up at -40 C while the output sits near vin, so the pump delivers less than the sink takes and the output collapses (design failures, start-up into a constant 0.5 mA at slow_cold). With the 4 kOhm load of the ramp run it starts. Where it regulates, the loop settles its last tens of millivolts with a time constant of about 1 us at slow devices (design failures, slow tail after the start-up), so the 125 C crossing is still moving at the end of its run. At the 0.1 mA rate the VCO's clamp leaks 50 to 78 nA into vctrl, which leaves the loop 7 to 9 mV off at vfb; a clamp rework that brings this to 4 mV on the block benches (schematic, runs build/clamp5/loop_dc_CORNER) is saved outside the tree.

## Running it

The project needs `signoff` (the sign-off command installed on this machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and make. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

    make sim     # the doubler at tt and 0.5 mA; ends in an error until the model exists
    make test    # unit tests, then signoff run on every configuration in signoff/

`make sim` runs the load bench at tt (about 45 minutes on one core) and prints its figures. Its last lines report the model_agreement row as not measured, because the load bench prints no model_error_mv until the model is built, and make then stops with an error. The figures printed above those lines are the run's result.

`.ci/run` installs what is missing and calls `make test`, and prints its wall time at the end: CITIME

SPEEDTEXT

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; `geldub.spice` and `phase_gen.spice` are typed out by the scripts beside them |
| benches/ | ngspice decks, the shared fixture and `measure.py`, which reads the whole-circuit waveforms |
| signoff/ | the sign-off configuration, the copies of the locked limits, and the open list |
| model/ | `loop.py`, the loop's crossover, phase margin and tail at three corners and three loads from block figures, and `figures.toml`, those figures with the runs that printed them (`figures_before.toml` for the first cut's loop) |
| tests/ | unit tests of the measurement code, the MIM budget and the loop model |
| doc/ | design note, design review, design failures |
