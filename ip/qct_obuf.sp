* qct_obuf: output buffer to the pins
.subckt qct_obuf a out outb vdd vss
* one small inverter is the only load on the flip-flop's q, so the pins'
* 1 pF never reaches the loop delay
XX1N na a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XX1P na a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* out: three stages of fan-out about 3 (276 / 240 ps into 1 pF, tables/delay_inv_tt.csv)
XP1N p1 na vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP1P p1 na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XP2N p2 p1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XP2P p2 p1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XP3N out p2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XP3P out p2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* outb: two stages of fan-out 4, the same last stage
XQ1N q1 na vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XQ1P q1 na vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XQ2N outb q1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XQ2P outb q1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends qct_obuf
