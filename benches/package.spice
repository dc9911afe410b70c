* Package between the board and the die pads
* RFIN and RFOUT refer to board ground, so the VSS_RF downbonds sit in series with Ls and are
* counted as part of it when sizing. Each nominal ground wire stands for several downbonds in
* parallel. The RF wires are single 1 mm bonds, with the skin-effect loss of a 25 um gold wire
* at 4 GHz and the contacts at 0.5 ohm per nH.
.subckt package BOARD_VDD VDD VSS VSS_RF BOARD_RFIN RFIN BOARD_RFOUT RFOUT
+ BOARD_RFIN_HB RFIN_HB BOARD_RFOUT_HB RFOUT_HB lvss=0.1n lrf=0.1n lwire=1n
LVDD BOARD_VDD VDD_W 1n
RVDD VDD_W VDD 0.5
LVSS VSS VSS_W {lvss}
RVSS VSS_W 0 0.05
LRF VSS_RF VSS_RF_W {lrf}
RRF VSS_RF_W 0 0.05

* RF BOND WIRES
LIN BOARD_RFIN RFIN_W {lwire}
RIN RFIN_W RFIN {0.5*lwire/1n}
LOUT RFOUT RFOUT_W {lwire}
ROUT RFOUT_W BOARD_RFOUT {0.5*lwire/1n}
LIN_HB BOARD_RFIN_HB RFIN_HB_W {lwire}
RIN_HB RFIN_HB_W RFIN_HB {0.5*lwire/1n}
LOUT_HB RFOUT_HB RFOUT_HB_W {lwire}
ROUT_HB RFOUT_HB_W BOARD_RFOUT_HB {0.5*lwire/1n}
.ends package
