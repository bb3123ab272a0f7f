.subckt spine_clk_in a y vdd vss
Nn y a vss vss nmos_lvt nfin=2 l=20n $ 2 fins: drives the gate alone, small load on dco_clk
Np y a vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: drives the gate alone, small load on dco_clk
.ends spine_clk_in
