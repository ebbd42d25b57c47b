Geldub design note
==================

Geldub doubles the 1.2 V core supply into a regulated 2.0 V rail for loads of up to 0.5 mA. With no load the output sits above 2.0 V, by the loop's light-load offset (design failures). Four Favrat cells, each a cross-coupled pair of flying capacitors, run 45 degrees apart, so eight packets reach vout in every cell period. The rate of the pump is the only thing the loop controls: a five-transistor OTA compares a tap of the rhigh divider with vref and sets the current of a starved ring VCO, and the phase generator turns the VCO into the eight phases. Every figure below is from the schematic (no block is drawn yet) and names the run or bench that made it. At tt and 0.5 mA the doubler regulates at 1.999 V with 8.0 mV of ripple and 70.3 % efficiency, and at fast_hot at 1.992 V with 16.8 mV and 67.1 % (load bench, clean-clone CI run on commit 059e709). At slow_cold the loop's slow tail is still open.

Power stage
-----------

Each cell has two 12 pF flying capacitors (two 6 pF cap_cmim units each, 63.2 um square, under the 5625 um2 of MIM.g). While a bottom plate is low, its top plate charges to vin through an sg13_hv NMOS. While the plate is high, the top plate sits near 2 vin and an sg13_hv PMOS passes its charge to vout. The output capacitor is twenty 6 pF units (120 pF).

Charge switch and gate boost
   The charge NMOS has its bulk at vss, so at slow_cold its threshold with 1.14 V of source-bulk bias is too high for a gate taken from the other top plate. Its gate (gn) is kicked through a 0.22 pF boost capacitor while its plate charges and rises by about 0.85 of the kick. The kick driver of side A runs from top_b, which sits near 2 vin while side A charges, and side B's driver runs from top_a. gn therefore reaches about vin + 1.7 vin in steady state, and the kick has its full swing from the first packet after start-up, whatever vout is at that time. The switch is 16 um wide, and the top plate ends its charge phase 10.5 mV under vin at slow_cold and 50 MHz (switch_charge bench, charge_switch_settling row, schematic, clean-clone CI run on commit 9089be8), 6.6 mV with the old plate driver (run build/charge_new_sc).

   While its kick is low, gn is held at vin by a weak hv PMOS (0.3/2 um, bulk on gn) whose gate is the kick itself. A side that is not kicked is therefore always held, which includes en low and the precharge count, when both kicks are low and nothing else would set the boost nodes. While the kick is high the hold sees gn minus the kick, 0.3 to 0.7 V, and draws a little from gn at fast_hot, which only lowers gn towards the kick plus a threshold. The kick's pull-down is driven from vdd, so the kick is held low while the top plates are still near ground at power-up. Only the pull-up stages of the kick driver (its latch, stage and output PMOS) sit on the other top plate. With the other plate at 2.6 V at fast_hot, their gates see up to 2.86 V when the latch nodes undershoot, so they are 0.6 um long.

   Taking the kick from the top plate instead of vout costs a little efficiency, because the kick now swings to 2 vin and the switch is wider. On the switch_charge bench (one cell against a held 2.0 V output, schematic):

   .. list-table::
      :header-rows: 1

      * - Figure
        - slow_cold, kick from vout
        - slow_cold
        - tt, kick from vout
        - tt
        - fast_hot, kick from vout
        - fast_hot
      * - cell efficiency at 16 MHz
        - 71.7 %
        - 71.3 %
        - 73.5 %
        - 73.1 %
        - 70.4 %
        - 70.0 %
      * - drive drawn from vout at 16 MHz
        - 20.7 uW
        - 11.4 uW
        - 20.7 uW
        - 11.6 uW
        - 19.9 uW
        - 10.5 uW
      * - cell current at 50 MHz
        - 0.190 mA
        - 0.195 mA
        - 0.316 mA
        - 0.323 mA
        - 0.541 mA
        - 0.563 mA
      * - top plate at the end of its charge phase, 50 MHz
        - -11.8 mV
        - -6.6 mV
        - -26.8 mV
        - -15.8 mV
        - -75.8 mV
        - -47.7 mV
      * - largest hv gate voltage
        - 2.55 V
        - 2.56 V
        - 2.56 V
        - 2.65 V
        - 2.55 V
        - 2.86 V

   The runs are build/old_charge_CORNER and build/charge_new_CORNER. The drive from vout is now only the output-switch shifters and the well, since the kick's charge comes out of the other flying capacitor before it reaches vout. The old cell's stress figure covers fewer device terminals than the new bench, which takes every hv gate against its drain and source.

Output switch and its gate drive
   The output PMOS is 20 um wide (340 ohm at slow_cold). Its command is the undelayed phase AND the bottom plate sensed at the cap-driver output, so it turns on only after its plate has risen and off before it falls. The switch_timing bench runs the phase generator, one plate driver and one full cell at a 160 MHz clock, the top of the VCO's ceiling row, once with vout held at 2.0 V and once with vout held at vin as at start-up, and prints the margin of each switch edge against its plate. The smallest margins are 0.53 ns (charge switch off, slow_cold) with vout at 2.0 V and 0.86 ns with vout at vin, and every output-switch edge has at least 0.91 ns (schematic, clean-clone CI run on commit 9089be8). The level shifters and the bulk switch run from the well node, which carries a 0.7 pF reservoir, more than ten times the switch gate and its shifter. The well follows the top plate while the switch conducts and vout while it is off, switched by the gate shifter itself.

