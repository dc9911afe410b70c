* Package for the model bench's wire reader with the input wire's loss returned to VSS
.subckt package BOARD_VDD VDD VSS VSS_RF BOARD_RFIN RFIN BOARD_RFOUT RFOUT lvss=0.12n lrf=0.09n
+ lwire=0.8n
LVDD BOARD_VDD VDD_W 1.1n
RVDD VDD_W VDD 0.6
LVSS VSS VSS_W {lvss}
RVSS VSS_W 0 0.04
LRF VSS_RF VSS_RF_W {lrf}
RRF VSS_RF_W 0 0.03

* RF BOND WIRES
LIN BOARD_RFIN RFIN_W {lwire}
RIN RFIN_W VSS {0.5*lwire/1n}
LOUT RFOUT RFOUT_W {lwire*1.25}
ROUT RFOUT_W BOARD_RFOUT {0.7*lwire/1n}
.ends package
