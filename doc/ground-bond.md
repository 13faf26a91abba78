Made by `make ground-bond`: signoff sim signoff/selkie_lna.toml stability --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --at vss_bond_nh=0.3,0.5,0.7,1.0,1.5. Least Rollett K and B1 from 0.1 to 10 GHz with the vss bond at each inductance in nH, the vdd bond at 1 nH. A configured netlist is the extracted core.

| Run | k_min | b1_min |
|---|---|---|
| tt_vss_bond_nh_0.3 | 82.44 | 0.01601 |
| tt_vss_bond_nh_0.5 | 60.75 | 0.01601 |
| tt_vss_bond_nh_0.7 | 48.89 | 0.01601 |
| tt_vss_bond_nh_1.0 | 27.3 | 0.01601 |
| tt_vss_bond_nh_1.5 | -1.955 | 0.01601 |
| ss_cold_vss_bond_nh_0.3 | 75.94 | 0.01997 |
| ss_cold_vss_bond_nh_0.5 | 55.48 | 0.01997 |
| ss_cold_vss_bond_nh_0.7 | 44.78 | 0.01997 |
| ss_cold_vss_bond_nh_1.0 | 34.25 | 0.01997 |
| ss_cold_vss_bond_nh_1.5 | 7.079 | 0.01997 |
| ss_hot_vss_bond_nh_0.3 | 89.85 | 0.01999 |
| ss_hot_vss_bond_nh_0.5 | 66.11 | 0.01999 |
| ss_hot_vss_bond_nh_0.7 | 53.51 | 0.01999 |
| ss_hot_vss_bond_nh_1.0 | 43.4 | 0.01999 |
| ss_hot_vss_bond_nh_1.5 | 30.22 | 0.01999 |
| ff_hot_vss_bond_nh_0.3 | 84.87 | 0.01265 |
| ff_hot_vss_bond_nh_0.5 | 63.11 | 0.01265 |
| ff_hot_vss_bond_nh_0.7 | 41.52 | 0.01265 |
| ff_hot_vss_bond_nh_1.0 | 12.03 | 0.01265 |
| ff_hot_vss_bond_nh_1.5 | -12.78 | 0.01265 |
| ff_cold_vss_bond_nh_0.3 | 65.47 | 0.01263 |
| ff_cold_vss_bond_nh_0.5 | 36.31 | 0.01263 |
| ff_cold_vss_bond_nh_0.7 | 8.262 | 0.01263 |
| ff_cold_vss_bond_nh_1.0 | -14.57 | 0.01263 |
| ff_cold_vss_bond_nh_1.5 | -33.83 | 0.01263 |
