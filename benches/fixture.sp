* Doubler fixture: supplies behind 1 ohm, reference behind 10 kohm, trim code 8
* Every node starts at 0 V, because ngspice can start this circuit neither from an
* operating point nor from .ic. The supplies come up in 20 ns and en is held low
* for 0.5 us, as a host's power-on reset would, while the precharge switch brings
* vout to vin. A deck may take en low again from t_en_fall to t_en_back.
* The whole-circuit decks run with gear at reltol 1e-3 and chgtol 1e-15 C (block
* benches set their own) and cap the step at 100 ps, because a longer step that
* reaches a fast clock edge can stop ngspice with "timestep too small". The
* decks that pump 0.5 mA from power-up (load, restep, en_toggle) also take a
* truncation-error factor (trtol) of 14 against ngspice's 7, which runs the load
* deck 1.4 times faster with the same figures; at trtol 14 the ramp's start-up
* stopped at fast_hot, so the ramp, idle and step decks keep 7. trtol 28, chgtol
* 3e-15 or 1e-14 C and reltol 2e-3 stopped load runs (design note, simulation).
.param t_supply=20n t_en_rise=0.5u t_en_fall=1 t_en_back=2

Vvin vin_supply 0 pwl(0 0 {t_supply} {vdd})
Rvin vin_supply vin 1
Vvdd vdd_supply 0 pwl(0 0 {t_supply} {vdd})
Rvdd vdd_supply vdd 1
Vref vref_supply 0 pwl(0 0 {t_supply} {vref})
Rref vref_supply vref 10k

* Logic pins
Ven en_source 0 pwl(0 0 {t_en_rise} 0 {t_en_rise+200p} {vdd} {t_en_fall} {vdd} {t_en_fall+200p} 0 {t_en_back} 0 {t_en_back+200p} {vdd})
Ren en_source en 1k
Rtrim3 vdd_supply trim3 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

Xdut vin vdd 0 vout vref en trim0 trim1 trim2 trim3 geldub
