* qct_clk: clock input buffer
.subckt qct_clk ck clk vdd vss
* both stages at p = 2 n, where rise and fall match (tables/delay_inv_*.csv):
* the first stage's rise pairs with the second's fall, so the duty cycle holds

* pin stage, a light load on ck
XI1N ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XI1P ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* clk net driver, fan-out 4 into about 40 fF (55 / 57 ps at 50 fF, tables/delay_inv_tt.csv)
XI2N clk ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XI2P clk ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends qct_clk
