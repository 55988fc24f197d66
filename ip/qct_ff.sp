* qct_ff: retiming flip-flop, triggered on the FALLING edge of clk.
* Ports: d (comparator q), clk (the comparator's clock net, inverted inside),
*        q qb (retimed bit and its complement), vdd, vss.
* Static master-slave of transmission gates. Master transparent while clk is
* high (the comparator has decided and its SR latch holds), slave transparent
* while clk is low: q takes d at the falling edge and holds it one period.
* Loads: three DAC slices (d and db inputs) and qct_obuf, about 30 fF a side.
.subckt qct_ff d clk q qb vdd vss
* clock phases: ckb = not clk, cki = clk again (local, equal edges for the TGs)
XC1N ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XC1P ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XC2N cki ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2P cki ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* clock inverters n 0.5u / p 1u, the delay table's smallest row: they drive only the
* TGs' gates
* input inverter: a = not d (light load on the comparator's latch)
XI1N a d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* master TG (on while clk high): a -> m; 0.5u, the delay table's smallest width (d is static near
* the falling edge: the comparator's latch changes only after the rising edge)
XT1N a cki m vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT1P a ckb m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* master forward inverter m -> mb and keeper mb -> mk -> (TG on while clk low) -> m;
* inverter n 0.5u / p 1u (smallest delay-table row); keeper 0.3u, weak: its TG is off
* whenever the master TG writes m, so it only holds
XI2N mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI3N mk mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P mk mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT2N mk ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XT2P mk cki m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave TG (on while clk low): mb -> s; n 1u, p 2u. Its PMOS takes clk itself,
* not cki: the device that passes a high opens first, one inverter ahead of the
* NMOS. With cki the rise of q lagged its fall by 43 ps (tables/delay_ff_tt.csv
* of that version: 237 / 194 ps); now they match (178 / 179 ps)
XT3N mb ckb s vss sg13_lv_nmos w=1u l=0.13u ng=1
XT3P mb clk s vdd sg13_lv_pmos w=2u l=0.13u ng=1
* slave forward inverter s -> sb and keeper sb -> sk -> (TG on while clk high) -> s;
* the keeper's NMOS takes clk too, so it stops holding s low as the slave opens;
* inverter n 0.5u / p 1u, keeper 0.3u as in the master
XI4N sb s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI4P sb s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI5N sk sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI5P sk sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT4N sk clk s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XT4P sk ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* output drivers: qb = not s, q = not sb; n 1u / p 2u for about 30 fF each
* (50 / 54 ps at 20 fF tt, tables/delay_inv_tt.csv); clock-to-q 178 / 179 ps tt,
* 288 / 291 ps ss_cold (tables/delay_ff_*.csv)
XO1N qb s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XO1P qb s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XO2N q sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XO2P q sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends qct_ff
