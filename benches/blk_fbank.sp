vastapline blk_fbank: the 63 unit steps of the fine bank alone at 10 GHz
* The bank as signoff hands it (the extracted layout in signoff/fbank.toml), tp and tn held at 0.80 V
* (the tank's DC at tt in the plan) through 1 Mohm each (1 uS, against ~3 mS of the bank at 10 GHz).
* A differential AC current of 1 A into tp (out of tn) gives the differential impedance;
* C = Im(1 / Z) / (2 pi f) at 10 GHz, one operating point and one AC point per code. The fine code F
* sets f[j] = vdd for j < F (unit j off), else 0 (unit j on), as the code logic drives the lines;
* the loop raises F from 0 to 63 one line at a time (alter), and unit j's step is C(j) - C(j + 1).
* Under mismatch each unit's two devices draw their own parameters (one sample per run).
* Each analysis opens a new plot, so the loop keeps its state in variables (set), not vectors; the
* running min and max are arithmetic ((a + b -+ |a - b|) / 2): an if on a vector of the AC plot did
* not fire in ngspice 45 here.
* Figures (differential, fF): step_min_ff, step_max_ff, step_mean_ff over the 63 steps;
* span_ff = C(0) - C(63); c_on_ff = C(0), every unit on.
Vdd vdd 0 {vdd}
Vt vt 0 0.8
Rbp tp vt 1meg
Rbn tn vt 1meg
Idrv tn tp dc 0 ac 1
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0
Vf5 f5 0 0
Vf6 f6 0 0
Vf7 f7 0 0
Vf8 f8 0 0
Vf9 f9 0 0
Vf10 f10 0 0
Vf11 f11 0 0
Vf12 f12 0 0
Vf13 f13 0 0
Vf14 f14 0 0
Vf15 f15 0 0
Vf16 f16 0 0
Vf17 f17 0 0
Vf18 f18 0 0
Vf19 f19 0 0
Vf20 f20 0 0
Vf21 f21 0 0
Vf22 f22 0 0
Vf23 f23 0 0
Vf24 f24 0 0
Vf25 f25 0 0
Vf26 f26 0 0
Vf27 f27 0 0
Vf28 f28 0 0
Vf29 f29 0 0
Vf30 f30 0 0
Vf31 f31 0 0
Vf32 f32 0 0
Vf33 f33 0 0
Vf34 f34 0 0
Vf35 f35 0 0
Vf36 f36 0 0
Vf37 f37 0 0
Vf38 f38 0 0
Vf39 f39 0 0
Vf40 f40 0 0
Vf41 f41 0 0
Vf42 f42 0 0
Vf43 f43 0 0
Vf44 f44 0 0
Vf45 f45 0 0
Vf46 f46 0 0
Vf47 f47 0 0
Vf48 f48 0 0
Vf49 f49 0 0
Vf50 f50 0 0
Vf51 f51 0 0
Vf52 f52 0 0
Vf53 f53 0 0
Vf54 f54 0 0
Vf55 f55 0 0
Vf56 f56 0 0
Vf57 f57 0 0
Vf58 f58 0 0
Vf59 f59 0 0
Vf60 f60 0 0
Vf61 f61 0 0
Vf62 f62 0 0

Xdut tp tn f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 0 fbank

.control
set num_threads=1
op
let vv = v(vdd)
set vhi = $&vv
ac lin 1 10e9 10e9
let cx = imag(1 / (v(tp) - v(tn))) / (2 * pi * frequency) * 1e15
set cfirst = $&cx
set cprev = $&cx
set smin = 1e9
set smax = -1e9
set kk = 0
repeat 63
  alter vf$kk dc = $vhi
  ac lin 1 10e9 10e9
  let cx = imag(1 / (v(tp) - v(tn))) / (2 * pi * frequency) * 1e15
  let st = $cprev - cx
  let mn = (st + $smin - abs(st - $smin)) / 2
  let mx = (st + $smax + abs(st - $smax)) / 2
  set smin = $&mn
  set smax = $&mx
  set cprev = $&cx
  let kn = $kk + 1
  set kk = $&kn
end
let span = $cfirst - $cprev
let mean = span / 63
let smin = $smin
let smax = $smax
let con = $cfirst
echo "step_min_ff = $&smin"
echo "step_max_ff = $&smax"
echo "step_mean_ff = $&mean"
echo "span_ff = $&span"
echo "c_on_ff = $&con"
rusage all
.endc
.end
