.subckt dco_tap_buffer in out vdd vss
Np out in vdd vdd pmos_lvt nfin=4 l=20n $ four fins: the 2 fF tap wire, the window gate and the flop clock
Nn out in vss vss nmos_lvt nfin=4 l=20n $ as the pmos
.ends dco_tap_buffer
