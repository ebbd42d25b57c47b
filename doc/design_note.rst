Geldub design note
==================

Geldub doubles the 1.2 V core supply into a regulated 2.0 V rail for up to 0.5 mA. Four Favrat cells, each a cross-coupled pair of flying capacitors, run 45 degrees apart, so eight packets reach vout in every cell period. The rate of the pump is the only thing the loop controls: a five-transistor OTA compares a tap of the rhigh divider with vref and sets the current of a starved ring VCO, and the phase generator turns the VCO into the eight phases. Every figure below is from the schematic (no block is drawn yet) and names the run or bench that made it. At tt and 0.5 mA the doubler regulates at 2.001 V with 11.3 mV of ripple and 70.5 % efficiency, and at fast_hot at 2.021 V with 26.7 mV and 68.0 % (CI run).

Power stage
-----------

Each cell has two 12 pF flying capacitors (two 6 pF cap_cmim units each, 63.2 um square, under the 5625 um2 of MIM.g). While a bottom plate is low, its top plate charges to vin through an sg13_hv NMOS. While the plate is high, the top plate sits near 2 vin and an sg13_hv PMOS passes its charge to vout. The output capacitor is twenty 6 pF units (120 pF).

Charge switch and gate boost
   The charge NMOS has its bulk at vss, so at slow_cold its threshold with 1.14 V of source-bulk bias is too high for a gate taken from the other top plate. Its gate (gn) rests at vin through a small cross-coupled clamp and is kicked by a vout-level swing through a 0.35 pF boost capacitor, to about vin + vout, while its plate charges. The switch is 12 um wide (190 ohm at slow_cold), and the top plate ends its charge phase 12 mV under vin at slow_cold and 50 MHz (switch_charge bench, charge_switch_settling row).

Output switch and its gate drive
   The output PMOS is 20 um wide (340 ohm at slow_cold). Its command is the undelayed phase AND the bottom plate sensed at the cap-driver output, so it turns on only after its plate has risen and off before it falls. The switch_timing bench runs the phase generator and one full cell at a 200 MHz clock and prints both edge margins: at least 0.78 ns on the output switch and 0.69 ns on the charge switch, at fast_hot (switch_timing rows, met at every corner). The level shifters and the bulk switch run from the well node, which carries a 0.7 pF reservoir, more than ten times the switch gate and its shifter. The well follows the top plate while the switch conducts and vout while it is off, switched by the gate shifter itself.

Cap drivers
   The plate drivers are tapered inverter chains on vin. The last stage is only sized to be small beside the switch that it works against (60 ohm NMOS, 100 ohm PMOS at slow and hot), so the plate settles inside its phase without spending power on fast edges. The cap_driver bench gives 0.69 to 1.08 pJ a cycle beyond C vin^2.

Precharge
   A 160 um sg13_hv PMOS connects vin to vout while en is low and for four rising clk edges after it rises (the done flop of the phase generator), so vout is within 0.3 V of vin before the first packet. Its well is switched to the higher of vin and vout and held to vout by a weak device while off (precharge bench: 109 ohm at tt, 177 ohm at slow_cold).

Loop
----

Divider
   An rhigh string of about 2 MOhm with sixteen taps and a binary tree of transmission gates gives vfb = 0.4 vout at code 8 and 0.5 % of the output a code. The gates only see tap voltages near 0.8 V. Segments are 2 um wide, which holds every code step between 0.48 and 0.52 % under mismatch (divider bench). The strings above and below the taps are one folded rhigh device each (17 and 11 bends), so the divider holds 19 rhigh devices where it had 47, and every time step of a whole-circuit run evaluates 28 fewer. The code-8 ratio moved from 0.39997 to 0.39996.

OTA and compensation
   A five-transistor OTA with a long NMOS pair (2u/16u, gm about 10 uS at 1.5 uA a side) drives vctrl. Compensation is an rhigh resistor of about 78 kOhm in series with 3.75 pF to vss. Its DC gain is only 32 dB at tt and slow_cold and 24 dB at fast_hot (ota_dc bench), below the 40 dB that the trim budget assumed; the product of OTA gain and VCO gain is 13 to 25 GHz/V against a target of 20 GHz/V, so the finite-gain term of the trimmed error is still open until the model is built.

VCO
   A five-stage current-starved ring whose current a PMOS referenced to vdd sets, so a higher vctrl slows it. A Vgs/R reference caps the ceiling (190 to 300 MHz over corners at vctrl = 0), and an offset current stops the ring at 0.78 V (tt), 0.67 V (slow_cold) and 1.12 V (fast_hot). A PMOS follower clamps vctrl 0.05 to 0.16 V above the stop, so a light load parks the VCO without winding the OTA far past the stop (vco bench, vco_stops row). The rate needed at 0.5 mA is about 64 MHz at tt and 160 MHz at slow_cold.

