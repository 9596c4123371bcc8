.subckt anstel VDD VSS IREF VIN VREFHI VREFLO CLK CLK_CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ CAL CMP DOUT

* the reference branches run only while cal is high
XBIAS IREF CAL IA_S IA_R IB_S IB_R IT_S IT_R IOTA_S IOTA_R IC_S IC_R NG NG VDD VSS bias_mirror

* input selectors; the reference one is held on vreflo
XCALB CALB CAL VDD VSS sg13g2_inv_1
XMUXS VREFHI VIN CAL CALB VIN_S VDD VSS in_mux
XMUXR VREFLO VREFLO VDD VSS VIN_R VDD VSS in_mux

* launch gates; the signal side gets the same gate so both launches see one delay
XGS LAUNCH_S CLK VDD VDD VSS sg13g2_and2_1
XGR LAUNCH_R CLK_CAL CAL VDD VSS sg13g2_and2_1

XCORE VIN_S VIN_R LAUNCH_S LAUNCH_R IA_S IA_R IB_S IB_R IOTA_S IOTA_R IT_S IT_R IC_S IC_R
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL OUT_S OUT_R GX_S GX_S DX_S DX_S GX_R GX_R DX_R DX_R VDD VSS
+ core

* output buffers; the reference side drives a dummy counter load, the signal side's ck
* drives a dummy latch clock pin
XBUFS OUT_S DOUT TAP_S CK_S VDD VSS out_buffer
XBUFR OUT_R DUMMY_R TAP_R CK_R VDD VSS out_buffer
XDUMR DUMMY_Q DUMMY_QN DUMMY_R VSS VDD VDD VSS sg13g2_dfrbp_1
XLATCH CK_R TAP_S TAP_R CMP VDD VSS strongarm
XDUMS CK_S VSS VSS DUMMY_CMP VDD VSS strongarm

* wire estimates until the core is drawn
CW1 DUMMY_R VSS 10f
CW2 TAP_S VSS 5f
CW3 TAP_R VSS 5f
CW4 CK_R VSS 5f
CW5 CK_S VSS 5f
CW6 CMP VSS 10f
CW7 LAUNCH_S VSS 10f
CW8 LAUNCH_R VSS 10f
CW9 VIN_S VSS 20f
CW10 VIN_R VSS 20f
CW11 IA_S VSS 20f
CW12 IA_R VSS 20f
CW13 IB_S VSS 20f
CW14 IB_R VSS 20f
CW15 IT_S VSS 20f
CW16 IT_R VSS 20f
CW17 IOTA_S VSS 20f
CW18 IOTA_R VSS 20f
CW19 IC_S VSS 20f
CW20 IC_R VSS 20f
CW21 GX_S VSS 5f
CW22 DX_S VSS 5f
CW23 GX_R VSS 5f
CW24 DX_R VSS 5f
.ends anstel
