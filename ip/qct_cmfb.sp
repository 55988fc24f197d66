* qct_cmfb: common-mode feedback for qct_ota, resistive sensing
.subckt qct_cmfb sp sn vcm cmc ib vdd vss

* sensing, 60 kohm a side
XRS1 sp rs1 vss rppd w=1u l=58.1u b=0
XRS2 rs1 rs2 vss rppd w=1u l=58.1u b=0
XRS3 rs2 rs3 vss rppd w=1u l=58.1u b=0
XRS4 rs3 vs vss rppd w=1u l=58.1u b=0
XRS5 sn rs5 vss rppd w=1u l=58.1u b=0
XRS6 rs5 rs6 vss rppd w=1u l=58.1u b=0
XRS7 rs6 rs7 vss rppd w=1u l=58.1u b=0
XRS8 rs7 vs vss rppd w=1u l=58.1u b=0

* 160 fF bypass keeps the sensing zero and pole near 15 MHz, under the loop's unity gain
XCS1 sp vs cap_cmim w=16.3u l=16.3u
XCS2 sn vs cap_cmim w=16.3u l=16.3u

* error amplifier, 100 uA tail at 0.63 uA/um, whose VDSAT fits under the pair at ss, 125 C
XMB0 ib ib vss vss sg13_lv_nmos w=16u l=2u ng=1
XMT sc ib vss vss sg13_lv_nmos w=160u l=2u ng=10
* pair at gm/ID 16 (L 1u, 1.25 uA/um)
XMC1 cmc vs sc vss sg13_lv_nmos w=40u l=1u ng=4
XMC2 cd vcm sc vss sg13_lv_nmos w=40u l=1u ng=4
* diodes the size of each OTA load, 50 uA at balance, so that the OTA's loads
* carry its pair current by ratio; gm/ID 11 (L 0.5u, 2.1 uA/um) for their VSG at
* ff, 125 C, and a quarter of the gate area of L 1u, which puts the pole at cmc
* above the loop's unity gain with OTA2's 1.0 pF (79 deg worst, 54.9 at L 1u)
XMD1 cmc cmc vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8
XMD2 cd cd vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8
.ends qct_cmfb
