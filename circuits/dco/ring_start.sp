.subckt dco_ring_start enable ret start node0 node1 node2 node3 line_in vdd vss

* enable gate: enable low holds start high and line_in low
Np_en_a start enable vdd vdd pmos_lvt nfin=2 l=20n $ static while running, small to keep start light
Np_en_b start ret vdd vdd pmos_lvt nfin=10 l=24n $ loads ret as a coarse cell's return input does
Nn_en_a start ret en_mid vss nmos_lvt nfin=10 l=24n $ as np_en_b, next to the output
Nn_en_b en_mid enable vss vss nmos_lvt nfin=20 l=20n $ static series device, wide so the stack costs little

* fine nodes, each driven alike and loaded by eight unit loads
Np_0 node0 start vdd vdd pmos_lvt nfin=3 l=28n $ with the eight loads sets the fine step, 1.45 coarse steps at tt
Nn_0 node0 start vss vss nmos_lvt nfin=3 l=28n $ as the pmos
Np_1 node1 node0 vdd vdd pmos_lvt nfin=3 l=28n $ as np_0
Nn_1 node1 node0 vss vss nmos_lvt nfin=3 l=28n $ as np_0
Np_2 node2 node1 vdd vdd pmos_lvt nfin=3 l=28n $ as np_0
Nn_2 node2 node1 vss vss nmos_lvt nfin=3 l=28n $ as np_0
Np_3 node3 node2 vdd vdd pmos_lvt nfin=3 l=28n $ as np_0
Nn_3 node3 node2 vss vss nmos_lvt nfin=3 l=28n $ as np_0

* delay to the coarse line
Np_4 delay_a node3 vdd vdd pmos_lvt nfin=3 l=20n $ fixed delay
Nn_4 delay_a node3 vss vss nmos_lvt nfin=3 l=20n $ fixed delay
Np_5 delay_b delay_a vdd vdd pmos_lvt nfin=3 l=20n $ fixed delay
Nn_5 delay_b delay_a vss vss nmos_lvt nfin=3 l=20n $ fixed delay
Np_line line_in delay_b vdd vdd pmos_lvt nfin=10 l=24n $ drives the first coarse cell as a cell does
Nn_line line_in delay_b vss vss nmos_lvt nfin=10 l=24n $ as the pmos

Cstart start vss {0.15f*cscale*wscale}
Cen_mid en_mid vss {0.15f*cscale*wscale}
Cnode0 node0 vss {0.15f*cscale*wscale}
Cnode1 node1 vss {0.15f*cscale*wscale}
Cnode2 node2 vss {0.15f*cscale*wscale}
Cnode3 node3 vss {0.15f*cscale*wscale}
Cdelay_a delay_a vss {0.15f*cscale*wscale}
Cdelay_b delay_b vss {0.15f*cscale*wscale}
Cline line_in vss {0.15f*cscale*wscale}
.ends dco_ring_start
