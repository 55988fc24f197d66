* qct_cmfb1: common-mode feedback for qct_ota1, which takes it at the tail
.subckt qct_cmfb1 sp sn vcm cmc ib vdd vss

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

* error amplifier, 200 uA tail at 0.63 uA/um, whose VDSAT fits under the pair at ss, 125 C
XMB0 ib ib vss vss sg13_lv_nmos w=16u l=2u ng=1
XMT sc ib vss vss sg13_lv_nmos w=320u l=2u ng=20
* pair at gm/ID 16 (L 1u, 1.25 uA/um)
XMC1 d1 vs sc vss sg13_lv_nmos w=80u l=1u ng=8
XMC2 cd vcm sc vss sg13_lv_nmos w=80u l=1u ng=8
* diodes at 0.83 uA/um and L 0.5u: a low VSG keeps the pair's VDS at ff, 125 C, and
* a short L keeps the pole at cd far above the loop's unity gain
XMD1 d1 d1 vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12
XMD2 cd cd vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12

* output: the vcm-side current, 100 uA at balance, into the tail mirror of qct_ota1
XMD3 cmc cd vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12
* L 1u, as the tail mirror in qct_ota1, for the pole of their gates
XMN cmc cmc vss vss sg13_lv_nmos w=20u l=1u ng=10
.ends qct_cmfb1
