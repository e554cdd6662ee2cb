# Pulser: a stage that precharges only on its own input misses K10's edge

## Failing case
The first try at idle counting stages gave each TSPC stage after K2 a PMOS in series with its precharge device
MPc, driven by the stage's own first node n1, so that n2 precharges only while the input is high. A stage with a low
input then holds n2 low and does not toggle. In the pump deck at tt the pulse at n = 5 came out one I/Q period long,
1.405 ns where 0.775 ns is due, while n = 8 and 12 read 1.264 and 1.870 ns (1.259 and 1.862 ns committed). At the
slow, low-RC crossing the same three widths were 1.390, 1.255 and 1.855 ns.

The figures are schematic, from the deck that `signoff sim signoff/hydrel.toml pump --corner tt` wrote (and the
crossing's deck from `build/crossings/crossings.toml`), with the netlist changed as above and the control block cut
to codes 0, 3 and 7, run directly with `ngspice -b run.sp`.

## Cause
K10 takes `k8` on the `c2` edge only two quarter periods after K8 fired. At tt `k8` rises 186 ps before that edge,
n1 of K10 falls 39 ps later, and only then can n2 start to charge, through two minimum PMOS in series. n2 reached
0.88 V when `c2` rose, which did not discharge qb, so K10 took the one a period late and K13 and K14 (n = 5 and 6)
stopped late with it. The other stages see their input at least three quarters before their edge and still took it,
but with n2 short of the rail their stop moved 5 to 13 ps later.

## Fix
The precharge is enabled by a window that opens at the `ref` edge, long before any stage after K2 needs it, instead
of by the stage's own input ("Pump: windowed pulser"). Every stage then precharges in each low clock phase after
the edge as a plain TSPC stage does, and the widths are those of the committed pulser within 2 ps.
