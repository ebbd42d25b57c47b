* vco: current-starved ring and divide-by-two, rate falls as vctrl rises
.subckt vco vctrl en clk nbias vdd vss

* enable inverter
XENP en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum inverter, four small gates
XENN en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum inverter

* clamp reference: two PMOS drops below vdd
XREP1 rep_mid rep_mid vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; puts the clamp 0.10 to 0.16 V above the stop
XREP2 clamp_gate clamp_gate rep_mid vdd sg13_lv_pmos w=6u l=0.5u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; second drop, same as XREP1
XREPN clamp_gate nbias vss vss sg13_lv_nmos w=0.15u l=30u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; 1/17 of the 1u/12u bias diode, 0.19 uA at tt

* ceiling reference: Vgs/R cell
* XREF runs in moderate inversion, where its Vgs over rppd gives a current that
* is nearly flat with temperature. XSUB then takes a copy of the bias current,
* which is smallest at ss, out of it, so the rest rises at ss, where the ring
* needs the most current for a given rate.
XFEED ref_drain rep_mid vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; half the replica current
XREF ref_drain ref_res vss vss sg13_lv_nmos w=0.3u l=14u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; moderate inversion, sets the corner shape of the ceiling
XFOL lim_gate ref_drain ref_res vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; follower that closes the loop around XREF
XRREF ref_res vss vss rppd w=0.5u l=680u ; Vgs/R, 1.0 uA at tt, rppd for its flat TC
XCREF ref_drain vdd cap_cmim w=7u l=7u ; 74 fF steadies the Vgs/R loop, tied to vdd so that the cell starts with the supply
XLIMD lim_gate lim_gate vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; large for matching, the ceiling takes twice its error
XLIM ceil_gate lim_gate vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as XLIMD, long for its low Vds at ss -40 C
XSUB ceil_gate nbias vss vss sg13_lv_nmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 0.61 uA at tt and 0.40 uA at ss -40 C

* ceiling replica: one finger each of XCEIL and XNDIO
* The stack sets ceil_gate so that XCEIL and XNDIO, at twice the density of the
* replica, carry exactly twice its current when the limit is reached.
XCR1 ceil_gate ceil_gate ceil_mid vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; one XCEIL finger
XCR2 ceil_mid ceil_mid vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; one XNDIO finger
XCDEC ceil_gate vss cap_cmim w=8u l=8u ; 0.1 pF, holds the gate against the kick of nstarve when en rises

* control branch
* Every starve mirror is built from 0.3u/0.5u fingers with the ratio set by
* finger count, so the NMOS and PMOS stage currents track into weak inversion.
* XCEIL sits in triode below the ceiling. At the ceiling it saturates and XCTL
* drops into triode, so the limit is a sharp knee in current rather than the
* soft one of a limiting device in series with XRDEG.
* The ring needs about a quarter more current per MHz at ff 125 C than at tt,
* and the reference gives less there. XBYP, a thick-oxide NMOS beside XCEIL,
* sees nbias less nstarve on its gate, which only at ff 125 C is above its
* threshold at the ceiling, and lifts that ceiling from 95 to 147 MHz.
* XRDEG is short, so above a few tenths of a uA the gain follows the rate of
* XCTL in weak inversion and rises with it, while near the stop it is the
* small weak-inversion slope. XCTL is narrow to keep the stop and the 0.1 mA
* points at the vctrl they had with the old 200 kohm.
* XOFF is a thick-oxide NMOS on nbias just above its threshold. It draws from
* ctl_src, so it moves the curve down by its current times XRDEG and leaves the
* ring current alone. It sinks about 2.3 uA at ff 125 C, which keeps the stop
* below the clamp there, and little at tt and ss -40 C. On ctl_drain it raised
* the control current near the stop and with it the gain there.
XCSW ctl_top en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; enable switch, a few mV at 3 uA
XRDEG ctl_top ctl_src vss rppd w=0.5u l=100u ; 52 kohm, about the 1/gm of XCTL at the slow_cold 0.5 mA rate
XCTL ctl_drain vctrl ctl_src vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; an eighth of the old 32u, its extra Vsg takes the place of the drop on XRDEG near the stop
XCEIL ctl_drain ceil_gate nstarve vss sg13_lv_nmos w=0.6u l=2u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; two XCR1 fingers, ceiling 156 MHz at tt and 155 MHz at ss -40 C
XBYP ctl_drain nbias nstarve vss sg13_hv_nmos w=2u l=3.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; its size sets the ff 125 C ceiling
XNDIO nstarve nstarve vss vss sg13_lv_nmos w=0.6u l=0.5u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u ; two 0.3u/0.5u fingers, the NMOS mirror unit
XOFF ctl_src nbias vss vss sg13_hv_nmos w=2u l=4.8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 0.28 uA at tt, a few nA at ss -40 C, twice the old width for the shorter XRDEG
XNOFF nstarve en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the NMOS starve gates low with en low
XPMIR pstarve nstarve vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; one finger of XNDIO, half the control current
XPDIO pstarve pstarve vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; one 0.3u/0.5u finger, the PMOS mirror unit
XPOFF pstarve en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the PMOS starve gates high with en low

* vctrl pull-up (en low) and clamp
XPULL vctrl en vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 8 to 18 uA, more than the OTA can sink
XCLAMP vss clamp_gate vctrl vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1.8 uA at 1.02 V at tt, and 0.14, 0.73 and 0.08 uA at the stop at tt, ss -40 C and ff 125 C

