* cbank: coarse bank of vastapline, 7 binary bits of switched MOS capacitors at the line's open end.
*
* Unit (also the fine bank's unit): two sg13_lv_nmos capacitors, 0.4u/0.3u, gates to op and on,
* source and drain joined on the bit's control node (a virtual ground for the differential mode).
* A 0.3u/0.3u unit (node low: Vgs = vreg = 0.85 V, inversion, 1.23 fF per side; node at vreg: Vgs = 0,
* 0.45 fF per side; AC at 10 GHz, tt) gave the architecture's 0.39 fF differential step, but its
* range (9.4% from the lowest to the highest code) could not hold 10.0-10.6 GHz across the corners,
* which move the band by about +-2% (table bench at slow and fast): 0.4 um widens the step and the
* range by a third. L = 0.3 um trades the overlap share (off capacitance) against the channel's series
* resistance. Bit k is 2^k unit fingers (w = 2^k x 0.4u, ng = 2^k).
* Control: c[k] high -> the bit's node is pulled low by its inverter -> the bit's capacitors ON
* (lower frequency). The frequency code counts the other way: c[k] = NOT coarse[k].
* The inverters run on vreg, so the off bits' node sits at the tank's own DC (design review R1).
.subckt cbank op on c0 c1 c2 c3 c4 c5 c6 vreg vss
* bit 0: 1 unit
XP0 s0 op s0 vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ad=0.152p pd=1.56u as=0.152p ps=1.56u
XN0 s0 on s0 vss sg13_lv_nmos w=0.4u l=0.3u ng=1 ad=0.152p pd=1.56u as=0.152p ps=1.56u
* bit 1: 2 units
XP1 s1 op s1 vss sg13_lv_nmos w=0.8u l=0.3u ng=2 ad=0.152p pd=1.56u as=0.304p ps=3.12u
XN1 s1 on s1 vss sg13_lv_nmos w=0.8u l=0.3u ng=2 ad=0.152p pd=1.56u as=0.304p ps=3.12u
* bit 2: 4 units
XP2 s2 op s2 vss sg13_lv_nmos w=1.6u l=0.3u ng=4 ad=0.304p pd=3.12u as=0.456p ps=4.68u
XN2 s2 on s2 vss sg13_lv_nmos w=1.6u l=0.3u ng=4 ad=0.304p pd=3.12u as=0.456p ps=4.68u
* bit 3: 8 units
XP3 s3 op s3 vss sg13_lv_nmos w=3.2u l=0.3u ng=8 ad=0.608p pd=6.24u as=0.76p ps=7.8u
XN3 s3 on s3 vss sg13_lv_nmos w=3.2u l=0.3u ng=8 ad=0.608p pd=6.24u as=0.76p ps=7.8u
* bit 4: 16 units
XP4 s4 op s4 vss sg13_lv_nmos w=6.4u l=0.3u ng=16 ad=1.22p pd=12.5u as=1.37p ps=14u
XN4 s4 on s4 vss sg13_lv_nmos w=6.4u l=0.3u ng=16 ad=1.22p pd=12.5u as=1.37p ps=14u
* bit 5: 32 units
XP5 s5 op s5 vss sg13_lv_nmos w=12.8u l=0.3u ng=32 ad=2.43p pd=25u as=2.58p ps=26.5u
XN5 s5 on s5 vss sg13_lv_nmos w=12.8u l=0.3u ng=32 ad=2.43p pd=25u as=2.58p ps=26.5u
* bit 6: 64 units
XP6 s6 op s6 vss sg13_lv_nmos w=25.6u l=0.3u ng=64 ad=4.86p pd=49.9u as=5.02p ps=51.5u
XN6 s6 on s6 vss sg13_lv_nmos w=25.6u l=0.3u ng=64 ad=4.86p pd=49.9u as=5.02p ps=51.5u
* Drivers on vreg. The node carries only the common-mode (even-harmonic) current of its capacitors,
* yet the on bits' capacitance depends on the NMOS's on-resistance there, and that on the code line's
* high level, the supply: with NMOS at 0.3u (bits 0-2), 1u (3-4) and 2u (5-6) the code lines alone
* pushed the lowest code by +68 MHz/V at slow (push_lo with every other block's supply held; +43
* MHz/V with the NMOS four times wider, the other part coming from the fine bank's kit-buffer lines).
* NMOS 1.2u (ng 2), 4u (ng 4), 8u (ng 8); PMOS (off bits' node at vreg, where nothing depends on
* vdd) at 0.6u, 2u, 4u, with the NMOS's finger count.
XDN0 s0 c0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p pd=1.88u as=0.408p ps=3.76u
XDP0 s0 c0 vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=2 ad=0.102p pd=1.28u as=0.204p ps=2.56u
XDN1 s1 c1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p pd=1.88u as=0.408p ps=3.76u
XDP1 s1 c1 vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=2 ad=0.102p pd=1.28u as=0.204p ps=2.56u
XDN2 s2 c2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ad=0.204p pd=1.88u as=0.408p ps=3.76u
XDP2 s2 c2 vreg vreg sg13_lv_pmos w=0.6u l=0.13u ng=2 ad=0.102p pd=1.28u as=0.204p ps=2.56u
XDN3 s3 c3 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p pd=5.36u as=1.02p ps=8.04u
XDP3 s3 c3 vreg vreg sg13_lv_pmos w=2u l=0.13u ng=4 ad=0.34p pd=3.36u as=0.51p ps=5.04u
XDN4 s4 c4 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p pd=5.36u as=1.02p ps=8.04u
XDP4 s4 c4 vreg vreg sg13_lv_pmos w=2u l=0.13u ng=4 ad=0.34p pd=3.36u as=0.51p ps=5.04u
XDN5 s5 c5 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p pd=10.7u as=1.7p ps=13.4u
XDP5 s5 c5 vreg vreg sg13_lv_pmos w=4u l=0.13u ng=8 ad=0.68p pd=6.72u as=0.85p ps=8.4u
XDN6 s6 c6 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.36p pd=10.7u as=1.7p ps=13.4u
XDP6 s6 c6 vreg vreg sg13_lv_pmos w=4u l=0.13u ng=8 ad=0.68p pd=6.72u as=0.85p ps=8.4u
.ends cbank
