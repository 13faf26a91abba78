* lna_law: M1's mirror leg, its current rising with temperature and falling with the res_high_po sheet
.subckt lna_law iref out vdd vss

* Reference diode, the 10/2 um unit that xmn2 in lna_bias copies
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Widlar leg, twenty units at 173 uA, near n(kT/q)ln(5.8)/R
xmw out iref src vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* 0.8 kohm of the same layer as Rd1, so the leg falls as Rd1 rises. At 4 um wide the
* heads' mismatch stays under 0.5%, which the subtraction below multiplies by 1.75.
* 8.44 um rather than the 8.36 um that gives 100 uA out at tt: 1% less current holds
* the supply within its 70 C budget at ff_hot, and the noise figure at ss_hot within its own
xrw src vss vss sky130_fd_pr__res_high_po w=4 l=8.44

* Constant 75 uA taken back at the output, from one reference unit and a 2:3 PMOS mirror.
* Subtracting it nearly doubles the leg's relative change over the corners.
xmnc pc iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpd pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmpc out pc vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16
.ends lna_law
