.subckt mmd_out a_short a_long sel fb vdd vss
* select
Nsb_p selb sel vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static select
Nsb_n selb sel vss vss nmos_lvt nfin=1 l=20n $ 1 fin: static select

* fb rises when the selected input rises, through two series nmos either way
Ng_pl g1 a_long vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: sets the falling edge of fb, not timed
Ng_psel g1 sel vdd vdd pmos_lvt nfin=1 l=20n $ 1 fin: static select
Ng_ps fbb a_short g1 vdd pmos_lvt nfin=1 l=20n $ 1 fin: sets the falling edge of fb, not timed
Ng_psb fbb selb g1 vdd pmos_lvt nfin=1 l=20n $ 1 fin: static select
Ng_nl fbb a_long g2 vss nmos_lvt nfin=2 l=20n $ 2 fins: sets the timing edge
Ng_nsel g2 sel vss vss nmos_lvt nfin=2 l=20n $ 2 fins: sets the timing edge
Ng_ns fbb a_short g3 vss nmos_lvt nfin=2 l=20n $ 2 fins: sets the timing edge
Ng_nsb g3 selb vss vss nmos_lvt nfin=2 l=20n $ 2 fins: sets the timing edge

* output
Nfb_p fb fbb vdd vdd pmos_lvt nfin=4 l=20n $ 4 fins: sharp timing edge into the detector's two mux inputs
Nfb_n fb fbb vss vss nmos_lvt nfin=2 l=20n $ 2 fins: falling edge is not timed

Cselb selb vss {0.15f*cscale*wscale}
Cg1 g1 vss {0.15f*cscale*wscale}
Cg2 g2 vss {0.15f*cscale*wscale}
Cg3 g3 vss {0.15f*cscale*wscale}
Cfbb fbb vss {0.15f*cscale*wscale}
.ends mmd_out
