vastapline push_lo: supply pushing at the lowest code: coarse 0, fine 0 (every capacitor on)
* Coarse lines c[k] high = bit on; fine lines f[j] low = unit on. Body and method: push_body.inc.
.param clev={vdd} flev=0 tstep=20n
.include $ROOT/benches/push_body.inc
.end
