.subckt spine_gate clk_b en_b y vdd vss
Nclk_n y clk_b vss vss nmos_lvt nfin=2 l=20n $ 2 fins: falling edge matched to the stacked rise
Nen_n y en_b vss vss nmos_lvt nfin=1 l=20n $ 1 fin: holds the output low while closed
Nen_p mid en_b vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: stacked, supply side because it is static while open
Nclk_p y clk_b mid vdd pmos_lvt nfin=4 l=20n $ 4 fins: stacked, next to the output because it switches
Cmid mid vss {0.15f*cscale*wscale}
.ends spine_gate
