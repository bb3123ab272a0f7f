.subckt dco_output_buffer in out vdd vss
Np_a tap in vdd vdd pmos_lvt nfin=2 l=20n $ light tap on the ring
Nn_a tap in vss vss nmos_lvt nfin=2 l=20n $ as the pmos
Np_b mid tap vdd vdd pmos_lvt nfin=2 l=20n $ third inversion, so out rises as the ring starts
Nn_b mid tap vss vss nmos_lvt nfin=2 l=20n $ as the pmos
Np_c out mid vdd vdd pmos_lvt nfin=6 l=20n $ drives the divider, the spine gate and the wire
Nn_c out mid vss vss nmos_lvt nfin=6 l=20n $ as the pmos
Ctap tap vss {0.15f*cscale*wscale}
Cmid mid vss {0.15f*cscale*wscale}
.ends dco_output_buffer
