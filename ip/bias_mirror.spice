.subckt bias_mirror IREF IA_S IA_R IB_S IB_R IT_S IT_R IOTA_S IOTA_R IC_S IC_R VDD VSS

* nmos reference, a low-voltage cascode; 10 ua through the 15 kohm rppd puts the cascode
* gates 0.15 v above the lower gates, so an output works down to about 0.3 v at ss_cold
XRN IREF NN VSS rppd w=1u l=57u
XNRC NN IREF NS VSS sg13_lv_nmos w=10u l=0.5u ng=10
XNRB NS NN VSS VSS sg13_lv_nmos w=10u l=2u ng=10

* sinks, one 1 um finger for each ua
XNA1C IA_S IREF NA1 VSS sg13_lv_nmos w=4u l=0.5u ng=4
XNA1B NA1 NN VSS VSS sg13_lv_nmos w=4u l=2u ng=4
XNA2C IA_R IREF NA2 VSS sg13_lv_nmos w=4u l=0.5u ng=4
XNA2B NA2 NN VSS VSS sg13_lv_nmos w=4u l=2u ng=4

XNB1C IB_S IREF NB1 VSS sg13_lv_nmos w=4u l=0.5u ng=4
XNB1B NB1 NN VSS VSS sg13_lv_nmos w=4u l=2u ng=4
XNB2C IB_R IREF NB2 VSS sg13_lv_nmos w=4u l=0.5u ng=4
XNB2B NB2 NN VSS VSS sg13_lv_nmos w=4u l=2u ng=4

XNT1C IT_S IREF NT1 VSS sg13_lv_nmos w=10u l=0.5u ng=10
XNT1B NT1 NN VSS VSS sg13_lv_nmos w=10u l=2u ng=10
XNT2C IT_R IREF NT2 VSS sg13_lv_nmos w=10u l=0.5u ng=10
XNT2B NT2 NN VSS VSS sg13_lv_nmos w=10u l=2u ng=10

* pmos reference, the same cascode, fed from one 10 ua sink
XNPC PG IREF NP1 VSS sg13_lv_nmos w=10u l=0.5u ng=10
XNPB NP1 NN VSS VSS sg13_lv_nmos w=10u l=2u ng=10
XRP PP PG VSS rppd w=1u l=57u
XPRB PR1 PP VDD VDD sg13_lv_pmos w=20u l=2u ng=10
XPRC PP PG PR1 VDD sg13_lv_pmos w=20u l=0.5u ng=10

* sources, one 2 um finger for each ua
XPO1B PO1 PP VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XPO1C IOTA_S PG PO1 VDD sg13_lv_pmos w=4u l=0.5u ng=2
XPO2B PO2 PP VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XPO2C IOTA_R PG PO2 VDD sg13_lv_pmos w=4u l=0.5u ng=2

XPC1B PC1 PP VDD VDD sg13_lv_pmos w=10u l=2u ng=5
XPC1C IC_S PG PC1 VDD sg13_lv_pmos w=10u l=0.5u ng=5
XPC2B PC2 PP VDD VDD sg13_lv_pmos w=10u l=2u ng=5
XPC2C IC_R PG PC2 VDD sg13_lv_pmos w=10u l=0.5u ng=5

.ends bias_mirror
