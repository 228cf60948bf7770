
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
  No fix: one instance per deck, said in benches/logic_cosim.inc, which now carries the
  sequencer and the code row in one instance.
- d_cosim: with the logic's 76 outputs (six enables, 70 bank lines) in one 76-bit port,
  ngspice hung at the first time step (tb/cosim_check.sp, which takes ~11 s, had not passed
  the operating point's first step after 10 CPU-minutes). Cause: ngspice's Icarus shim
  (ivlng) keeps each port's value in one 32-bit word, and for a wider port its loop over the
  changed bits never ends. Fix: tb/vastapline_logic_cosim.sv gives the outputs as four ports
  of at most 21 bits; ivlng takes them in their order of declaration, so the deck's node
  lists are unchanged.
- d_cosim outputs through sg13g2_inv_1: the wake bench's inrush peak read 199 mA (25 mA
  before), its device voltage 1.345 V between det_en and vdd (each enable dipped 0.1-0.7 V
  below vss at its edge), and the run took 130,614 time points against 73,924, 44,000 of them
  in the first 1.75 ns. Cause: the registers' Q_N was made by a dac_bridge with its levels
  swapped (out_low = vdd, out_high = 0), and dac_bridge then steps its output in under 1 ps
  whatever t_rise and t_fall say. Fix: an XSPICE inverter (1 ps) on each d_cosim output into
  a dac_bridge with the usual levels and 100 ps edges (benches/logic_cosim.inc).
- Check deck: `let t_x = -1` before `tran` hid the netlist's .meas results (the figures
  printed -1 though each meas had passed). Fix: the figures start at -1 after `tran`, in
  its plot, and control-mode `meas` overwrites them only when it succeeds.
- ngspice 45 prints nothing for `rusage totaltime`; `rusage totalcputime` prints "Total
  elapsed time (seconds)", which is wall-clock time (5.11 s against 4.81 s user in one run
  of tb/cosim_check.sp at tt).

## buf (CML output buffer)

- Tail starved with the gates on the tank's DC. Cause: with the gates at vreg = 0.85 V, a pair of
  useful size (16u/0.13u) needs Vgs ~0.81 V at 1.25 mA (ss, -40 C) before body effect, which
  leaves the tail ~0 V at the slow corner (24u pair, DC-coupled: 1.2 mA of a 2.4 mA tail at tt).
  Fix: cap_cmim coupling from the tank, gates biased through rppd from a replica (a 1/16 copy of
  one pair side over an rppd), so the tail's drain sits ~0.24 V above vss at tt; at slow the
  replica is capped ~0.1 V below vdd and the tail gets ~0.15 V (reported as it is).
- Swing only ~0.4 of the tank swing with a 24u pair and 147 ohm loads (private runs, tt: 490 mV ppd
  for 1.16 V ppd at the pins). Cause: the divided gate swing (~0.5 of the tank) does not switch
  the pair; the output is ~gm R v_gate, and a wide pair's gate divides the swing further. Fix:
  12u pair (more gm per fF of gate), 13 tail units, 245 ohm loads: 724 mV ppd at tt for the same
  tank swing, 14 fF per side seen by the tank.
- Tail gate line took ~5 ns to settle at slow. Cause: at ss, -40 C, 1.08 V the transmission gate's
  NMOS is off at ~0.69 V and the 2u PMOS barely conducts. Fix: 12u PMOS, 4u NMOS, no decoupling
  cap on tg: within 2% ~2 ns after buf_en (private run, slow).

## det (amplitude detector)

- Rectifier too weak: the max-follower pair gave h - r0 of only ~0.2 of the per-side amplitude.
  Causes: (1) the offset resistor fed a cap at the comparator input, so h saw a resistive AC load
  and followed both ways instead of holding peaks; (2) at 25 uA in 4u/0.13u the followers were
  in moderate inversion, where the max of two followers barely rectifies (the hold cap made no
  difference: the result was the same from 2 to 150 fF). Fix: no cap behind the offset resistor,
  followers 8u at ~7 uA each (weak inversion) with ~14 uA sinks: ~0.4 at the threshold.
- Threshold spread 459-472 vs 375 wanted, then a soft trip. Cause: a 5T comparator with gain ~10
  feeding an inverter trips where its output meets the inverter's threshold, which moves with
  vdd. Fix: a matched NMOS second stage (a copy of the mirror device at the same current), which
  trips at the first stage's balance.
- Comparator lagged a slow input ramp by ~4 ns. Cause: 4u/1u mirror and second-stage gates
  (~60 fF on the first stage's output) and a 50 uA tail. Fix: 2u/0.5u devices there, 100 uA tail
  (mirror ratio; ~60-90 uA in practice, headroom-limited).
- detidle failed (det high with a dead core, tt). Causes: (1) cutting and clamping the sinks' gate
  line shared its charge with nb_det at det_en (nb_det 0.56 -> 0.25 V), and nb_det feeds the bias
  block's other branches, so the buffer's outputs jumped 80 mV; (2) the reference node had half
  the hold node's cap, so when the buffer came on with det enabled (outputs falling from vdd to
  the common mode) r0 fell ahead of h and the comparator saw a swing. Fix: sink gates on nb_det
  itself with NMOS drain switches for the enable; equal caps on h and r0. detidle then gives
  det_max_v 3.2 / 3.7 / 6.5 mV (slow / tt / fast).

## code (frequency-code row, its Icarus bench) and the logic's OpenROAD flow

- Bench: the first code_tb took 36 s of CPU against the logic bench's 0.2 min budget. Causes:
  Icarus runs behavioural loops slowly: the bench model's 70-step loop and the RTL's always_comb
  loop over the 63 thermometer lines ran on every one of ~77,000 code changes (4 s for the RTL
  loop alone), and a 10 ps sampler ran in every cycle of every phase (9 s). Fix: the bench model
  takes the thermometer as 2^fine - 1, the RTL decodes with 63 continuous assigns (same
  function, 1 s), and the 10 ps sampling covers the reset phases and every fine change a -> b,
  with 1 ns sampling elsewhere (the event monitor still sees every change in every phase):
  3 s for code_tb (make -s logic, 3.4-4.5 s CPU for both benches).
- Flow: the clock tree's root buffer drove 16 buffers against Liberty's fanout limit of 8
  (finish__timing__drv__max_fanout = 1) with CTS_BUF_DISTANCE = 100. Cause: the tree builder
  placed no buffer between the root and the 16 leaf-cluster buffers of a ~130 um core. Fix:
  CTS_BUF_DISTANCE = 50, three buffer levels, no fanout violation.
- Flow: detailed routing spent 100 s of its 2.5 min on one Metal3 spacing violation (clk pin
  against VDD), iteration 3 to 30. Cause: with the platform's CORE_MARGIN of 17.5 um its power
  ring ends 1 um from the die edge, and its via stack to each row rail puts a Metal3 pad within
  spacing of the access wire of an edge pin next to a rail's height. Fix: CORE_MARGIN = 25;
  detailed routing 24 s, the whole flow 70-90 s wall.
- flow/sta.tcl stopped (STA-2204) on the first output whose fan-in had several start points:
  get_full_name takes one object, not a list. Fix: names taken pin by pin. Found by running the
  flow on the planted fault's design with its modelled delays removed (slang does not synthesise
  the fault's #delays): 62 of the 63 fine lines then start at the six fine_q flops
  (outputs_not_one_flop would read 62).

## treg (tank regulator) and bias

