* centre-tapped 2 nH coil, pi model
.subckt coil outp outn ct vss
* ideal L, R, C and K are used here because the kit has no model for the coil
* series loss, tc1 sets Q 12 at -40 C and 10 at 125 C at 3.2 GHz
l1 outp a1 0.6667n
r1 a1 ct 1.68 tc1=1.2e-3
l2 ct a2 0.6667n
r2 a2 outn 1.68 tc1=1.2e-3
* k12 leaves a stale state between transients of one ngspice session: reset before each tran
k12 l1 l2 0.5

* interwinding capacitance
cp outp outn 6f

* oxide and substrate at each end
cox1 outp s1 35f
rsub1 s1 vss 800
csub1 s1 vss 12f
cox2 outn s2 35f
rsub2 s2 vss 800
csub2 s2 vss 12f
.ends coil
