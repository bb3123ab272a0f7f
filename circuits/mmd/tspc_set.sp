.subckt tspc_set clk x rst q vdd vss
* precharge and evaluate
Nprst ypre rst vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: precharges one gate node
Npclk y clk ypre vdd pmos_lvt nfin=1 l=20n $ 1 fin: precharges one gate node
Nnx y x e vss nmos_lvt nfin=1 l=20n $ 1 fin: discharges one gate node
Nnclk e clk vss vss nmos_lvt nfin=1 l=20n $ 1 fin: clock load kept small

* reset holds y low, so q is held high by its own pull-up
Nnrst y rst vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static hold, no fight

* output latch, clocked device next to q so q never shares charge while the clock is low
Nqp q y vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: q clocks the next cell
Nqclk q clk f vss nmos_lvt nfin=2 l=20n $ 2 fins: q clocks the next cell
Nqn f y vss vss nmos_lvt nfin=2 l=20n $ 2 fins: q clocks the next cell

Cypre ypre vss {0.15f*cscale*wscale}
Cy y vss {0.15f*cscale*wscale}
Ce e vss {0.15f*cscale*wscale}
Cf f vss {0.15f*cscale*wscale}
.ends tspc_set
