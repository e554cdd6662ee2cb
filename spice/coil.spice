* Hydrel tank coil, centre-tapped, pi model

.subckt coil p n ct

* half windings, 2 nH differential in all
l1 p wp 1n
l2 ct wn 1n

* winding loss, 4.02 ohm in series gives Q = 10 at 3.2 GHz
r1 wp ct 2.01
r2 wn n 2.01

* oxide under each end, 60 fF
c1 p sp 60f
c2 n sn 60f

* substrate spreading resistance to vss (node 0)
r3 sp 0 400
r4 sn 0 400

.ends coil
