.subckt in_mux A B SEL SELB Y VDD VSS
* a side, on while SEL is high
* widths set by the mid-range dip at ss_cold, where both devices sit near threshold
xna A SEL Y VSS sg13_lv_nmos w=40u l=0.13u ng=8
xpa A SELB Y VDD sg13_lv_pmos w=80u l=0.13u ng=16

* b side, on while SEL is low
xnb B SELB Y VSS sg13_lv_nmos w=40u l=0.13u ng=8
xpb B SEL Y VDD sg13_lv_pmos w=80u l=0.13u ng=16
.ends
