probe
.include $ROOT/spice/coil.spice
vdd vdd 0 {vdd}
x1 vdd 0 c coil
r1 c 0 1k
.control
set num_threads=1
op
print v(c)
.endc
.end
