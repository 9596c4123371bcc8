.subckt trim_dac D0 D1 D2 D3 D4 D5 GATE_S GATE_R IOUT_S IOUT_R VDD VSS

* binary-weighted copies of each delay cell's output mirror units (0.8 um by 4 um) on the
* cell's filtered gate; the code adds its count of units to the 64 fixed ones, so the span
* runs from 1.5 times (code 0) to 0.76 times (code 63) the span at code 32, in steps of
* 0.8% to 1.6%
* every branch is steered between its cell and vdd and never switched off, so a code
* change does not load or kick the mirror gate. the switches carry 0.25 um per unit like the
* cell's series switch, so the unit drains sit at the output mirror's drain voltage

* signal cell
XU0S N0S GATE_S VSS VSS sg13_lv_nmos w=0.8u l=4u
XW0S IOUT_S D0 N0S VSS sg13_lv_nmos w=0.25u l=0.13u
XV0S VDD DB0 N0S VSS sg13_lv_nmos w=0.25u l=0.13u
XU1S N1S GATE_S VSS VSS sg13_lv_nmos w=1.6u l=4u ng=2
XW1S IOUT_S D1 N1S VSS sg13_lv_nmos w=0.5u l=0.13u
XV1S VDD DB1 N1S VSS sg13_lv_nmos w=0.5u l=0.13u
XU2S N2S GATE_S VSS VSS sg13_lv_nmos w=3.2u l=4u ng=4
XW2S IOUT_S D2 N2S VSS sg13_lv_nmos w=1u l=0.13u
XV2S VDD DB2 N2S VSS sg13_lv_nmos w=1u l=0.13u
XU3S N3S GATE_S VSS VSS sg13_lv_nmos w=6.4u l=4u ng=8
XW3S IOUT_S D3 N3S VSS sg13_lv_nmos w=2u l=0.13u
XV3S VDD DB3 N3S VSS sg13_lv_nmos w=2u l=0.13u
XU4S N4S GATE_S VSS VSS sg13_lv_nmos w=12.8u l=4u ng=16
XW4S IOUT_S D4 N4S VSS sg13_lv_nmos w=4u l=0.13u
XV4S VDD DB4 N4S VSS sg13_lv_nmos w=4u l=0.13u
XU5S N5S GATE_S VSS VSS sg13_lv_nmos w=25.6u l=4u ng=32
XW5S IOUT_S D5 N5S VSS sg13_lv_nmos w=8u l=0.13u
XV5S VDD DB5 N5S VSS sg13_lv_nmos w=8u l=0.13u

* reference cell
XU0R N0R GATE_R VSS VSS sg13_lv_nmos w=0.8u l=4u
XW0R IOUT_R D0 N0R VSS sg13_lv_nmos w=0.25u l=0.13u
XV0R VDD DB0 N0R VSS sg13_lv_nmos w=0.25u l=0.13u
XU1R N1R GATE_R VSS VSS sg13_lv_nmos w=1.6u l=4u ng=2
XW1R IOUT_R D1 N1R VSS sg13_lv_nmos w=0.5u l=0.13u
XV1R VDD DB1 N1R VSS sg13_lv_nmos w=0.5u l=0.13u
XU2R N2R GATE_R VSS VSS sg13_lv_nmos w=3.2u l=4u ng=4
XW2R IOUT_R D2 N2R VSS sg13_lv_nmos w=1u l=0.13u
XV2R VDD DB2 N2R VSS sg13_lv_nmos w=1u l=0.13u
XU3R N3R GATE_R VSS VSS sg13_lv_nmos w=6.4u l=4u ng=8
XW3R IOUT_R D3 N3R VSS sg13_lv_nmos w=2u l=0.13u
XV3R VDD DB3 N3R VSS sg13_lv_nmos w=2u l=0.13u
XU4R N4R GATE_R VSS VSS sg13_lv_nmos w=12.8u l=4u ng=16
XW4R IOUT_R D4 N4R VSS sg13_lv_nmos w=4u l=0.13u
XV4R VDD DB4 N4R VSS sg13_lv_nmos w=4u l=0.13u
XU5R N5R GATE_R VSS VSS sg13_lv_nmos w=25.6u l=4u ng=32
XW5R IOUT_R D5 N5R VSS sg13_lv_nmos w=8u l=0.13u
XV5R VDD DB5 N5R VSS sg13_lv_nmos w=8u l=0.13u

* code inverters
XI0N DB0 D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI0P DB0 D0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI1N DB1 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI1P DB1 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI2N DB2 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2P DB2 D2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI3N DB3 D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI3P DB3 D3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI4N DB4 D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI4P DB4 D4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI5N DB5 D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI5P DB5 D5 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends trim_dac
