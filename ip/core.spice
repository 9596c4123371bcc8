.subckt core VIN_S VIN_R LAUNCH_S LAUNCH_R IA_S IA_R IB_S IB_R IOTA_S IOTA_R IT_S IT_R IC_S IC_R
+ D0 D1 D2 D3 D4 D5 ON_R OUT_S OUT_R GO_S GI_S DO_S DI_S GO_R GI_R DO_R DI_R VDD VSS

XCS VIN_S IA_S IB_S IOTA_S VDD IOUT_S GO_S GI_S DO_S DI_S VDD VSS conditioner
XCR VIN_R IA_R IB_R IOTA_R ON_R IOUT_R GO_R GI_R DO_R DI_R VDD VSS conditioner
XDS LAUNCH_S IOUT_S GATE_S IT_S IC_S TRIM_S VDD VDD OUT_S VDD VSS delay_cell
XDR LAUNCH_R IOUT_R GATE_R IT_R IC_R TRIM_R ON_R VDD OUT_R VDD VSS delay_cell
XDAC D0 D1 D2 D3 D4 D5 GATE_S GATE_R TRIM_S TRIM_R VDD VSS trim_dac

* wire estimates until the core is drawn
CW1 IOUT_S VSS 20f
CW2 IOUT_R VSS 20f
CW3 TRIM_S VSS 20f
CW4 TRIM_R VSS 20f
CW5 OUT_S VSS 5f
CW6 OUT_R VSS 5f
.ends core
