.subckt mmd_last clk sel rst a mod_out_b vdd vss
* toggle
Nx_p x1 a vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: charges one gate node
Nx_clk x clk x1 vdd pmos_lvt nfin=1 l=20n $ 1 fin: clock load kept small
Nx_n x a vss vss nmos_lvt nfin=1 l=20n $ 1 fin: discharges one gate node
Xff clk x rst a vdd vss tspc_set

* a toggles, so a itself is the inverted modulus out; held low while the cell is unused
Nm_pa mb a vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: drives one inverter
Nm_ps mb sel vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static select
Nm_na mb a m1 vss nmos_lvt nfin=1 l=20n $ 1 fin: drives one inverter
Nm_ns m1 sel vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static select
Nmod_p mod_out_b mb vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: drives two gates
Nmod_n mod_out_b mb vss vss nmos_lvt nfin=1 l=20n $ 1 fin: drives two gates

Cx1 x1 vss {0.15f*cscale*wscale}
Cx x vss {0.15f*cscale*wscale}
Cm1 m1 vss {0.15f*cscale*wscale}
Cmb mb vss {0.15f*cscale*wscale}
.ends mmd_last
