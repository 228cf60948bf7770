vastapline pd: supply and reference current of the macro in power-down
* Every enable low (as the sequencer holds them in OFF), the code at mid scale, the reference from
* the kit-PMOS source of benches/iref_src.inc on its own supply. The macro clamps the iref pin to vdd,
* so the source's copy carries only leakage (design review R9).
* i_pd_ua = |mean I(vdd pin)| + |mean I(iref pin)| + |mean I(high code lines)| + |mean I(low code
* lines)| over the last 10 ns of a 30 ns transient (idle currents from a transient, not from an
* operating point: a failed one would pass unnoticed). The code lines' sources (Vhi, Vlo) carry what
* the banks draw through their control lines (the fine units' junctions, the coarse drivers' gates),
* so the figure counts every supply of the analog blocks, each by its magnitude (design review R9).
* vreg_pd_v: the tank's DC in power-down, held low by treg's minimum load against the pass device's
* leakage (a vreg left near vdd would start the next wake-up over the devices' rating).
.include $ROOT/circuits/vastapline.spice
.include $ROOT/benches/divload.inc
.include $ROOT/benches/iref_src.inc
Vdd vdd 0 {vdd}
Vrs vrsup 0 {vdd}
Xref irefx vrsup iref_src
Viref irefx iref 0
Voff offs 0 0
Rbe offs bias_en 200
Rce offs core_en 200
Rbu offs buf_en 200
Rde offs det_en 200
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
Vld vld 0 {vdd}
Xload outp outn vld 0 divload
.control
set num_threads=1
tran 10p 30n
meas tran ivdd avg i(Vdd) from=20n to=30n
meas tran iiref avg i(Viref) from=20n to=30n
meas tran ihi avg i(Vhi) from=20n to=30n
meas tran vreg_pd avg v(xdut.vreg) from=20n to=30n
meas tran ilo avg i(Vlo) from=20n to=30n
let ipd = (abs(ivdd) + abs(iiref) + abs(ihi) + abs(ilo)) * 1e6
let icode_ua = (abs(ihi) + abs(ilo)) * 1e6
let ivdd_ua = abs(ivdd) * 1e6
let iiref_ua = abs(iiref) * 1e6
echo "i_pd_ua = $&ipd"
echo "i_vdd_ua = $&ivdd_ua"
echo "i_iref_ua = $&iiref_ua"
echo "i_code_ua = $&icode_ua"
echo "vreg_pd_v = $&vreg_pd"
rusage all
.endc
.end
