* qct_ff: retiming flip-flop, static master-slave, falling edge of clk
.subckt qct_ff d clk q qb vdd vss
* local clock phases, smallest inverters: they drive only the gates below
XC1N ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XC1P ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XC2N cki ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2P cki ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input inverter, a light load on the comparator's latch
XI1N a d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* master, open while clk is high; d no longer moves by the falling edge
XT1N a cki m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT1P a ckb m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* master inverter and weak keeper, whose gate is off whenever m is written
XI2N mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI3N mk mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P mk mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT2N mk ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XT2P mk cki m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, open while clk is low. Its PMOS takes clk itself, not cki, so the
* device that passes a high opens first and q rises as fast as it falls.
XT3N mb ckb s vss sg13_lv_nmos w=1u l=0.13u ng=1
XT3P mb clk s vdd sg13_lv_pmos w=2u l=0.13u ng=1

* slave inverter and keeper; the keeper's NMOS also takes clk, so it lets go
* of s as the slave opens
XI4N sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI4P sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI5N sk sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI5P sk sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT4N sk clk s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XT4P sk ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* outputs for about 30 fF each, three DAC slices and the output buffer
* (clock-to-q 178 / 179 ps tt, tables/delay_ff_tt.csv)
XO1N qb s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XO1P qb s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XO2N q sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XO2P q sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends qct_ff
