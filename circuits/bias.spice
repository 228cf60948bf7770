* STUB: placeholder with the block's ports, to be replaced by the first-cut circuit
.subckt bias iref bias_en nb_core nb_buf nb_det vref vdd vss
.ends
