.subckt comparator INP INN CLK OUT AVDD DVDD VSS

* STRONGARM LATCH
XMT TAIL CLK VSS VSS sg13_hv_nmos w=1u l=2u $ weak tail: the pair's low overdrive gives the gain that divides the latch offset by about 20
XM1 DP INP TAIL VSS sg13_hv_nmos w=64u l=2u ng=8 $ 128 um2: 0.62 mV threshold spread a side, 0.87 mV across the pair
XM2 DN INN TAIL VSS sg13_hv_nmos w=64u l=2u ng=8 $ pair of XM1
XM3 OP ON DP VSS sg13_hv_nmos w=6u l=1.5u ng=2 $ latch NMOS, 9 um2 for 2.3 mV spread before the pair's gain
XM4 ON OP DN VSS sg13_hv_nmos w=6u l=1.5u ng=2 $ latch NMOS
XM5 OP ON AVDD AVDD sg13_hv_pmos w=6u l=1.5u ng=2 $ latch PMOS, 9 um2 for 1.5 mV spread before the pair's gain
XM6 ON OP AVDD AVDD sg13_hv_pmos w=6u l=1.5u ng=2 $ latch PMOS
XM7 OP CLK AVDD AVDD sg13_hv_pmos w=6u l=1.5u ng=2 $ precharge, as the latch PMOS so OP and ON see the same drain and gate loads
XM8 ON CLK AVDD AVDD sg13_hv_pmos w=6u l=1.5u ng=2 $ precharge
XM9 DP CLK AVDD AVDD sg13_hv_pmos w=6u l=1.5u ng=2 $ precharge of the pair drains against memory
XM10 DN CLK AVDD AVDD sg13_hv_pmos w=6u l=1.5u ng=2 $ precharge

* LATCH OUTPUT BUFFERS
* OP and ON must see equal loads whatever the held decision, so they drive identical inverters
* and never the SR latch directly.
XIN1 SET OP VSS VSS sg13_hv_nmos w=1u l=0.45u $ small, equal load on OP
XIP1 SET OP AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ small, equal load on OP
XIN2 RES ON VSS VSS sg13_hv_nmos w=1u l=0.45u $ small, equal load on ON
XIP2 RES ON AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ small, equal load on ON

* SR LATCH ON AVDD
XNA1 Q RES VSS VSS sg13_hv_nmos w=1u l=0.45u $ NOR input
XNA2 Q QB VSS VSS sg13_hv_nmos w=1u l=0.45u $ NOR input
XPA1 XA1 RES AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ NOR stack
XPA2 Q QB XA1 AVDD sg13_hv_pmos w=2u l=0.45u $ NOR stack
XNB1 QB SET VSS VSS sg13_hv_nmos w=1u l=0.45u $ NOR input
XNB2 QB Q VSS VSS sg13_hv_nmos w=1u l=0.45u $ NOR input
XPB1 XB1 SET AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ NOR stack
XPB2 QB Q XB1 AVDD sg13_hv_pmos w=2u l=0.45u $ NOR stack

* OUTPUT STAGE ON DVDD
* An NMOS-only down shifter: the HV NMOS pulls the DVDD node down and a DVDD inverter restores it.
XDN1 OUTI Q VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulls OUTI low when Q is high
XDN2 OUTI QB DVDD VSS sg13_hv_nmos w=1u l=0.45u $ pulls OUTI to DVDD when QB is high, gate above DVDD
XLN OUT OUTI VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ kit inv_1 size
XLP OUT OUTI DVDD DVDD sg13_lv_pmos w=1.12u l=0.13u $ kit inv_1 size

.ends comparator
