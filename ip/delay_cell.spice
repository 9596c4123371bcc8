.subckt delay_cell LAUNCH ICTRL IT IC ITRIM ON OUT VDD VSS

* output mirror of 1 um units, 7 in the diode and 64 at the output; the trim dac adds up
* to 63 more units at itrim, so after trim the ramp runs from about 55 ua at 0.85 v to
* 115 ua at 0.35 v at tt
XMI ICTRL ICTRL VSS VSS sg13_lv_nmos w=7u l=0.5u ng=7
XMO ITRIM ICTRL VSS VSS sg13_lv_nmos w=64u l=0.5u ng=64

* the ramp current is steered, never switched off, so the launch edge does not kick the
* mirror gate; the steering pair also works as the cascode of the output mirror
XSW RAMP EN ITRIM VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSD VDD ENB ITRIM VSS sg13_lv_nmos w=10u l=0.13u ng=2

* precharge to vdd while launch is low
XPC RAMP LD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2

* ramp capacitor, 16 unit mim cells of 38 fF tied to vdd so the ramp follows the rail
XC0 VDD RAMP cap_cmim w=5u l=5u
XC1 VDD RAMP cap_cmim w=5u l=5u
XC2 VDD RAMP cap_cmim w=5u l=5u
XC3 VDD RAMP cap_cmim w=5u l=5u
XC4 VDD RAMP cap_cmim w=5u l=5u
XC5 VDD RAMP cap_cmim w=5u l=5u
XC6 VDD RAMP cap_cmim w=5u l=5u
XC7 VDD RAMP cap_cmim w=5u l=5u
XC8 VDD RAMP cap_cmim w=5u l=5u
XC9 VDD RAMP cap_cmim w=5u l=5u
XC10 VDD RAMP cap_cmim w=5u l=5u
XC11 VDD RAMP cap_cmim w=5u l=5u
XC12 VDD RAMP cap_cmim w=5u l=5u
XC13 VDD RAMP cap_cmim w=5u l=5u
XC14 VDD RAMP cap_cmim w=5u l=5u
XC15 VDD RAMP cap_cmim w=5u l=5u

* trip level vdd - it*rt, rt rppd like the conditioner's r, 35 kohm for 0.35 v at 10 ua
XRT VDD IT VSS rppd w=1u l=134u
XCREF0 VDD IT cap_cmim w=20u l=20u
XCREF1 VDD IT cap_cmim w=20u l=20u

* trip comparator, nmos pair at a common mode of vdd - 0.35 v with diode loads, so every
* inner node is low impedance and the output slews on mirrored currents
XCB IC IC VSS VSS sg13_lv_nmos w=4u l=1u
XCT CT IC VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XCA CA RAMP CT VSS sg13_lv_nmos w=10u l=0.25u ng=2
XCR CB IT CT VSS sg13_lv_nmos w=10u l=0.25u ng=2
* bleeds keep both diode loads conducting, so the off side is not slow to wake
XBA CA IC VSS VSS sg13_lv_nmos w=1u l=1u
XBB CB IC VSS VSS sg13_lv_nmos w=1u l=1u
XCLA CA CA VDD VDD sg13_lv_pmos w=2u l=0.13u
XCLB CB CB VDD VDD sg13_lv_pmos w=2u l=0.13u
XCOP TRIP CB VDD VDD sg13_lv_pmos w=4u l=0.13u
XCMP CD CA VDD VDD sg13_lv_pmos w=2u l=0.13u
XCMN CD CD VSS VSS sg13_lv_nmos w=1u l=0.13u
XCON TRIP CD VSS VSS sg13_lv_nmos w=2u l=0.13u

* output inverters
XO1N TRIPB TRIP VSS VSS sg13_lv_nmos w=1u l=0.13u
XO1P TRIPB TRIP VDD VDD sg13_lv_pmos w=2u l=0.13u
XO2N OUT TRIPB VSS VSS sg13_lv_nmos w=2u l=0.13u
XO2P OUT TRIPB VDD VDD sg13_lv_pmos w=4u l=0.13u

* launch buffer and switch enable, en = launch and not tripped
XL1N LB LAUNCH VSS VSS sg13_lv_nmos w=1u l=0.13u
XL1P LB LAUNCH VDD VDD sg13_lv_pmos w=2u l=0.13u
XL2N LD LB VSS VSS sg13_lv_nmos w=1u l=0.13u
XL2P LD LB VDD VDD sg13_lv_pmos w=2u l=0.13u
XE1N EN LB VSS VSS sg13_lv_nmos w=1u l=0.13u
XE2N EN OUT VSS VSS sg13_lv_nmos w=1u l=0.13u
XE1P EN LB EP VDD sg13_lv_pmos w=4u l=0.13u
XE2P EP OUT VDD VDD sg13_lv_pmos w=4u l=0.13u

* the dump side opens only while on is high, so an idle reference cell draws no ramp current
XEBN1 ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XEBN2 ENB OFF VSS VSS sg13_lv_nmos w=1u l=0.13u
XEBP1 ENB EN EBP VDD sg13_lv_pmos w=4u l=0.13u
XEBP2 EBP OFF VDD VDD sg13_lv_pmos w=4u l=0.13u
XONN OFF ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XONP OFF ON VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends delay_cell