- treg, first cut: the 5T amplifier drove an NMOS stage whose gate was referred to a grounded
  NMOS diode (output resistor to that diode). The input pair's second device left saturation
  (o1 ~0.6 V against a tail at ~0.5 V), and supply rejection was 19 dB with 26 dB of loop gain.
  Cause: o1 sat ~0.6 V above vss while the mirror's diode node sat ~0.4 V below vdd, so the pair's
  drain-induced threshold shift and the mirror's channel-length modulation did not cancel, and
  the reference diode's PMOS source added its own vdd dependence. Fix: the amplifier's output
  resistor returns to its own diode node (o1 = dm at balance) and the next stage is a PMOS copy
  of the mirror (MG2); rejection then followed the loop gain (28 dB at tt, private runs).
- treg: a PMOS with one 32 um finger carried 1/30 of the current of the same width in 4 fingers
  (tt, Vsg 0.40 V). Cause: the kit's PMOS model is not valid for fingers much above 10-12 um.
  Fix: every PMOS in treg and bias has fingers of 10 um or less.
- treg: with the core disabled, vreg rose to vdd (bench treg, tt: 1.197 V) and the loop gain
  was below 0 dB at every frequency. Cause: no load for the pass device's subthreshold current.
  Fix: a 20 uA minimum load (rppd, 42.5 kohm) on vreg.
- treg: phase margin 40 deg at ff, -40 C, 1.32 V (crossing run of the treg bench; 59 at tt).
  Cause: every weak-inversion gm in the loop rises at cold, so the unity-gain frequency rose
  from 28 to 52 MHz while the amplifier's output pole (R1 with ~30 fF) stays near 85 MHz. Fix:
  tail 24 uA with R1 85 kohm and 642 pF on vreg (was 16 uA and 541 pF): 48 deg there.
- treg, open: power-down current 1.5 uA at fast, 85 C (private transient, en low), against the
  0.5 uA budget. Cause: subthreshold leakage of the 480u/0.13u pass device at Vgs = 0 and
  Vds ~1.27 V (31 nA per 10 um). A longer L lowers leakage per on-current only to 0.34x at
  0.26 um, for twice the gate capacitance; not changed yet.
- bias: with the local PMOS line pg fed 25 uA (8:1 into the 200 uA branches), nb_core settled to
  2% in 5.1 ns at slow (limit 5). Fix: pg fed 50 uA (3.1 ns).
- bias: the iref path switched by an NMOS in series with the ND diode would not pass the
  ~0.65 V node at slow (gate at 1.08 V). Fix: the pin stays on the ND drain; the switch is a
  transmission gate in the diode's gate-drain connection, which carries no DC current.

## line, core, cbank, fbank, the top and the benches around them

- cbank and fbank: the first netlists wrote each MOS capacitor as `X.. op s s vss` (drain on the
  tank, gate on the control node). The coarse code then moved the frequency by 20 MHz instead of
  ~1 GHz in an AC run of line + core + banks. Cause: the kit's port order is d g s b. Fix: gate on
  the tank (`X.. s op s vss`).
- core: with the line's second mode (32-35 GHz) the first-cut pair had a loop gain of 1.6 at tt and
  2.0 at slow, -40 C with every capacitor off (AC runs of line + core + banks): the oscillator could
  start near 3f at high codes (second review, case S1). Fix: 43 ohm rppd gate resistors in the
  cross-coupling; the second-mode gain is now below 0 at both ends of the code range (startup).
- core: the tail carries 2.7 mA, not the 3.6 mA of its 18:1 mirror. Cause: with the tank at 0.85 V
  the pair's Vgs (~0.65 V at 1.35 mA each) leaves the tail ~0.19 V, below its Vdsat. Open: the pair's
  headroom, not the mirror, sets the current; a wider pair costs open-end capacitance.
- core: the NMOS series switch from nb_core could not pass 0.68 V at slow with its gate at 1.08 V;
  the tail gate stalled near 0.60 V and the wake bench's tail-gate settling read 18 ns. Fix: a
  transmission gate (PMOS added, its n-well on nb_core since the block has no vdd pin).
- line length: 3.2 mm put the band 5% low with the first-cut blocks; the ladder as netlisted with the
  model's block runs gave 2.8 mm, and the first transient through sixteen codes then ran 2.5% above
  the small-signal model (large-signal capacitance of a voltage-limited core, design review R5).
  Fix: the model takes the core's, the buffer's and the coarse bank's describing functions; the line
  was re-derived (doc/frequency_plan.md).
- coverage across corners: with a 0.3u/0.3u bank unit the model's range was 9.4% wide and moved by
  about +-2% between slow and fast, so slow's lowest code sat at 10.12 GHz (table bench at slow, gap
  122 MHz). Fix: a 0.4u/0.3u unit, a third more switched capacitance.
- wake: a .noise analysis before the transient (to size the start-up seed) left d_cosim without its
  simulator ("mismatched XSPICE/co-simulator input counts: 4/0"): d_cosim runs only in a deck's first
  analysis. Fix: the wake bench is a command (benches/wake.py) that runs the noise deck first and the
  wake deck after it.
- wake: trapezoidal runs stopped with "timestep too small" at the sequencer's first clock edges, and a
  seed sample edge on the 2 ns reset edge did the same. Fix: gear in the wake deck, and a 9.7 ps seed
  sample time so that no sample edge falls on a pulse edge.
- push and agree: their windows started 10 ns after bias_en, long before vreg had settled from
  power-down (18-44 ns with 642 pF), so the first window read 12.8 GHz and the pushing figure
  91,000 MHz/V. Fix: both start from the enabled operating point (the wake bench covers the wake-up).
- measurement: ngspice wrote some time points twice at XSPICE event breakpoints, and the crossing code
  rejected the record as garbled. Fix: the reader keeps the last sample of a repeated time; a time
  that goes backwards still fails.
- pushing: 179 MHz/V (push_lo) and 197 MHz/V (push_hi) at tt against 40. A private run of push_lo at tt
  with separate supplies per block, each stepped alone by -50 mV, gave 158 MHz/V from the bias block's
  supply, 20 MHz/V from the buffer's, detector's and inverters' supply, and 2.4 MHz/V from treg's.
  Cause: vref comes from a PMOS copy (l = 0.26 um) whose drain sits only ~0.35 V below vdd, so vref
  moves 0.43 V per volt of supply (op runs of the bias block: 21.6 mV for 50 mV at tt), treg passes
  that to the tank's DC, and the voltage-limited core turns the tank's DC into amplitude and
  frequency. Attempt 1 (not kept): vref from a PMOS line of its own at l = 1 um gave 0.30-0.35 V/V,
  and at l = 2 um the copy ran out of headroom (0.55-0.75 V/V). Open: vref needs a source that does
  not take its headroom from vdd - vref (a cascoded copy with its own bias, or vref formed from the
  reference current on the ground side).

## benches (corners and mismatch)

- startup: the "all off" run never switched the fine units off. Cause: its control block wrote
  `alter Vfv dc = {vdd}`, and an ngspice control block does not evaluate {vdd}: the fine lines
  stayed at 0 V (units on), so the first cut's mode2_alloff and loop_gain_alloff were taken at
  coarse 127 with fine 0. Found when the bench was extended to four states (coarse 0 and 127, fine
  0 and 63) and states 1 and 2 printed the same numbers. Fix: the supply's value is read into a
  control variable after the operating point (`let vsup = v(vdd)`, `set vsup = $&vsup`) and the
  alter lines use it. With the fine units truly off, coarse 127 / fine 63 gives f2 = 35.42 GHz
  (33.86 with fine 0) and a second-mode loop gain of -0.51 at tt (signoff sim startup, tt).
