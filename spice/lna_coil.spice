* lna_coil: lumped coil, series resistance from Q at 2.14 GHz
.subckt lna_coil a b l=1n q=4 rscale=1
* Inductance and its series loss, the same at DC
lcoil a mid {l}
rcoil mid b {rscale*6.283185307*2.14e9*l/q}
.ends lna_coil
