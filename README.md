# Geldub

Geldub is a regulated switched-capacitor voltage doubler for IHP SG13G2. It turns the 1.2 V core supply into a 2.0 V rail for loads of up to 0.5 mA, set by a 4-bit trim and with no inductor, though with no load the output sits above 2.0 V (2.060 V at tt, results). Four cross-coupled (Favrat) doubler cells run 45 degrees apart, and their output switches are driven so that each conducts only while its bottom plate is high, which stops reverse current at the phase edges. A five-transistor OTA sets the rate of a current-starved ring VCO, divided by two for a 50 % clock, and a ring of four kit latches turns the clock into the eight phases. A soft start lifts the divider tap when the doubler is enabled, so the loop brings the output up along a rising target at every load.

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

Every figure is from the schematic; no block is drawn yet and the model is not built. Runs 1 and 2 had the kit's flip-flop as the VCO's divider, which is now a flop of the project's own (design note, VCO): the block benches and the idle run from `.ci/run` on a clean clone of commit 9089be8 (run 1), and the step runs and the load run at slow devices and 125 C from `signoff sim` runs at ngspice's truncation-error factor (run 2, build/r2). The ramp rows and the step rows at fast_hot come from the present circuit with the project's flop (run 3, `signoff sim` runs build/h/ramp-CORNER and build/full/step-fast_hot). The interleave and loop_dc rows come from `.ci/run` on a clean clone of commit eb5152f (run 4), and the load, restep and en_toggle rows from `.ci/run` on a clean clone of commit 6184044 (run 5), with the present circuit and decks. With the project's flop the vco bench reads a ceiling of 156.8 MHz at tt (run build/h/blocks). The open list, `signoff/pending`, gives the reason for every row that is not met or not measured.

| Row | Limit | tt | slow_cold | fast_hot | Bench, run |
|---|---|---|---|---|---|
| output at 0.5 mA, code 8 | 1.97 to 2.03 V (tt) | 1.9998 V | 1.9950 V | 1.9930 V | load, 5 |
| untrimmed error | within 3.5 % | -0.01 % | -0.25 % | -0.35 % | load, 5 |
| ripple at 0.5 mA | at most 20 mV | 7.0 mV | 3.7 mV | 15.8 mV | load, 5 |
| efficiency at 0.5 mA | at least 65 % (tt), 55 % | 69.9 % | 67.3 % | 66.0 % | load, 5 |
| reverse charge | at most 5 % | 0.25 % | 0.21 % | 1.72 % | load, 5 |
| well minus gate (DR4) | at most 0.1 V | 0.012 V | 0.011 V | | load, 5 |
| output error at slow devices, 1.14 V, 125 C | within 3.5 % | | -0.52 % | | load, 2 |
| no-load input current | at most 200 uA | 9.7 uA (output 2.060 V) | | | idle, 1 |
| output at no load, code 8 | within 1.5 % after trim | 2.060 V (+3.0 %), fails | fails | | idle, 1 (tt) |
| step: back within 1 % | at most 5 us | 1.00 us | 1.26 us | 1.06 us (run 3) | step, 2 |
| step: overshoot | at most 3 % | 0.0002 % | 0.0016 % | 0.0008 % (run 3) | step, 2 |
| step: ringing about the tail | at most 4 mV | 0.01 mV | 0.02 mV | 0.01 mV (run 3) | step, 2 |
| step: droop of the cycle-averaged output (printed) | | 143 mV | 150 mV | 183 mV | step, 2 |
| start-up to 1.96 V | at most 25 us | 11.8 us | 12.3 us | 11.8 us | ramp, 3 |
| start-up overshoot | at most 3 % | 0.04 % | 0.17 % | 0.02 % | ramp, 3 |
| lowest top plate at start-up (DR6) | at least -0.3 V | -0.001 V | -0.001 V | -0.004 V | ramp, 3 |
| lowest top plate when the load returns | at least -0.3 V | | +0.495 V | | restep, 5 |
| recovery after en low and high at 0.5 mA (DR6) | at most 3 us | | | 1.87 us | en_toggle, 5 |
| lowest top plate after en low and high (DR6) | at least -0.3 V | | | +0.188 V | en_toggle, 5 |
| one cell starting into 0.125 mA at 160 MHz of clk (DR11) | at least 2.0 V | | 2.054 V at -40 C, 1.993 V at 125 C | | startup_slice, 1 |
| VCO ceiling (DR14) | 130 to 160 MHz | 155.9 MHz | 154.6 MHz | 149.7 MHz | vco, 1 |
| clamp above the VCO's stop (DR2) | at least 0 V | 0.100 V | 0.096 V | 0.158 V | vco, 1 |
| loop offset at the 0.1 mA rate | within 6 mV | 5.5 mV | 2.2 mV | 1.1 mV | loop_dc, 4 |
| soft start target within 1 % | at most 1.5 us after en | 1.37 us | 1.49 us | 1.45 us | soft_start, 1 |
| switch timing margins at 160 MHz, vout at 2.0 V (DR1) | at least 0 ns | 0.62 ns | 0.53 ns | 0.80 ns | switch_timing, 1 |
| switch timing margins at 160 MHz, vout at vin (DR14) | at least 0 ns | 0.87 ns | 0.86 ns | 0.92 ns | switch_timing, 1 |
| plate-edge spacing, VCO and phase generator | within 10 % | 1.11 % | 2.63 % | 0.36 % | interleave, 4 |
| charge switch at the end of its phase | at least -30 mV (slow_cold) | -22.7 mV | -10.5 mV | -61.4 mV | switch_charge, 1 |
| largest hv gate voltage | at most 3.3 V | 2.64 V | 2.57 V | 2.87 V | switch_charge, 1 |
| loop phase margin, crossover at slow_cold and 0.5 mA | at least 45 degrees | 51.8 degrees at worst (fast_hot, 0.1 mA), 0.44 MHz | | | model/loop.py |
| trimmed error, noise, model agreement | | model not built | | | |

