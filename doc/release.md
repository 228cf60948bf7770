# Release run

`signoff run signoff/vastapline.toml --release -j 3`, on a clean clone of commit 7afad67 after
`make cosim layout`, beside that commit's CI run on the same machine (3 of its 8 cores).

The release bars allow nothing open: every row and part that signoff/pending lists fails the release.
At this commit signoff/pending holds two binding rows of the project and three parts of the plan:

- device_voltage (project row): 1.356 V at fast against 1.32, three recorded attempts
  (doc/failures.md), out of reach at the fast corner's own 1.32 V supply;
- fine_span_agreement (project row): 7.8 / 11.4 / 4.5% at tt / slow / fast against 5, with the
  bank lines from the code row's kit inverters (three recorded attempts on the model before them);
- det_fires_mismatch, treg_powerdown_budget, core_tail_headroom: measured, not met, no fix tried.

Result: the spec check FAILed with 36 of 38 items passed (3316 s): fine_span_agreement (11.358% at
slow; 4.492-11.358 over the corners) and device_voltage (1.3557 V at fast), both open rows, which a
release does not allow; the lock check passed. The release run's planted-fault check was still
running when this record was written, so its last line (the verdict, which cannot be SIGNOFF PASS
with those two items failed) is not recorded here; the same commit's CI run (non-release) caught all
five faults and ended SIGNOFF OPEN.
