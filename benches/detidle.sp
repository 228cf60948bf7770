vastapline detidle: the detector must stay low with the core off (design review R3)
* The whole macro with bias, buffer and detector enabled and the core disabled: the tank has no
* swing, so the buffer's outputs sit at vdd - I*R/2 (buffer on) or at vdd (buffer off), and det must
* stay low throughout. Sequence (enables from ideal sources with 100 ps edges through 200 ohm, the
* way logic drives them): bias_en at 2 ns; buf_en at 7 ns; det_en at 12 ns (the sequencer's order,
* core step skipped); then, as a stress beyond the sequencer's order, buf_en falls at 25 ns (outputs
* rise to vdd with det enabled) and rises again at 32 ns (outputs fall back to the common mode).
* The run ends at 45 ns.
* Figures: det_max_v   = highest v(det) from det_en rising (12.05 ns) to the end
*          det_max_frac = det_max_v / vdd
* Integration: gear (no oscillator runs in this deck, so gear's numerical damping costs nothing, and
* it avoids trapezoidal ringing on the enable edges and the kit's 'timestep too small' stops).
.include $ROOT/circuits/vastapline.spice
.include $ROOT/benches/divload.inc
.include $ROOT/benches/iref_src.inc
Vdd vdd 0 {vdd}
Vrs vrsup 0 {vdd}
Xref irefx vrsup iref_src
Viref irefx iref 0
Vbe sbe 0 PWL(0 0 2n 0 2.1n {vdd})
Rbe sbe bias_en 200
Vce sce 0 0
Rce sce core_en 200
Vbu sbu 0 PWL(0 0 7n 0 7.1n {vdd} 25n {vdd} 25.1n 0 32n 0 32.1n {vdd})
Rbu sbu buf_en 200
Vde sde 0 PWL(0 0 12n 0 12.1n {vdd})
Rde sde det_en 200
* code lines at mid scale (coarse 64, fine 32) from logic levels through 200 ohm
Vhi hi 0 {vdd}
Vlo lo 0 0
Rc0 hi c0 200
Rc1 hi c1 200
Rc2 hi c2 200
Rc3 hi c3 200
Rc4 hi c4 200
Rc5 hi c5 200
Rc6 lo c6 200
Rf0 hi f0 200
Rf1 hi f1 200
Rf2 hi f2 200
Rf3 hi f3 200
Rf4 hi f4 200
Rf5 hi f5 200
Rf6 hi f6 200
Rf7 hi f7 200
Rf8 hi f8 200
Rf9 hi f9 200
Rf10 hi f10 200
Rf11 hi f11 200
Rf12 hi f12 200
Rf13 hi f13 200
Rf14 hi f14 200
Rf15 hi f15 200
Rf16 hi f16 200
Rf17 hi f17 200
Rf18 hi f18 200
Rf19 hi f19 200
Rf20 hi f20 200
Rf21 hi f21 200
Rf22 hi f22 200
Rf23 hi f23 200
Rf24 hi f24 200
Rf25 hi f25 200
Rf26 hi f26 200
Rf27 hi f27 200
Rf28 hi f28 200
Rf29 hi f29 200
Rf30 hi f30 200
Rf31 hi f31 200
Rf32 lo f32 200
Rf33 lo f33 200
Rf34 lo f34 200
Rf35 lo f35 200
Rf36 lo f36 200
Rf37 lo f37 200
Rf38 lo f38 200
Rf39 lo f39 200
Rf40 lo f40 200
Rf41 lo f41 200
Rf42 lo f42 200
Rf43 lo f43 200
Rf44 lo f44 200
Rf45 lo f45 200
Rf46 lo f46 200
Rf47 lo f47 200
Rf48 lo f48 200
Rf49 lo f49 200
Rf50 lo f50 200
Rf51 lo f51 200
Rf52 lo f52 200
Rf53 lo f53 200
Rf54 lo f54 200
Rf55 lo f55 200
Rf56 lo f56 200
Rf57 lo f57 200
Rf58 lo f58 200
Rf59 lo f59 200
Rf60 lo f60 200
Rf61 lo f61 200
Rf62 lo f62 200
Xdut vdd 0 iref bias_en core_en buf_en det_en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 outp outn det vastapline
* the divider's input load on the buffer outputs, on its own supply
Vld vld 0 {vdd}
Xload outp outn vld 0 divload
* the synchroniser's input on det: a kit inverter
Xsync detb det vdd 0 sg13g2_inv_1
.options method=gear
.control
set num_threads=1
tran 10p 45n
meas tran det_max max v(det) from=12.05n to=45n
meas tran vdd_v avg v(vdd) from=12.05n to=45n
meas tran outp_on avg v(outp) from=20n to=24n
meas tran outp_off avg v(outp) from=29n to=31n
let det_max_v = det_max
let det_max_frac = det_max / vdd_v
echo "det_max_v = $&det_max_v"
echo "det_max_frac = $&det_max_frac"
* CPU: ngspice 45 prints nothing for "rusage totaltime"; "rusage all" prints the analysis time
rusage all
.endc
.end
