* STUB: placeholder with the block's ports, to be replaced by the first-cut circuit
.subckt treg vdd vreg vref en enb vss
.ends
