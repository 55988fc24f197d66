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

* slave drivers, one for each half: each half's write disturbs only its own
* driver's output, never the other half's input, so s and sb move together;
* each the size of the master inverter, which wrote s alone before
XI8N ws m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI8P ws m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI9N wsb mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI9P wsb mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* slave, two halves alike, open while clk is low. Its PMOS takes clk itself,
* not cki, so the device that passes a high opens as early as the one that
* passes a low. In each direction one node rises and the other falls, so q and
* qb move with the same delays for a rising and a falling bit and the DAC
* slices see no difference by direction (benches/dacdelay.sp)
XT3N ws ckb s vss sg13_lv_nmos w=1u l=0.13u ng=1
XT3P ws clk s vdd sg13_lv_pmos w=2u l=0.13u ng=1
XT5N wsb ckb sb vss sg13_lv_nmos w=1u l=0.13u ng=1
XT5P wsb clk sb vdd sg13_lv_pmos w=2u l=0.13u ng=1

* keepers, each from the other half; their NMOS takes clk, so they let go as
* the slave opens and never fight its write
XI5N sk sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI5P sk sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT4N sk clk s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XT4P sk ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XI7N skb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI7P skb s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XT6N skb clk sb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XT6P skb ckb sb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* outputs for about 30 fF each, three DAC slices and the output buffer (with
* its twin load on qb in qct_top); clock-to-q 138 / 126 ps tt, setup 198 ps
* (tables/delay_ff_tt.csv)
XO1N qb s vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XO1P qb s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XO2N q sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XO2P q sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends qct_ff
