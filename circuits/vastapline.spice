* vastapline: the analog top of the DCO macro. Not a listed cell: decks .include it
* (.include $ROOT/circuits/vastapline.spice) and signoff supplies the leaf blocks' netlists.
*
* Ports
*   vdd vss        supply (1.08-1.32 V) and ground
*   iref           reference current input, 50 uA sunk into the bias block's diode (the bench's
*                  reference is a kit PMOS current source from vdd); clamped to vdd in power-down
*   bias_en core_en buf_en det_en   enables from the sequencer, full-swing logic levels
*   c0..c6         coarse bank lines: c[k] high = bit k's capacitors ON (lower frequency);
*                  the frequency code's coarse bits are their complement
*   f0..f62        fine bank lines: f[j] high = unit j OFF (higher frequency); fine code F -> f[j] = (j < F)
*   outp outn      CML outputs to the divider's input load
*   det            amplitude detector output, full-swing logic, to the sequencer
* Internal nets: vreg (tank regulator output = the line's short end), vref (the reference current
* from bias to treg), nb_core, nb_amp (the amplitude loop's boost line), nb_buf, nb_det,
* op/on (open end), tp/tn (fine-bank tap).
* Wire loads (estimates of what no drawn block's extraction holds): 6 fF per side on the open-end
* nets (the stubs from the line's end to the core's, the coarse bank's, the buffer's and the
* amplitude loop's ports, ~60 um of Metal3 at ~0.1 fF/um; the core's drain buses and the coarse
* bank's own buses are in their extractions), 2 fF per side on the tap (the stub from the line's tap
* to the fine bank, whose buses are in its extraction), to vss; the bias lines from the bias block
* (at the open end) to the core, the amplitude loop, the buffer and the detector, ~100 um each
* (15 fF); the reference current's line vref from the bias block to treg at the short end, the line's length (2.5 mm,
* 0.31 pF).
* The complements of the enables come from kit inverters (sg13g2_inv_1) on vdd.
.subckt vastapline vdd vss iref bias_en core_en buf_en det_en c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 outp outn det
Xbias iref bias_en nb_core nb_buf nb_det vref vdd vss bias
Xitreg treg_enb bias_en vdd vss sg13g2_inv_1
Xtreg vdd vreg vref bias_en treg_enb vss treg
Xline op on tp tn vreg line
Xicore core_enb core_en vdd vss sg13g2_inv_1
Xcore op on nb_core nb_amp core_en core_enb vss core
Xalc op on nb_amp nb_det core_en core_enb vdd vss alc
Xcbank op on c0 c1 c2 c3 c4 c5 c6 vreg vss cbank
Xfbank tp tn f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 vss fbank
Xibuf buf_enb buf_en vdd vss sg13g2_inv_1
Xbuf op on outp outn nb_buf buf_en buf_enb vdd vss buf
Xdet outp outn det nb_det det_en vdd vss det
* estimated wiring
Cwop op vss 6f
Cwon on vss 6f
Cwtp tp vss 2f
Cwtn tn vss 2f
Cwnc nb_core vss 15f
Cwna nb_amp vss 15f
Cwnb nb_buf vss 15f
Cwnd nb_det vss 15f
Cwref vref vss 0.31p
.ends vastapline
