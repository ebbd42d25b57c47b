* comp: the compensation parts at the corner, the capacitance on vctrl and the divider tap, for model/loop.py
.include ../spice/bias.spice
.include ../spice/ota.spice
.include ../spice/vco.spice
.include ../spice/fb_divider.spice
.include ../spice/soft_start.spice

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* compensation parts as in spice/make_top.py (tests/test_loop.py holds them equal)
Vrz rz_top 0 0.1
XRcomp rz_top rz_bottom 0 rppd w=0.5u l=21.5u b=3
Vrz_probe rz_bottom 0 0
Vcc cc_top 0 dc 0 ac 0
XCcomp cc_top 0 cap_cmim w=63.2u l=63.2u

* vctrl node: the OTA's output, the VCO's input and the top level's 20 fF of wire,
* with the OTA's inputs at vref, at the levels of the ota_ac bench
* The VCO is parked (en low): with en high its operating point is the ring's
* balance point, which Newton missed at some corners, and at tt the two read
* within 15 fF of each other.
Xbias nbias vdd 0 bias
Vref ref 0 {vref}
Xota ref ref vctrl nbias vdd 0 ota
Xvco vctrl 0 clk nbias vdd 0 vco
Cvctrl vctrl 0 20f
Cclk clk 0 40f
Vac vctrl_src 0 dc 0.65 ac 0
Vac_probe vctrl_src vctrl 0

* divider tap at code 8, with what hangs on vfb in the top level: the OTA's
* input (its output held), the soft start once done, and 10 fF of wire
Vd_out d_out 0 dc 2.0 ac 0
Vd_fb d_fb 0 dc 0.8 ac 0
Vd_probe d_fb d_vfb 0
Xdivider d_out d_vfb 0 0 0 vdd vdd 0 fb_divider
Xota_tap d_vfb ref ota_tap_out nbias vdd 0 ota
Vota_tap_out ota_tap_out 0 0.8
Xsoft vdd d_vfb vdd 0 soft_start
Cvfb d_vfb 0 10f

.control
set num_threads=1
op
let rz_kohm = 1e-4 / i(Vrz_probe)
echo "rz_kohm = $&rz_kohm"

* One source at a time drives the AC runs.
alter @Vcc[acmag] = 1
ac lin 1 100k 100k
let cc_pf = -imag(i(Vcc)) / (2 * pi * 100k) * 1e12
echo "cc_pf = $&cc_pf"
alter @Vcc[acmag] = 0

* Only the imaginary part is taken: the real part is the OTA's output and the
* VCO clamp's conductance, which the model takes from the ota_dc bench. Where
* the OTA's boost is on it pulls the reading down, even below zero, because the
* boost answers vctrl through the mirror's delay.
alter @Vac[acmag] = 1
set levels = ( 0.55 0.65 0.75 0.85 0.95 1.05 1.15 )
set names = ( _0v55 _0v65 _0v75 _0v85 _0v95 _1v05 _1v15 )
set kk = 1
foreach level $levels
  alter Vac dc = $level
  ac lin 1 1meg 1meg
  let vctrl_pf = imag(i(Vac_probe)) / (2 * pi * 1e6) * 1e12
  echo "vctrl_pf_at$names[$kk] = $&vctrl_pf"
  let kn = $kk + 1
  set kk = "$&kn"
end
alter @Vac[acmag] = 0

* tap: vout driven with vfb held gives Gu + s Cff into vfb; vfb driven with
* vout held gives Gu + Gl + s (Cff + Ctap)
alter @Vd_out[acmag] = 1
ac lin 1 1meg 1meg
let y_upper = i(Vd_probe)
let upper_us = -real(y_upper) * 1e6
let feedforward_pf = -imag(y_upper) / (2 * pi * 1e6) * 1e12
echo "upper_us = $&upper_us"
echo "feedforward_pf = $&feedforward_pf"
alter @Vd_out[acmag] = 0
alter @Vd_fb[acmag] = 1
ac lin 1 1meg 1meg
let y_tap = i(Vd_probe)
let tap_us = real(y_tap) * 1e6
let tap_pf = imag(y_tap) / (2 * pi * 1e6) * 1e12
echo "tap_us = $&tap_us"
echo "tap_pf = $&tap_pf"
.endc
.end
