.subckt steer AVDD VSS OUT ELEC VMID INT SE SR SI SD

* INTERLOCK
* A switch may close only while the PMOS gates of the other two are high. The PMOS gate is the
* last node of each driver chain to release, so the sense waits until both halves are off, and
* the slow inverter pair on each sense sets the dead time.
XNE1 ENBE SNSR XE1 VSS sg13_hv_nmos w=1u l=0.45u $ NAND3 stack
XNE2 XE1 SNSI XE2 VSS sg13_hv_nmos w=1u l=0.45u $ NAND3 stack
XNE3 XE2 SE VSS VSS sg13_hv_nmos w=1u l=0.45u $ NAND3 stack
XPE1 ENBE SE AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND3 pull-up
XPE2 ENBE SNSR AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND3 pull-up
XPE3 ENBE SNSI AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND3 pull-up

XNR1 ENBR SNSE XR1 VSS sg13_hv_nmos w=1u l=0.45u $ NAND3 stack
XNR2 XR1 SNSI XR2 VSS sg13_hv_nmos w=1u l=0.45u $ NAND3 stack
XNR3 XR2 SR VSS VSS sg13_hv_nmos w=1u l=0.45u $ NAND3 stack
XPR1 ENBR SR AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND3 pull-up
XPR2 ENBR SNSE AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND3 pull-up
XPR3 ENBR SNSI AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND3 pull-up

XNI1 ENBI SNSE XI1 VSS sg13_hv_nmos w=1u l=0.45u $ NAND3 stack
XNI2 XI1 SNSR XI2 VSS sg13_hv_nmos w=1u l=0.45u $ NAND3 stack
XNI3 XI2 SI VSS VSS sg13_hv_nmos w=1u l=0.45u $ NAND3 stack
XPI1 ENBI SI AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND3 pull-up
XPI2 ENBI SNSE AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND3 pull-up
XPI3 ENBI SNSR AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ NAND3 pull-up

* SENSE DELAY
XLNE1 DLYE GPE VSS VSS sg13_hv_nmos w=0.5u l=2u $ long L for about 0.6 ns per stage
XLPE1 DLYE GPE AVDD AVDD sg13_hv_pmos w=1u l=2u $ long L, balanced with XLNE1
XLNE2 SNSE DLYE VSS VSS sg13_hv_nmos w=0.5u l=2u $ second stage of the S_E sense delay
XLPE2 SNSE DLYE AVDD AVDD sg13_hv_pmos w=1u l=2u $ second stage
XLNR1 DLYR GPR VSS VSS sg13_hv_nmos w=0.5u l=2u $ as XLNE1
XLPR1 DLYR GPR AVDD AVDD sg13_hv_pmos w=1u l=2u $ as XLPE1
XLNR2 SNSR DLYR VSS VSS sg13_hv_nmos w=0.5u l=2u $ as XLNE2
XLPR2 SNSR DLYR AVDD AVDD sg13_hv_pmos w=1u l=2u $ as XLPE2
XLNI1 DLYI GPI VSS VSS sg13_hv_nmos w=0.5u l=2u $ as XLNE1
XLPI1 DLYI GPI AVDD AVDD sg13_hv_pmos w=1u l=2u $ as XLPE1
XLNI2 SNSI DLYI VSS VSS sg13_hv_nmos w=0.5u l=2u $ as XLNE2
XLPI2 SNSI DLYI AVDD AVDD sg13_hv_pmos w=1u l=2u $ as XLPE2

* GATE DRIVERS
XDNE GNE ENBE VSS VSS sg13_hv_nmos w=2u l=0.45u $ S_E NMOS gate
XDPE GNE ENBE AVDD AVDD sg13_hv_pmos w=4u l=0.45u $ S_E NMOS gate
XQNE GPE GNE VSS VSS sg13_hv_nmos w=3u l=0.45u $ S_E PMOS gate
XQPE GPE GNE AVDD AVDD sg13_hv_pmos w=6u l=0.45u $ S_E PMOS gate

XDNR GNR ENBR VSS VSS sg13_hv_nmos w=1u l=0.45u $ S_R NMOS gate
XDPR GNR ENBR AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ S_R NMOS gate
XQNR GPR GNR VSS VSS sg13_hv_nmos w=1u l=0.45u $ S_R PMOS gate
XQPR GPR GNR AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ S_R PMOS gate

XDNI GNI ENBI VSS VSS sg13_hv_nmos w=1u l=0.45u $ S_I NMOS gate
XDPI GNI ENBI AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ S_I NMOS gate
XQNI GPI GNI VSS VSS sg13_hv_nmos w=1u l=0.45u $ S_I PMOS gate
XQPI GPI GNI AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ S_I PMOS gate

XDND GPS SD VSS VSS sg13_hv_nmos w=1u l=0.45u $ S_D PMOS gate
XDPD GPS SD AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ S_D PMOS gate
XQND GNS GPS VSS VSS sg13_hv_nmos w=1u l=0.45u $ S_D NMOS gate
XQPD GNS GPS AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ S_D NMOS gate

* SWITCHES
XSNE OUT GNE ELEC VSS sg13_hv_nmos w=44u l=0.45u ng=8 $ S_E under 100 ohm with XSPE at slow_cold
XSPE OUT GPE ELEC AVDD sg13_hv_pmos w=100u l=0.45u ng=20 $ S_E
XSNR OUT GNR VMID VSS sg13_hv_nmos w=4u l=0.45u $ S_R under 1 kohm with XSPR
XSPR OUT GPR VMID AVDD sg13_hv_pmos w=10u l=0.45u ng=2 $ S_R
XSNI OUT GNI INT VSS sg13_hv_nmos w=4u l=0.45u $ S_I under 1 kohm with XSPI
XSPI OUT GPI INT AVDD sg13_hv_pmos w=10u l=0.45u ng=2 $ S_I
XSND ELEC GNS VMID VSS sg13_hv_nmos w=4u l=0.45u $ S_D under 1 kohm with XSPD
XSPD ELEC GPS VMID AVDD sg13_hv_pmos w=10u l=0.45u ng=2 $ S_D

.ends steer
