.subckt spine_gate clk_b en_b y vdd vss
Nclk_n y clk_b vss vss nmos_lvt nfin=2 l=20n $ 2 fins: pulls the buffer input low
Nen_n y en_b vss vss nmos_lvt nfin=1 l=20n $ 1 fin: only holds the output low while closed
* en_b sits on the supply side because it is static while the gate is open
Nen_p mid en_b vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: stacked pair, twice the pull-down
Nclk_p y clk_b mid vdd pmos_lvt nfin=4 l=20n $ 4 fins: stacked pair, twice the pull-down
Cmid mid vss {0.15f*cscale*wscale}
.ends spine_gate
