* Lumped coil, Q of 10 at 5.8 GHz, kept outside the drawn core
.subckt coil a b l=1n
.param rs = {2*3.14159265*5.8e9*l/10}
lcoil a mid {l}
rcoil mid b {rs}
.ends coil
