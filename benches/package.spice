* Package between the board and the die pads
* RFIN and RFOUT refer to board ground, so the VSS downbonds sit in series with Ls
* and are counted as part of it when sizing.
.subckt package BOARD_VDD VDD VSS
LVDD BOARD_VDD VDD_W 1n
RVDD VDD_W VDD 0.5
LVSS VSS VSS_W 0.1n
RVSS VSS_W 0 0.05
.ends package
