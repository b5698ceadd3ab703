* as, ad, ps and pd are left at 0 on every device, so the kit's MOS subcircuit estimates the junction areas
.subckt odisyn_latch D CLK RST_N SWP SWN VDD VSS

* hold while CLK and RST_N are high
XPE1 open CLK VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 ; sharp open edge into the hold inverter
XPE2 open RST_N VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 ; reset opens as fast as clk
XNE1 open CLK ne VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 ; stacked pair, prompt close
XNE2 ne RST_N VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 ; stacked pair, prompt close
XPH hold open VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 ; drives 6 um of enables, prompt close
XNH hold open VSS VSS sg13_lv_nmos w=2.1u l=0.13u ng=1 ; sharp hold fall for a fast p or n rise
XPT en hold VDD VDD sg13_lv_pmos w=2.7u l=0.13u ng=1 ; en trails hold by the overlap, no more
XNT en hold VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 ; prompt close of the nmos path

* data complement
XPD db D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; off the clock path, light load on d
XND db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; off the clock path, light load on d

* data into p and n
* the enables sit next to p and n, so d moving in the hold phase reaches neither
XPP1 pu db VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=1 ; stacked, fast p rise into the driver
XPP2 p hold pu VDD sg13_lv_pmos w=2.8u l=0.13u ng=1 ; stacked, fast p rise into the driver
XNP1 p en pd VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 ; stacked, p falls as fast as n rises
XNP2 pd db VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 ; stacked, p falls as fast as n rises
XPN1 nu D VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=1 ; stacked, fast n rise into the driver
XPN2 n hold nu VDD sg13_lv_pmos w=2.8u l=0.13u ng=1 ; stacked, fast n rise into the driver
XNN1 n en nd VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 ; stacked, n falls as fast as p rises
XNN2 nd D VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 ; stacked, n falls as fast as p rises

* keeper, clocked so that writes never fight it
XPK1 ku en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds only, light load on p and n
XPK2 p n ku VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds only, light load on p and n
XPK3 n p ku VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds only, light load on p and n
XNK1 kd hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds only, light load on p and n
XNK2 p n kd VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds only, light load on p and n
XNK3 n p kd VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds only, light load on p and n

* switch gate drivers
XPSP SWP p VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 ; weaker pull-up keeps the crossing low
XNSP SWP p VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 ; strong pull-down turns its switch on first
XPSN SWN n VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 ; weaker pull-up keeps the crossing low
XNSN SWN n VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 ; strong pull-down turns its switch on first

.ends