Cap drivers
   The plate drivers are tapered inverter chains on vin. The last stage is only sized to be small beside the switch that it works against (60 ohm NMOS, 100 ohm PMOS at slow and hot), so the plate settles inside its phase without spending power on fast edges. The cap_driver bench gives 0.69 to 1.08 pJ a cycle beyond C vin^2. The first stage is long (NMOS 0.3/2.5 um, PMOS 0.6/1.5 um) and slow on purpose: its slow PMOS holds the plate high a little longer, so the output switch turns off before its plate falls, and its slow NMOS holds the plate low, so the charge switch turns off before its plate rises. It carries the non-overlap delay that two more kit delay cells a slice gave before, with fewer gates switching at every packet (design failures, non-overlap delay moved into the plate driver).

Precharge
   A 160 um sg13_hv PMOS connects vin to vout while en is low and for four rising clk edges after it rises (the done flop of the phase generator), so vout is within 0.3 V of vin before the first packet. Its well is switched to the higher of vin and vout and held to vout by a weak device while off (precharge bench: 109 ohm at tt, 177 ohm at slow_cold).

Start-up
   The startup_slice bench runs one cell with its driver, capacitors and a kit-cell copy of its phase_gen slice at 40 MHz a cell (a 160 MHz clk, the top of the VCO's ceiling) into a quarter of the output capacitor and a 0.125 mA mirror sink that draws from power-up. It reaches the precharge switch through 700 ohm, so vout sits at 1.04 V at en at slow_cold, as in the doubler at 0.5 mA. While en is low the hold sets gn to vin, and the charge switches take the top plates to 0.3 to 0.4 V. The first plate edge lifts the other top plate to about 1.5 V, and gn reaches about 2.9 V on the first packet at slow_cold, where the old cell's first kick lifted it from 0.01 V to about 1.1 V. The bench prints the mean output of the last four cell periods, 1.5 us after en, the time from en until vout first reaches 1.9 V, and the boost node at en (schematic, runs build/slice_old_CORNER before the change and build/slice_new_CORNER after it, where slow_cold holds both temperatures):

   .. list-table::
      :header-rows: 1

      * - Corner
        - vout at en
        - Output at the end, old cell
        - Output at the end
        - 1.9 V after en, old cell
        - 1.9 V after en
        - gn at en, old cell
        - gn at en
      * - slow_cold
        - 1.044 V
        - 2.057 V
        - 2.061 V
        - 332 ns
        - 138 ns
        - 0.015 V
        - 1.140 V
      * - ss, 1.14 V, 125 C
        - 1.041 V
        - 2.013 V
        - 2.021 V
        - 397 ns
        - 184 ns
        - 0.014 V
        - 1.139 V
      * - tt
        - 1.105 V
        - 2.196 V
        - 2.199 V
        - 159 ns
        - 107 ns
        - 0.014 V
        - 1.200 V
      * - fast_hot
        - 1.225 V
        - 2.444 V
        - 2.447 V
        - 110 ns
        - 80 ns
        - 0.014 V
        - 1.320 V

   The old cell met the 2.0 V of the startup_slice_output row at both temperatures, but it sat near 1.04 V for about 300 ns at slow_cold before its boost built up, and it collapsed with a little less margin (design failures, boost nodes floated while en was low). The output at the end is open loop, so it only shows that the cell carries a quarter of the load at the VCO's ceiling. The largest hv gate voltage in the slice is 2.87 V at fast_hot, where the output runs unregulated to 2.45 V.

   The table is from the cell with the old plate driver. With the plate driver's slow first stage, which now carries the non-overlap delay (cap drivers), the slice ends at 2.054 V at slow_cold and 1.993 V at slow devices, 1.14 V and 125 C (schematic, clean-clone CI run on commit 9089be8), under the row's 2.0 V at 125 C, where the slice's 160 MHz clk lies above the VCO's 152 MHz ceiling. The row is on the open list.


Loop
----

Divider
   An rhigh string of about 2 MOhm with sixteen taps and a binary tree of transmission gates gives vfb = 0.4 vout at code 8 and 0.5 % of the output a code. The gates only see tap voltages near 0.8 V. Segments are 2 um wide, which holds every code step between 0.48 and 0.52 % under mismatch (divider bench). The strings above and below the taps are one folded rhigh device each (17 and 11 bends), so the divider holds 19 rhigh devices where it had 47, and every time step of a whole-circuit run evaluates 28 fewer. The code-8 ratio moved from 0.39997 to 0.39996.

OTA and compensation
   A five-transistor OTA drives vctrl into a 45 kOhm rppd resistor (41 to 49 kOhm over the corners) in series with a 6.0 pF cap_cmim to vss, one unit of the flying and output banks (comp bench, runs build/final6/comp-CORNER). The loop works with vctrl high, 0.8 to 1.1 V at tt and fast_hot, because the VCO's rate falls as vctrl rises and light loads need low rates. The mirror load is wide and short (20u/2.5u, gm/Id about 20), so its saturation voltage is 0.12 to 0.15 V and the output branch stays saturated with 0.21 V across it at fast_hot and 0.1 mA; with the old 3u/4u load the gain collapsed there (design failures, light-load offset of the loop).

   The pair is 1u/4u. The old 2u/16u pair put half a picofarad of gate on the tail node against 2 gm, and that node, not the mirror, set the OTA's phase: the short-circuit gm lagged 7 degrees at 1 MHz, a single pole near 7 MHz (6.2 to 8.3 MHz over corners, from its phase at 2 MHz). The short pair brings that pole to 15 MHz or more, runs near weak inversion at the same 1.5 uA a side, so gm rises from 10.6 to 14 to 16 uS there, and takes an eighth of the old gate area off the tap (ota_ac bench, runs build/base/ota_ac2-CORNER and build/final/ota_ac-CORNER). The output still reaches down to 0.18 to 0.33 V (ota_dc bench, runs build/final/ota_dc-CORNER).

   The OTA stays at five transistors, so its gm is the 14 to 16 uS of the pair near weak inversion at every operating point. A heavy-load boost of the tail was tried and taken out again (design failures, heavy-load gm boost in the OTA). The gain the loop lacks at slow_cold and 0.5 mA has to come from the VCO (loop model, below).

   vfb - vref at the 0.1 mA rate is 5.5, 2.2 and 1.1 mV at tt, slow_cold and fast_hot (loop_dc bench, schematic, clean-clone CI run on commit 9089be8), against 7.4, 7.2 and 6.1 mV with the VCO's old degeneration (runs build/final6/loop_dc-CORNER). What is left is mostly the current that the VCO's vctrl clamp draws near the 0.1 mA point, over gm.

Loop model
   model/loop.py takes the loop apart into block figures, each from a bench run named in model/figures.toml: the divider's tap (comp bench), the OTA's gm and second pole against its output level (ota_ac) and its DC gain (ota_dc), the compensation parts and the capacitance on vctrl (comp), the VCO's rate against vctrl (vco bench: the sweep, the point 20 mV below the stop and the stop), the flying capacitor (loop_dc) and the pump's fast-switching resistance (switch_charge with its period set near the 0.5 mA cell rate: 81, 104 and 76 Ohm for the whole pump at tt, slow_cold and fast_hot, runs build/rfsl/tt, sc and fh, by hand with a copy of the deck in build/rfsl). At each corner and load it finds the clk rate that holds 2.0 V with Rout = 1/(8 f_cell C_F) + R_FSL, the vctrl and K_vco there, and adds half a packet interval of delay. Its crossover is the last frequency where |L| falls through 1, and its tail is the slowest closed-loop pole that carries 5 % of the error after a step of the target. tests/test_loop.py checks it against an integrator with a known crossover and a 45-degree delay case.

   .. list-table:: Loop at each corner and load, model (crossover MHz, phase margin degrees, tail us)
      :header-rows: 1

      * - Corner
        - Load
        - First cut
        - New compensation, old VCO gain
        - Now
      * - tt
        - 0.1 mA
        - 1.76, 45.4, 0.34
        - 1.33, 61.7, 0.25
        - 1.73, 59.7, 0.25
      * - tt
        - 0.3 mA
        - 1.27, 79.2, 0.43
        - 1.06, 91.2, 0.37
        - 1.46, 87.4, 0.35
      * - tt
        - 0.5 mA
        - 0.84, 103.5, 0.56
        - 0.62, 110.9, 0.56
        - 1.01, 108.7, 0.49
      * - slow_cold
        - 0.1 mA
        - 0.90, 73.5, 0.32
        - 0.48, 77.3, 0.37
        - 1.00, 73.6, 0.32
      * - slow_cold
        - 0.3 mA
        - 0.58, 111.6, 0.78
        - 0.33, 106.1, 0.73
        - 0.97, 105.5, 0.50
      * - slow_cold
        - 0.5 mA
        - 0.19, 113.5, 1.18
        - 0.15, 106.0, 1.22
        - 0.44, 116.5, 0.70
      * - fast_hot
        - 0.1 mA
        - 0.98, 34.4, 0.35
        - 1.15, 51.2, 0.25
        - 1.23, 51.8, 0.24
      * - fast_hot
        - 0.3 mA
        - 0.45, 67.5, 0.43
        - 0.46, 80.2, 0.40
        - 0.78, 79.1, 0.30
      * - fast_hot
        - 0.5 mA
        - 0.60, 79.9, 0.26
        - 0.65, 94.5, 0.39
        - 1.88, 82.0, 0.30

   The first cut is model/figures_before.toml: rhigh of 97 kOhm at tt (142 and 58 kOhm at slow_cold and fast_hot), 3.76 pF and the 2u/16u pair. The middle column has the present OTA and compensation with the VCO's old 200 kOhm degeneration (figures of runs build/before-CORNER and build/before-comp-CORNER, kept in build/explore/figures_before.toml), and "now" is model/figures.toml with the 52 kOhm degeneration (runs build/gain-vco-CORNER, gain-loop_dc-CORNER and gain-comp-CORNER).

   The tight point for the margin is fast_hot at 0.1 mA. The pump is an integrator above its 0.15 MHz pole there, the packets come every 84 ns, so half a packet costs 19 degrees at the 1.23 MHz crossover, and K_vco is 333 MHz/V, the slope from the point 20 mV below the stop to the stop. The zero must sit near 0.6 MHz at that corner. An rhigh resistor of 45 kOhm at tt would fall to 27 kOhm when hot and move it to 0.9 MHz, so the resistor is rppd, which keeps the zero at 0.58 to 0.60 MHz over the corners. The tight point for the crossover is slow_cold at 0.5 mA, where the pump and VCO are a flat gain up to about 1.9 MHz and the crossover is the integrator's, 0.4 gm K P0 over Cc. With the five-transistor OTA gm is 13 to 15 uS everywhere, so the plant gain has to be held up by the VCO. The VCO's gain now rises with its rate (983 MHz/V at the slow_cold 0.5 mA rate, 333 MHz/V near the fast_hot stop), which lifts the crossover there from 0.15 to 0.44 MHz and the slowest tail from 1.22 to 0.70 us with the same margin at fast_hot. Less capacitance would shorten the tail further but costs margin: 4.8 pF gives a 0.57 us tail and 46.3 degrees at fast_hot and 0.1 mA.

   How the result depends on K_vco: scaling every K_vco by 0.8 and 1.25 gives a worst margin of 53.3 and 48.6 degrees, a crossover at slow_cold and 0.5 mA of 0.32 and 0.66 MHz, and a slowest tail of 0.80 and 0.62 us (`python3 model/loop.py --kvco-scale 0.8` and 1.25). A new VCO needs its vco run in model/figures.toml and `python3 model/loop.py`. The model's controller, gm and the vctrl node, was checked against an AC run of the OTA, the compensation and the running VCO for the loop of the first rework: from 0.5 to 1.5 MHz the model lagged the run by 1 to 7 degrees, and its gain was 5 to 17 % from the run (hand runs, build/explore/ctl2_CORNER.sp); that check has not been repeated for the present VCO.

VCO
   A three-stage current-starved ring, whose current a PMOS referenced to vdd sets, runs at twice the clk rate, and a toggle flop divides it, so clk has 50 % duty whatever the rise and fall delays of the starved stages, and kit-cell edges through sg13g2_buf_2. The flop is the project's own, a static master-slave flop of transmission gates reset by en (24 transistors), with its junctions and an estimated wire load on every inner node, because with the kit's sg13g2_dfrbp_1 the whole-circuit runs stopped at its clock edges (design failures, kit divider flop at looser tolerances). The control current passes a 52 kOhm rppd degeneration resistor (XRDEG, 100 um) and a 4 um control PMOS (XCTL) in weak inversion. Every starve mirror is built from 0.3/0.5 um fingers with its ratio set by finger count, so the NMOS and PMOS stage currents track into weak inversion and the ring swings rail to rail down to its stop. A keeper, switched by ring2, holds ring1 up while ring2 is low, so the ring parks where the stage current meets the keeper, and the NAND to the toggle flop takes ring2, which the keeper drives rail to rail. A thick-oxide NMOS on nbias (XOFF), just above its threshold, draws about 2.3 uA through XRDEG at fast_hot and little elsewhere, which lowers the curve there by its drop and keeps the stop under the clamp, while the rate still falls softly to the stop at every corner. A PMOS follower clamps vctrl above the stop, so a light load parks the VCO without winding the OTA far past it.

   The ceiling limits the control current itself. An NMOS (XCEIL) sits between the control PMOS and the diode of the starve mirror, with its gate on a replica stack of one XCEIL finger over one diode finger. Below the ceiling it is in triode and passes the control current. At the ceiling it saturates at twice the replica current and the control PMOS drops into triode, so the rate stays on its gain slope to within a few percent of the ceiling. The first cut limited the current with a PMOS in series with the degeneration resistor, which bends the curve over about nUT/R of current, so its ceiling was a soft shoulder that the OTA never reached at tt. The replica current is a Vgs/R current (a moderate-inversion NMOS over 680 um of rppd, 1.0 uA at tt) less a copy of the bias current (0.61 uA at tt). The ring needs the most current per MHz at slow_cold, where the bias current is smallest, so the difference rises where it is needed. A thick-oxide NMOS beside XCEIL, whose gate sees nbias less nstarve, adds current at fast_hot only, where the ring is slow too. With the shorter XRDEG the ceiling sits 2 to 4 MHz higher than with the old 200 kOhm. The references draw about 1.7 uA more than before, and the block has 75 transistors and two MIM capacitors, one for the stability of the Vgs/R loop and one that holds the replica gate when en rises (design failures, VCO limit reference rang and ring stalled at fast_hot).

   The gain now rises with the rate. The loop's crossover at slow_cold and 0.5 mA is set by the VCO gain there, and with a 200 kOhm XRDEG the gain was nearly flat, so the model put that crossover at 0.150 MHz while the margin at fast_hot and 0.1 mA was 51.2 degrees. With 52 kOhm the resistor is about the 1/gm of XCTL at the slow_cold 0.5 mA rate, so above a few tenths of a uA the gain follows the control current, while near the stop it is the weak-inversion slope of XCTL at a few tens of nA. XCTL is eight times narrower than before, and its larger Vsg takes the place of the drop that the old resistor gave near the stop, so the stops and the 0.1 mA points sit at or below their old vctrl. XOFF used to draw from ctl_drain. There it held the control current near 0.4 uA at the fast_hot stop, where XCTL then had a high gm, and a shorter resistor would have raised the gain near that stop as much as at the top (design failures, shorter XRDEG alone). On ctl_src it shifts the curve and leaves the ring current alone, and it is twice as wide to give the same shift over the shorter resistor.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Ceiling
        - Gain at the 0.1, 0.3 and 0.5 mA rates (vctrl)
        - Stop, clamp above it
        - Rate 20 mV below the stop (limit)
      * - tt
        - 155.9 MHz (152.6)
        - 644, 644, 644 MHz/V (0.89, 0.86, 0.82 V), was 495
        - 0.918 V, 0.100 V
        - 7.4 MHz (17.2)
      * - slow_cold
        - 154.6 MHz (150.4)
        - 531, 865, 983 MHz/V (0.74, 0.68, 0.63 V), was 235, 422, 424
        - 0.787 V, 0.096 V (0.055)
        - 4.9 MHz (16.4)
      * - ss, 1.14 V, 125 C
        - 151.8 MHz
        - 948 MHz/V at 112 MHz (0.70 V)
        - 0.901 V, 0.129 V
        - 4.7 MHz (16.1)
      * - fast_hot
        - 149.7 MHz
        - 333, 230, 607 MHz/V (1.06, 1.00, 0.98 V)
        - 1.073 V, 0.158 V
        - 6.4 MHz (13.1)

   The rates are four times the cell rates that one switch cell needs at 0.1, 0.3 and 0.5 mA against a held 2.0 V output, as model/loop.py finds them (10.6, 33.3 and 58.0 MHz of clk at tt, 17.2, 55.8 and 101.6 at slow_cold, 6.0, 18.4 and 31.4 at fast_hot). Each gain is the slope of the sweep segment that holds the rate, so at tt all three come from the segment between 0.80 V and the point 20 mV below the stop. Bracketed figures are the circuit with the 200 kOhm resistor. The figures are from the vco bench on the schematic (runs build/gain-vco-tt, gain-vco-sc, gain-vco-sh and gain-vco-fh, the third at slow_cold with temp = 125, 570 to 870 CPU s each, and build/before-tt and before-slow_cold for the old resistor). Every row and every check of the bench is met at the four points, and the OTA's lowest output (0.35 V) still gives the ceiling within 1 %.

   The loop model (model/figures.toml, the OTA from build/before-CORNER and before-fast_hot-ota, the compensation from build/gain-comp-CORNER) gives these crossovers, margins and tails:

   .. list-table::
      :header-rows: 1

      * - Corner
        - 0.1 mA
        - 0.3 mA
        - 0.5 mA
      * - tt
        - 1.73 MHz, 59.7 deg, 0.25 us
        - 1.46 MHz, 87.4 deg, 0.35 us
        - 1.01 MHz, 108.7 deg, 0.49 us
      * - slow_cold
        - 1.00 MHz, 73.6 deg, 0.32 us
        - 0.97 MHz, 105.5 deg, 0.50 us
        - 0.44 MHz, 116.5 deg, 0.70 us
      * - fast_hot
        - 1.23 MHz, 51.8 deg, 0.24 us
        - 0.78 MHz, 79.1 deg, 0.30 us
        - 1.88 MHz, 82.0 deg, 0.30 us

   With the 200 kOhm resistor the same model gave 0.150 MHz and a 1.22 us tail at slow_cold and 0.5 mA and 51.2 degrees at fast_hot and 0.1 mA (the comparison figures in build/explore/figures_before.toml, whose fast_hot rate curve is still the uncapped VCO of build/base/vco-fast_hot). The gain near the fast_hot stop hardly moved (6.4 MHz 20 mV below it, against 6.36 MHz), which is why the margin there holds. In the model a 4.8 pF capacitor would cut the longest tail to 0.57 us but leaves only 46.3 degrees at fast_hot and 0.1 mA, so the compensation stays as it is. vfb - vref at the 0.1 mA rate is 5.5, 2.2 and 1.1 mV at tt, slow_cold and fast_hot (loop_dc bench, schematic, runs build/gain-loop_dc-CORNER with sc and fh for the last two), against 7.4, 7.2 and 6.1 mV in the loop section, because the 0.1 mA points now sit lower (0.733 V against 0.766 V at slow_cold, run build/before-slow_cold) and the clamp draws less there. tt keeps the least room under the 6 mV row. With the old resistor the same bench at slow_cold lost its DC sweep with a singular node in the floating control branch (run build/before-slow_cold), and XOFF on ctl_src now gives that branch its DC path.

Soft start
   The soft start acts on the target, not on the VCO. A long PMOS (0.25/10 um) feeds current from vdd into the divider tap, its gate on a 0.29 pF ramp that is held at vss while en is low and charged by a 0.15/20 um PMOS once en rises. At en the 0.57 to 0.84 uA through the upper string puts the target near vin, so the loop starts with the output already where it wants it. As the ramp rises at about 0.85 V/us the current falls with the square of the PMOS overdrive, so the target rises steeply at first and flattens towards its end. The ramp rate hardly moves over corners, because the long charger loses as much to mobility when hot as it gains from its lower threshold. Once the ramp passes vdd less a threshold the source is off, and its leakage moves the output by under 0.1 mV even at fast_hot. The tap's capacitance (the feedforward capacitor and the gates on vfb) holds the last of the lift for 0.25 to 0.42 us, so the target reaches 1 % of its final value 1.57 us after en at tt, 1.77 us at slow_cold and 1.55 us at fast_hot (soft_start bench, schematic, clean-clone CI run on commit 059e709), later than the 1.5 us of the project's row. With the 1u/4u OTA pair of the loop rework the tap carries 0.41 pF instead of 0.55 pF, and the target reaches 1 % at 1.37, 1.49 and 1.46 us (soft_start bench, schematic, runs build/final6/soft_start-CORNER); the idle run has not been read with it. A faster end of the target is no cure at no load, where the pump slews the output at about 0.8 V/us even near the VCO's stop and the output overshoots by what the target gains while the loop catches up (design failures). The loop regulates the output along the rising target at every load, which is what the no-load start-up needs: there the old floor under vctrl let the output run to 2.32 V.

Divider feedforward
   The tap sees about 0.3 pF of OTA gate and selector junctions behind half a megohm, which delayed vfb by 140 ns at 1 MHz. A 0.2 pF cap_cmim from vout to vfb matches the resistive ratio, so the tap follows vout to a few MHz (11 ns of delay at 1 MHz, run build/lead/ff). It removes a pole near the loop's crossover and lets the loop see a start-up overshoot while it is still forming. With the 1u/4u OTA pair the tap carries 0.41 pF, the feedforward capacitor's 0.19 pF included, against 0.55 pF with the old pair (comp bench at tt, runs build/final6/comp-tt and build/base/comp2-tt), so vfb/vout rises from 0.39 to 0.48 between 0.6 and 0.8 MHz, a small lead that the loop model takes in; the old pair had left a small lag (0.35).

Phase generator
   The two 2-bit Johnson counters are a ring of four kit latches on one buffered clock (clk_b). The two latch types open on opposite clk edges, so each latch is the master of the next: rise0 and rise1 move on the rising clk edge and fall0 and fall1 on the falling one, and with the VCO's 50 % clk the eight plate edges sit half a clk period apart. Every latch, the done flop and the plate release hang on kit-cell outputs, so no clock pin sees a slow analog edge. After en rises, one flop (done) counts four rising clk edges with pre_on still high, and the plates start half a clk period after pre_on falls. When en falls, pre_on and go turn every command off at once and the plates drop one delay cell later, with en_late. Each slice has one kit delay cell for the bottom-plate non-overlap and the two gated output-switch commands, and the plate driver's long first stage adds the rest of the delay (cap drivers). The block holds 348 transistors, against 428 with three delay cells a chain and 684 in the first cut's two flop counters and five-flop precharge count.

   The phase_gen bench clocks the block at 64 MHz from the VCO's output cell and drives real plate drivers into 12 pF plates. Its eight plate edges are within 0.55 degrees of even spacing at tt, 0.80 at slow_cold and 0.38 at fast_hot, and after en falls the commands are off at least 1.50 ns before the first plate drops (schematic, clean-clone CI run on commit 9089be8). With the VCO in front (interleave bench) the spacing is within 1.26 % of even at tt and 0.40 % at fast_hot in the same run, and 3.10 % at slow_cold at its 0.5 mA rate of 104 MHz (run build/fix/interleave-sc).

Simulation
----------

Whole-circuit runs take one time step for about 840 transistors and 21 resistors, and nearly all of a run's CPU time is device evaluation: on a slice of a load run, perf put about 70 % of the CPU time in the PSP103 model's own code, at about 8.6 ms a Newton iteration. The cost goes with the time points, and under the 100 ps cap a run takes at least 10,000 of them a simulated microsecond. Every deck but the ramp starts with all nodes at 0 V, ramps the supplies in 20 ns and holds en low for 0.5 us (benches/fixture.sp). The runs named below are folders under build/ of the working tree, made with `signoff sim` or by hand with signoff's corner headers; they are not committed.

Convergence
   A whole-circuit run stops with "timestep too small" when a long time step reaches a fast clock edge, so the decks cap the step at 100 ps and run gear at reltol 1e-3 and chgtol 1e-15 C (benches/fixture.sp). The load, restep and en_toggle decks, which pump 0.5 mA from power-up, also take a truncation-error factor (trtol) of 14 against ngspice's 7; the ramp, idle and step decks keep 7, because the ramp's start-up stopped at fast_hot at trtol 14 (speed, below). The VCO's divider is the project's own flop with its inner junctions and wire loads (VCO). Looser tolerances, reltol 2e-3 with chgtol 3e-15 C, were 1.2 to 1.7 times cheaper but stopped the load, step and ramp runs at tt on a divider clock edge, and a 200 or 300 ps cap stopped the load run at slow_cold at those tolerances (design failures, kit divider flop at looser tolerances). The block benches with no VCO (switch_timing, switch_charge, phase_gen, startup_slice) run at the decks' tolerances, three to four times cheaper: the eight switch_timing margins agreed within 0.01 ns at tt and slow_cold (runs build/tol/st-tt and st-sc against build/h/blocks). The benches that run the VCO (vco, interleave, loop_dc) keep the project's reltol of 1e-4 with the decks' chgtol of 1e-15 C, because reltol 1e-3 read the VCO's rates about 1 % low and stopped three vco transients (run build/tol/vco-tt) and the interleave transients at tt and fast_hot (runs build/blk/Ir-CORNER). With chgtol 1e-15 C the interleave bench took 0.6 to 0.66 of its time and its spacing error moved by under 0.02 % of the period at tt, slow_cold and fast_hot, and loop_dc took 0.63 and 0.69 with its 0.1 mA offset within 0.001 mV at tt and slow_cold (runs build/blk/Ic-CORNER and Lc-CORNER, against the clean-clone CI run of commit aa41f3d).

Ramp in two parts
   The ramp bench's 10 us supply ramp holds en low, so nothing switches, yet under the 100 ps cap it took about 4,000 time points and 107 s of analysis for every 0.4 us at slow_cold, some 45 minutes for the whole ramp. benches/ramp.py runs it as a deck of its own under a 10 ns cap (about 1,040 time points and 23 to 32 s at each corner, runs build/h/ramp-CORNER), writes every node's voltage at its end as .ic lines, and starts the second deck, which releases en, from the operating point under them. The nets of the feedback divider's resistor string get no .ic, because KLU cannot hold one there. Joined on one time axis, the two parts give the figures of the uninterrupted run (schematic): 1.96 V at 11.81 us at tt and 11.83 us at fast_hot, against 11.8 us at both in one run with the kit's divider flop (README, run 1), with the same lowest top plate and overshoot to the millivolt and the hundredth of a percent.

Runs in CI
   CI holds 120 minutes on 8 cores, and its runs go out in the order of the rows, each on a core of its own, so the whole-circuit runs start first and the interleave and loop_dc runs follow them. In a clean-clone run of commit 6184044 here (run 5 of the README), with eight runs sharing the machine, the whole-circuit runs took 6,222 s of analysis (load at slow_cold), 5,182 s (ramp at slow_cold, both parts), 4,936 s (load at tt), 3,988 s (ramp at tt), 3,947 s (en_toggle at fast_hot), 3,527 s (load at fast_hot), 2,621 s (restep at slow_cold), 2,586 s (ramp at fast_hot) and 1,162 s (idle at tt); the spec check took 6,449 s and `make test` 6,494 s (108 minutes), and it ended in SIGNOFF OPEN. The same load runs took 5,091 s at slow_cold and 3,778 s at tt by hand, with up to eight runs sharing the machine (speed, below), so in CI they took 1.2 and 1.3 times longer. A whole step run needs more than CI holds: with the kit's flop it took 96 minutes at slow_cold on a core 1.64 times faster (clean-clone CI run of commit fa01d6c). So the step bench and the 125 C load run (the load_hot bench) have a one-minute budget that ends every run, and their rows stand on the open list with the figures of whole runs made outside CI. The wall time of the whole CI run is in the README.

Speed
   Measurements that led to gear and the 100 ps cap, made with the kit's divider flop on a core about 1.64 times faster than CI's.

   Measured with ngspice's rusage on the load deck at 0.5 mA, one thread, with up to eight runs sharing the machine's cores. CPU minutes a pumping microsecond are the run's CPU time over 4 us:

   .. list-table::
      :header-rows: 1

      * - Run
        - Circuit and options
        - Points a pumping microsecond (accepted)
        - CPU minutes a pumping microsecond
      * - first cut (issue figure, commit dacb90c)
        - 1,108 transistors, 47 rhigh segments in the divider; reltol 1e-4
        - about 29,000
        - about 19
      * - pA05
        - phase generator of 430 transistors, folded divider, old VCO and soft start; reltol 1e-4, 0.5 ns cap
        - about 26,000
        - 9.1 (1,206 s for 3.5 us, 57,112 accepted and 24,854 rejected points, 307,718 iterations)
      * - LC3
        - final blocks (818 transistors); reltol 1e-3, chgtol 1e-16, 0.2 ns cap
        - about 41,000
        - 14.2 (2,656 s for 4 us, 125,533 accepted and 54,951 rejected points, 611,800 iterations)
      * - build/s25/V3
        - repaired VCO (814 transistors); reltol 1e-3, chgtol 1e-16, 50 ps cap
        - about 45,000
        - 16.4 (3,944 s for 4.5 us, 194,903 accepted and 64,960 rejected points, 850,058 iterations)
      * - build/s25/s26-Ztt
        - as V3; chgtol 1e-15, 100 ps cap: the decks' settings
        - 
        - 9.5 (2,290 s for 4.5 us, 104,812 accepted and 36,153 rejected points, 515,534 iterations)
      * - build/s25/s26-Ktt
        - as V3; chgtol 1e-14 (ngspice's default), 100 ps cap
        - 
        - 5.4 (1,307 s for 4.5 us, 62,162 accepted and 14,730 rejected points, 314,947 iterations)

   chgtol 1e-15 C under the 100 ps cap cost 9.5 CPU minutes a pumping microsecond at tt (run s26-Ztt), 1.7 times less than before, and missed the target of 7. Only ngspice's default charge tolerance met it (5.4 minutes, run s26-Ktt), and it stopped two whole-circuit runs (convergence, above). With chgtol 1e-15 the schematic figures agree with the CI run on commit 059e709 (gear, chgtol 1e-16, 50 ps): at tt the output to the last digit (1.999 V), ripple 7.97 against 7.98 mV, efficiency 70.28 against 70.33 % and reverse charge 0.155 against 0.160 %; at fast_hot (run s26-Zfh, 1,481 CPU s against 2,909 s) the output within 0.01 mV, ripple 16.82 against 16.83 mV, efficiency 67.10 against 67.15 % and reverse charge 1.744 against 1.747 %. At slow_cold a pumping microsecond costs about 12 minutes in the ramp run (run build/s26/t/ramp-slow_cold, 3,149 s for 13.5 us, 10 of them before en), and slow devices at 125 C about 11 (run build/s25/s26-Zsc125, 3,915 s for 6 us). In the clean-clone CI run on commit 525e96e `make test` took 4,539 s on 8 cores, against the 60 minutes aimed at: the whole-circuit runs took 4,524 s (ramp at slow_cold), 3,550 s (ramp at tt), 2,744 s (load at slow devices and 125 C), 2,580 s (ramp at fast_hot), 2,352 s (en_toggle at fast_hot), 2,287 s (load at tt), 1,487 s (load at fast_hot) and 514 s (idle at tt), and the load run at slow_cold was ended by its 60-minute budget (design failures, start-up into a constant 0.5 mA at slow_cold).

   The time points were taken apart on a pump slice: the phase generator, drivers, switch cells and capacitors of the top level clocked at the 0.5 mA rate from a source through a kit buffer, with no VCO and no loop, run at tt (runs build/s26/px, to 1.2 us, and e0 to g3, to 0.5 us). It needs about as many points as the whole circuit (about 47,000 a pumping microsecond at chgtol 1e-16 and a 50 ps cap, run px, against about 50,000 in the whole circuit, run build/s25/V3), so the VCO adds few points of its own. In the whole circuit every packet starts a burst of about 265 points over 2.5 ns, from the clk edge through the latches, the three delay cells, the drivers, the level shifters and the plates, at a median step of about 10 ps, and between bursts the step sits on its cap (run V3). Over the slice's last 80 ns, the charge tolerance took 31 % of the points away (1e-15 against 1e-16 C at 50 ps), the trapezoidal method 29 % and a longer cap 21 % (1 ns against 50 ps), and the three together 71 %; with gear, a 100 ps cap and chgtol 1e-14 the slice ran in 120 s against 249 s. The phase generator's rework and the folded divider had already halved the cost of the first cut (run pA05). Bypass of unchanged devices makes no difference to OSDI devices (runs b0 and b1), and a looser truncation-error factor stopped the load run at tt (trtol 14 and 30, runs E1 and E2). The trapezoidal method is not used: it rings on the output switches' currents and read 10.3 % reverse charge where gear reads 1.75 % (design failures). reltol 2e-3 saved 18 % of the slice's CPU time, but it stopped whole-circuit runs, with the kit's divider flop under a 0.2 ns cap and under 100 ps, and with the project's flop under 100 ps at tt (convergence, above).

   With the project's flop the step cap and the truncation-error factor were tried on the load deck from power-up, one thread a run with up to eleven runs sharing the machine (runs build/exp/A to O, F7, F14, F20 and D28tt, by hand with signoff's corner headers). To 1.5 us at slow_cold, 1 us of it pumping, the decks' settings took 533 s of analysis. A 200 ps cap took 469 s, 200 ps with trtol 14 and 20 took 359 and 292 s, and 100 ps with trtol 14 and 28 took 442 and 365 s, with the output within 2.3 mV of the decks' run at every point. Caps of 500 ps and 1 ns, 300 and 500 ps with trtol 14, and 200 and 300 ps with trtol 28 stopped with "timestep too small" between 1.09 and 1.40 us. To 2 us at fast_hot trtol 7, 14 and 20 took 1,047, 898 and 775 s, and 200 ps with trtol 20 and 1 nF on each supply stopped at 1.03 us (run D20fh2). Whole runs at trtol 28 under 100 ps stopped in the pump's steady state: the load run at tt at 3.14 us and at fast_hot at 1.59 us (runs build/r1/load-CORNER), and at tt also with 1 nF on each supply, at 3.47 us (run D28tt). trtol 14 under 100 ps held on both slices and ran them 1.21 and 1.17 times faster.

   Whole runs at trtol 14 under the 100 ps cap, with up to eight runs sharing the machine (runs build/exp/T-CORNER and T-BENCH-CORNER, `signoff sim` with signoff/whole), took 5,091 s of analysis for the load run at slow_cold, against 7,474 s at trtol 7 with fewer runs sharing the machine (run build/Lsc), 3,778 s at tt and 2,594 s at fast_hot, against 5,252 s and 3,678 s in the clean-clone CI run of commit eb5152f. At slow_cold the two runs' schematic figures agree to the millivolt of output (1.995 V), within 0.07 mV of ripple (3.69 against 3.75 mV), 0.02 % of efficiency (67.32 against 67.31 %), 0.02 % of reverse charge (0.21 against 0.23 %) and 1.5 mV of the gate at the well. The restep run at slow_cold (2,547 s, lowest top plate 0.495 V) and the en_toggle run at fast_hot (3,771 s, recovery 1.87 us, lowest top plate 0.188 V) ran through with the schematic figures of run 1 of the README within 1 mV and 0.01 us, but hardly faster, since they pump for less of their length. The ramp's start-up stopped with "timestep too small" at vin 1.14 us after en at fast_hot (run T-ramp-fast_hot), and the idle run at tt took 958 s against 963 s, so the ramp, idle and step decks keep trtol 7. Looser charge tolerances stopped load runs with "timestep too small" at vin: chgtol 1e-14 C at tt at 1.63 us and at fast_hot at 1.19 us, and 3e-15 C at fast_hot at 0.80 us (runs build/exp/K-CORNER and H-fast_hot). The last of these, rerun saving every node (run D-fh), stopped on a clock edge of the VCO's divider, whose input crossed mid-rail over about 2 ns while the ring started slowly after en; every step before the stop sat on the 100 ps cap.

Run lengths
   en is released at 0.5 us, and the soft start brings the output to its target about 1.5 us later. The load run lasts 6 us and measures its last 0.5 us, because at 4.5 us the output at slow_cold still moved by 4.2 mV/us, above the 2 mV/us that the load measurement accepts. Slow devices at 125 C settle last, still moving by 2.06 mV/us at 6 us, so the output_slow_hot row runs the deck for 7 us. The idle run lasts 4 us and measures from 2.5 us. The step run steps the load at 4.5 us. Its measurement refuses a step whose last 1.5 us moves by more than 2 mV/us, a span that holds three cell periods at the 0.1 mA rate of fast_hot, and with the step at 4 us that check refused tt (-2.7 mV/us) and fast_hot (-5.6 mV/us), where the start-up overshoot still faded until about 3 us. The step run ends 6 us after the step, the end of the ringing window. The ramp's first part is the 10 us supply ramp; its second part releases en over 200 ns and runs 4 us, to 14 us on the joined axis, which leaves a settled last microsecond at every corner (1.96 V crossed 11.8 to 12.3 us after the ramp's start). The restep run removes the load at 2.0 us, brings it back at 3.4 us and ends at 4.5 us. The en_toggle run takes en low at 3.75 us, once the output has settled at fast_hot, holds it low for 1 us, in which the precharge pulls the output down to vin, and runs on to 8 us, 3.25 us after en returns. These lengths were set from the figures of the clean-clone CI run on commit 9089be8.