Soft start
   The soft start acts on the target, not on the VCO. A long PMOS (0.25/10 um) feeds current from vdd into the divider tap, its gate on a 0.29 pF ramp that is held at vss while en is low and charged by a 0.15/20 um PMOS once en rises. At en the 0.57 to 0.84 uA through the upper string puts the target near vin, so the loop starts with the output already where it wants it. As the ramp rises at about 0.85 V/us the current falls with the square of the PMOS overdrive, and the target reaches 1 % of its final value 1.31 us after en at tt, 1.43 us at slow_cold and 1.42 us at fast_hot (soft_start bench). The ramp rate hardly moves over corners, because the long charger loses as much to mobility when hot as it gains from its lower threshold; the spread comes from the source's threshold. Once the ramp passes vdd less a threshold the source is off, and its leakage moves the output by under 0.1 mV even at fast_hot. The loop regulates the output along the rising target at every load, which is what the no-load start-up needs: there the old floor under vctrl let the output run to 2.32 V.

Divider feedforward
   The tap sees about 0.3 pF of OTA gate and selector junctions behind half a megohm, which delayed vfb by 140 ns at 1 MHz. A 0.2 pF cap_cmim from vout to vfb matches the resistive ratio, so the tap follows vout to a few MHz (11 ns of delay at 1 MHz, run build/lead/ff). It removes a pole near the loop's crossover and lets the loop see a start-up overshoot while it is still forming.

Phase generator
   The two 2-bit Johnson counters are a ring of four kit latches on one buffered clock (clk_b). The two latch types open on opposite clk edges, so each latch is the master of the next: rise0 and rise1 move on the rising clk edge and fall0 and fall1 on the falling one, and with the VCO's 50 % clk the eight plate edges sit half a clk period apart. Every latch, the done flop and the plate release hang on kit-cell outputs, so no clock pin sees a slow analog edge. After en rises, one flop (done) counts four rising clk edges with pre_on still high, and the plates start half a clk period after pre_on falls. When en falls, pre_on and go turn every command off at once and the plates drop three delay cells later, with en_late. Each slice has a three-cell delay for the bottom-plate non-overlap and the two gated output-switch commands. The block holds 428 transistors, against 684 in the first cut's two flop counters and five-flop precharge count.

   On the phase_gen bench (64 MHz clk from the VCO's output cell, runs build/phase/pg_final_CORNER) the eight plate edges are within 0.64 degrees of even spacing at tt, 1.09 at slow_cold and 0.38 at fast_hot, and the commands go off at least 0.94 ns before the first plate drops after en falls. With two delay cells a slice the non-overlap margins fell under 0.8 ns at fast_hot, so every slice keeps three. The switch_timing bench gives 0.53 to 0.66 ns on the output switch's turn-off edge and 0.43 to 0.65 ns on the charge switch's, over the three corners (runs build/phase/st_a_CORNER).

Simulation
----------

Whole-circuit runs take one time step for about 1,100 PSP transistors, 684 of them in the phase generator. ngspice can start this circuit neither from an operating point nor from .ic with uic (see the design failures), so every whole-circuit run starts with all nodes at 0 V, ramps the supplies in 20 ns and holds en low for 1.5 us. The trapezoidal method at reltol = 5e-4, and gear at 5e-4, both stopped with "timestep too small" at a clock edge within a microsecond of en; the runs use gear at reltol = 1e-4 with KLU.

Run times of the whole-circuit benches on this machine, one thread each with up to eight runs sharing the cores:

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Wall time
   * - load at tt (CI run)
     - 5.5 us, en at 1.5 us
     - 59 min
   * - load at fast_hot (CI run)
     - 5.5 us, en at 1.5 us
     - 44 min
   * - load at fast_hot (run load_fast_hot)
     - 8 us, en at 1.5 us
     - 70 min
   * - idle at tt (CI run)
     - 8 us, en at 1.5 us
     - 22 min
   * - load at tt up to the first packet (run E1)
     - 2.5 us, en at 1.5 us
     - 3.8 min
   * - load at slow_cold (CI run)
     - 8 us, en at 1.5 us
     - not finished in its 80-minute budget

While en is low nothing switches and a microsecond costs a few CPU seconds. Once the pump runs, the cost goes with the VCO rate: about 11 CPU minutes a simulated microsecond at fast_hot (32 MHz at 0.5 mA), 15 at tt (64 MHz) and more at slow_cold (160 MHz). The first-cut plan timed 0.5 us slices started from .ic; those starts are no longer used (design failures, start from .ic with uic), so the table above replaces them. The step run (13 us) and the slow_cold runs take hours, longer than CI's 30-minute aim, so CI gives each whole-circuit bench a time budget (signoff/geldub.toml), and `make heavy` runs every whole-circuit bench at every corner to its end.
