Design failures
===============

Each failure met while building the first cut, with its cause and the fix. Figures are from the block benches named, on the schematic.

Switch cell
-----------

Well sat under vout
   A bulk switch made of two PMOS gated by top plate and output leaves the well floating while the two are within a threshold of each other. The well sat about 0.2 V under vout and 9 % of the delivered charge came back (switch_charge bench). The well is now switched by the gate shifter itself: it follows the top plate while the switch conducts and vout while it is off.

Level shifters too slow
   The first shifters took about 1 ns at slow_cold, so the charge switch was still on when its plate rose. The critical edges were moved onto the NMOS-pulled latch node, tapered inverters drive the gate, and the hv PMOS use their minimum length of 0.4 um.

Gate charge counted as reverse current
   Refilling the well through the output port showed up in the switch current probes as returned charge. The refill now comes from the vout supply port, so the probes see only the switch.

Precharge held vout at vin after en rose
   The precharge well floated once the switch turned off, the 0.4 pF pass gate drained it, and the half-on switch clamped vout to vin. A weak device ties the well to vout while the switch is off. The precharge bench checks this turn-off (the old netlist leaked about 148 uA there).

Loop front end
--------------

Bias current spread 3x over corners
   A diode in moderate inversion and rhigh alone moved the current by about 3x. A long, narrow diode (1u/12u) in strong inversion near its zero-temperature-coefficient point holds it to 2.3 to 4.8 uA.

Divider ratio drift at 125 C
   Junction leakage from the well of 2 um transmission-gate PMOS into the taps raised the code-8 ratio by 0.21 % at fast_hot. The PMOS are 0.5 um wide now (+0.026 %).

Divider steps spread under mismatch
   With 0.5 um tap segments the rhigh mismatch spread the code steps from 0.43 to 0.61 %. Segments are 2 um wide, which holds them to 0.48 to 0.52 %.

Clock path
----------

VCO ceiling spread
   A plain limiting PMOS moved the ceiling by more than 2x across corners. A Vgs/R reference (a weak-inversion NMOS against rhigh) sets the limit current, and the spread is about 15 %.

VCO kept crawling near its stop at 125 C
   Leakage through the starve devices kept the ring running at several MHz just below the stop. A small pull-up holds one ring node until the stage current exceeds it. A crawl well under 1 MHz remains just below the clamp at fast_hot, far below any load's rate, so the vco bench reports it and only the clamp check must see no edge.

VCO mirrors sized for another bias diode
   The VCO's two mirrors of nbias (the clamp replica and the offset that stops the ring) were sized for a 1u/2u diode, while the bias block uses 1u/12u. The offset then took about six times its current, and the ring sat stopped at vctrl = 0.55 V at tt in the first whole-circuit run. Both mirrors are now sized against the 1u/12u diode, and the offset is a quarter of the bias current, which also keeps the stop below the clamp at fast_hot.

Two delay cells a slice
   Cutting each slice's non-overlap delay from three kit delay cells to two left 0.76 ns between a switch command going off and its plate moving at fast_hot, where the delay cells are fastest, under the 0.8 ns the phase_gen bench asks. Every slice keeps three. The en delay likewise keeps three: with two, the commands were off only 0.60 ns before the plates dropped at tt.

Phase latches without reset
   Replacing the falling-edge latches by the kit latch without reset (four transistors fewer) shortened the precharge count to three clk edges: a latch released while clk was high took its first value at once. The latches keep their reset.

Whole-circuit simulation
------------------------

Start from an operating point
   The whole circuit has no operating point that ngspice can find. With en low it fails in gmin and source stepping (floating divider taps), and with en high the ring has no stable point, so a run started from .ic without uic stopped with "timestep too small" within a few nanoseconds.

Start from .ic with uic
   With uic, ngspice starts the inner nodes of every OSDI device (the PSP gate and bulk nodes, the resistors' thermal nodes) at 0 V, whatever .ic says of the terminals. The first time step then threw the circuit away from its start state: en dipped to 0.17 V, the precharge count restarted and dumped vout into vin (2.0 V to 1.3 V in 60 ns), and the phase counters took arbitrary states. Every such run stopped with "timestep too small" somewhere between 0.07 and 0.7 us. Runs now start from all nodes at 0 V, the supplies ramp in 20 ns, and en is held low for 1.5 us (benches/fixture.sp), which is a state the circuit really passes through.

Start-up overshoot
   With en released 20 ns after the supplies, the compensation node was still near 0 V, the VCO started at its ceiling and the output reached 2.21 V (+10 %). The OTA, with its tail in triode, then recharged the compensation capacitor at only 0.2 V/us, so the output stayed high for about 1.5 us. Holding en low for 1.5 us lets the VCO's en-low pull-up park the compensation node at the clamp, but the first ramp run at tt still peaked at 2.16 V (+8 %), because the OTA pulls vctrl below the compensation node by its tail current times the zero resistor as soon as en rises. A first soft start under the compensation node was reviewed and moved to vctrl itself (spice/soft_start.spice): a floor that starts above the operating point and falls at 0.1 to 0.23 V/us. At 0.5 mA the start-up peak at fast_hot is now 2.12 V (+5 %, run load_fast_hot), which still misses the 3 % of the project's row.

Timestep too small at a clock edge
   With the trapezoidal method at reltol = 5e-4, and with gear at 5e-4 in the whole circuit, a step of 0.2 to 1 ns now and then crossed a flip-flop's clock edge, and no smaller step from that point converged, so the run stopped with "timestep too small" (the whole circuit between 1.7 and 2.8 us, and the soft_start bench at slow_cold, which shows it in 7 s). gear at 5e-4 ran the soft_start bench to its end but stopped once in the whole circuit (at 1.99 us). gear at reltol = 1e-4 ran the fast_hot load through 8 us, so every bench now uses it.

No-load start-up overshoot
   The soft start paces the VCO, not the output. At no load any VCO rate is too much: at tt the pump started at 2.6 us, the output passed 2.0 V within 0.3 us and stopped at 2.32 V (+16 %), and only the 1 uA divider then discharges it, over milliseconds (idle bench, run idle_tt). The loop's proportional gain is the OTA's gm times the zero resistor, about 0.8 V of vctrl per volt of vfb, so the VCO only stops once vout is some 0.3 V high. The fix is a soft start of the target rather than of the VCO: a decaying current from vdd into the divider tap lifts vfb at first, so the loop regulates vout along a rising target at every load, and a long PMOS keeps its leakage negligible afterwards. It is not built yet, and no_load_current and startup_overshoot stay open.

Benches
-------

switch_timing bench measured nothing
   ngspice does not evaluate an expression after td= in a meas, so every paired plate edge failed to measure. The window start is now computed with let first.
