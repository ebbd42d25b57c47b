* fb_divider: rhigh feedback string with a 16-tap trim selector

.subckt fb_divider vout vfb trim0 trim1 trim2 trim3 vdd vss

* upper string
* One folded device of 18 legs (17 bends) where 18 separate 20 um units stood,
* so the string costs two r3_cmc devices instead of thirty at every time step.
* The leg length keeps the 1.171 Mohm of the 18 units, heads included.
XRU vout upper vss rhigh w=0.5u l=19.455u b=17

* feedforward capacitor
* The tap sees about 0.3 pF of OTA gate and selector junctions behind half a
* megohm, which delayed vfb by 140 ns at 1 MHz; at no load the output then ran
* 0.3 V past its target on start-up before the loop saw it. 0.2 pF across the
* whole string matches the resistive ratio, so vfb follows vout to a few MHz
* (11 ns at 1 MHz). Its bottom plate is on vout.
XCFF vfb vout cap_cmim w=11.5u l=11.5u ; 0.2 pF
Cw_ff vout vss 15f ; bottom plate of XCFF

* tap section
* The segments are sized one by one so that tap c sits at 0.4 / (1 + 0.005 (c - 8))
* of the string, and the two pads close the gap to whole units above and below.
* Segments are 2 um wide, which keeps every code step between 0.48 and 0.52 %
* under mismatch; at 0.5 um the steps spread from 0.43 to 0.61 %.
XRPU upper tap00 vss rhigh w=0.5u l=7.41u
XRS00 tap00 tap01 vss rhigh w=2u l=6.135u
XRS01 tap01 tap02 vss rhigh w=2u l=6.07u
XRS02 tap02 tap03 vss rhigh w=2u l=6.005u
XRS03 tap03 tap04 vss rhigh w=2u l=5.945u
XRS04 tap04 tap05 vss rhigh w=2u l=5.885u
XRS05 tap05 tap06 vss rhigh w=2u l=5.825u
XRS06 tap06 tap07 vss rhigh w=2u l=5.765u
XRS07 tap07 tap08 vss rhigh w=2u l=5.705u
XRS08 tap08 tap09 vss rhigh w=2u l=5.645u
XRS09 tap09 tap10 vss rhigh w=2u l=5.59u
XRS10 tap10 tap11 vss rhigh w=2u l=5.535u
XRS11 tap11 tap12 vss rhigh w=2u l=5.48u
XRS12 tap12 tap13 vss rhigh w=2u l=5.425u
XRS13 tap13 tap14 vss rhigh w=2u l=5.37u
XRS14 tap14 tap15 vss rhigh w=2u l=5.315u
XRPL tap15 lower vss rhigh w=0.5u l=3.38u

* lower string, 12 legs (0.781 Mohm)
XRL lower vss vss rhigh w=0.5u l=19.47u b=11

* trim complements
XU0 trim0_n trim0 vdd vss sg13g2_inv_1
XU1 trim1_n trim1 vdd vss sg13g2_inv_1
XU2 trim2_n trim2 vdd vss sg13g2_inv_1
XU3 trim3_n trim3 vdd vss sg13g2_inv_1

* selector tree, trim0 at the taps
* Taps sit near 0.8 V, where the NMOS has only about 0.35 V of drive at 1.14 V
* and the PMOS does most of the conducting. The PMOS is kept narrow anyway:
* its junctions leak from the vdd well into the taps, about 60 pA per um of
* width each at 125 C, and at 2 um that lifted the code 8 ratio by 0.2 %.
XN000 tap00 trim0_n sel0_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP000 tap00 trim0 sel0_0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN001 tap01 trim0 sel0_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP001 tap01 trim0_n sel0_0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN010 tap02 trim0_n sel0_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP010 tap02 trim0 sel0_1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN011 tap03 trim0 sel0_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP011 tap03 trim0_n sel0_1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN020 tap04 trim0_n sel0_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP020 tap04 trim0 sel0_2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN021 tap05 trim0 sel0_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP021 tap05 trim0_n sel0_2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN030 tap06 trim0_n sel0_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP030 tap06 trim0 sel0_3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN031 tap07 trim0 sel0_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP031 tap07 trim0_n sel0_3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN040 tap08 trim0_n sel0_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP040 tap08 trim0 sel0_4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN041 tap09 trim0 sel0_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP041 tap09 trim0_n sel0_4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN050 tap10 trim0_n sel0_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP050 tap10 trim0 sel0_5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN051 tap11 trim0 sel0_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP051 tap11 trim0_n sel0_5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN060 tap12 trim0_n sel0_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP060 tap12 trim0 sel0_6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN061 tap13 trim0 sel0_6 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP061 tap13 trim0_n sel0_6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN070 tap14 trim0_n sel0_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP070 tap14 trim0 sel0_7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN071 tap15 trim0 sel0_7 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP071 tap15 trim0_n sel0_7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* trim1
XN100 sel0_0 trim1_n sel1_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP100 sel0_0 trim1 sel1_0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN101 sel0_1 trim1 sel1_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP101 sel0_1 trim1_n sel1_0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN110 sel0_2 trim1_n sel1_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP110 sel0_2 trim1 sel1_1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN111 sel0_3 trim1 sel1_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP111 sel0_3 trim1_n sel1_1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN120 sel0_4 trim1_n sel1_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP120 sel0_4 trim1 sel1_2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN121 sel0_5 trim1 sel1_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP121 sel0_5 trim1_n sel1_2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN130 sel0_6 trim1_n sel1_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP130 sel0_6 trim1 sel1_3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN131 sel0_7 trim1 sel1_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP131 sel0_7 trim1_n sel1_3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* trim2
XN200 sel1_0 trim2_n sel2_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP200 sel1_0 trim2 sel2_0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN201 sel1_1 trim2 sel2_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP201 sel1_1 trim2_n sel2_0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN210 sel1_2 trim2_n sel2_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP210 sel1_2 trim2 sel2_1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN211 sel1_3 trim2 sel2_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP211 sel1_3 trim2_n sel2_1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* trim3
XN300 sel2_0 trim3_n vfb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP300 sel2_0 trim3 vfb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN301 sel2_1 trim3 vfb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP301 sel2_1 trim3_n vfb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
Cw_sel0_0 sel0_0 vss 2f
Cw_sel0_1 sel0_1 vss 2f
Cw_sel0_2 sel0_2 vss 2f
Cw_sel0_3 sel0_3 vss 2f
Cw_sel0_4 sel0_4 vss 2f
Cw_sel0_5 sel0_5 vss 2f
Cw_sel0_6 sel0_6 vss 2f
Cw_sel0_7 sel0_7 vss 2f
Cw_sel1_0 sel1_0 vss 3f
Cw_sel1_1 sel1_1 vss 3f
Cw_sel1_2 sel1_2 vss 3f
Cw_sel1_3 sel1_3 vss 3f
Cw_sel2_0 sel2_0 vss 4f
Cw_sel2_1 sel2_1 vss 4f
Cw_vfb vfb vss 20f
Cw_vout vout vss 20f
Cw_trim0 trim0 vss 10f
Cw_trim1 trim1 vss 10f
Cw_trim2 trim2 vss 10f
Cw_trim3 trim3 vss 10f
Cw_trim0_n trim0_n vss 10f
Cw_trim1_n trim1_n vss 10f
Cw_trim2_n trim2_n vss 10f
Cw_trim3_n trim3_n vss 10f

.ends fb_divider
