.subckt stimcal AVDD DVDD VSS IBIAS VMID ELEC CMP T0 T1 T2 T3 T4 RND P0 P1 P2 P3 P4 P5 N0 N1 N2 N3 N4 N5 SE SR SI SD IRST CCLK

* LOGIC DRIVERS
* Each ctrl output leaves the logic through a kit buffer on DVDD, so the shifters see a real driver.
XBT0 bt0 T0 DVDD VSS sg13g2_buf_1
XBT1 bt1 T1 DVDD VSS sg13g2_buf_1
XBT2 bt2 T2 DVDD VSS sg13g2_buf_1
XBT3 bt3 T3 DVDD VSS sg13g2_buf_1
XBT4 bt4 T4 DVDD VSS sg13g2_buf_1
XBRND brnd RND DVDD VSS sg13g2_buf_1
XBP0 bp0 P0 DVDD VSS sg13g2_buf_1
XBP1 bp1 P1 DVDD VSS sg13g2_buf_1
XBP2 bp2 P2 DVDD VSS sg13g2_buf_1
XBP3 bp3 P3 DVDD VSS sg13g2_buf_1
XBP4 bp4 P4 DVDD VSS sg13g2_buf_1
XBP5 bp5 P5 DVDD VSS sg13g2_buf_1
XBN0 bn0 N0 DVDD VSS sg13g2_buf_1
XBN1 bn1 N1 DVDD VSS sg13g2_buf_1
XBN2 bn2 N2 DVDD VSS sg13g2_buf_1
XBN3 bn3 N3 DVDD VSS sg13g2_buf_1
XBN4 bn4 N4 DVDD VSS sg13g2_buf_1
XBN5 bn5 N5 DVDD VSS sg13g2_buf_1
XBSE bse SE DVDD VSS sg13g2_buf_1
XBSR bsr SR DVDD VSS sg13g2_buf_1
XBSI bsi SI DVDD VSS sg13g2_buf_1
XBSD bsd SD DVDD VSS sg13g2_buf_1
XBIRST birst IRST DVDD VSS sg13g2_buf_1
XBCCLK bcclk CCLK DVDD VSS sg13g2_buf_1

* LEVEL SHIFTERS
XLT0 bt0 t0 tb0 AVDD DVDD VSS level_up
XLT1 bt1 t1 tb1 AVDD DVDD VSS level_up
XLT2 bt2 t2 tb2 AVDD DVDD VSS level_up
XLT3 bt3 t3 tb3 AVDD DVDD VSS level_up
XLT4 bt4 t4 tb4 AVDD DVDD VSS level_up
XLRND brnd rnd rndb AVDD DVDD VSS level_up
XLP0 bp0 p0 pb0 AVDD DVDD VSS level_up
XLP1 bp1 p1 pb1 AVDD DVDD VSS level_up
XLP2 bp2 p2 pb2 AVDD DVDD VSS level_up
XLP3 bp3 p3 pb3 AVDD DVDD VSS level_up
XLP4 bp4 p4 pb4 AVDD DVDD VSS level_up
XLP5 bp5 p5 pb5 AVDD DVDD VSS level_up
XLN0 bn0 n0 nb0 AVDD DVDD VSS level_up
XLN1 bn1 n1 nb1 AVDD DVDD VSS level_up
XLN2 bn2 n2 nb2 AVDD DVDD VSS level_up
XLN3 bn3 n3 nb3 AVDD DVDD VSS level_up
XLN4 bn4 n4 nb4 AVDD DVDD VSS level_up
XLN5 bn5 n5 nb5 AVDD DVDD VSS level_up
XLSE bse se seb AVDD DVDD VSS level_up
XLSR bsr sr srb AVDD DVDD VSS level_up
XLSI bsi si sib AVDD DVDD VSS level_up
XLSD bsd sd sdb AVDD DVDD VSS level_up
XLIRST birst irst irstb AVDD DVDD VSS level_up
XLCCLK bcclk cclk cclkb AVDD DVDD VSS level_up

* ANALOG CHAIN
Xbias AVDD VSS IBIAS pg pc ndac isrc isnk itail icasn icasp bias
Xdac AVDD VSS pg pc ndac x VMID p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n0 n1 n2 n3 n4 n5 nb0 nb1 nb2 nb3 nb4 nb5 dac
Xcccs AVDD VSS x VMID out y y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs
Xsteer AVDD VSS out ELEC VMID int se sr si sd steer
Xint int VMID irst AVDD VSS integrator
Xcmp int VMID cclk CMP AVDD DVDD VSS comparator

* WIRE LOADS
* Estimates for the routing of the channel; the ELEC figure includes the pad.
Cw_x x VSS 30f
Cw_y y VSS 20f
Cw_out out VSS 150f
Cw_elec ELEC VSS 1p
Cw_int int VSS 100f
Cw_pg pg VSS 50f
Cw_pc pc VSS 50f
Cw_ndac ndac VSS 30f
Cw_isrc isrc VSS 30f
Cw_isnk isnk VSS 30f
Cw_itail itail VSS 30f
Cw_icasn icasn VSS 30f
Cw_icasp icasp VSS 30f
.ends stimcal