- wake: "timestep too small" at time = 5e-09 with timestep = 1.25e-24, first seen when the seed's
  density came from the core alone (3.0 uA instead of 7.8 uA); with no seed at all the run stopped at
  the same point. Cause: with the step limit at 1 ps the steps fell on whole picoseconds, so the
  clock's breakpoint at 5 ns (and later at 15 ns) came 1e-24 s after a step: a step below the least
  allowed. The first cut's runs passed by the luck of their seed. Fix: the step limit is 0.9731 ps,
  which no breakpoint of the deck is a multiple of; the gear-2 correction of f_mid_ghz uses the
  steps actually taken.

## layout (core, cbank, fbank drawn by layout/draw_core.py)

- cbank, first floorplan: 61 fF between op and on in the extracted netlist (signoff extract
  signoff/cbank.toml). Cause: every row had its own op bus above and on bus below, so each op bus ran
  210 nm beside the next row's on bus across the array (Metal2 side coupling), and a full-width
  Metal2 bar on each unit's node ran 265 nm from both buses (0.46 fF from op to the node per unit).
  Fix: rows in mirrored pairs that share their gate contacts and buses (op buses face only op rows,
  on only on), and a 0.44 x 0.33 um Metal2 landing per unit in place of the bar: 14.4 fF op to on
  (16.9 fF in the final layout, whose middle break puts one op bus 620 nm from one on bus), 0.18 fF
  per unit from op to the node.
- cbank: op, on and vss shorted in LVS after the change to mirrored rows. Causes: the 128th slot
  (a dummy, gates tied to vss) shared its gate contacts with the op and on gates of its neighbours in
  the two mirrored rows around it; and a dummy row's gate contact pad reached the PCell finger ends of
  the first active row (poly overlap). Fix: that slot is left empty; the dummy rows sit 600 nm
  farther out, with their gate contacts clear of the active rows' fingers (Gat.b) and buses.
- cbank: op and on unequal, 11.6 and 16.9 fF to vss. Cause: with eight rows in mirrored pairs op had
  four buses and on five (one alone at each end). Fix: rows 1-4 and 5-8 are two stacks mirrored
  against each other, so op and on have five buses each (three shared, two alone): 14.4 and 14.0 fF.
  A vss Metal2 shield between the two lone buses in the middle was tried and removed: it raised the
  bank's differential capacitance with every bit off from 67.1 to 68.6 fF (blk_cbank, tt).
- cbank: the bit lines of the centre columns crossed unequal numbers of op and on buses (3 on, 2 op
  for bit 0: 0.74 fF from on to its node, 0.23 fF from op). Fix: every bit line runs across all ten
  buses.
- cbank, fbank, core DRC (signoff run --only drc): M1.d on the unit's lone source/drain strips and
  gate pads (Metal1 joined across the fingers; pads 220 x 410 nm), V1.c1 where a via sat at a Metal1
  corner, a 20 nm notch where two mirrored dummies' ties met short of their shared axis (ties drawn
  to the axis), M2.d on the drivers' output landings and on the core resistor terminals (one landing
  per terminal).
- fbank bench: the running min and max of the 63 steps stayed at their start values. Cause: an `if`
  on a vector of the AC plot inside the `repeat` loop never fired in ngspice 45 (the same lines in an
  operating-point test did). Fix: min and max by arithmetic, (a + b -+ |a - b|) / 2. A `reset` per
  code (alterparam) took 20 s a run; `alter` on the line sources takes 3 s with the same figures.
- core, first drawing: 10.8 fF from op (and from on) to the tail node. Cause: op, tail and on ran as
  three Metal2 buses 250 nm apart over the 2 um fingers. Fix: tail on Metal3 in the middle (each source
  through a via stack), op and on narrower on Metal2 at the fingers' edges: 7.4 fF, most of it the
  source and drain strips' own Metal1 side by side.
- Extracted blocks: Magic's netlist of the drawn core, cbank and fbank moved the wake bench's mid
  code from 10.263 GHz (schematic) to 9.351 GHz at tt and doubled its CPU time (1364 s against
  661 s). Cause: Magic writes one device per finger, and the kit's model gives every device its own
  edge and overlap capacitance (36 single fingers of 2 um: 80.6 fF of gate capacitance; one 72u
  device with ng = 36: 52.8 fF), and computes default diffusion areas for the fingers to which
  Magic gave none, while the device count tripled. Fix: layout/merge_fingers.py merges each
  transistor's fingers into one multi-finger device as the kit's model describes a PCell, keeping
  every extracted capacitance; the configurations simulate that netlist (doc/layout.md).

## treg and bias (closing the corners)

Private block runs through /tmp/tools/prun.py unless a bench is named; decks and figures in
doc/pushing_budget.md.

