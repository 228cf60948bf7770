#!/usr/bin/env python3
"""The agree bench: model against transistors at sixteen codes, at one corner.

A command bench (signoff runs it once per corner, from the project's root, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_DIR). It
  1. simulates the blocks and builds the model's code table (model/dco.py, as the table bench does);
  2. runs one transient of the whole macro (model/tran.py) through sixteen codes: both ends, top
     codes, and fine 0 and 63 at a low and a high coarse code, in the order of their coarse code so
     that each change asks little of the amplitude loop; the codes reach the banks through the code
     row's registers (d_cosim) at rising edges of the 100 MHz reference, the first at 1 ns, so the
     first code holds until START_NS (start-up and the loop's settling), each next one HOLD_NS, both
     whole clock periods, and each frequency is fitted over the last MEASURE_NS of its hold;
  3. compares them.
Figures:
  err_max_pct        largest |f_tran - f_model| / f_model over the sixteen codes
  tran_f_lo_ghz      transistor frequency at the lowest code (every capacitor on)
  tran_f_hi_ghz      transistor frequency at the highest code (every capacitor off)
  fine_span_err_pct  largest |span_tran - span_model| / span_model of the fine span f(C,63) - f(C,0)
                     at the low and the high coarse code (design review R11)
  tap_cm_ratio       largest common-mode over differential amplitude at the carrier at the fine-bank
                     tap over the sixteen codes (model/tran.py, tap_balance): the tank's balance. A
                     fine bank on one side of the line (its two terminals on one tap line) keeps most
                     of its fine span (21.9 / 28.5 MHz at coarse 16 / 112 against 21.0 / 26.0, private
                     agree run at tt) but gives 0.009-0.023 here, against 0.0001-0.0002 balanced
A dead or reversed fine bank in the macro shows as a fine_span_err_pct of 100% or more (a span of
zero or of the other sign), which the fine_span_agreement row (at most 5%) fails; the bench itself
prints its figures whatever they are. (It stopped with no figures where the spans differed by more
than 10%, and so gave no figures at all while the model's span was 11-24% off.)
"""
import os
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, tran  # noqa: E402
from model.dco import Blocks  # noqa: E402

LOW_C, HIGH_C = 16, 112
CODES = [(0, 0), (0, 63), (LOW_C, 0), (LOW_C, 63), (32, 32), (48, 10), (64, 32), (80, 50), (96, 20),
         (104, 40), (HIGH_C, 0), (HIGH_C, 63), (120, 32), (126, 63), (127, 0), (127, 63)]
# Holds are whole periods of the 100 MHz reference that loads the code row (model/tran.py). With
# the lines from ideal-edge sources these were 20 / 6 / 2.5 ns: the first code's window then read
# within 0.1 MHz of its value at 20 ns from ~14 ns on, and 4.7 MHz high at 11 ns (agree at tt), so
# the first code holds two periods after its edge at 1 ns, and each next one one period (the
# shortest), 7.5 ns of re-settling before its window where 6 ns gave 3.5. At tt each window now
# reads within 0.11 MHz of the same fit 1 ns earlier (the first code; the median over the sixteen
# 0.004 MHz), where the 6 ns holds moved up to 1.15 MHz (code (64, 32)).
START_NS = 21.0     # start-up and the loop's settling before the first code's window: 1 ns + 2 periods
HOLD_NS = 10.0      # each code's time, one clock period: the loop re-settles, then the window
MEASURE_NS = 2.5    # the fit window: the last 2.5 ns of each hold
STEP_PS = 2.9193    # pinned step (trapezoidal), as push_lo and push_hi: not a divisor of the code edges; the
                    # trapezoidal error (~0.3% at 10.5 GHz) is corrected (model/meas.py). Against 1.9462 ps
                    # the corrected frequencies read 0.004% (lowest code) to 0.045% (highest) higher, the
                    # model's agreement 0.085% against 0.079 at tt, in 233 against 299 CPU-seconds (private
                    # runs before the code row drove the lines)


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    blocks = Blocks.simulate(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd,
                             float(env["SIGNOFF_TEMP"]))
    table, amp, cur = blocks.table(with_amplitude=True)
    text = tran.deck("vastapline agree: the whole macro through sixteen codes", env["SIGNOFF_HEADER"],
                     env["SIGNOFF_NETLIST"], vdd, CODES, START_NS, HOLD_NS, STEP_PS, "agree.dat",
                     tap_out="agree_tap.dat")
    tran.run(folder, "agree", text)
    got = tran.frequencies(folder / "agree.dat", CODES, START_NS, HOLD_NS, MEASURE_NS)
    f_tran = {code: got[code][0] for code in CODES}
    amp_tran = {code: got[code][1] for code in CODES}
    errors = {code: abs(f_tran[code] - table[code]) / table[code] * 100 for code in CODES}
    # the per-code record, as comment lines (not figures)
    for code in CODES:
        print(f"# code {code}: tran {f_tran[code] / 1e9:.5f} GHz, model {table[code] / 1e9:.5f} GHz, "
              f"error {errors[code]:.3f} %, model amplitude {amp[code]:.3f} V, model boost {cur[code] * 1e6:.0f} uA, "
              f"tran amplitude {amp_tran[code]:.3f} V (differential peak)")
    span_err = []
    for c in (LOW_C, HIGH_C):
        span_t = f_tran[(c, 63)] - f_tran[(c, 0)]
        span_m = table[c, 63] - table[c, 0]
        print(f"# fine span at coarse {c}: transistors {span_t / 1e6:.3f} MHz, model {span_m / 1e6:.3f} MHz")
        span_err.append(abs((span_t - span_m) / span_m) * 100)
    print(f"err_max_pct = {max(errors.values()):.4f}")
    print(f"tran_f_lo_ghz = {f_tran[(0, 0)] / 1e9:.5f}")
    print(f"tran_f_hi_ghz = {f_tran[(127, 63)] / 1e9:.5f}")
    print(f"fine_span_err_pct = {max(span_err):.3f}")
    balance = tran.tap_balance(folder / "agree.dat", folder / "agree_tap.dat", CODES, START_NS, HOLD_NS, MEASURE_NS)
    worst = max(balance, key=balance.get)
    print(f"# tap common mode: largest at code {worst}, smallest {min(balance.values()):.5f}")
    print(f"tap_cm_ratio = {balance[worst]:.5f}")


if __name__ == "__main__":
    bench.run("agree", main)
