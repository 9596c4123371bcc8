.subckt bias_mirror IREF CAL IA_S IA_R IB_S IB_R IT_S IT_R IOTA_S IOTA_R IC_S IC_R NGO NGI VDD VSS

* reference diode in a loop with the gate-line follower
* ng carries about 2500 um2 of gate, which a plain diode would take microseconds to charge.
* xnf drives the line and the reference xnr senses the error at iref. the loop closes
* through the port pair ngo (follower output) and ngi (the gate line), which the level
* above joins; ng is the gate line
* the nmos mirror unit is 5 um by 20 um for 5 ua, 0.3 v overdrive at ss_cold
XNR RM NGI VSS VSS sg13_lv_nmos w=10u l=20u ng=2
XNRC IREF NC RM VSS sg13_lv_nmos w=20u l=0.5u ng=4
XNF VDD IREF NGO VSS sg13_lv_nmos w=10u l=0.5u ng=2
XNFL NGO NGO VSS VSS sg13_lv_nmos w=1.45u l=2.7u ng=1

* xpfd only conducts when iref falls far below ng, and pulls an overshoot down
XPFD VSS IREF NGO VDD sg13_lv_pmos w=2u l=0.5u ng=1

* loop compensation, 58 kohm and 1.5 pf: 74, 74 and 71 degrees at ss_cold, tt and ff_hot
* with the reference gates off the line, 88, 72 and 65 with them on, crossing at 2.8 mhz
* to 4.3 mhz (stability bench). 45 kohm and 1.2 pf gave 66, 60 and 53 degrees
XRZ IREF RZ VSS rppd w=0.5u l=110u
XCZ RZ VSS cap_cmim w=32u l=32u

* pmos reference, one nmos unit cascoded like xnr so the pmos side ignores the supply
XNPF NP NGI VSS VSS sg13_lv_nmos w=5u l=20u ng=1
XNPFC PP NC NP VSS sg13_lv_nmos w=10u l=0.5u ng=2
XPPB PR PP VDD VDD sg13_lv_pmos w=10u l=2u ng=2
XPPC PP PG PR VDD sg13_lv_pmos w=20u l=0.5u ng=4

* cascode gates
* pg sits about 0.2 v below the pmos diode level and nc 0.175 v above ng at ss_cold, which
* leaves 60 mv on both devices of the 20 ua sinks at 0.5 v
XNQ PG NGI VSS VSS sg13_lv_nmos w=5u l=40u ng=1
XRP PY PG VSS rppd w=0.5u l=146u
XPQ PY PY VDD VDD sg13_lv_pmos w=5u l=2u ng=1
XPNB NC PY VDD VDD sg13_lv_pmos w=4.2u l=2u ng=1
XRN NC NGI VSS rppd w=0.5u l=138u
XCNC NC VSS cap_cmim w=18u l=18u

* start-up, lifts nc while iref is high and xnrc is still off
XNNS VDD IREF NC VSS sg13_lv_nmos w=1u l=0.5u ng=1

* cal drivers
* cross-coupled nands with weak pull-downs, for complementary switch gates
XPIN CALN CAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNIN CALN CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPG1 CALB CAL VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPG2 CALB CALD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNG1 CALB CAL GB VSS sg13_lv_nmos w=0.5u l=1u ng=1
XNG2 GB CALD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XPH1 CALD CALN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XPH2 CALD CALB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XNH1 CALD CALN GD VSS sg13_lv_nmos w=0.5u l=1u ng=1
XNH2 GD CALB VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* sinks, 400 um2 for 20 ua and 200 um2 for it
* the reference branches are switched off at their gates while cal is low: their mirror
* and cascode gates leave the shared lines and go to the rails. switching them at the
* drain dropped their channel charge onto ng and nc at done, which moved the signal
* branches by 2.5% for some 600 ns (design notes)
XNA1B NA1 NGI VSS VSS sg13_lv_nmos w=20u l=20u ng=4
XNA1C IA_S NC NA1 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XNA2B NA2 NGR VSS VSS sg13_lv_nmos w=20u l=20u ng=4
XNA2C IA_R NCR NA2 VSS sg13_lv_nmos w=40u l=0.5u ng=8

XNB1B NB1 NGI VSS VSS sg13_lv_nmos w=20u l=20u ng=4
XNB1C IB_S NC NB1 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XNB2B NB2 NGR VSS VSS sg13_lv_nmos w=20u l=20u ng=4
XNB2C IB_R NCR NB2 VSS sg13_lv_nmos w=40u l=0.5u ng=8

XNT1B NT1 NGI VSS VSS sg13_lv_nmos w=10u l=20u ng=2
XNT1C IT_S NC NT1 VSS sg13_lv_nmos w=20u l=0.5u ng=4
XNT2B NT2 NGR VSS VSS sg13_lv_nmos w=10u l=20u ng=2
XNT2C IT_R NCR NT2 VSS sg13_lv_nmos w=20u l=0.5u ng=4

* reference gate switches, no dc current. the lines sit at 0.3 v to 0.7 v, where one
* device alone turns off at ss_cold and 1.08 v, so each pass is a transmission gate.
* ngr's pass is 10 um of nmos beside 10 um of pmos: by estimate, not simulated alone, a
* few kohm before ngr's 8 pf, and some 20 fc of its own charge against ng's 20 pf.
* when cal falls the pmos passes open first, then the
* nmos passes, then the rail pulls close, one and two inverter delays later; when cal
* rises, in reset, passes and pulls overlap for those delays
XDN1P CALDN CALD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDN1N CALDN CALD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDN2P CALDD CALDN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDN2N CALDD CALDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSNG NGR CALD NGI VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSNGP NGR CALB NGI VDD sg13_lv_pmos w=10u l=0.13u ng=2
XSNGO NGR CALDN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSNC NCR CALD NC VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSNCP NCR CALB NC VDD sg13_lv_pmos w=4u l=0.13u ng=1
XSNCO NCR CALDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* sources, 5 um by 2 um pmos units for 2.5 ua
XPO1B PO1 PP VDD VDD sg13_lv_pmos w=20u l=2u ng=4
XPO1C IOTA_S PG PO1 VDD sg13_lv_pmos w=40u l=0.5u ng=8
XPO2B PO2 PPR VDD VDD sg13_lv_pmos w=20u l=2u ng=4
XPO2C IOTA_R PGR PO2 VDD sg13_lv_pmos w=40u l=0.5u ng=8

XPC1B PC1 PP VDD VDD sg13_lv_pmos w=10u l=2u ng=2
XPC1C IC_S PG PC1 VDD sg13_lv_pmos w=20u l=0.5u ng=4
XPC2B PC2 PPR VDD VDD sg13_lv_pmos w=10u l=2u ng=2
XPC2C IC_R PGR PC2 VDD sg13_lv_pmos w=20u l=0.5u ng=4

* the pmos lines' passes, transmission gates as above
XSPP PPR CALB PP VDD sg13_lv_pmos w=10u l=0.13u ng=1
XSPPN PPR CALD PP VSS sg13_lv_nmos w=10u l=0.13u ng=1
XSPPO PPR CALDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSPG PGR CALD PG VSS sg13_lv_nmos w=4u l=0.13u ng=1
XSPGP PGR CALB PG VDD sg13_lv_pmos w=4u l=0.13u ng=1
XSPGO PGR CALDN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends bias_mirror
