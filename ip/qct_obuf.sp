* qct_obuf: output buffer from the flip-flop's q to the pins.
* Ports: a (flip-flop q), out (= a), outb (= not a), each pin loaded with 1 pF;
*        vdd, vss. One small first inverter is the only load on q, so the
*        pin load never reaches the flip-flop (tau).
.subckt qct_obuf a out outb vdd vss
* first stage: n 0.5u / p 1u, a light load on the flip-flop's q
XX1N na a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XX1P na a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* out = a: three more stages, fan-out about 3 each, last n 8u / p 16u for 1 pF
* (276 / 240 ps into 1 pF at tt, 422 / 357 ps ss_cold: tables/delay_inv_*.csv)
XP1N p1 na vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XP1P p1 na vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XP2N p2 p1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XP2P p2 p1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XP3N out p2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XP3P out p2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
* outb = not a: two more stages, fan-out 4, same last stage as out
XQ1N q1 na vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XQ1P q1 na vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XQ2N outb q1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XQ2P outb q1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends qct_obuf
