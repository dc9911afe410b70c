* Package between the board and the die pads
* RFIN and RFOUT refer to board ground, so the VSS downbonds sit in series with Ls and are
* counted as part of it when sizing. The nominal 0.1 nH stands for several downbonds in parallel.
.subckt package BOARD_VDD VDD VSS lvss=0.1n
LVDD BOARD_VDD VDD_W 1n
RVDD VDD_W VDD 0.5
LVSS VSS VSS_W {lvss}
RVSS VSS_W 0 0.05
.ends package
