* Lumped coil
.subckt coil p n l=4.6n
* loss held at Q = 10 at 1.5 GHz
.param rcoil = {2*3.14159265*1.5e9*l/10}
lcoil p mid {l}
rcoil mid n {rcoil}
.ends coil
