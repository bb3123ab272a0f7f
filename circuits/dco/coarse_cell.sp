.subckt dco_coarse_cell a_in a_out r_in r_out u_self u_next vdd vss

* forward nor, held low while the next cell is out
Np_fwd_gate fwd_mid u_next vdd vdd pmos_lvt nfin=30 l=24n $ static series device, wide so the stack costs little
Np_fwd a_out a_in fwd_mid vdd pmos_lvt nfin=10 l=24n $ 10 fins at 24n: matching, and sets the coarse step
Nn_fwd a_out a_in vss vss nmos_lvt nfin=10 l=24n $ as the pmos
Nn_fwd_gate a_out u_next vss vss nmos_lvt nfin=2 l=24n $ holds a_out low; small to keep a_out light

* return aoi211: not(r_in + u_self + a_in*u_next)
Np_ret_self ret_top u_self vdd vdd pmos_lvt nfin=30 l=24n $ static series device
Np_turn ret_mid a_in ret_top vdd pmos_lvt nfin=10 l=24n $ turn-around pull-up, sized as the return path so the slopes match
Np_ret_next ret_mid u_next ret_top vdd pmos_lvt nfin=30 l=24n $ static series device while passing
Np_ret r_out r_in ret_mid vdd pmos_lvt nfin=10 l=24n $ matching, sets the coarse step
Nn_ret r_out r_in vss vss nmos_lvt nfin=10 l=24n $ as the pmos
Nn_self r_out u_self vss vss nmos_lvt nfin=2 l=24n $ holds r_out low in a cell that is out
Nn_turn r_out a_in turn_mid vss nmos_lvt nfin=10 l=24n $ turn-around pull-down, sized as the return path
Nn_turn_next turn_mid u_next vss vss nmos_lvt nfin=10 l=24n $ as nn_turn

* wire loads
Ca_out a_out vss {0.15f*cscale*wscale}
Cr_out r_out vss {0.15f*cscale*wscale}
Cfwd_mid fwd_mid vss {0.15f*cscale*wscale}
Cret_top ret_top vss {0.15f*cscale*wscale}
Cret_mid ret_mid vss {0.15f*cscale*wscale}
Cturn_mid turn_mid vss {0.15f*cscale*wscale}
.ends dco_coarse_cell
