.subckt dco_fine_load node enable vdd vss

* the ring node drives the device next to the output, so a disabled load leaves its source floating and
* its gate light
Np_node out node vdd vdd pmos_lvt nfin=2 l=20n $ two fins, so out follows the node whatever its wire load
Np_enable out enable vdd vdd pmos_lvt nfin=2 l=20n $ as np_node
Nn_node out node stack vss nmos_lvt nfin=2 l=20n $ as np_node
Nn_enable stack enable vss vss nmos_lvt nfin=2 l=20n $ as np_node

Cout out vss {0.15f*cscale*wscale}
Cstack stack vss {0.15f*cscale*wscale}
.ends dco_fine_load
