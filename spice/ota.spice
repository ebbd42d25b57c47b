* ota: five-transistor error amplifier, NMOS pair, PMOS mirror load

.subckt ota inp inn out nbias vdd vss

* input pair, two fingers each for a common-centroid layout
* 1u/4u where 2u/16u stood: the long pair's tail node (half a picofarad of gate
* against 2 gm) made the OTA's gm lag 7 degrees at 1 MHz, a pole near 7 MHz;
* this one puts it at 15 MHz or more, and its gate is an eighth of the old load
* on the tap. Near weak inversion at 1.5 uA a side it gives gm of 14 to 16 uS,
* which lowers the loop_dc offset, and out still pulls down to 0.18 to 0.33 V.
XM1 mirror inp tail vss sg13_lv_nmos w=1u l=4u ng=2 ad=0.19p as=0.34p pd=0.76u ps=2.36u
XM2 out inn tail vss sg13_lv_nmos w=1u l=4u ng=2 ad=0.19p as=0.34p pd=0.76u ps=2.36u

* mirror load
* Wide and near weak inversion (gm/Id about 20), so its Vsg is low and the
* mirror node sits near the vctrl of light load, where the gain matters most.
* Its saturation voltage of 0.12 to 0.15 V keeps out's load saturated with
* 0.21 V across it (fast_hot at 0.1 mA). L=2.5u holds the mirror pole near 13 MHz.
XM3 mirror mirror vdd vdd sg13_lv_pmos w=20u l=2.5u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u
XM4 out mirror vdd vdd sg13_lv_pmos w=20u l=2.5u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u

* tail, same device as the bias diode
* Its drain sits below its saturation voltage at tt, so it works partly in
* triode and limits the tail to 2 to 3.5 uA over the corners.
XM5 tail nbias vss vss sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
Cw_tail tail vss 2f
Cw_mirror mirror vss 3f
Cw_out out vss 20f
Cw_inp inp vss 10f
Cw_inn inn vss 10f

.ends ota
