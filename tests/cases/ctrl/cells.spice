* Small cell file for tests of tools/ctrl_netlist.py, outputs first as in the kit
.subckt inv Y A VDD VSS
.ends
.subckt nand2 Y A B VDD VSS
.ends
.subckt dff Q Q_N CLK D
+ RESET_B VDD VSS
.ends
.subckt tiehi L_HI VDD VSS
.ends
.subckt decap VDD VSS
.ends
.subckt gate GCLK CLK GATE VDD VSS
.ends
