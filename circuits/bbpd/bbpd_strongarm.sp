.subckt bbpd_strongarm clk inp inn outp outn vdd vss

* outp falls when inp is above inn at the rising edge of clk
* Nnbridge lets either side finish regenerating through the other input device, because full-swing
* data that turns during evaluation would otherwise cut off the winning side and leave both outputs midway.
Nntail cs clk vss vss nmos_lvt nfin=8 l=40n $ 8 fins at 40n: short aperture, and its threshold offset moves the sampling instant
Nninp dp inp cs vss nmos_lvt nfin=8 l=40n $ 8 fins at 40n: input offset, and the load that sets the data delay
Nninn dn inn cs vss nmos_lvt nfin=8 l=40n $ 8 fins at 40n: matches Nninp
Nnbridge dp vdd dn vss nmos_lvt nfin=1 l=20n $ 1 fin: enough to finish regeneration, small against the input pair
Nnlatp outp outn dp vss nmos_lvt nfin=4 l=20n $ 4 fins: regeneration offset, at minimum length for speed
Nnlatn outn outp dn vss nmos_lvt nfin=4 l=20n $ 4 fins: matches Nnlatp
Nplatp outp outn vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: regeneration
Nplatn outn outp vdd vdd pmos_lvt nfin=2 l=20n $ 2 fins: matches Nplatp

* reset
Npresp outp clk vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: half a reference period to reset
Npresn outn clk vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: matches Npresp
Npresdp dp clk vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: clears the last decision from dp
Npresdn dn clk vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: matches Npresdp

Ccs cs vss {0.15f*cscale*wscale}
Cdp dp vss {0.15f*cscale*wscale}
Cdn dn vss {0.15f*cscale*wscale}
Coutp outp vss {0.15f*cscale*wscale}
Coutn outn vss {0.15f*cscale*wscale}
.ends bbpd_strongarm
