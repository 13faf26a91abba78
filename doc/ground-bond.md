Made by `make ground-bond`: signoff sim signoff/selkie_lna.toml stability --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --at vss_bond_nh=0.3,0.5,0.7,1.0,1.5. Least Rollett K and B1 from 0.1 to 10 GHz with the vss bond at each inductance in nH, the vdd bond at 1 nH. A configured netlist is the extracted core.

| Run | k_min | b1_min |
|---|---|---|
| tt_vss_bond_nh_0.3 | 79.2 | 0.016 |
| tt_vss_bond_nh_0.5 | 58.93 | 0.016 |
| tt_vss_bond_nh_0.7 | 47.75 | 0.016 |
| tt_vss_bond_nh_1.0 | 26.83 | 0.016 |
| tt_vss_bond_nh_1.5 | -1.862 | 0.016 |
| ss_cold_vss_bond_nh_0.3 | 73.03 | 0.01997 |
| ss_cold_vss_bond_nh_0.5 | 53.93 | 0.01997 |
| ss_cold_vss_bond_nh_0.7 | 43.74 | 0.01997 |
| ss_cold_vss_bond_nh_1.0 | 33.8 | 0.01996 |
| ss_cold_vss_bond_nh_1.5 | 7.009 | 0.01996 |
| ss_hot_vss_bond_nh_0.3 | 86.17 | 0.01999 |
| ss_hot_vss_bond_nh_0.5 | 64.18 | 0.01999 |
| ss_hot_vss_bond_nh_0.7 | 52.22 | 0.01999 |
| ss_hot_vss_bond_nh_1.0 | 42.51 | 0.01999 |
| ss_hot_vss_bond_nh_1.5 | 29.91 | 0.01999 |
| ff_hot_vss_bond_nh_0.3 | 81.42 | 0.01265 |
| ff_hot_vss_bond_nh_0.5 | 61.38 | 0.01265 |
| ff_hot_vss_bond_nh_0.7 | 40.88 | 0.01265 |
| ff_hot_vss_bond_nh_1.0 | 11.91 | 0.01265 |
| ff_hot_vss_bond_nh_1.5 | -12.51 | 0.01265 |
| ff_cold_vss_bond_nh_0.3 | 63.08 | 0.01263 |
| ff_cold_vss_bond_nh_0.5 | 35.83 | 0.01263 |
| ff_cold_vss_bond_nh_0.7 | 8.188 | 0.01263 |
| ff_cold_vss_bond_nh_1.0 | -14.31 | 0.01263 |
| ff_cold_vss_bond_nh_1.5 | -33.26 | 0.01263 |
