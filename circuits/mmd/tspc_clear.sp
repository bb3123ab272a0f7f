.subckt tspc_clear clk x rst rst_b q vdd vss
* precharge and evaluate
Npclk y clk vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: precharges one gate node
Nnx y x e vss nmos_lvt nfin=1 l=20n $ 1 fin: discharges one gate node
Nnclk e clk vss vss nmos_lvt nfin=1 l=20n $ 1 fin: clock load kept small

* reset holds x low and y high, so a clock running high at release evaluates nothing
Nxrst x rst vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static hold, no fight
Nyrst y rst_b vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static hold, no fight
Nqrst q rst vss vss nmos_lvt nfin=1 l=20n $ 1 fin: holds q while the clock is low

* output latch, clocked device next to q so q never shares charge while the clock is low
Nqp q y vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: one-cycle pulse into the swallow logic
Nqclk q clk f vss nmos_lvt nfin=1 l=20n $ 1 fin: clock load kept small
Nqn f y vss vss nmos_lvt nfin=1 l=20n $ 1 fin: falls a full cycle before it is next sampled

Cy y vss {0.15f*cscale*wscale}
Ce e vss {0.15f*cscale*wscale}
Cf f vss {0.15f*cscale*wscale}
.ends tspc_clear
