* lna_law: M1's mirror leg, its current rising with temperature and falling with the res_high_po sheet
.subckt lna_law iref out vss

* Reference diode, the 10/2 um unit that xmn2 in lna_bias copies
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Widlar leg, ten units at a fifth of the diode's current density
xmw out iref src vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* 1.29 kohm for 100 uA at tt. At 1 um wide the heads are a quarter of it, as in Rd1, so both track over the corners
xrw src vss vss sky130_fd_pr__res_high_po w=1 l=2.78
.ends lna_law
