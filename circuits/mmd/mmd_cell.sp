.subckt mmd_cell clk p mod_in_b rst rst_b a mod_out_b vdd vss
* the clocked pull-up and the static p sit next to the output, so no stack node shares charge into a held x

* a takes not (a or p and m) on each clock rise, so one cycle is swallowed in each window when p is set
Nxa_pa xa1 a vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: charges one gate node
Nxa_pp xa2 p xa1 vdd pmos_lvt nfin=1 l=20n $ 1 fin: charges one gate node
Nxa_pm xa2 m xa1 vdd pmos_lvt nfin=1 l=20n $ 1 fin: charges one gate node
Nxa_clk xa clk xa2 vdd pmos_lvt nfin=1 l=20n $ 1 fin: clock load kept small
Nxa_na xa a vss vss nmos_lvt nfin=1 l=20n $ 1 fin: discharges one gate node
Nxa_np xa p xa3 vss nmos_lvt nfin=1 l=20n $ 1 fin: static select next to the output
Nxa_nm xa3 m vss vss nmos_lvt nfin=1 l=20n $ 1 fin: discharges one gate node
Xffa clk xa rst a vdd vss tspc_set

* m is mod_in and a, stored true because a tspc output that stays high through a clock rise dips
Nab_p ab a vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: drives two gates
Nab_n ab a vss vss nmos_lvt nfin=1 l=20n $ 1 fin: drives two gates
Nxm_pa xm1 ab vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: charges one gate node
Nxm_pi xm2 mod_in_b xm1 vdd pmos_lvt nfin=1 l=20n $ 1 fin: charges one gate node
Nxm_clk xm clk xm2 vdd pmos_lvt nfin=1 l=20n $ 1 fin: clock load kept small
Nxm_na xm ab vss vss nmos_lvt nfin=1 l=20n $ 1 fin: discharges one gate node
Nxm_ni xm mod_in_b vss vss nmos_lvt nfin=1 l=20n $ 1 fin: discharges one gate node
Xffm clk xm rst rst_b m vdd vss tspc_clear

* modulus out
Nmod_p mod_out_b m vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: drives two gates
Nmod_n mod_out_b m vss vss nmos_lvt nfin=1 l=20n $ 1 fin: drives two gates

Cxa1 xa1 vss {0.15f*cscale*wscale}
Cxa2 xa2 vss {0.15f*cscale*wscale}
Cxa3 xa3 vss {0.15f*cscale*wscale}
Cxa xa vss {0.15f*cscale*wscale}
Cab ab vss {0.15f*cscale*wscale}
Cxm1 xm1 vss {0.15f*cscale*wscale}
Cxm2 xm2 vss {0.15f*cscale*wscale}
Cxm xm vss {0.15f*cscale*wscale}
Cm m vss {0.15f*cscale*wscale}
.ends mmd_cell
