.subckt div16 rep_clk div_rst rep_div vdd vss
* the divider's cells with the ratio tied to 16, so both paths match
* reset
Nrst_p rst_b div_rst vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static level to three gates
Nrst_n rst_b div_rst vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static level to three gates

* cells
Xcell1 rep_clk vss mod2_b div_rst rst_b a1 mod1_b vdd vss mmd_cell
Xcell2 a1 vss mod3_b div_rst rst_b a2 mod2_b vdd vss mmd_cell
Xcell3 a2 vss mod4_b div_rst rst_b a3 mod3_b vdd vss mmd_cell
Xcell4 a3 vdd div_rst a4 mod4_b vdd vss mmd_last
Xout a3 a4 vdd rep_div vdd vss mmd_out

Crst_b rst_b vss {0.15f*cscale*wscale}
Ca1 a1 vss {0.15f*cscale*wscale}
Ca2 a2 vss {0.15f*cscale*wscale}
Ca3 a3 vss {0.15f*cscale*wscale}
Ca4 a4 vss {0.15f*cscale*wscale}
Cmod1 mod1_b vss {0.15f*cscale*wscale}
Cmod2 mod2_b vss {0.15f*cscale*wscale}
Cmod3 mod3_b vss {0.15f*cscale*wscale}
Cmod4 mod4_b vss {0.15f*cscale*wscale}
.ends div16
