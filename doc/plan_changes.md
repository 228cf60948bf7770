# Changes to the plan in the first cut

The architecture (blocks, ports, budgets) is kept except where the first-cut blocks showed that a
number of the plan could not hold. Each change below says what moved and why. All figures are from
schematics; their sources: [S] the sign-off run of this revision (README.md), [T] the table bench
at slow and fast in a sign-off run of an earlier revision (0.3u unit), [X] exploration AC runs of
line + core + banks with a 0.85 V source as vreg (decks not kept), [P] private block runs during
the design of the block (their numbers and corners are in doc/failures.md).

| what | plan | first cut | why |
|---|---|---|---|
| line length | 3.2 mm, 64 sections, tap 0.45 mm | 2.8 mm, 56 sections, tap 0.45 mm (9 sections from the short) | derived on the ladder as netlisted with the first-cut blocks (doc/frequency_plan.md): their fixed open-end load is larger than the plan's [X, S] |
| bank unit | ~0.4 fF differential (0.3u/0.3u in the first runs) | sg13_lv_nmos 0.4u/0.3u per side, ~0.5 fF differential; coarse LSB ~10 MHz, fine step ~0.35-0.45 MHz | the 0.3u unit's range (9.4%) could not hold 10.0-10.6 GHz across slow and fast, which move the band by about +-2% [T] |
| core | cross-coupled pair, gates on the opposite drains | the same with a 43 ohm rppd resistor in each gate | the line's second mode (~3f) had a loop gain of 1.6-2.0 with every capacitor off (S1) [X]; the resistors take it below 0 [S: startup, -0.07 to -0.26] |
| core tail | 3.5 mA, Vds >= Vdsat + 50 mV at slow | 18:1 mirror of nb_core (3.6 mA nominal) carrying ~2.7 mA at tt [X]: the tail sits below its Vdsat | the tank at 0.85 V leaves the pair's sources at ~0.19 V |
| core power-down switch | NMOS series switch from nb_core | transmission gate (PMOS n-well on nb_core) | the NMOS could not pass 0.68 V at slow [P: wake at slow, tail gate stalled at 0.60 V] |
| amplitude | swing <= Vgs/2 per side | ~0.83-0.9 V differential peak (0.41-0.45 V per side) at tt [S: agree waveforms, wake tank_swing_mvppd 1711]: voltage-limited at every code | the loop gain the fast corner needs (>= 2 with every coarse capacitor on) leaves the swing voltage-limited where the tank's loss is low |
| buffer input | gates on the tank (DC at vreg) | gates AC-coupled through 38 fF cap_cmim, biased from a replica (vb) through 5.3 kohm rppd | a pair at 0.85 V gate DC leaves no tail headroom at slow |
| treg | PMOS pass, 5-transistor amplifier, cap_cmim decoupling | the same with a current-mirror stage between amplifier and pass gate, a 20 uA minimum load, 642 pF of cap_cmim | stability at every load; vreg rose to 1.2 V with the core off without the minimum load [P] |
| bias current | 0.3 mA | ~0.53 mA [P] | two 200 uA branches plus iref are 0.45 mA; the PMOS reference line needs 50 uA to settle in 5 ns at slow |
| frequency model | small-signal plan, describing function later | block AC runs plus describing functions (transient sine drive over eight amplitudes) of the core, the buffer and the coarse bank; amplitude where the net conductance vanishes | the small-signal model ran 2.5% below the transistors [P: agree bench at tt, earlier revision] |
| wake bench | plain deck | command bench: a .noise run sizes the seed, then the wake deck | d_cosim runs only in a deck's first analysis |
| push and agree | enables rising in the run | enabled operating point at t = 0 | vreg takes 18-44 ns to settle from power-down with 642 pF [P: treg block runs, tt to slow] |
