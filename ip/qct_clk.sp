* qct_clk: clock input buffer, pin ck -> clk (the comparator's and the
* flip-flop's clock net). Two inverters of the same p/n ratio: the first's
* rise pairs with the second's fall, so rise and fall delays match and the
* 50 % duty cycle (tau = 0.5) holds. Load: comparator tail and reset switches,
* the flip-flop's clock inverter and the clk wire, about 40 fF.
* Ports: ck (pin, through 50 ohm from the board), clk, vdd, vss.
.subckt qct_clk ck clk vdd vss
* p = 2 n in both stages: tables/delay_inv_*.csv give equal rise and fall at that
* ratio (n 4u, 50 fF: 55 / 57 ps tt, 88 / 90 ps ss_cold). Measured ck -> clk with
* 40 fF: rise / fall 103 / 106 ps tt, 149 / 155 ss_cold, 148 / 152 ss_hot,
* 80 / 75 ff_cold: duty error at most 6 ps (0.00024 T)
* first stage: n 1u / p 2u, a small load on the pin
XI1N ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XI1P ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* second stage: n 4u / p 8u, fan-out 4, drives the clk net (about 40 fF:
* 55 / 57 ps at 50 fF, tables/delay_inv_tt.csv)
XI2N clk ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XI2P clk ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends qct_clk
