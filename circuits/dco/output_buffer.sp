.subckt dco_output_buffer in out vdd vss
Np_a mid in vdd vdd pmos_lvt nfin=2 l=20n $ light tap on the ring
Nn_a mid in vss vss nmos_lvt nfin=2 l=20n $ as the pmos
Np_b out mid vdd vdd pmos_lvt nfin=6 l=20n $ drives the divider, the spine gate and the wire
Nn_b out mid vss vss nmos_lvt nfin=6 l=20n $ as the pmos
Cmid mid vss {0.15f*cscale*wscale}
.ends dco_output_buffer
