.subckt strongarm CLK INP INN Q VDD VSS
* tail and input pair
xtail tail CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* long pair, since its offset moves the balance by about 0.18 ps/mV
xinp xp INP tail VSS sg13_lv_nmos w=4u l=0.26u ng=4
xinn xn INN tail VSS sg13_lv_nmos w=4u l=0.26u ng=4

* regeneration
* the nmos pair is the most sensitive, about 0.4 ps/mV, so it is the largest
xnp op on xp VSS sg13_lv_nmos w=4u l=0.5u ng=2
xnn on op xn VSS sg13_lv_nmos w=4u l=0.5u ng=2
xpp op on VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2
xpn on op VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2

* precharge, inner nodes too so no charge is left from the last decision
xrop op CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xron on CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xrxp xp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrxn xn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* op and on reach the nor pair through three inverters each, because a latch
* input loads its node by the held state. one inverter still left 1.2 ps of
* hysteresis in the balance point, and none left 7 ps.
xirn1 reset1 op VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xirp1 reset1 op VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xirn2 reset2 reset1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xirp2 reset2 reset1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xirn3 reset reset2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xirp3 reset reset2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xisn1 set1 on VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xisp1 set1 on VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xisn2 set2 set1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xisp2 set2 set1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xisn3 set set2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xisp3 set set2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* nor pair
xhn1 hold reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xhn2 hold holdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xhp1 hold reset hp VDD sg13_lv_pmos w=1u l=0.13u ng=1
xhp2 hp holdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbn1 holdb set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbn2 holdb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp1 holdb set bp VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbp2 bp hold VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* output, with an equal unloaded inverter on the other side
xqn Q holdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xqp Q holdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xdn qdummy hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp qdummy hold VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends
