* Package between the board and the die pads
* RFIN and RFOUT refer to board ground, so the VSS_RF downbonds sit in series with Ls and are
* counted as part of it when sizing. Each nominal wire stands for several downbonds in parallel.
.subckt package BOARD_VDD VDD VSS VSS_RF lvss=0.1n lrf=0.1n
LVDD BOARD_VDD VDD_W 1n
RVDD VDD_W VDD 0.5
LVSS VSS VSS_W {lvss}
RVSS VSS_W 0 0.05
LRF VSS_RF VSS_RF_W {lrf}
RRF VSS_RF_W 0 0.05
.ends package
