* lna_balun: on-chip output transformer, single-ended primary to a centre-tapped secondary
.subckt lna_balun p_hot p_cold s_p s_n ct sub lp=8n ls=8n k=0.7 q=4 khalf=0.5

* Coupling between the secondary's two halves: each half is one side of a symmetric
* winding, so half of its flux links the other
.param la={ls/(2*(1+khalf))}
* Each half couples to the primary with k_h, so that the whole secondary sees k
.param kh={k*sqrt((1+khalf)/2)}
.param w0={6.283185307*2.14e9}

* Primary, Q 4 at 2.14 GHz as every on-chip coil; the loss is the same at DC
lpri p_hot pri_mid {lp}
rpri pri_mid p_cold {w0*lp/q}

* Secondary halves, Q 4 over the whole winding end to end
lsa s_p sa_mid {la}
rsa sa_mid ct {w0*ls/(2*q)}
lsb ct sb_mid {la}
rsb sb_mid s_n {w0*ls/(2*q)}

* Dots at p_hot and s_p
kpa lpri lsa {kh}
kpb lpri lsb {kh}
kab lsa lsb {khalf}

* Interwinding: adjacent tracks of the interleaved pair, 2 um apart in the 1.26 um top
* metal over about 3 mm, 65 fF of plate and as much again of fringe. Half at each pair of
* facing ends, with p_hot beside s_p, which is where the imbalance comes from.
cw_hot p_hot s_p 65f
cw_cold p_cold s_n 65f

* To substrate: the kit's 220 um spiral (ind_05_220) puts 224 fF through 5.36 kohm at
* each end for 9.9 nH. The track grows about as the inductance here, so each winding
* takes 22.6 fF a nH, half at each end.
cpri_hot p_hot pri_hot_sub {lp*11.3e-6}
rpri_hot_sub pri_hot_sub sub 5.36k
cpri_cold p_cold pri_cold_sub {lp*11.3e-6}
rpri_cold_sub pri_cold_sub sub 5.36k
csec_p s_p sec_p_sub {ls*11.3e-6}
rsec_p_sub sec_p_sub sub 5.36k
csec_n s_n sec_n_sub {ls*11.3e-6}
rsec_n_sub sec_n_sub sub 5.36k
.ends lna_balun
