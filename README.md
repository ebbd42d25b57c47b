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

Every figure is from the schematic; no block is drawn yet and the model is not built. The whole-circuit figures come from `.ci/run` on a clean clone of commit 9a1cb2f (this machine, 8 cores), which reproduced every figure that a run on commit afbadb1 printed and the tt figures of the CI attempt on commit 875ba49 to the last digit; the block-bench figures (soft start, switch timing) come from the same run; the open list, `signoff/pending`, gives the reason for every row that is not met or not measured.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| output at 0.5 mA, code 8 (output_typical) | 1.97 to 2.03 V | 2.0005 V | 1.9895 V at 4.5 us and rising by 6.2 mV/us, refused | cycles between 1.87 and 2.12 V, refused | load |
| untrimmed error | within 3.5 % | +0.03 % | as above | as above | load |
| ripple at 0.5 mA | at most 20 mV | 8.0 mV | as above | as above | load |
| efficiency at 0.5 mA | at least 65 % (tt), 55 % | 70.3 % | as above | as above | load |
| reverse charge | at most 5 % | 0.16 % | as above | as above | load |
| well minus gate (DR4) | at most 0.1 V | 0.018 V | as above | | load |
| output at slow devices, 1.14 V, 125 C | within 3.5 % | | 1.974 V at 4.5 us and rising by 10.4 mV/us, refused | | load |
| no-load input current | at most 200 uA | 14.2 uA (output 2.014 V) | | | idle |
| start-up to 1.96 V | at most 25 us | 11.9 us | 1.980 V and rising at 13.5 us, refused | 11.1 us | ramp |
| start-up overshoot | at most 3 % | 0.19 % | as above | 1.11 % | ramp |
| lowest top plate at start-up (DR6) | at least -0.3 V | 0.0 V | as above | 0.0 V | ramp |
| soft start target within 1 % | at most 1.5 us after en | 1.60 us | 1.87 us | 1.55 us | soft_start |
| output- and charge-switch timing margins (DR1) | at least 0 ns | 0.43 ns and more at every corner | | | switch_timing |
| step settling, overshoot, ringing | 5 us, 3 %, 4 mV | not run in CI | not run in CI | not run in CI | make heavy |
| trimmed error, phase margin, noise, model agreement | | model not built | | | |

At fast_hot the divided VCO stops abruptly just above its stop point, and the loop cycles there; a repair is under way and not in the tree. At slow_cold the loop settles its last 20 mV too slowly for the 4.5 us load run and the 13.5 us ramp run, with vctrl well above the OTA's floor (design failures, slow tail after the start-up).

## Running it

The project needs `signoff` (the sign-off command installed on this machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and make. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

    make sim     # the doubler at the typical corner, 0.5 mA, with its figures
    make test    # unit tests, then signoff run on every configuration in signoff/

`.ci/run` installs what is missing and calls `make test`, and prints its wall time at the end. On commit 9a1cb2f `make test` took 4966 s on a clean clone on this machine, with the load run at slow_cold taking 82.5 of its 90 minutes; on commit afbadb1 the project's CI took 5653 s, and in a clean-clone run here that load run was ended by its budget.

A whole-circuit run takes one time step for about 840 devices, and once the pump runs a simulated microsecond costs about 14 CPU minutes at tt (design note, simulation). CI runs the load, idle and ramp benches at every corner that their rows name. The step, restep and en_toggle benches would take it past its limit, so they live in `signoff/heavy.toml`, their rows are on the open list, and `make heavy` runs them at every corner, one run a core.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; `geldub.spice` and `phase_gen.spice` are typed out by the scripts beside them |
| benches/ | ngspice decks, the shared fixture and `measure.py`, which reads the whole-circuit waveforms |
| signoff/ | the sign-off configuration, the copy of the locked limits, the open list, and heavy.toml with the whole-circuit benches that CI leaves out |
| tests/ | unit tests of the measurement code and of the MIM budget |
| doc/ | design note, design review, design failures |
