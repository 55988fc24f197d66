* qct_cmp: StrongARM comparator with an SR latch, deciding on the rising edge
.subckt qct_cmp inp inn clk q qb vdd vss
* tail sets the evaluation current: clk to q rising 0.61 ns at 1 mV tt, 1.70 ns
* ss_cold (tables/delay_cmp_*.csv), inside the 11.23 ns budget (half a period
* less the flip-flop's setup and 1 ns)
XMT tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* input pair: a larger one adds kickback into Ra||Rb for little speed
XM1 xp inp tail vss sg13_lv_nmos w=2u l=0.13u ng=2
XM2 xn inn tail vss sg13_lv_nmos w=2u l=0.13u ng=2

* regenerative pair at minimum L
XM3 op on xp vss sg13_lv_nmos w=1u l=0.13u ng=1
XM4 on op xn vss sg13_lv_nmos w=1u l=0.13u ng=1
XM5 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM6 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* reset of op, on, xp and xn while clk is low, so no decision leaves memory
XMR1 op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR2 on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR3 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR4 xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* inverters keep op and on equally loaded whatever the latch holds: a latch
* straight on op/on loads them by its state and adds hysteresis
XBPN sb op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBPP sb op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBNN rb on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBNP rb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* NOR latch: sb sets q, rb resets it, both low during reset, so the bit holds
XNA1 qb sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNA2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA1 pa sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPA2 qb q pa vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNB1 q rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB1 pb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPB2 q qb pb vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends qct_cmp
