* lna_coil: lumped coil, series resistance from Q at 2.14 GHz
.subckt lna_coil a b l=1n q=4
* Inductance and its series loss
lcoil a mid {l}
rcoil mid b {6.283185307*2.14e9*l/q}
.ends lna_coil
