.subckt capture_flop clk d q_b vdd vss
* input latch, open while clk is low
Np_d1 d1 d vdd vdd pmos_lvt nfin=1 l=20n $ one fin: the request is slow
Np_clk1 x clk d1 vdd pmos_lvt nfin=1 l=20n $ one fin: clock load kept small
Nn_d1 x d vss vss nmos_lvt nfin=1 l=20n $ one fin: as np_d1

* precharged stage, evaluates on the rising clock
Np_clk2 y clk vdd vdd pmos_lvt nfin=1 l=20n $ precharges one gate node
Nn_x2 y x e2 vss nmos_lvt nfin=1 l=20n $ discharges one gate node
Nn_clk2 e2 clk vss vss nmos_lvt nfin=1 l=20n $ one fin: clock load kept small

* output latch, open while clk is high
Np_y3 q_b y vdd vdd pmos_lvt nfin=1 l=20n $ drives the next flop or the load detector
Nn_clk3 q_b clk e3 vss nmos_lvt nfin=1 l=20n $ clocked device next to q_b, so q_b shares no charge
Nn_y3 e3 y vss vss nmos_lvt nfin=1 l=20n $ as nn_clk3

Cd1 d1 vss {0.15f*cscale*wscale}
Cx x vss {0.15f*cscale*wscale}
Cy y vss {0.15f*cscale*wscale}
Ce2 e2 vss {0.15f*cscale*wscale}
Ce3 e3 vss {0.15f*cscale*wscale}
.ends capture_flop
