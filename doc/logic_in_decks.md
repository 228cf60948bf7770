# The macro's logic in the analog decks

The sequencer (rtl/vastapline_seq.sv) and the frequency-code row (rtl/vastapline_code.sv) run
together in the analog decks as rtl/vastapline_logic.sv, through one d_cosim instance
(benches/logic_cosim.inc, built by `make cosim` from tb/vastapline_logic_cosim.sv). Where they act:

| deck | sequencer | code row |
|---|---|---|
| wake (benches/wake.sp) | drives the four enables from en and det | drives the 70 bank lines: reset code coarse 64 / fine 32, code inputs held there through 200 ohm, reloaded at every edge |
| agree, fine sweep (model/tran.py) | in OFF (en low), its outputs left unloaded; det is the macro's | loads each code at a rising edge of the 100 MHz reference; the lines change ~0.3 ns later |
| cosim (tb/cosim_check.sp) | wake-up timeline | reset code, then two codes that flip all 70 lines |
| push_lo, push_hi, alcstep, pd, detidle, startup, treg | not in the deck | lines from fixed levels (push: through kit buffers on the stepped supply) |

Each of the 76 outputs is driven by its own sg13g2_inv_1 on vdd/vss from the register's inverted
output. The wake bench and the code-list transient read the code back from the 70 lines (each taken
at vdd/2) and give no figure unless every window holds its code at the rails.

## Figures before and after, at tt

"Before" is the branch at commit 0a9dfc3 (bank lines from ideal-edge sources through 200 ohm,
agree at 20 / 6 / 2.5 ns); "after" is this revision (lines from the code row's registers and kit
inverters, agree at 21 / 10 / 2.5 ns, whole clock periods). Both are `signoff sim` runs of one
bench at one corner on this machine, 8 cores shared with other runs; cpu_s is the bench's own
figure (the script and its simulators), analysis is ngspice's "Total analysis time" of the main
transient.

| wake, tt | before | after |
|---|---|---|
| f_mid_ghz | 10.26812 | 10.26746 |
| f_mid_read_ghz, trap_correction_mhz | 10.25669, 11.432 | 10.25608, 11.384 |
| out_swing_mvppd, tank_swing_mvppd | 584.6, 908.6 | 584.3, 908.1 |
| ready_ns, ready_margin_ns, swing90_ns | 80.12, 9.43, 70.70 | 80.09, 9.39, 70.70 |
| power_mw | 6.023 | 6.022 |
| inrush_peak_ma, inrush_charge_nc | 24.99, 0.413 | 24.99, 0.413 |
| device_v_max | 1.2496 | 1.2456 |
| tailg, buf_tg, nb_det settle (ns) | 1.30, 1.90, 0.00 | 1.30, 1.90, 0.00 |
| core_noise_pa_rthz, seed_sigma_ua, step_max_ps | 14.216, 2.2699, 1.946 | 14.216, 2.2699, 1.946 |
| cpu_s; analysis s | 373.3; 387.3 | 464.4; 462.1 |
| time points; Newton iterations | 73,924; 201,274 | 74,051; 206,304 |

| agree, tt | before | after |
|---|---|---|
| err_max_pct | 1.2518 | 1.2678 |
| tran_f_lo_ghz | 9.75991 | 9.75958 |
| tran_f_hi_ghz | 10.83109 | 10.82933 |
| fine_span_err_pct | 12.309 | 6.302 |
| fine span at coarse 16, 112 (MHz; model 22.381, 29.596) | 21.040, 25.953 | 21.354, 27.731 |
| cpu_s; analysis s | 304.2; 278.7 | 649.2; 622.9 |
| time points; Newton iterations | 57,208; 179,190 | 88,410; 272,967 |

The fine span at coarse 112 grew by 1.8 MHz. Private runs of the agree deck at coarse 112 alone
(21 ns, each fine code held from the start) gave 27.76 MHz with the lines from the kit inverters and
26.32 MHz with the same deck's lines through 200 ohm from ideal levels: ~1.4 MHz of the change is
the drivers' output impedance (f(112, 0) 2.4 MHz and f(112, 63) 1.0 MHz lower with the inverters),
the rest the longer holds (each window now reads within 0.11 MHz of the same fit 1 ns earlier,
where the 6 ns holds moved up to 1.15 MHz). Not isolated further.

## Slow and fast (after only; the CI run of commit 6fc1426 in brackets, from the README)

| wake | slow | fast |
|---|---|---|
| f_mid_ghz | 10.33583 (10.337) | 10.17841 (10.179) |
| out_swing_mvppd | 636.6 (636) | 500.5 (501) |
| ready_ns, ready_margin_ns | 90.13, 8.37 (90.2, 8.3) | 70.06, 10.63 (70.1, 10.5) |
| power_mw | 4.680 (4.69) | 7.420 (7.43) |
| inrush_peak_ma, inrush_charge_nc | 27.48, 0.523 | 23.00, 0.312 |
| device_v_max | 1.1375 (1.137) | 1.3557 (1.363), between vdd and xdut.xdet.co |
| tailg, buf_tg settle (ns) | 2.03, 2.98 (2.0, 3.0) | 1.16, 1.69 (1.2, 1.7) |
| cpu_s; analysis s | 439.7; 437.1 | 473.6; 482.9 |

| agree | slow | fast |
|---|---|---|
| err_max_pct | 1.1467 (1.12) | 1.3113 (1.30) |
| tran_f_lo_ghz | 9.82466 (9.825) | 9.67445 (9.674) |
| tran_f_hi_ghz | 10.91357 (10.916) | 10.73353 (10.735) |
| fine_span_err_pct | 4.284 (11.0) | 7.712 (11.3) |
| fine span at coarse 16, 112 (MHz) | 21.358, 28.240 (model 22.314, 29.316) | 21.366, 27.498 (model 22.456, 29.797) |
| cpu_s; analysis s | 609.0; 583.4 | 633.7; 627.9 |

tb/cosim_check.sp: timeline_ok = 1 at tt, slow and fast; enables and ready 0.35-0.44 ns after
their edges, the timed bank lines 0.32-0.38 ns.

## CPU

- wake: +24% at tt (cpu_s 373 to 464). The time points are the same; a Newton iteration's load
  takes 1.97 ms against 1.64, the include's 168 MOS devices (four receivers, 76 output inverters)
  standing against the 40 of the earlier sequencer's ten buffers.
- agree: 2.1 times at tt (cpu_s 304 to 649): the transient is 171 ns against 110 (one clock period
  per code), and an iteration costs 2.04 ms against 1.37 (the 70 line inverters took it from 1.36
  to 1.92 ms in a private run of the same deck, 0-20 ns). A first run at ngspice's trtol of 1, which
  it sets for the whole circuit once an XSPICE device is in it, took 805 s with 17,378 rejected time
  points; trtol 7, the deck's earlier default, gives the same frequencies (within 0.01 MHz over
  0-20 ns) with 153.
- Over three corners these runs took 23.0 CPU-minutes for wake and 31.5 for agree. Scaled from the
  earlier CI runs (wake 37.7-43.9, agree 24.4-26.8 CPU-minutes), the whole sign-off gains some
  38-40 CPU-minutes, to ~195-220 against the architecture's 180: the CPU budget is not held.
- The fine sweep's transient grows from 212 to 651 ns per run (10 ns per code); it has not been run
  on this revision.
