
## seq (sequencer logic, its Icarus bench and its d_cosim build)

- Bench: the reset check at 3 ns read X, and the unknown-output monitor never started.
  Cause: rst_n was initialised to 0 in its declaration, which makes no negedge, so the
  asynchronous reset did not act before the first clock edge, and the monitor waited for
  that negedge. Fix: rst_n starts unknown and is driven low at 0.5 ns (x to 0, as a
  power-on reset); the monitor is armed right after, so it counts every cycle from then on.
- Bench: re-wakes after en low in BIAS and CORE missed ready. Cause: det events ran in
  threads forked (join_none) from an automatic task; Icarus 13 gave the threads of two
  calls one copy of the task's variables (a small test showed the first thread printing
  the second call's id and loop index), so a waiting thread of the previous case acted in
  the next one. Fix: one static player process applies the running case's event list,
  reset at each case.
- Bench: Debian's Icarus 12 (/usr/bin/iverilog) stopped at the array initialisers
  ("sorry: Assignment to an entire array ... not yet supported"). Fix: element by element;
  the bench now passes under Icarus 12 and 13.
- d_cosim: a .vvp written by Icarus 12 stops ngspice's ivlng ("VVP input file 12.0 can not
  be run with run time version 13.0"). Cause: ngspice's libvvp is Icarus 13 and reads only
  its own version. Fix: `make cosim` checks the .vvp's version against that libvvp and
  fails with a message.
- d_cosim: a second seq_cosim instance in one deck crashed ngspice 45 (segmentation fault).
  No fix: one instance per deck, said in benches/seq_cosim.inc.
- Check deck: `let t_x = -1` before `tran` hid the netlist's .meas results (the figures
  printed -1 though each meas had passed). Fix: the figures start at -1 after `tran`, in
  its plot, and control-mode `meas` overwrites them only when it succeeds.
- ngspice 45 prints nothing for `rusage totaltime`; `rusage totalcputime` prints "Total
  elapsed time (seconds)", which is wall-clock time (5.11 s against 4.81 s user in one run
  of tb/cosim_check.sp at tt).
