.subckt dvdd_good DVDD HOLD HOLDB AVDD VSS

* TRIP REPLICA
* The shifter's pull-down device and length, gated by DVDD as the shifter's is, against a PMOS load
* with its gate at VSS, as the shifter PMOS sees it when its pull-down starts to fight. The stacks
* scale the current down to about 0.3 uA, and eleven pull-downs against ten load units trip where
* a shifter with twice its PMOS strength stops switching. SENSEA is high while DVDD is below the
* trip.
XMNA1 SENSEA DVDD NA1 VSS sg13_hv_nmos w=0.35u l=0.45u $ length of the shifter pull-down, narrow so that the stack carries about 0.3 uA
XMNA2 NA1 DVDD NA2 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNA3 NA2 DVDD NA3 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNA4 NA3 DVDD NA4 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNA5 NA4 DVDD NA5 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNA6 NA5 DVDD NA6 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNA7 NA6 DVDD NA7 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNA8 NA7 DVDD NA8 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNA9 NA8 DVDD NA9 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNA10 NA9 DVDD NA10 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNA11 NA10 DVDD VSS VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMPA1 PA1 VSS AVDD AVDD sg13_hv_pmos w=0.35u l=10u $ ten units of 10 um: 0.3 to 0.4 uA from AVDD, the whole static current
XMPA2 PA2 VSS PA1 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPA3 PA3 VSS PA2 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPA4 PA4 VSS PA3 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPA5 PA5 VSS PA4 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPA6 PA6 VSS PA5 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPA7 PA7 VSS PA6 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPA8 PA8 VSS PA7 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPA9 PA9 VSS PA8 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPA10 SENSEA VSS PA9 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1

* RELEASE REPLICA
* The same pull-down stack against seven load units, so it needs a higher DVDD to win, which sets
* the release above the trip by the hysteresis. Its load is switched on only while the hold is
* on, so it draws nothing with DVDD up. SENSEB is high while DVDD is below the release.
XMNB1 SENSEB DVDD NB1 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNB2 NB1 DVDD NB2 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNB3 NB2 DVDD NB3 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNB4 NB3 DVDD NB4 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNB5 NB4 DVDD NB5 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNB6 NB5 DVDD NB6 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNB7 NB6 DVDD NB7 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNB8 NB7 DVDD NB8 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNB9 NB8 DVDD NB9 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNB10 NB9 DVDD NB10 VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMNB11 NB10 DVDD VSS VSS sg13_hv_nmos w=0.35u l=0.45u $ as XMNA1
XMPB1 PB1 VSS AVDD AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPB2 PB2 VSS PB1 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPB3 PB3 VSS PB2 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPB4 PB4 VSS PB3 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPB5 PB5 VSS PB4 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPB6 PB6 VSS PB5 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPB7 PB7 VSS PB6 AVDD sg13_hv_pmos w=0.35u l=10u $ as XMPA1
XMPE SENSEB HOLDB PB7 AVDD sg13_hv_pmos w=0.35u l=0.45u $ enable, a few kohm against 70 um of load; at the foot of the stack, so that the stack's own nodes sit at AVDD while it is off

* SENSE INVERTERS
XIAN TRIPB SENSEA VSS VSS sg13_hv_nmos w=0.35u l=0.45u $ smallest, little drain coupling into SENSEA; stronger than XIAP, so the set acts early in an AVDD ramp
XIAP TRIPB SENSEA AVDD AVDD sg13_hv_pmos w=0.35u l=0.9u $ twice XIAN's length for the skew
XIBN ABOVE SENSEB VSS VSS sg13_hv_nmos w=0.35u l=0.45u $ as XIAN
XIBP ABOVE SENSEB AVDD AVDD sg13_hv_pmos w=0.35u l=0.9u $ as XIAP
XICN BELOW ABOVE VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ small restoring stage
XICP BELOW ABOVE AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ as XICN

* HOLD LATCH
* NAND latch with active-low set TRIPB and reset BELOW. The set wins when both are low, which
* happens for a moment at the trip before the release replica is switched on. Keep capacitors off
* SENSEA and the latch: a MOS or MIM capacitor there stopped transients with a time step too small
* at the trip.
XLSN1 HELD TRIPB LS VSS sg13_hv_nmos w=1u l=0.45u $ NAND stack, twice the inverter width
XLSN2 LS FREE VSS VSS sg13_hv_nmos w=1u l=0.45u $ NAND stack
XLSP1 HELD TRIPB AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND pull-up
XLSP2 HELD FREE AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND pull-up
XLRN1 FREE BELOW LR VSS sg13_hv_nmos w=1u l=0.45u $ as XLSN1
XLRN2 LR HELD VSS VSS sg13_hv_nmos w=1u l=0.45u $ as XLSN2
XLRP1 FREE BELOW AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ as XLSP1
XLRP2 FREE HELD AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ as XLSP2

* OUTPUT DRIVERS
XI3N HOLDB HELD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ opens 24 shifter footers, about 1 pF, in a few ns
XI3P HOLDB HELD AVDD AVDD sg13_hv_pmos w=8u l=0.45u ng=2 $ as XI3N
XI4N HOLD HOLDB VSS VSS sg13_hv_nmos w=1u l=0.45u $ 24 small hold gates, under 0.1 pF
XI4P HOLD HOLDB AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ as XI4N

.ends dvdd_good
