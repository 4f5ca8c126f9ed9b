.subckt level_up IN OUT OUTB AVDD DVDD VSS

* INPUT INVERTER ON DVDD
XMLN INB IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ kit inv_1 size, drives one HV gate
XMLP INB IN DVDD DVDD sg13_lv_pmos w=1.12u l=0.13u $ kit inv_1 size

* CROSS-COUPLED STAGE
XMN1 NA IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ 1.08 V gate, -20 C ss: must sink 3x the PMOS current
XMN2 NB INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ mirror of XMN1
XMP1 NA NB AVDD AVDD sg13_hv_pmos w=0.8u l=1u $ weak and long so the pull-downs win at ff/ss skew
XMP2 NB NA AVDD AVDD sg13_hv_pmos w=0.8u l=1u $ mirror of XMP1

* OUTPUT DRIVERS
XMON OUT NA VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ 1 pF edge in a few ns
XMOP OUT NA AVDD AVDD sg13_hv_pmos w=14u l=0.45u ng=4 $ matched to XMON against the lower hole mobility
XMBN OUTB NB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ as XMON
XMBP OUTB NB AVDD AVDD sg13_hv_pmos w=14u l=0.45u ng=4 $ as XMOP

.ends level_up
