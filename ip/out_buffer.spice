.subckt out_buffer IN OUT TAP CK VDD VSS
* input stage, small because it loads the trip comparator
* skewed toward the nmos, which times the rising edge and whose offset moves it most
xn1 n1 IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xp1 n1 IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

xn2 n2 n1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xp2 n2 n1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2

* pre-driver
xn3 n3 n2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xp3 n3 n2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* split last stage, three equal inverters
* sized for the counter edge at ss_cold
xn4 OUT n3 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
xp4 OUT n3 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=4
xn5 TAP n3 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
xp5 TAP n3 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=4
xn6 CK n3 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
xp6 CK n3 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=4
.ends
