vastapline blk_cbank: differential capacitance of the coarse bank alone at 10 GHz, its LSB and its carry step
* The bank as signoff hands it (the extracted layout in signoff/cbank.toml), drivers on vreg from a
* 0.80 V source (the tank's DC at tt in the plan), op and on held at vreg through 1 Mohm each (the
* line's DC path; 1 Mohm is 1 uS against ~3 mS of the bank at 10 GHz). A differential AC current of
* 1 A into op (out of on) gives the differential impedance; C = Im(1 / Z) / (2 pi f) at 10 GHz, one
* operating point and one AC point per code. Code k switches bit k on (c_k high, its node low, its
* capacitors in inversion); each c_k is 0 or vdd, as the code logic drives it.
* Figures (differential, fF):
*   c_off_ff    every bit off (code 0)
*   lsb_ff      C(1) - C(0)
*   msb_ff      C(64) - C(0)
*   range_ff    C(127) - C(0)
*   msb_ratio   msb_ff / lsb_ff (64 for exact binary weights)
*   carry_step_lsb  (C(64) - C(63)) / lsb_ff: the largest code step, at the MSB carry, in LSBs
Vreg vreg 0 0.8
Rbp op vreg 1meg
Rbn on vreg 1meg
Idrv on op dc 0 ac 1
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
Vc0 c0 0 {b0 * vdd}
Vc1 c1 0 {b1 * vdd}
Vc2 c2 0 {b2 * vdd}
Vc3 c3 0 {b3 * vdd}
Vc4 c4 0 {b4 * vdd}
Vc5 c5 0 {b5 * vdd}
Vc6 c6 0 {b6 * vdd}
Xdut op on c0 c1 c2 c3 c4 c5 c6 vreg 0 cbank

.control
set num_threads=1
* code 0
ac lin 1 10e9 10e9
let cx = imag(1 / (v(op) - v(on))) / (2 * pi * frequency) * 1e15
set cap0 = $&cx
* code 1 (bit 0)
alterparam b0=1
reset
ac lin 1 10e9 10e9
let cx = imag(1 / (v(op) - v(on))) / (2 * pi * frequency) * 1e15
set cap1 = $&cx
* code 63 (bits 0-5)
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
ac lin 1 10e9 10e9
let cx = imag(1 / (v(op) - v(on))) / (2 * pi * frequency) * 1e15
set cap63 = $&cx
* code 127 (every bit)
alterparam b6=1
reset
ac lin 1 10e9 10e9
let cx = imag(1 / (v(op) - v(on))) / (2 * pi * frequency) * 1e15
set cap127 = $&cx
* code 64 (bit 6 alone)
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam b5=0
reset
ac lin 1 10e9 10e9
let cx = imag(1 / (v(op) - v(on))) / (2 * pi * frequency) * 1e15
set cap64 = $&cx
let c0 = $cap0
let lsb = $cap1 - $cap0
let msb = $cap64 - $cap0
let rng = $cap127 - $cap0
let ratio = msb / lsb
let carry = ($cap64 - $cap63) / lsb
echo "c_off_ff = $&c0"
echo "lsb_ff = $&lsb"
echo "msb_ff = $&msb"
echo "range_ff = $&rng"
echo "msb_ratio = $&ratio"
echo "carry_step_lsb = $&carry"
rusage all
.endc
.end
