.subckt dco_tap_buffer in out vdd vss
Np out in vdd vdd pmos_lvt nfin=5 l=20n $ five fins: the tap's 2 fF wire to the capture and 20 to 24 fins of window gate and flop clock
Nn out in vss vss nmos_lvt nfin=5 l=20n $ as the pmos
.ends dco_tap_buffer
