vastapline push_hi: supply pushing at the highest code: coarse 127, fine 63 (every capacitor off)
* Coarse lines c[k] high = bit on; fine lines f[j] low = unit on. Body and method: push_body.inc.
.param clev=0 flev={vdd} tstep=20n
.include $ROOT/benches/push_body.inc
.end
