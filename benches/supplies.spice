* Bench supplies and the reference current with its source's shunt
vdd vdd 0 {vdd}
vmix vdd_mix 0 {vdd}
ibench 0 iref_src 50u
rshunt iref_src 0 1meg
cshunt iref_src 0 1p
viref iref_src iref 0
