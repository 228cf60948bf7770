# Layout of core, cbank and fbank

The three blocks at the line's open end and tap are drawn by one klayout.db script,
layout/draw_core.py, from the kit's PCells (library SG13_dev: nmos, pmos, rppd, ptap1, ntap1); the
script adds only the poly, contacts, vias and metal that wire them. Each block has a configuration of
kind analog (signoff/cbank.toml, fbank.toml, core.toml) that includes its locked corners
(signoff/*.limits.toml), names its layout (build/gds/{cell}.gds, not committed) and schematic
(circuits/{cell}.spice), and holds one bench and one row on that block alone, simulated on the
netlist that signoff extracts from the layout (Magic, capacitance only) at tt, slow and fast.

    make layout                          # python3 layout/draw_core.py: build/gds/{cbank,fbank,core}.gds
    python3 layout/draw_core.py --png    # the same, and doc/layout_{cbank,fbank,core}.png
    signoff run signoff/cbank.toml -j 2
    signoff run signoff/fbank.toml -j 2
    signoff run signoff/core.toml -j 2

Any python3 with the klayout module from PyPI runs the script (CI installs it; $PYTHON_EXE has it
too). The configurations read the GDS files, so `make layout` comes before `signoff run`.

## The netlist that is simulated: Magic's extraction with each transistor's fingers merged

`make layout` also runs `signoff extract` on each block and then layout/merge_fingers.py, which
writes build/extracted/merged/{cell}.spice: Magic's netlist with the fingers of each transistor (same
model, L, gate, bulk and the same two diffusion nets) merged into one device of their total width and
finger count, its diffusion areas and perimeters summed per net, shorted dummies left out, and every
extracted capacitance kept. Every configuration simulates that netlist (`extracted` in
signoff/{core,cbank,fbank}.toml, and the blocks' layout keys in the macro's), and signoff matches it
against the schematic. The reasons, from runs at tt:
- The kit's MOS model charges each device its own edge and overlap capacitance. Magic writes one
  device per finger, so each finger is simulated as a lone transistor: 36 fingers of 2 um as 36
  devices gave 80.6 fF of gate capacitance, as one device of w = 72u, ng = 36 (the PCell's
  multi-finger device, the one the schematic and the model's ng describe) 52.8 fF (AC at 1 GHz, the
  same total junction areas on both: /tmp deck of two copies side by side, not kept). signoff's own
  notes give the same for IHP: "simulated finger by finger, with up to 20% more gate capacitance".
- Magic gives a net's whole diffusion area to one of its fingers and 0 to the others, and the
  kit's model computes default areas for a device given as = 0, so the other fingers' diffusions
  were counted again.
- Magic's per-finger netlist has three times the schematic's MOS devices (655 against 218 in the
  startup bench's macro), and the benches' CPU time grows with them (the wake bench at tt: 1364 s
  on Magic's netlist against 661 s on the schematic). The merged netlist has the schematic's count.
With Magic's own netlist the macro's mid code fell from 10.263 GHz (schematic) to 9.351 GHz (wake at
tt, core, cbank and fbank extracted; a private configuration that adds the layout keys to the
macro's).

## The bank unit (cbank and fbank)

One nmos PCell, w = 0.8u, l = 0.3u, ng = 2: source | gate p | drain | gate n | source, all three
diffusions on the unit's node s. Its two fingers are the schematic's two devices of a unit (XP, gate
on op or tp; XN, gate on on or tn), 0.4u/0.3u each. The diffusions are joined by one Metal1 bar across
the fingers; gate p leaves upwards to a contact on the p axis, gate n downwards to the n axis; a Via1,
a Metal2 landing and a Via2 take s up to its Metal3 line. Units sit 1.9 um apart in x.

Rows alternate with a copy mirrored about the unit's middle, so two rows share each gate contact and
each bus (1.02 um row pitch): an op (tp) bus has only op rows beside it and an on (tn) bus only on
rows. With every row's own op bus above and on bus below (the first floorplan), op and on ran 210 nm
apart across the array and the extracted cbank had 61 fF from op to on (doc/failures.md, layout).

![cbank](layout_cbank.png)

## cbank

- Array: 8 rows x 16 columns of units in a ring of dummy units (one column each side, one row above
  and below), inside a ptap ring. Bit k is 2^k units per side. Columns carry one bit each: bit 6 in 8
  columns, bit 5 in 4, bit 4 in 2, placed in mirror pairs about the array's centre (columns
  6 5 6 4 6 5 6 L R 6 5 6 4 6 5 6), so each of these bits has its centroid at the centre in x, and a
  full column at the centre in y. The two centre columns hold bit 3 (4 + 4 units), bit 2 (2 + 2) and
  bit 1 (1 + 1) in rows symmetric about the middle, and bit 0 (one unit, half a unit off the centre
  in both directions). The 128th slot is left empty: both its gate contacts are shared with op and
  on gates of the rows around it, so a dummy there could not be tied to vss.
- Rows 1-4 and 5-8 are two stacks of mirrored pairs, mirrored against each other, so op and on have
  five buses each (three shared by two rows, two serving one row) and equal loads: extracted 14.4 fF
  from op and 14.0 fF from on to vss. Every bus spans the array; op's are fed from a Metal3 spine on
  the left, on's from one on the right. The dummy rows face the lone buses with their other gate pads,
  600 nm farther out.
- Bit lines: Metal3 over each column (one per 1-bit column, over the middle strip; four in each centre
  column), each across all ten buses (equal coupling to op and on), down to seven Metal2 straps under
  the array, each strap only as long as its bit's lines and driver.
- Drivers: the seven inverters (the schematic's sizes, l = 0.13u: NMOS 1.2u, 4u, 8u with 2, 4, 8
  fingers, whose drains are joined on Metal2, and the PMOS with the same finger counts; widened
  for pushing, doc/pushing_budget.md) in a row under the straps, NMOS on a ptap rail (vss), PMOS
  in one n-well on an ntap rail (vreg), each output
  up on Metal3 to its strap, each input down on Metal2 to its port.
- Dummies: every terminal on the dummy's own Metal1, tied to the ring. LVS drops them (gate, source
  and drain on one net).
- Ports: op, on (Metal3 spines, top), c0..c6 (Metal2, bottom edge), vreg (Metal1 rail), vss (ring).

## fbank

One row: a dummy unit, the 63 units, a dummy unit (the schematic's XDP0/XDN0 and XDP1/XDN1, all on
vss), in a ptap ring. The tp bus (Metal2) runs above the row from its port on the left, the tn bus
below from its port on the right, equally long. Each unit's line f[j] leaves on Metal3 over the
unit's middle strip, from above the tp bus (so that it crosses both buses once) down through the ring
to its port at the bottom edge; a unit has its own line and nothing else on it. Ports: tp, tn
(Metal2), f0..f62 (Metal3), vss (ring).

![fbank](layout_fbank.png)

## core

![core](layout_core.png)

- Pair: one nmos PCell of 76 fingers (2 um, l = 0.13u): 2 dummy fingers, 72 fingers of XM1 and XM2,
  2 dummy fingers. Each drain diffusion is shared by two fingers of one device, and the drains
  alternate XM1 (op) and XM2 (on). Everything that carries op, on, g1 or g2 is drawn once, for XM1's
  side, in the cell core_half (XM1's drain vias and gate contacts, the g1 bus above the row, the op bus
  (Metal2) along the fingers' lower edge, XRG1a/b and their strap to the on bus), and placed twice,
  the second time turned by a half turn about the pair's centre: the turn maps every XM1 finger onto
  an XM2 finger, so op and on, g1 and g2 get the same wiring by construction. The sources and the
  dummies' strips go up through Via1, Via2 and Via3 to the tail: a Metal3 bar over the row's middle
  and a Metal4 plate over both rows.
- Gate resistors: two rppd units per gate (w = 4.65u, l = 0.5u each, the schematic's XRG1a/b and
  XRG2a/b), side by side about the pair's centre line, XRG1a/b above the g1 bus and their half-turn
  copies XRG2a/b below the g2 bus; each pair's far terminals reach the opposite drain bus through a
  Metal3 strap over the gap between the units.
- Tail: one nmos PCell of 72 fingers (2 um, l = 0.26u) under the pair, centred on it: 2 dummies on
  vss, 60 fingers of the boost device XMB (gate nb_amp), 8 of the main mirror XMT (gate tailg),
  2 dummies. Drains up to a Metal3 bar and Via3 to the tail plate; sources down to a vss plate
  (Metal2 and Metal3) under the row that joins the ptap ring on both sides. Gates contacted above
  the row: the nb_amp bus runs out to the left and down on Metal3 to its port, the tailg bus out to
  the right and down to the switches.
- Power-down switches under the vss plate: XMCA (nmos 1u, nb_amp to vss) on the left; XMS (nmos 2u),
  XMC (nmos 1u) and XMSP (pmos 2u, in its own n-well tapped on nb_core) on the right, their drains on
  one Metal2 line to tailg. core_enb (Metal3) joins the gates of XMCA, XMC and XMSP.
- Ports: op (Metal2, left, outside the ring), on (Metal2, right), nb_amp, core_enb, core_en and
  nb_core at the bottom edge, vss (the plate).
- Every size is a named constant at the top of the script's core part (PAIR_FINGERS, PAIR_FINGER_W,
  PAIR_L, RG_UNITS, RG_W, RG_L, BOOST_FINGERS, MAIN_FINGERS, TAIL_FINGER_W, TAIL_L, SW_W, SWP_W,
  CLAMP_W, CLAMPA_W, the dummies); the rest follows from them and from the PCells.
- Magic's netlist credits one of the pair's shorted dummies with as = 25.7p, ps = 337u on the tail
  node, about the area of the tail row's drains, which that row's fingers already carry (22.8p and
  3.04p after merging). merge_fingers keeps the dummy, so the simulated tail node carries ~25 um2 of
  junction that the layout does not have (a few tens of fF on the tail, an AC ground at the carrier;
  it damps the 2f ripple there a little). Not corrected.

## Results

All from the runs named; "extracted" is the netlist that signoff extracts (build/signoff/NAME/
netlists/NAME.spice), "schematic" the same bench on circuits/NAME.spice (`signoff sim ... --schematic`).
CPU time is user + system of the whole `signoff run` (bash `time`), on 2 cores; an earlier run of the
same files took 29, 155 and 17 s.

| block (run) | DRC | LVS | area | wiring (pex) | row | CPU |
|---|---|---|---|---|---|---|
| cbank (`signoff run signoff/cbank.toml -j 2`) | no violation | match: 28 devices (merged) and 11 ports | 1093 um2 | 159.5 fF | cbank_carry_step met | 31 s |
| cbank with the wider drivers (`signoff run signoff/cbank.toml -j 3`, this revision) | no violation | match | 1093 um2 | 167.6 fF | cbank_carry_step met: 0.9954-0.9958 LSB over the three corners | not timed |
| fbank (`signoff run signoff/fbank.toml -j 2`) | no violation | match: 130 devices and 66 ports | 534 um2 | 79.6 fF | fbank_unit_step met (90 samples) | 133 s |
| core (`signoff run signoff/core.toml`, this revision's core) | no violation | match: 12 devices (merged) and 7 ports | 1282 um2 | 124.7 fF | core_loop_gain met | 13 s |

Each of the three runs ended SIGNOFF PASS (lock, drc, lvs, pex, spec; fbank also faults: the planted
fault tests/faults/layout_fbank_open_line.patch, line f62 left open, was caught by lvs: "port f62
lacks 4 sg13_lv_nmos source/drain"). Not run by signoff here: antenna and density rules (its notes),
wire resistance (parasitics "c"). Not checked by anything: current density in the core's buses (the
tail bus carries 2.4-3.0 mA).

### Rows per corner (extracted)

| row (figure) | limit | tt | slow | fast |
|---|---|---|---|---|
| cbank_carry_step (blk_cbank.carry_step_lsb) | 0 to 2 LSB | 0.998 | 0.998 | 0.998 |
| fbank_unit_step (blk_fbank.step_min_ff, worst of 30 samples) | >= 0.35 fF | 0.455 | 0.439 | 0.474 |
| core_loop_gain (blk_core.loop_gain) | >= 2 | 2.543 | 2.583 | 2.520 |

### Other figures of the same benches

cbank (blk_cbank; differential, 10 GHz, vreg 0.80 V), extracted from the sign-off run above and
schematic from `signoff sim signoff/cbank.toml blk_cbank --schematic --corner X`:

| figure | tt extracted | tt schematic | slow extracted | slow schematic | fast extracted | fast schematic |
|---|---|---|---|---|---|---|
| c_off_ff (every bit off) | 67.06 | 29.06 | 66.56 | 28.40 | 67.58 | 29.75 |
| lsb_ff | 0.4612 | 0.5084 | 0.4477 | 0.4932 | 0.4786 | 0.5278 |
| msb_ff | 29.49 | 32.54 | 28.63 | 31.57 | 30.59 | 33.77 |
| range_ff | 58.52 | 64.56 | 56.81 | 62.64 | 60.68 | 66.97 |
| msb_ratio | 63.95 | 64.00 | 63.95 | 64.01 | 63.93 | 63.97 |

fbank (blk_fbank; differential, 10 GHz, tp/tn at 0.80 V): in the sign-off run's 30 samples per
corner the unit steps spread over 0.455-0.483 fF at tt, 0.439-0.466 at slow, 0.474-0.503 at fast.
Without mismatch (`signoff sim signoff/fbank.toml blk_fbank --samples 0 --corner X`, with and
without --schematic):

| figure | tt extracted | tt schematic | slow extracted | slow schematic | fast extracted | fast schematic |
|---|---|---|---|---|---|---|
| step_mean_ff | 0.4682 | 0.5190 | 0.4522 | 0.5002 | 0.4883 | 0.5424 |
| span_ff (63 steps) | 29.50 | 32.70 | 28.49 | 31.51 | 30.77 | 34.17 |
| c_on_ff (every unit on) | 63.97 | 51.09 | 62.87 | 49.80 | 65.32 | 52.64 |

core (blk_core; 450 ohm, 0.523 nH per side and 180 fF across, drains at 0.80 V, the tail at its
start-up state: main mirror from a 200 uA NU diode, boost from a 150 uA 2-NU diode), extracted and
schematic from `signoff sim signoff/core.toml blk_core --corner X` with and without --schematic
(this revision's 72u core):

| figure | tt extracted | tt schematic | slow extracted | slow schematic | fast extracted | fast schematic |
|---|---|---|---|---|---|---|
| loop_gain | 2.543 | 2.447 | 2.583 | 2.479 | 2.520 | 2.428 |
| gneg_ms (-Re Y_core) | 5.651 | 5.437 | 5.740 | 5.509 | 5.600 | 5.395 |
| core_cdiff_ff | 101.8 | 115.4 | 102.8 | 116.5 | 101.9 | 116.0 |
| f0_ghz | 9.270 | 9.054 | 9.254 | 9.038 | 9.268 | 9.046 |
| itail_ma | 2.423 | 2.423 | 2.132 | 2.132 | 2.672 | 2.672 |
| loop_gain_350 (not judged) | 1.978 | 1.903 | 2.009 | 1.928 | 1.960 | 1.888 |

The extracted core has 14 fF less differential capacitance than its schematic: the schematic's
devices carry the kit's pre-layout estimates (pre_layout=1), the extracted ones pre_layout=0 with
the extraction's own wiring (124.7 fF in all, most of it on the tail and vss plates).

### What the layouts add at the open end and the tap

- The extracted cbank has 38.0 fF more differential capacitance with every bit off than its
  schematic (c_off_ff, tt), and 9% less switched capacitance (lsb_ff, range_ff). Its wiring, in the
  netlist of the sign-off run: 16.9 fF from op to on, 14.4 / 14.0 fF from op / on to vss, 23.4 /
  23.8 fF from op / on to the bits' nodes (AC ground for a differential signal): about 0.3 fF of
  differential load per unit, against a unit step of 0.46 fF. The smaller switched part is the kit's
  model: extracted devices carry pre_layout=0, which shortens the overlap and charge lengths (lov,
  dlq in sg13g2_moslv_parm.lib) and leaves those capacitances to the extraction.
- The extracted core (this revision's 72u pair) has 13.6 fF less differential capacitance than its
  schematic at tt (core_cdiff_ff, 101.8 against 115.4) and 4% more negative conductance.
- The fine bank has 12.9 fF more with every unit on (c_on_ff) and 10% smaller steps (step_mean_ff).
- The models configuration (signoff/vastapline.toml) now simulates the three extracted netlists
  (their layout keys), and the top's wire estimates at the open end and the tap keep only the stubs
  that no block's extraction holds (6 fF and 2 fF per side). With them the 56-section line put the
  model's band at 9.14-10.13 GHz at tt; the line was re-derived to 50 sections (doc/frequency_plan.md).
- Start-up: on the plan's 350 ohm (design review R4) this core gives a loop gain of 1.96-2.01
  (loop_gain_350 above, extracted); the row keeps the load of 450 ohm, the tank resistance that the
  first cut's startup bench implied at fast, so that the row measures the core alone.
