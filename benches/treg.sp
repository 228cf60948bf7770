treg probe placeholder
vd vdd 0 {vdd}
r1 vdd 0 1k
.control
set num_threads=1
op
print v(vdd)
echo "phase_margin_deg = 0"
.endc
.end
