.subckt stimcal AVDD DVDD VSS IBIAS VMID ELEC CMP T0 T1 T2 T3 T4 RND P0 P1 P2 P3 P4 P5 N0 N1 N2 N3 N4 N5 SE SR SI SD IRST CCLK

* ANALOG CHAIN
* The chain comes first and in this order, because ngspice draws mismatch device by device as it
* expands the netlist. The model's parameter sessions expand the chain's first blocks, up to the last
* one that each needs, and so draw the same devices as a deck of the whole channel.
Xcmp int VMID hcclk CMP AVDD DVDD VSS comparator
Xint int VMID hirst AVDD VSS integrator
Xsteer AVDD VSS out ELEC VMID int hse hsr hsi hsd steer
Xbias AVDD VSS pg pc isrc isnk itail icasn icasp bias
Xdac AVDD VSS IBIAS pg pc x VMID hp0 hp1 hp2 hp3 hp4 hp5 hp0b hp1b hp2b hp3b hp4b hp5b hn0 hn1 hn2 hn3 hn4 hn5 hn0b hn1b hn2b hn3b hn4b hn5b dac
Xcccs AVDD VSS x VMID out y y isrc isnk itail icasn icasp ht0 ht1 ht2 ht3 ht4 ht0b ht1b ht2b ht3b ht4b hrnd hrndb cccs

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

* DVDD-GOOD DETECTION
* While DVDD is missing every shifter is held in the safe state: S_R, S_D and the integrator reset
* held high, every other line low. The hold does not reach ctrl, which is reset by its own RST_N.
Xgood DVDD hold holdb AVDD VSS dvdd_good

* LEVEL SHIFTERS
XLT0 bt0 ht0 ht0b hold VSS holdb AVDD DVDD VSS level_up
XLT1 bt1 ht1 ht1b hold VSS holdb AVDD DVDD VSS level_up
XLT2 bt2 ht2 ht2b hold VSS holdb AVDD DVDD VSS level_up
XLT3 bt3 ht3 ht3b hold VSS holdb AVDD DVDD VSS level_up
XLT4 bt4 ht4 ht4b hold VSS holdb AVDD DVDD VSS level_up
XLRND brnd hrnd hrndb hold VSS holdb AVDD DVDD VSS level_up
XLP0 bp0 hp0 hp0b hold VSS holdb AVDD DVDD VSS level_up
XLP1 bp1 hp1 hp1b hold VSS holdb AVDD DVDD VSS level_up
XLP2 bp2 hp2 hp2b hold VSS holdb AVDD DVDD VSS level_up
XLP3 bp3 hp3 hp3b hold VSS holdb AVDD DVDD VSS level_up
XLP4 bp4 hp4 hp4b hold VSS holdb AVDD DVDD VSS level_up
XLP5 bp5 hp5 hp5b hold VSS holdb AVDD DVDD VSS level_up
XLN0 bn0 hn0 hn0b hold VSS holdb AVDD DVDD VSS level_up
XLN1 bn1 hn1 hn1b hold VSS holdb AVDD DVDD VSS level_up
XLN2 bn2 hn2 hn2b hold VSS holdb AVDD DVDD VSS level_up
XLN3 bn3 hn3 hn3b hold VSS holdb AVDD DVDD VSS level_up
XLN4 bn4 hn4 hn4b hold VSS holdb AVDD DVDD VSS level_up
XLN5 bn5 hn5 hn5b hold VSS holdb AVDD DVDD VSS level_up
XLSE bse hse hseb hold VSS holdb AVDD DVDD VSS level_up
XLSR bsr hsr hsrb VSS hold holdb AVDD DVDD VSS level_up
XLSI bsi hsi hsib hold VSS holdb AVDD DVDD VSS level_up
XLSD bsd hsd hsdb VSS hold holdb AVDD DVDD VSS level_up
XLIRST birst hirst hirstb VSS hold holdb AVDD DVDD VSS level_up
XLCCLK bcclk hcclk hcclkb hold VSS holdb AVDD DVDD VSS level_up

* WIRE LOADS
* Estimates for the routing of the channel; the ELEC figure includes the pad.
Cw_x x VSS 30f
Cw_y y VSS 20f
Cw_out out VSS 150f
Cw_elec ELEC VSS 1p
Cw_int int VSS 100f
Cw_pg pg VSS 50f
Cw_pc pc VSS 50f
Cw_isrc isrc VSS 30f
Cw_isnk isnk VSS 30f
Cw_itail itail VSS 30f
Cw_icasn icasn VSS 30f
Cw_icasp icasp VSS 30f
Cw_hold hold VSS 200f
Cw_holdb holdb VSS 200f
.ends stimcal