- bias: the ND copy for treg's reference current sat in triode under a cascode gated by nb_det
  (drain 0.20 V against a V_dsat of 0.25 V, tt): I_r 41.5 uA instead of ~50, and 4.8 %/V of the
  block's supply. Cause: nb_det's overdrive leaves no room for a cascode gated by nb_det itself.
  Fix: a regulated cascode (XMA holds the copy's drain at its own V_gs, 0.31-0.43 V): 46.3-47.0 uA
  at every corner, 0.9-2.0 %/V.
- bias: the regulated cascode's amplifier load first came from pg (k1 moved 53-100 mV/V at slow,
  the load's V_sd being ~0.2 V there): I_r 3-5 %/V. Fix: the load is a copy of the I_r line itself.
- bias: power-down states that made I_r start fast drew current (gc pre-charged high with the copy's
  drain clamped low: a path vdd - clamp - cascode - clamp - vss, 25 uA); with gc clamped low the
  line took 40-85 ns to settle (the regulated cascode starts regeneratively from ~0.5 uA). Fix: gc
  clamped low and kicked up by bias_en's edge through 0.15 pF (XCKK): the vref line within 2% in
  23-35 ns.
- bias: the cascode gates of the I_r mirror (2 x 80u/0.5u) on pg delayed nb_core by 5-30 ns at
  wake. Fix: their own gate line pc (an ND copy into a PMOS diode).
- treg: with the first structure (5T amplifier, R to the diode node, M5 into a plain PD diode) the
  DC loop gain was 28 dB and treg's own supply term 0.028-0.082 V/V. Causes: (1) the pass device's
  output conductance (2.8 mS at slow, V_sd 0.22 V) reached vreg through a gate referred to vdd;
  (2) the tail current moved 10-20 %/V with vdd (a degenerated NMOS copy still has ~25 mV/V of
  drain-induced threshold shift at l = 1 um) and the amplifier's balance, at a stage gain of ~1.2,
  passed it on. Fix: PD's drain held at vreg by the cascode MQ (bias MK/M5B), so PD sees the pass
  device's V_sd; RO raised to ~36 kohm (stage gain ~14). a_reg 0.0033-0.0088 V/V at every corner.
  A cascoded tail did not fit at slow (the copy's drain fell to ~0.23 V).
- treg: the pass device's gate, pulled by a cascoded M5 from the reference pin, fed the loop's swing
  into vr through MC5's gate: margin 31-48 deg when vr's cap was removed or halved. Fix: CR
  (0.94 pF) kept on vr; a separate diode for MC5's gate removed the coupling but doubled a_reg
  (M5 at l = 0.13 um then saw the diode's supply dependence).
- treg: the level-shift node's bypass (3.75 pF from vreg to fb, with R2 9 kohm) made fb follow
  vreg's slope during wake (fb = R2 C dvreg/dt ~ vr), so the loop held the ramp at ~25 mV/ns and a
  fast rise left fb high for ~34 ns. Fix: 0.6 pF, enough to cancel fb's pole (without it the margin
  fell by 7-8 deg).
- treg: power-down current 0.62-0.65 uA at fast, 85 C. Causes: the tail copy MBC leaked 0.22 uA at
  V_ds = 1.32 V, and the reference pin floated. Fix: the pin clamped to vss (XPNC) and a series
  switch MBS above MBC: 0.41 uA, of which the pass device is 0.32 uA (l = 0.26 um, a sixth of the
  first cut's leakage per width; the first cut's 1.5 uA is gone).
- bench reference (benches/iref_src.inc): a 4u/1u single-transistor copy needs V_sg ~1 V at 50 uA;
  cascoded 20-40u/1u stacks gave 1.8-5.6 %/V at ss, 85 C, 1.08 V (no headroom for the stack at a
  0.62 V pin); 80u/1u main and cascode gave <= 0.9 %/V but held nb_det and the gate lines off their
  final value for ~40 ns after the pin's power-down clamp released (the charge on the node between
  them). Fix: 80u/1u main, 40u/0.26u cascode, 5 kohm self-bias: <= 1.08 %/V at every corner and
  crossing; gate lines within 2% in 4.9 ns at slow.
- Open, treg and bias: vreg's wake from power-down is slower than the first cut's: within 1% at
  57.0 / 64.7 / 53.1 ns after bias_en (tt / slow / fast) against 33.1 / 46.2 / 31.0 ns in the same
  deck. Causes: the vref line is a current line, ~0.7 pC on the pin, vr and 0.35 pF of wire at
  47 uA takes 23-35 ns to settle within 2%; and the gate drive reaches only ~0.35 V on the pass gate
  at tt (the amplifier's output swings to ~0.62-0.7 V, set by its input pair's common mode at
  fb ~0), so vreg ramps at ~25-30 mV/ns against the first cut's 60-70. Tried: M5 twice as wide and
  the replica at 4-8x current (47-48 ns at tt, but 5-8% overshoot and 45-48 deg of margin in block
  runs), I_r at 94 uA (the line settled in 13 ns, but the mirror's gates slowed nb_core to 7-9 ns
  and the margin fell to 31-39 deg). Not kept. The wake bench was not run.
- Open, with the first-cut core: startup_margin at fast reads 1.79 (signoff sim startup --corner
  fast; 2.28 at tt, 2.98 at slow). Cause: vreg is now 0.67 V at fast (the first cut's 0.87 V), set
  for the 96u pair of the plan's lean core; the first-cut core's 48u pair at ~1.35 mA per side
  needs more V_gs. It waits for the core of the plan's section 2.

- treg bench: the first version of the new treg carried its loop's test point, a 0 V source VLP
  between the level-shift node and the amplifier's gate, in the product netlist. Cause: the loop
  closes inside the block, so a plain deck could not reach a point to break it. Fix: the product's
  treg has no source; benches/treg.py (a command bench) writes a probed copy from the netlist being
  simulated, with only that gate moved behind VLP, and runs benches/treg.sp on it. The figures are
  the same as with the source in the block (phase margin 54.2 / 50.5 / 56.7 deg at tt / slow / fast,
  signoff sim treg).

## core and amplitude loop (closing the corners)

Private runs of the macro (circuits/vastapline.spice, transients from the enabled operating point)
and of blocks, at tt, slow and fast unless a corner is named; the figures of the kept design are in
the blocks' comments and the alcstep bench.

- core, pair width: a 96u/0.13u pair put the band ~14% low (f with every unit on 8.20 GHz at tt
  against 9.35 GHz for the first cut's 48u, AC runs of line + core + banks + buffer) for no gain in
  loop gain (the tank's Rp falls with its capacitance; gm per fF of gate is what counts). Fix: 72u
  (8.75-8.93 GHz with every unit on at tt), the least width that keeps the lean stack at slow. Open:
  the line must be re-derived for the pair's capacitance (function_centre is not judged here).
- core, gate resistors: with the 72u pair one 43 ohm rppd unit per gate left a loop gain of 1.96 at
  fast with every unit on (row 2). Cause: the gate's RC doubles with the pair's gate. Fix: two units
  in parallel (21.5 ohm): 2.27 at the same current, second-mode gain -0.04 (row 1).
- alc, target: the first target (sink current x 27.7 kohm ~0.24 V) held the loop at full boost at
  tt with the tank at 1.21 Vppd. Cause: the rectifier's h - r0 is ~A - 0.11 V, not the weak-inversion
  A - n Ut ln sqrt(2 pi A / n Ut) ~ A - 0.065 V: at the peaks the 4u followers are in moderate
  inversion. Fix: rt set for h - r0 ~0.12 V (A ~0.23 V per side at tt).
- alc, speed: the first integrator (0.18 pF) settled the swing with a 6.5 ns time constant (~25 MHz).
  Fix: a smaller integrating capacitor with the two-stage integrator below (settling ~6 ns to 2%).
- alc, static error: a single-stage OTA into the integrating cap had a DC gain of ~17 (sg13_lv at
  l = 1 um, Early voltage ~3 V; a symmetrical three-mirror OTA gave the same): the loop was a leaky
  integrator and the swing moved ~5% between the code ends. Fix: a two-stage Miller integrator
  (~52 dB, DC run of the block alone).
- alc, windup: with the Miller integrator the first stage ran to ~0.9 V while the swing built and vc
  sat at its floor, and the swing stayed at its full-boost value for ~18 ns after passing the target.
  Fix: a diode-connected NMOS from o1 to vc holds o1 within one Vgs of vc (off in linear operation).
- alc, o1 node: leaving that clamp took ~5 ns at tt. Cause: o1's own capacitance (the second stage's
  8u/1u gate). Fix: second stage 4u/1u with the mirror halved (balance kept).
- alc, full boost: with the V-to-I limited by (vdd - V(nb_amp)) / rs alone the full-boost current was
  120 uA into the diode at slow against 240 uA at fast, and at slow the loop stayed at full boost short
  of its target (hs - r0 = -17 mV). Fix: a PMOS current limit from pb (~120-150 uA at every corner),
  a smaller rs and a 15:1 boost, so that the loop works at 50-90 uA of a ~130 uA range.
- alc, V-to-I gain: with rs at 0.55 kohm (and a 6-NU main mirror) the loop gain rose ~2.6x and the
  start-up settled with a 14% undershoot at slow. Fix: rs ~1.2 kohm and a 4-NU main mirror.
- alc, boost diode at l = 0.13 um (to lower nb_amp at slow): nb_amp rose instead (0.66 against 0.58 V
  at 130 uA, slow: the short device's higher threshold). Kept l = 0.26 um.
- alc, OTA headroom: at slow with a 4u/1u input pair (Vsg ~0.70 V) the split tail sat at ~0.12 V and
  the loop held the swing 9% off after a 50 mV supply step (alcstep, slow). Fix: 16u/0.5u pair
  (Vsg ~0.55 V, weak inversion).
- alc, target inside the OTA (unequal split tails instead of rt): the pair's inputs then sat at h,
  ~0.12 V above r0, and the larger tail left saturation: the target moved 0.24 V per volt of supply
  (DC runs of the block). Not kept: rt from h to hs, with the OTA at r0's level.
- alc, rt's doublet: the OTA's gate on hs (~45 fF) against a 216 fF bypass left a pole-zero doublet
  (rt x (cf + C_hs) ~4 ns, weight ~20%): the swing settled with a slow tail. Fix: cf 1 pF (weight ~4%).
- core, boost switch: a series transmission gate (8u + 8u) from nb_amp to the boost gate measured
  5.7 kohm at slow (both devices barely on at ~0.53 V, DC run) against ~0.4 pF of gate: a 2.3 ns pole
  in the loop; the swing's response to a current step at slow was 3x slower than at tt and the alcstep
  bench overshot 21% at slow. Fix: the boost gate is nb_amp itself, clamped to vss in power-down (the
  loop's V-to-I is off then); the step response at slow then matched tt's (~0.6 ns) and alcstep at slow
  overshot 7%.
- alcstep bench, stimulus: a coarse-code step (64 -> 0 and 63 -> 127, then 127 <-> 0) hardly excited
  the loop at slow: at a fixed current the swing differs only ~6% between the code ends there, and
  the sensor reads the two codes' swings ~5% apart (the waveform's harmonics differ), so the loop saw
  ~1% and the figure was the envelope's own shape. Fix: a 50 mV supply step (the V-to-I moves ~0.3 mA
  of tail at once, 12-16% of the swing at every corner).
- alcstep bench, ngspice: a tran inside a control 'while' loop crashed ngspice 45 (segmentation fault
  after the first analysis); the square root of a negative sample (the meter's node at -1e-27 V at the
  operating point) made meas crash it; a meas 'when ... cross=last' that finds no crossing fails the
  bench in signoff. Fixes: the two runs written out, sqrt(abs()), settling from vector arithmetic.

## the drawn core in the macro (core, cbank and fbank extracted in the models configuration)

- line, section count: with the extracted core (its 72u pair with pre_layout=0 and its own wiring:
  102 fF differential at 9.3 GHz against the schematic's 116 fF, blk_core at tt) and the extracted
  banks, the 56-section line put the model's code range at 9.143-10.131 GHz at tt (table bench),
  below the band. Fix: 50 sections (doc/frequency_plan.md, step 5); the planted tap fault's patch
  moved with it (tap at node 41).
- core, gate-resistor fault: the planted fault patched circuits/core.spice only, which the
  configuration no longer simulates once the core's layout key is in. Fix: the patch narrows the
  resistors in the schematic and in layout/draw_core.py, and the fault rebuilds the layout (make
  layout) before the startup bench: loop gain 0.46 at fast against the row's 2.
- push_lo bench, settling check: with the step at 26 ns the low code's frequency still crept by
  0.22 MHz between the windows 18-22 and 22-26 ns at tt (9.728802 then 9.729031 GHz), so the bench
  gave no figure. Fix: the step at 36 ns, the windows 28-32 / 32-36 and 52-56 / 56-60 ns.
- wake bench at slow, ready: the run ended at 95 ns, and at slow ready came later (no figure).
  With Revision 2's bias and treg, vreg reaches 99% of its value ~52 ns after bias_en at slow
  (67.6 ns in a private deck of bias + treg with the reference source and a 2.4 mA load from
  core_en; 61.0 at tt, 55.7 at fast), against ~30 ns in the first cut. Causes, from the same deck:
  I_r reaches the vref line only ~7 ns after bias_en (the PMOS lines pr and pc of 80u/0.5u devices
  are slewed by ~47-50 uA), vref's ~0.8 pF then charges for ~12 ns, and vreg ramps at ~30 mV/ns,
  where two limits meet: CLS x R2 (0.6 pF x 9 kohm) feeds vreg's slope into fb, so the loop holds
  dvreg/dt ~ V_R / (R2 CLS) ~ 37 mV/ns, and the pass device's drive (20 x M5's current under its
  cascode) gives ~20 mA into 642 pF. Fix: the wake run lengthened to 115 ns; ready then came 90.17
  ns after en at slow (row met, 100 ns). Tried in the same private deck to win margin (t99 at slow /
  tt / fast against 67.6 / 61.0 / 55.7 ns), none kept: a kick capacitor from benb to pr (16u x
  16u): 65.6 / 56.4 / 48.4, with vreg overshooting by ~50 mV once combined with the next; a kick
  capacitor from enb to treg's tail line pt: 66.5 / 60.0 / 54.6; the pass device at 1000u: 64.5 /
  57.1 / 50.9; CLS 14u x 14u with 50 decoupling units instead of 76: 56.8 / 51.2 / 46.8, but
  treg's phase margin fell to 40.0 / 35.7 / 43.2 deg (signoff sim treg on a copy, against 45);
  MC5 at 120u, M5 at 90u and CLS 14u x 14u: 59.4 / 50.5 / 46.5 with phase margins 50.3 / 51.6 /
  52.2 deg, but vreg overshot its final value by 46-59 mV (14-17 mV before).

## closing the corners on the drawn core (device voltage, pushing at slow, CPU time)

- det, device voltage at fast (attempt 2 of the device-voltage row): the reference node mid rose
  to 1.444 V at det_en (wake, fast: vdd 1.32 V, mid at 1.055 V before the edge). Cause: with the
  followers' drains cut from vdd and h and r0 clamped to vss while disabled, at det_en r0 rose
  ~0.9 V in ~0.1 ns through its follower pair, whose ~27 fF of gate capacitance kicked mid (fed
  through 2 x 10 kohm) 0.39 V up. Tried: leaving h and r0 unclamped (the followers' drains on vdd,
  the sinks' switches open): they floated a threshold below their gates, and at det_en fell at
  their sinks' rates; the small sinks' mismatch opened h - r0 by up to 70 mV during the fall, and
  det fired with a dead core in 15 of 30 mismatch samples (detidle, fast). Tying h and r0 together
  while disabled (PMOS pass switch): 13 of 30 fired, the same fall. Fix: each follower pair's
  drain line fed from vdd through rppd and its switch, with ~250 fF on the line, so the lines rise
  over a few ns: mid then moved ~16 mV (detidle at tt, one mismatch sample, 8 kohm lines); figure
  1.412 V at fast, the worst pair now the detector's co against o2 (co 62 mV below vss and o2 47 mV
  above vdd at det_en's edge, where their clamps switch).
- det, device voltage at fast (attempt 3): the clamps of co and o2 at 0.3u: 1.401 V at fast, the
  worst pair vdd against the switch's drain (the resistor sat between switch and line, leaving the
  switch's drain a high-impedance node that enb's edge pulled 80 mV below vss). The resistors moved
  to the supply side of the switches. With the line's RC, det rose to 0.107 V with a dead core in
  one of 30 mismatch samples at tt (detidle): while the drain lines rose, the comparator saw h and
  r0 ramping with only part of its offset. Fix: o2 held high for ~8 ns after det_en (its clamp's
  gate is det_en through rppd into ~200 fF), the lines' resistors at 4 kohm; detidle's 30 samples
  at tt, slow and fast then at most 0.0021 / 0.0023 / 0.0023 of vdd. Figure: 1.363 V at fast,
  1.137 V at slow (wake, `signoff sim ... wake`, this revision), the worst pair the kit inverter's
  output buf_enb against vss. The remaining bumps at fast are every rail-to-rail device's:
  vdd at the fast corner is 1.32 V, the row's limit itself, so every off transistor of every kit
  inverter and every driver already sits at the limit, and any edge's kick or the tank's ripple on
  a bank's switch node beyond a rail adds to it (the cbank's c[k] against s[k] at 1.35 V: the
  switch nodes carry ~30 mV of the tank's even harmonics; the kit inverter driving buf_enb 43 mV
  over vdd at buf_en's edge). Three attempts are recorded; the row stays listed.
- push_lo at slow (attempt 3 of the pushing rows): 42.9 MHz/V against 40. The terms were measured
  apart on private copies of the push_lo deck at slow in which one group of blocks runs from a held
  supply (a second source at the corner's voltage) while the rest steps: alc held 41.0 MHz/V;
  bias, treg and the reference held 56.5; buffer, detector and the enable inverters held 58.4;
  every block held but the code lines' kit buffers +68.2; the code lines' buffers held -20.0. The
  code lines alone push the lowest code by +68 MHz/V: with every bit on, each bit's switch node is
  held at vss by its driver's NMOS, whose on-resistance (set by the code line's level, the supply)
  carries the bit's common-mode current and moves its capacitance. Fix: the coarse bank's driver
  NMOS four times wider (1.2u, 4u, 8u), drawn with the PMOS at their old widths; with every other
  block held the code lines then gave +43.0 MHz/V (the rest is the fine bank's lines, held low by
  kit buffers), and push_lo at slow 21.1 MHz/V on a private copy of the extracted bank with the
  wider NMOS. Drawn and extracted: push_lo 3.2 / 28.4 / 2.1 MHz/V and push_hi 19.3 / 21.0 / 2.3
  MHz/V at tt / slow / fast (CI run of commit 6fc1426): met.
- benches, CPU time: push_lo took 686 s at slow for 80 ns, with 64119 time points at a pinned
  1.9462 ps step (41100 at most). Cause: the start-up seed, a trrandom source of 10 ps samples, set
  a breakpoint every 10 ps for the whole run (it is gated off after 3 ns, but its breakpoints stay),
  and each breakpoint cut the next step. Fix: push, alcstep, agree and the fine sweep start from
  one current pulse across the tank (1 mA for ~40 ps): 41137 time points, 370 s, and the same
  figure (42.67 against 42.87 MHz/V). The wake bench keeps its seed sized from the core's noise.
- model, treg's load: the model's block runs hung seven core copies, the buffer, the sensor and
  the coarse bank's copies on treg itself, so vreg sat at 0.746 V at tt against 0.775 V with the
  macro's one core. Fix: treg carries one core at a mid boost current, and the copies run from a
  copy of vreg's voltage (model/dco.py). The model's frequencies moved by 0-10 MHz (0.1% or less):
  not the cause of its 1.2-1.3% offset.
- model, amplitude: the model's loop amplitude (0.42 V differential peak) is below the
  transistors' waveform peak (0.46-0.48 V); run at 0.47 and 0.50 V instead, the model's
  frequencies rose by 10-15 MHz (private run at tt): the wrong way for the offset, which the
  amplitude does not explain either.
- agree bench: it stopped with no figures where the transistors' and the model's fine spans
  differed by more than 10%, and so printed nothing while the model's span was 11-24% off. Now it
  prints its figures whatever they are; a dead or reversed fine bank gives a span error of 100% or
  more, which fine_span_agreement (at most 5%) fails.
- push benches at fast, solver: push_lo at fast did not finish in 30 minutes (push_hi at fast had
  taken 1627 s in the drawn-core revision's CI run). Cause, from a 5 ns cut of the deck: ngspice's
  default sparse solver spent 164 of 207 s factoring, 20 ms a factorization against 0.3 ms at slow
  (the same time points, 3 iterations each); KLU spent 1.2 of 32 s. Fix: push_body.inc selects KLU
  (`.options klu`); push_lo at slow gives 28.38 MHz/V with either solver. Tried for every bench
  through the configurations' options and not kept: ngspice's .noise does not run with KLU (the
  wake bench's noise run), and one run of the table bench's sensor deck under KLU kept running after
  its analysis had ended (13 CPU-minutes, where a rerun of the same deck ended in 30 s).
- alcstep, CPU time: at a 1 ps step its two 40 ns runs took 20.8 minutes of ngspice analysis time
  over the three corners in the CI run of commit c731039, whose whole .ci/run took 181 CPU-minutes.
  At 1.9462 ps, as the pushing benches: 9.2 minutes (CI run of commit 6fc1426), overshoot 1.62 / 7.13 /
  8.23% (tt / slow / fast) against 1.55 / 7.04 / 8.16% at 1 ps, output at the code ends 560.6 /
  649.0 / 481.7 against 560.8 / 650.5 / 481.8 mVppd (`signoff sim ... alcstep`).
- device-voltage row, attempts: the row's out_of_reach key took the three attempts as text, where
  signoff reads it as a list of record files ("there is no file attempt 1: ..."), and the item
  ended in error. The key is gone; the attempts stand in this file and in signoff/pending.
- CPU time, second pass (design review V6, the budget of 180 CPU-minutes): the CI run of commit
  4479b3b took 183 CPU-minutes, of which wake 43.9 (gear-2 at 0.9731 ps, 154000 time points a
  corner), agree 26.8 (at tt the default sparse solver spent 440 of 852 s factoring, its pivot
  order, against 15 s at slow and fast), table 25.4 (~50 s a sample, 43 of them in the sensor's and
  the large-signal block runs), push_lo 23.8 and push_hi 23.2. Fixes, each checked on a private copy
  against that run's figures (`signoff sim ... BENCH --corner C`): wake trapezoidal at a pinned
  1.9462 ps (the first cut's trapezoidal runs stopped at d_cosim's first events, which no longer
  happens with the kit buffers and 100 ps bridge edges; tt, slow and fast run) and its seed at
  48.7 ps samples, its hold made up at the carrier: 368-385 s a corner against 861-898, every row's
  figure the same within 0.8 MHz, 0.2 mV and 0.15 ns; agree's and the fine sweep's transients on KLU:
  the same figures at tt in 305 s; the sensor's block run at 2 ps over 0.2-0.8 V and the
  large-signal runs at 1 ps: 30 s a table sample against 50, the table within 0.1 MHz; push and
  alcstep at a 2.9193 ps step: push_lo at slow 27.05 MHz/V in 252 s of analysis against 28.38 in
  476 (a 0.07 MHz difference in the 1.4 MHz step, inside the windows' 0.2 MHz settling bound),
  alcstep at tt 1.74% overshoot against 1.62 in 150 s against 209.

## pn (phase-noise estimate bench)

- Swing not settled at fast: with a 16 ns transient of the macro at the mid code the bench stopped
  with no figures at fast ("0.3939 then 0.3990 V over successive 2 ns windows"). Cause: after the
  kick the swing overshoots to ~0.84 V, the amplitude loop pulls it under its final value (0.386 V
  at 13.5 ns) and it recovers at ~1.4% a nanosecond, reaching ~0.407 V from 18.5 ns. Fix: a 20 ns
  transient; the last two 2 ns windows then agree within 1% at every corner (tt settles from ~11 ns).
- CPU time at tt: the 20 ns transient took 136 s of analysis at tt against 48 s at slow and fast (the
  same 10296 time points and ~33000 iterations). Cause: ngspice's sparse solver spent 76 s factoring
  at tt (2.3 ms a factorization against 0.08 ms at slow), as in push_lo at fast. Fix: KLU for this run
  (52 s, the same swing and frequency to 1e-9; model/tran.py's deck now selects KLU for every
  transient it writes); the .noise run keeps the sparse solver, which it needs.

## model: make table, DNL and unit mismatch, pushing terms, the datasheet's plots

- model, its 0.7-1.3% offset (model_agreement) and its 6-12% fine-span error (fine_span_agreement):
  found by AC runs of the blocks assembled as in the macro (line, banks, core at a fixed boost, load)
  against the model's sum of the same blocks' admittances: the assembly resonated 0.73-0.92% below
  the model at coarse 0 / 64 / 127 even in small signal, and the line alone with 150 fF at its open
  end 1.0% below (11.0014 against 11.1130 GHz, private runs at tt). Cause: model/ladder.py
  multiplied each section's series and shunt matrices in the wrong order, which put every section's
  shunt at its lower node: the open end lost one section's C' (4.8 fF) and G', and the tap's
  surroundings moved by half a section; the product of the sections also ran in the wrong order,
  which the line's equal sections hid. Fix: the section matrix and the chain's order as the
  netlist's sections are wired, with tests on unequal two- and three-section ladders worked by hand
  (tests/test_ladder.py): the line alone then matches ngspice to 5e-9, and the assembled blocks
  within 0.014% (with the core) and 0.000% (banks, load).
- Pushing at the lowest code: the model's pushing (model/pushing.py, make table) reads -14.7 /
  -18.7 / -8.8 MHz/V at tt / slow / fast where push_lo on the extracted transistors reads +3.2 /
  +28.4 / +2.1 (at the highest code the two agree within 8 MHz/V). Cause: the block runs drive
  every copy symmetrically about a fixed vregc, so the open end carries no common-mode ripple and
  no common-mode current flows through the coarse bank's driver NMOS, whose on-resistance follows
  the code line's level; doc/pushing_budget.md measured that term alone at +43 MHz/V at slow, the
  model's S_lines gives -0.16. No fix yet: the term is listed as left out (doc/model.md); a
  common-mode drive at 2f in the large-signal runs is the next step, the same one that
  model_agreement waits for.
- DNL histogram: bins 0.01 wide over -0.5..0.5 put all 8064 fine steps of the nominal table at tt
  into two bins (its DNL lies within +-0.01). Fix: bins 0.002 wide over -0.2..0.2 with one bin below
  and one above, so no step goes uncounted (the samples' DNL reaches +-0.035).
- Plots: the wake plot drew its 90%-of-settled-swing line in volts on a millivolt axis (at 0.5 mV);
  fixed. The full-colour PNGs came out at 35-77 kB against the ~80 kB aim; saved with a 64-colour
  palette they are 11-21 kB.
- Running the table bench: `signoff sim signoff/vastapline.toml table --corner tt` also ran the
  table bench's 30 mismatch samples, on every core (13.4 CPU-minutes in 2.6 minutes). Cause: the
  locked rows fine_step_max_mismatch and fine_step_min_mismatch carry samples = 30, and sim runs
  them unless told --samples 0, with -j all cores by default. Fix: make table runs the corner with
  --samples 0 -j 1 and the samples through a bench of their own (modelsamples) with -j $(J).
- model, after the ladder's fix: the model ran 0.01% above the transistors at the lowest codes and
  0.26% at the highest (agree at tt), its fine span 3.3% / 10.3% above at coarse 16 / 112, its
  amplitude 0.418 V against the transistors' 0.447-0.482 V. Cause: the open end's common mode at
  2f. The transistors' record (a private agree run at tt writing the open end's and the tap's node
  voltages) carried 26-65 mV of common mode at 2f at the open end, rising with the code and
  dipping where the coarse MSB turns off, which the block runs, driving each copy from ideal
  sources, pin at zero; a large-signal run with 45 mV of common mode moved the model by -0.20 to
  -0.26%. Fix: the model's common-mode terms (model/dco.py, module docstring): each copy's 2f
  common-mode current and common-mode admittance, the line's common mode (model/ladder.py), the
  copies' Y1 and the loop sensor's output with the mid code's common mode, and the describing
  functions at the amplitude that the loop then holds. agree (private runs of this change):
  err_max_pct 0.079 / 0.089 / 0.061 and fine_span_err_pct 1.49 / 0.52 / 1.18 at tt / slow / fast,
  the model's amplitude within 1-4% of the transistors'. CPU: a table sample takes ~50 s against
  ~30 (the two added large-signal runs, the sensor's run with the common mode, the common-mode AC).

## headroom on the settled macro (benches/headroom.py, make headroom)

Revision 2's headroom conditions on the whole macro at its settled oscillation, at slow, fast and
the four crossings (doc/pushing_budget.md, the last section, for the command lines and every
figure). No circuit was changed in this work.

- core, main tail out of saturation at the hot and fast corners (condition 2: least V_ds >= V_dsat
  + 50 mV). The main tail XM5 (16u/0.26u on tailg) misses by 133 / 73 / 101 mV at fast / ss_hot /
  ff_passives_slow, where its V_ds at the tail node's troughs (0.224 / 0.261 / 0.255 V at the lowest
  code) lies under its vdss itself (0.306 / 0.283 / 0.306 V), and by 27 / 10 mV at ff_cold_low /
  ss_passives_fast (saturated with 23 / 40 mV to spare). The boost tail XM0 misses by 9 mV at fast,
  lowest code only. Cause: vreg follows the pair's V_gs (0.678 V at fast, 0.719 V at
  ff_passives_slow), so the tail node sits at 0.24-0.29 V mean, while the main tail, a copy of the
  nb_core diode at about its density (~43 uA/um against the diode's 50), has a vdss that rises with
  temperature (0.22 V at slow, 0.28-0.31 V at 85 C). The core's own comment counts on a tail node
  of 0.43 V mean at fast, from an earlier reference with vreg at 0.89 V there. Fix: none yet
  (candidates: the main tail at a lower density than its diode, or more of the current on the boost
  tail, whose vdss is 0.18-0.19 V at the hot corners).
- alc, the error amplifier's tails in triode at slow and ss_hot (condition 4: nothing takes its
  headroom from vdd - vreg). xta and xtb (3.2u/0.5u from pb, 20 uA by their ratio, 15.8-16 uA in
  place) sit at V_sd 0.19 V at slow and 0.20 V at ss_hot against vdss 0.205 and 0.267 V (-17 and
  -64 mV). Cause: their drains sit one V_sg of the input pair above r0, and r0 one follower V_gs
  below vreg, so V_sd = (vdd - vreg) + V_gs,follower - V_sg,pair: the 0.20-0.26 V of vdd - vreg at
  the low-supply corners, nearly one for one. circuits/alc.spice counts ~0.25 V for them at slow.
  Fix: none yet. Every other device between vdd and the tank's DC level keeps its saturation
  (treg's pass device +70 mV, its copy +51, its tail +126, the vref copy +52 and its cascode +43 at
  the worst corner).
- headroom bench, V_dsat from a sweep: the first version took V_dsat as the V_ds where a copy's
  current falls 2% short of a line through its sweep from vdd/2 to vdd, and gave 0.405 V for the
  main tail at slow against PSP's vdss of 0.217 V. Cause: the l = 0.26 um tails' output conductance
  is 0.2-0.6 of their current per volt and falls with V_ds (at slow the main tail's 0.38 /V at 0.5 V
  and 0.22 /V at 1.0 V, the boost's 0.60 and 0.36), so a line through the saturation region depends on where it is drawn, and the 2% point
  with it (0.25-0.45 V for that device over fit windows from 1.5-2.5 to 3-5 x vdss). Fix: PSP's vdss
  (exposed by the kit's OSDI build) is the figure; the 2% point over 1.5-2.5 x vdss is printed
  beside it as a cross-check (0.97-1.22 x vdss over the devices and corners). With it in place of
  vdss the main tail at slow would miss condition 2 by 3 mV instead of holding by 30.
- headroom bench, the bank at the top code: coarse 127 has no unit on, and the formula
  vreg - A_side >= V_th + 0.1 V at that code gave -10 mV at slow. Measured directly at coarse 126
  (bit 0 alone on, the same swing within 2%), the unit's V_gs at the trough is 0.541 V against
  vreg - A_side = 0.521 V: its switch node follows the trough by ~20 mV through its driver, and the
  condition holds by 15 mV. Fix: the bench runs coarse 126, fine 63 as a third code and judges
  condition 3 there and at the lowest code.
- wake, the start-up seed's size: the noise run held the core's drains at 0.85 V (vreg is 0.77 /
  0.87 / 0.67 V at tt / slow / fast) and took the core's noise current as the output noise over the
  two 10 ohm holds, leaving out the core's own admittance in parallel with them. Fix: the drains on
  a copy of treg's vreg (the model's block-run opening) and the density as the input-referred current
  at a source across the drains: 11.98 / 10.46 / 12.67 pA/rtHz against 14.22 / 11.77 / 16.02 before
  (private noise runs; the wake bench in the sign-off run then starts from that seed).
- agree with the logic in the deck (the CI run of commit b81f20c): fine_span_err_pct 7.8 / 11.4 /
  4.5% at tt / slow / fast, where the same model had met the row at 1.5 / 0.5 / 1.2% with the bank
  lines from fixed levels through 200 ohm and 6 ns holds. Cause, at coarse 112 at tt: the
  transistors' span rose from 25.95 to 28.26 MHz, ~1.4 MHz of it with the lines behind kit
  inverters (private runs of one deck, kit inverters against 200 ohm), ~0.4 with the settled one-
  period holds, ~0.7 with the 2.9193 ps step (agree at 1.9462 against 2.9193 ps, 6 ns holds); the
  model's fine bank is a small-signal block run with ideal line sources. No fix yet (listed): the
  fine bank's large-signal run with its lines behind the drivers is the next step. The 2.9193 ps
  step stays for CPU time (the CI run took 154 CPU-minutes with it).
- the planted fault line_tap_from_open_end gave no figure at tt and fast in that run ("a harmonic
  falls outside the model's harmonic band"): with the tap near the open end the lowest codes fall to
  ~8.97 GHz, whose 2f lay below the common mode's 18-24 GHz band. Fix: that band widened to 12-28
  GHz, and the message names the band and the frequency.
## det: the firing side against mismatch (make detfire, doc/detector.md)

- Design failure, not fixed (design review Z14): det fires far below the swing the loop holds, and
  its threshold spreads widely. On the slow 1 mV/ns ramp of benches/detfire.py (schematic, core
  extracted) fire_over_loop is 0.613 / 0.524 / 0.741 at nominal tt / slow / fast and 0.22-0.75 /
  0.18-0.65 / 0.28-0.92 over 30 fixed-seed samples: 89 of the 90 samples fire below 0.9 of
  loop_vpk, none above 0.95, none fails to fire. fire_vpk's sigma is ~20% of its mean (0.049-0.053 V),
  and sample 12 fires at 0.09-0.10 V at every corner. Consequence: ready's margin over the swing's
  90% point does not come from det at all (det fires during the ~1 ns start-up burst whatever its
  threshold) but from the sequencer's two fixed edges (20.3 ns after the sampling edge) against
  the loop's settling (the 90% point 19.3 / 20.1 / 13.9 ns after det at tt / slow / fast, wake
  bench, nominal). At the start-up's worst phase against the clock that leaves 0.26 ns at slow
  with the nominal detector and -0.01 to -0.56 ns in 5 of 30 samples (estimate on the wake bench's
  nominal record, sweeps/detfire_wake.py); the wake bench's own phase gives 8.4 ns. Causes: (1) the
  threshold is a fixed offset I x (ra1 + ra2 - rb) (~25 mV at the comparator, ~0.25 V of tank
  peak at every corner), placed by the plan at 40-60% of the slowest corner's final swing, while
  the loop's target follows rppd's corner (loop_vpk 0.378-0.469 V); (2) that offset is small
  against the mismatch of what sets it (the two 1u/1u sinks, the 8u/0.13u follower pairs, rppd
  0.5 um wide, the comparator pair; which of them moves sample 12 was not isolated); (3) nothing in
  the sequencer waits for the loop to settle. Fix: none yet (no circuit is changed in this work).
  Candidates: take det's threshold from the loop's own target (a copy of alc's sensor, compared with
  ~0.9 of the same I x rt), so that it fires near the loop's swing at every corner; larger sinks and
  resistors, or one sink for both offset drops (design review V8), for the spread; a sequencer that
  waits for the loop rather than a fixed count (one more edge costs 10 ns: ready at slow would be
  100.2 ns against wake_to_ready's 100).
- detfire bench, first run at tt: sample 12 fired during the quick lead-in (0 to 0.3 x loop_vpk in
  5 ns), at 6.9 ns, and the bench read 0.119 V: only a bound. Cause: the lead-in assumed every
  sample's threshold above 0.3 x loop_vpk, which a 20% spread does not keep. Fix: a sample that
  fires during the lead-in runs again with the ramp from 0 V (0.092 V; a det that rises before the
  tank swings at all is recorded as a fire with no swing and listed); the 30 tt samples were run
  again with it.
- make detfire, first recipe: a nominal run per corner, then the 30 samples, ran each corner's
  nominal twice. Cause: `signoff sim ... --samples 30` runs the corner's nominal as well as the
  samples. Fix: one signoff sim per corner; the summary reads the nominal from its folder.

## push_lo, push_hi: the oscillator's own drift in the pushing figure

- push benches, drift: the benches read the frequency at 32-36 ns, before the step, and at
  76-80 ns, after it, in one run (step at 36 ns), while the oscillator still drifted: a no-step twin
  of the same deck moved by +0.49 / +0.23 MHz at the low code at slow / tt and +0.25 MHz at slow's
  high code between those windows (private runs of the twin deck, step at 36 ns), 5-10 MHz/V of the
  50 mV step, added to or taken from the figure. The settling check (neighbouring 4 ns windows
  within 0.2 MHz) cannot see a drift of ~0.01 MHz/ns. In that twin deck the step's effect alone,
  read at 76-80 ns, gave 17.24 / 7.26 MHz/V at the low code at slow / tt and 27.55 at slow's high
  code, against 27.05 / 2.71 and 20.1 by one run. Fix: each deck runs the stepped copy and its
  no-step twin side by side in one transient (shared time points, so the integrator's error is the
  same in both); the figure is the copies' difference at 52-56 ns over their supplies' difference,
  with the step at 20 ns (17.13 / 7.18 and 27.82 MHz/V, private runs), so that the two copies over
  56 ns cost ~1.5 times the one copy's 80 ns (528-607 s of analysis a corner, six runs at once);
  the twin's change from 16-20 to 52-56 ns is printed as drift_mhz (0.12-1.65 MHz, rows
  push_drift_low_code and push_drift_high_code). At fast the step's effect still moves by ~0.07 MHz
  per 4 ns at 52-56 ns (inside the 0.2 MHz check; the reading is ~1 MHz/V from its asymptote there,
  with 35 MHz/V of margin).
- push benches with the twin, CI run of commit 7541530: 7.18 / 17.13 / 4.52 MHz/V at the lowest
  code and 16.38 / 27.82 / 2.63 at the highest (tt / slow / fast), drift 1.41 / 1.59 / 1.65 and
  0.12 / 0.78 / 0.31 MHz. Time step: at 4.3789 ps the same decks read 15.62 / 5.44 MHz/V at the
  lowest code at slow / tt and 27.40 at slow's highest (private runs), so the figure moves with the
  step by more than the trapezoidal rule's corrected phase error; the step stays at 2.9193 ps, and the
  datasheet says the figures may read below a finer step's.
- push benches, CPU: the two copies over 56 ns took 57.8 CPU-minutes in that CI run against 38.1 for
  one copy over 80 ns (CI run of commit fb35d62), and the whole .ci/run 210 against the
  architecture's 180 (the unchanged benches took 22% more there than in the run of commit fb35d62, on
  another machine). Tried: a 5 mA kick and the step at 8 ns, read at 40-44 ns (private runs, all six):
  the same pushing within 0.2 MHz/V, but only ~15% less analysis time (the start-up's time points
  cost more), and the twin's window before the step then falls in the start-up, where its change to
  the reading window is 5-85 MHz: no drift figure. Not taken. Taken: the 63 fine lines, at one level
  and driving like units, on one node behind one buffer of 63 in parallel; the same figures to the
  printed digits at every corner, and the push benches took 31.2 CPU-minutes in the CI run of commit
  d4bc730, the whole .ci/run 183 against 180: still over, listed in signoff/pending.