The switch timing rows give the smallest of the four edge margins (output switch off and on, charge switch off and on) at each corner. The charge-switch row binds at slow_cold only, where the switch has its highest threshold.

At every corner the doubler starts into its 0.5 mA load, drawn by a MOS-mirror sink from power-up, and regulates within 0.35 % of 2.0 V (load, run 5); slow devices at 1.14 V and 125 C give 1.9895 V (-0.52 %) with the VCO well below its ceiling. After the load step the output is back within 1 % in about 1 us at every corner, with no overshoot or ringing to speak of. The loop model gives 51.8 degrees of phase margin at worst and a crossover of 0.44 MHz at slow_cold and 0.5 mA (design note, loop model), but signoff does not run the model yet. The open list holds what is not met: the one-cell start-up slice at 125 C, which ends at 1.993 V against 2.0 V with a clk above the VCO's ceiling there, the charge switch's gate length at fast devices (review finding R4), the rows of the model and the logic, and the three step rows and the 125 C output row, whose runs CI ends by their budget (running it, below). The stretch target of 75 % efficiency is missed at every corner (69.9 % at tt, run 5).

The step droop is the final output less the lowest mean of the output over one cell period after the step. At the 0.1 mA rate a cell period is about as long as the dip itself, so the raw output dips further than the table shows. No row binds the droop.

With no load the loop runs in bursts. The OTA holds vfb above vref by the error it needs to keep vctrl at the VCO's stop against the clamp's current (design failures, light-load offset of the loop), so the output sits above 2.0 V. With code 8 it reads 2.060 V at tt (idle bench, schematic, run 1), and it misses the 1.5 % of the trimmed-error row at tt and at slow_cold. A trim code picked at 0.5 mA leaves that error in place.

## Pins and operating conditions

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.14 to 1.32 V | pump supply (plate drivers, charge and precharge switches) |
| vdd | supply | as vin | bias, OTA, VCO and phase generator, tied to vin on the chip |
| vss | ground | 0 V | ground and substrate |
| vout | output | 2.0 V | regulated rail for up to 0.5 mA, tied to vin while en is low |
| vref | input | 0.8 V | reference, high impedance (the benches drive it through 10 kOhm) |
| en | input | vdd logic | high runs the pump, low stops the VCO and ties vout to vin |
| trim0 to trim3 | input | vdd logic | static output trim, code 8 nominal |

The operating range is 1.14 to 1.32 V and -40 to 125 C. en must stay low for at least 0.5 us after vin and vdd reach their level. If it rises sooner after a fast supply ramp, the VCO's ceiling reference has not settled, and at fast devices and 125 C the ring can start above its ceiling and stall, which leaves the output at vin. An unloaded output started that early overshoots. The ramp bench, the specification's start-up case, releases en at the end of its 10 us supply ramp with 4 kOhm on vout, and the doubler starts there at every corner.

## Running it

The project needs `signoff` (the sign-off command installed on this machine, read `signoff help`), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and make. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

    make sim     # the doubler at tt and 0.5 mA; ends in an error until the model exists
    make test    # unit tests, then signoff run on every configuration in signoff/

`make sim` runs the load bench at tt (4,936 s of analysis, about 82 minutes, on one core with eight runs sharing the machine in run 5) and prints its figures. Its last lines report the model_agreement row as not measured, because the load bench prints no model_error_mv until the model is built, and make then stops with an error. The figures printed above those lines are the run's result.

`.ci/run` installs what is missing and calls `make test`, and prints its wall time at the end. CI allows 120 minutes on 8 cores, and a whole step run needs more than that leaves beside the other runs, so the step bench and the load run at slow devices and 125 C (load_hot) have a one-minute budget that ends every run in CI, and their rows are on the open list with the figures of whole runs made outside it. `make whole` makes those runs, with every budget multiplied (signoff/whole), and `make heavy` runs every whole-circuit bench at all three corners the same way, one run a core. A clean-clone run of commit 6184044 here, with an empty HOME and nothing beside the clone, ended in SIGNOFF OPEN, every failure on the open list, and `make test` took 6,494 s (108 minutes), within CI's 120 but far above the specification's aim of 30 minutes (open list, ci_time). Its longest runs were the load run at slow_cold, 6,222 s of analysis, and the ramp at slow_cold, 5,182 s in its two parts (design note, simulation).

A whole-circuit run takes one time step for about 840 transistors. The decks cap the step at 100 ps, because a longer step that reaches a fast clock edge can stop ngspice, and run at reltol 1e-3 and chgtol 1e-15 C; the load, restep and en_toggle decks also take a truncation-error factor of 14, which runs the load deck about 1.4 times faster. The ramp bench runs its 10 us supply ramp, with en low, as a deck of its own under a 10 ns cap and starts the pump from its end state (benches/ramp.py).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; `geldub.spice` and `phase_gen.spice` are typed out by the scripts beside them |
| benches/ | ngspice decks, the shared fixture, `measure.py`, which reads the whole-circuit waveforms, and `ramp.py`, which runs the ramp bench's two decks |
| signoff/ | the sign-off configuration, the copies of the locked limits, the open list, and `whole/`, the configuration with multiplied budgets for whole runs outside CI |
| model/ | `loop.py`, the loop's crossover, phase margin and tail at three corners and three loads from block figures, and `figures.toml`, those figures with the runs that printed them (`figures_before.toml` for the first cut's loop) |
| tests/ | unit tests of the measurement code, the ramp's two-part driver, the MIM budget and the loop model |
| doc/ | design note, design review, design failures |
