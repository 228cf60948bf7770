* divload: the input load of the divider that the buffer drives, for benches only.
* A CML latch's clock pair of kit transistors: sg13_lv_nmos W/L = 8u/0.13u each (a 10 GHz
* divide-by-2 clock pair for ~1.2 mA), drains to rppd loads (w=1u l=1.5u, ~400 ohm) on vdd,
* sources on an rppd tail (w=2u l=2.2u, ~300 ohm) to vss: the simplest kit-device tail; it
* carries ~1 mA with the gates at the buffer's output common mode (~1.0 V at tt).
* Plus 10 fF of wiring per side (cap_cmim 2.5u x 2.5u = 9.8 fF at tt).
.subckt divload inp inn vdd vss
xcp dn inp ts vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.5p ad=1.2p ps=12u pd=9.6u
xcn dp inn ts vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.5p ad=1.2p ps=12u pd=9.6u
xrp vdd dp vss rppd w=1u l=1.5u
xrn vdd dn vss rppd w=1u l=1.5u
xrt ts vss vss rppd w=2u l=2.2u
xwp inp vss cap_cmim w=2.5u l=2.5u
xwn inn vss cap_cmim w=2.5u l=2.5u
.ends divload
