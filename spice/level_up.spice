.subckt level_up IN OUT OUTB HOLD_LOW HOLD_HIGH HOLDB AVDD DVDD VSS

* INPUT INVERTER ON DVDD
XMLN INB IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ kit inv_1 size, drives one HV gate
XMLP INB IN DVDD DVDD sg13_lv_pmos w=1.12u l=0.13u $ kit inv_1 size

* CROSS-COUPLED STAGE
XMN1 NA IN FOOT VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ 1.08 V gate, -20 C ss: must sink 3x the PMOS current
XMN2 NB INB FOOT VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ mirror of XMN1
XMP1 NA NB AVDD AVDD sg13_hv_pmos w=0.8u l=1u $ weak and long so the pull-downs win at ff/ss skew
XMP2 NB NA AVDD AVDD sg13_hv_pmos w=0.8u l=1u $ mirror of XMP1

* HOLD
* While DVDD is missing the footer opens, so no input can pull either side down, and one hold
* device sets the latch to its safe state. Every instance ties the unused hold gate to VSS.
XMFT FOOT HOLDB VSS VSS sg13_hv_nmos w=16u l=0.45u ng=8 $ 4x a pull-down at full AVDD gate: delays within 6%, lowest DVDD up 4 mV
XMHL NB HOLD_LOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ full AVDD gate, still several times XMP2 with its gate at VSS
XMHH NA HOLD_HIGH VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ as XMHL, and the same load on NA as on NB

* OUTPUT DRIVERS
XMON OUT NA VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ 1 pF edge in a few ns
XMOP OUT NA AVDD AVDD sg13_hv_pmos w=14u l=0.45u ng=4 $ matched to XMON against the lower hole mobility
XMBN OUTB NB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ as XMON
XMBP OUTB NB AVDD AVDD sg13_hv_pmos w=14u l=0.45u ng=4 $ as XMOP

.ends level_up