* ring
* Near the stop the starve devices leak tens of nA at ff 125 C. XKEEP, switched
* by ring2, holds ring1 up while ring2 is low, so the ring parks and its rate
* falls to zero where the stage current meets the keeper.
* The ring runs at twice the clk rate and a toggle flop divides it, so clk has
* 50 % duty whatever the rise and fall delays of the starved stages are.
XPT1 ptail1 pstarve vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=5 ad=0.33p as=0.33p pd=4u ps=4u ; five XPDIO fingers, 2.5 times the control current
XP1 ring1 ring3 ptail1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; small switch, keeps node capacitance and power low
XN1 ring1 ring3 ntail1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum switch
XNT1 ntail1 nstarve vss vss sg13_lv_nmos w=1.5u l=0.5u ng=5 ad=0.33p as=0.33p pd=4u ps=4u ; five fingers against two in XNDIO, 2.5 times the control current
XKEEP keep_src rep_mid vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 0.13 uA at tt, 0.24 uA at ff 125 C, three times the starve leakage there
XKSW ring1 ring2 keep_src vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper on only while ring2 is low

XPT2 ptail2 pstarve vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=5 ad=0.33p as=0.33p pd=4u ps=4u ; as XPT1
XP2 ring2 ring1 ptail2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XP1
XN2 ring2 ring1 ntail2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as XN1
XNT2 ntail2 nstarve vss vss sg13_lv_nmos w=1.5u l=0.5u ng=5 ad=0.33p as=0.33p pd=4u ps=4u ; as XNT1
XH2 ring2 en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; forces ring2 low with en low

XPT3 ptail3 pstarve vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=5 ad=0.33p as=0.33p pd=4u ps=4u ; as XPT1
XP3 ring3 ring2 ptail3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XP1
XN3 ring3 ring2 ntail3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as XN1
XNT3 ntail3 nstarve vss vss sg13_lv_nmos w=1.5u l=0.5u ng=5 ad=0.33p as=0.33p pd=4u ps=4u ; as XNT1
XH3 ring3 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; forces ring3 high with en low

* output divider
* The NAND takes ring2, which the keeper drives rail to rail down to the stop.
* A starved stage in between would lose its swing there first. The NAND is
* built from short devices because a long one lost its swing at 420 MHz,
* the tt ceiling of the first cut, and the divider stopped.
XGPA buf2 ring2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum, light load on ring2
XGPB buf2 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; as XGPA
XGNA buf2 ring2 nand_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; twice XGPA for the two-high stack
XGNB nand_mid en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XGNA
Xdiv_clk div_clk buf2 vdd vss sg13g2_inv_1

* divide-by-two: a static master-slave flop of transmission gates that toggles
* on the rising edge of div_clk, held with div_q low while en is low. Every
* inner node carries its junctions and an estimated wire load (below), which
* the kit's flip-flop netlist lacks; with the kit's flop, whole-circuit runs at
* looser tolerances stopped at its clock edges (design note, simulation). The
* divider toggles at twice the clk ceiling, up to 320 MHz, and its stages drive
* one to three small gates.
XDCN dclk_b div_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives four transmission-gate gates, edge well under 100 ps
XDCP dclk_b div_clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; 1.5 times XDCN for even edges
XDTN dclk dclk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as XDCN
XDTP dclk dclk_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; as XDCP
XDRN dreset en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; reset, minimum: it is static
XDRP dreset en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum inverter
* master: passes div_qn while div_clk is low, holds while it is high
XM1N mst_a dclk_b div_qn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input gate, twice the feedback gate: it sets the node, the feedback only holds it
XM1P mst_a dclk div_qn vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; as XM1N
XMIN mst_b mst_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the slave gate
XMIP mst_b mst_a vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; as XMIN
XMFN mst_f mst_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; feedback keeper, minimum
XMFP mst_f mst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; feedback keeper, minimum
XM2N mst_a dclk mst_f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; closes the master loop while div_clk is high
XM2P mst_a dclk_b mst_f vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XM2N
* slave: passes mst_b while div_clk is high, holds through div_qn while it is low
XS1N slv_a dclk mst_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XM1N
XS1P slv_a dclk_b mst_b vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; as XS1N
XS2N slv_a dclk_b div_qn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; closes the slave loop while div_clk is low
XS2P slv_a dclk div_qn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XS2N
* div_q = NOR(slv_a, dreset): low while en is low, else the inverse of slv_a
XQP1 q_mid slv_a vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; two-high stack, twice XQN1
XQP2 div_q dreset q_mid vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; as XQP1
XQN1 div_q slv_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives the buffer and the inverter below
XQN2 div_q dreset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; reset pull-down
XQIN div_qn div_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; feeds the master input and the slave keeper
XQIP div_qn div_q vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; as XQIN
Xclk clk div_q vdd vss sg13g2_buf_2

* wire loads
Cw1 ring1 vss 1f ; local ring net
Cw2 ring2 vss 1f ; local ring net
Cw3 ring3 vss 1f ; local ring net
Cw7 nstarve vss 3f ; runs along the ring
Cw8 pstarve vss 3f ; runs along the ring
Cw9 lim_gate vss 2f ; local bias net
Cw10 clamp_gate vss 3f ; local bias net
Cw11 vctrl vss 20f ; leaves the block to the OTA
Cw12 en vss 5f ; spreads over the block
Cw13 nbias vss 20f ; comes from the bias block
Cw14 dclk vss 1f ; clock net along the flop
Cw15 dclk_b vss 1f ; clock net along the flop
Cw16 div_qn vss 1f ; runs back to the master input
Cw17 div_q vss 0.5f ; local
Cw18 mst_a vss 0.3f ; local
Cw19 mst_b vss 0.3f ; local
Cw20 slv_a vss 0.3f ; local
Cw21 en_b vss 2f ; reaches the enable switch, the starve hold and the ring
Cw22 buf2 vss 0.5f ; local
Cw23 div_clk vss 1f ; to the flop's clock inverter
.ends vco
