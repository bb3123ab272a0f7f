.subckt dco_tap_buffer in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n $ two fins: the window gate and the flop clock
Nn out in vss vss nmos_lvt nfin=2 l=20n $ as the pmos
.ends dco_tap_buffer
