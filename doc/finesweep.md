# The fine sweep: every fine code at coarse 127 and 112, on transistors

The runs recorded below drove the bank lines from ideal-edge sources through 200 ohm. benches/finesweep.py
now takes its codes through the code row (rtl/vastapline_code.sv in d_cosim, each line from its own kit
inverter), with holds of whole 100 MHz clock periods: 21 ns of start-up and settling, then 10 ns per
code (~650 ns a run, ~3 times the earlier 212 ns); that sweep has not been run yet.

`make finesweep` (outside CI) runs benches/finesweep.py through sweeps/finesweep.toml: one transient
of the whole macro (core, cbank and fbank extracted, the other blocks on their schematics) through
fine codes 0..63 at one coarse code, 20 ns of start-up and settling, then 3 ns per code, each
frequency a least-squares fit of the tank's crossings over the last 2 ns of its hold, corrected by
the trapezoidal rule's known error (0.9731 ps pinned step). Four runs side by side, each in a folder
of its own: coarse 127 and 112, at tt and slow. Run here on this revision (the coarse bank's wider
drivers, the current kick that starts the benches), on 8 cores shared with other runs.

Command lines (the Makefile's):

    signoff sim sweeps/finesweep.toml fine127 --corner tt   --out build/finesweep/fine127.tt
    signoff sim sweeps/finesweep.toml fine112 --corner tt   --out build/finesweep/fine112.tt
    signoff sim sweeps/finesweep.toml fine127 --corner slow --out build/finesweep/fine127.slow
    signoff sim sweeps/finesweep.toml fine112 --corner slow --out build/finesweep/fine112.slow

| run | f(C,0) GHz | f(C,63) GHz | span MHz | smallest step MHz (after code) | largest step MHz (after code) | reversed steps | CPU s (cpu_s as printed) |
|---|---|---|---|---|---|---|---|
| coarse 127, tt | 10.80330 | 10.82803 | 24.73 | 0.3812 (57) | 0.4314 (2) | 0 | 2875 |
| coarse 112, tt | 10.67500 | 10.70164 | 26.64 | 0.4058 (59) | 0.5204 (0) | 0 | 2895 |
| coarse 127, slow | 10.88768 | 10.91271 | 25.04 | 0.3716 (55) | 0.5275 (0) | 0 | 1108 |
| coarse 112, slow | 10.75369 | 10.78068 | 27.00 | 0.4005 (60) | 0.6185 (0) | 0 | 1088 |

Every one of the 4 x 63 steps is positive (no reversed step) and within 0.37-0.62 MHz, inside the
fine_step rows' 0.01-2 MHz; each run's 63 steps are in build/finesweep/RUN/spec/BENCH/CORNER/fine.csv
(not committed). The largest steps are the first ones at slow: the loop is still settling from
start-up during the first codes (fine 0's hold ends 23 ns into the run), so those steps carry a
little of its drift; the smallest come near the top codes. The tt runs took longer per ngspice's
own count (cpu_s) than the slow runs because they shared the machine with more runs at the time;
the printed figure is ngspice's analysis time, not a count of instructions.

The transistors' spans (24.7-27.0 MHz) are below the model's (29.3-31.0 MHz at coarse 112 and 127, tt and slow,
in the agree bench's model runs of this revision): the fine_span_agreement row's miss
(signoff/pending), seen here over every code rather than at the two ends.
