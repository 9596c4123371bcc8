.subckt delay_cell LAUNCH ICTRL GATE IT IC ITRIM ON DUMP OUT VDD VSS

* output mirror
* units of 0.8 um by 4 um, 39 in the diode and 64 at the output; the trim dac adds up to 63
* more on gate, so code 32 gives a gain near 2.5, which the conditioner's offset in 1/iout
* asks for. the 96 units at code 32 match to about 0.24% and stay saturated at the
* conditioner's 59 ua (ss_cold, 0.35 v)
XMI DD ICTRL VSS VSS sg13_lv_nmos w=31.2u l=4u ng=39
XMO MD GATE VSS VSS sg13_lv_nmos w=51.2u l=4u ng=64

* diode cascode, xk's density, so the diode drain follows the output drains. the units lose
* about 0.3% of current per 10 mv of drain voltage. a diode stacked for area bent the gain
* by 2% over the input range, so the diode is a single row
XKD ICTRL IC DD VSS sg13_lv_nmos w=80u l=0.5u ng=8

* output filter
* the gates on gate already hold 2.9 pf, enough for the kt/c, so the mim is small. xrf sets
* tau near 26 ns at 0.6 v input. the diode's 1/gm is about half of it and makes most of
* the spread over input and corners
XRF ICTRL GATE VSS rppd w=1u l=14.5u
XCF GATE VSS cap_cmim w=11.5u l=11.5u

* series switch at the dac switches' width per unit, so every unit drain sits at one voltage
XSF ITRIM VDD MD VSS sg13_lv_nmos w=16u l=0.13u ng=2

* output cascode
* holds itrim near 0.3 v, so the mirror no longer follows the supply; wide for a low vgs
XK STEER IC ITRIM VSS sg13_lv_nmos w=200u l=0.5u ng=20

* cascode bias, the comparator bias lifted about 0.29 v by 5 ua
XRL IC BIAS VSS rppd w=0.5u l=115u

* steering pair
* the ramp current is steered, never switched off, so the launch edge does not kick the
* mirror gate. 20 um lifts the steering node enough for xk at ss_cold; wider switches
* kick the ramp harder through en at launch
XSW RAMP EN STEER VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSD DUMP ENB STEER VSS sg13_lv_nmos w=20u l=0.13u ng=2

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
XCB BIAS BIAS VSS VSS sg13_lv_nmos w=4u l=1u
XCT CT BIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XCA CA RAMP CT VSS sg13_lv_nmos w=10u l=0.25u ng=2
XCR CB IT CT VSS sg13_lv_nmos w=10u l=0.25u ng=2
* bleeds keep both diode loads conducting, so the off side is not slow to wake
XBA CA BIAS VSS VSS sg13_lv_nmos w=1u l=1u
XBB CB BIAS VSS VSS sg13_lv_nmos w=1u l=1u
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
