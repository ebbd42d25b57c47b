* bias: rhigh into a long NMOS diode, mirrored by the OTA tail and the VCO

.subckt bias nbias vdd vss

* A long, narrow diode runs in strong inversion near its zero-TC point, so its
* gate voltage rises with current and takes up most of the rhigh and supply
* spread (about 2.3 to 4.8 uA over the corners).
XR1 vdd nbias vss rhigh w=0.5u l=50u
XM1 nbias nbias vss vss sg13_lv_nmos w=1u l=12u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends bias
