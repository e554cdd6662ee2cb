* test
.subckt coil p n ct
l1 p ct 1n
l2 ct n 1n
.ends
