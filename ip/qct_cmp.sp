* qct_cmp: StrongARM comparator with an SR latch.
* Ports: inp inn (input, common mode about 0.6 V, source Ra||Rb 5.2 kOhm, as in
*        tables/delay_cmp_*.csv),
*        clk (high: evaluate, low: reset; decides on the rising edge),
*        q qb (the held bit: q high when v(inp) > v(inn)), vdd, vss.
* Evaluate: the pair discharges xp/xn, the cross-coupled pair regenerates op/on;
* the side of the larger input falls (op falls when inp > inn). Reset (clk low):
* MR1..MR4 pull op, on, xp and xn to vdd, so both NOR inputs (sb, rb) are low and the
* SR latch holds the last bit until the next rising edge.
.subckt qct_cmp inp inn clk q qb vdd vss
* tail: w 2u sets the evaluation current (decision time, tables/delay_cmp_*.csv:
* 0.61 ns at 1 mV tt, 1.70 ns ss_cold, inside the 11.33 ns budget before the falling edge)
XMT tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* input pair: 2u/0.13u; larger would add kickback (Cgd into Ra||Rb) for little
* gain in resolution time (tables/delay_cmp_*.csv: 1 mV at ss_cold well inside budget)
XM1 xp inp tail vss sg13_lv_nmos w=2u l=0.13u ng=2
XM2 xn inn tail vss sg13_lv_nmos w=2u l=0.13u ng=2
* regenerative pair: NMOS 1u, PMOS 1u (minimum L for the fastest regeneration); the
* decision times above are of these sizes
XM3 op on xp vss sg13_lv_nmos w=1u l=0.13u ng=1
XM4 on op xn vss sg13_lv_nmos w=1u l=0.13u ng=1
XM5 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM6 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* reset switches: 0.5u each resets op/on and xp/xn well inside the half period;
* resetting xp/xn too removes memory of the last decision
XMR1 op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR2 on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR3 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR4 xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* buffers: op and on see equal inverter inputs, whatever the latch holds (a
* NAND latch on op/on loads the two sides by its state: hysteresis above 1 mV);
* n 0.5u / p 1u, the delay table's smallest row (31 / 36 ps at 5 fF tt)
XBPN sb op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBPP sb op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBNN rb on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBNP rb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* SR latch of two NORs: sb (op fallen) sets q, rb (on fallen) resets it; both
* low during reset, so the latch holds. NMOS 0.5u, PMOS 1u in series: p = 2 n as in the
* inverters, not doubled for the stack; the q rise of tables/delay_cmp_*.csv includes it
XNA1 qb sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNA2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA1 pa sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPA2 qb q pa vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNB1 q rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB1 pb rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPB2 q qb pb vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends qct_cmp
