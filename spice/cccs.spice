.subckt cccs AVDD VSS X VMID OUT AMP Y ISRC ISNK ITAIL ICASN ICASP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 RND RNDB

* TRANSLINEAR INPUT CELL
XMN3 ISRC ISRC Y VSS sg13_hv_nmos w=24u l=2u ng=4 $ equal to MN1 so I_Q equals ISRC
XMP3 ISNK ISNK Y Y sg13_hv_pmos w=60u l=2u ng=6 $ equal to MP1 so I_Q equals ISNK; own well on Y to drop the body effect
XMN1 PIN ISRC X VSS sg13_hv_nmos w=24u l=2u ng=4 $ Vov 0.25 V at 34 uA, saturated with the 0.5 V left at slow_cold
XMP1 NIN ISNK X X sg13_hv_pmos w=60u l=2u ng=6 $ W/L 2.5x MN1 for the weaker PMOS; own well on X, so ISNK sits 0.5 V higher for the bias sink

* SINK MIRROR 25 : 100
* The kit divides a device's threshold mismatch by sqrt(m W L), so one kit instance with m= draws
* the spread of m averaged units. Its width and length draws are not divided by m, which overstates
* the mirror spread by about 0.05%.
XMNMI NA NIN VSS VSS sg13_hv_nmos w=6.8u l=10u m=25 $ unit 68 um2, Vov 0.22 V at 1.36 uA, ratio sigma 0.23% in the kit's mismatch
XMNMO NB NIN VSS VSS sg13_hv_nmos w=6.8u l=10u m=100 $ same unit as the input, 100 units
XMNCI NIN ICASN NA VSS sg13_hv_nmos w=180u l=2u ng=6 $ quarter of the output cascode, equal Vds on both mirror devices
XMNCO OUT ICASN NB VSS sg13_hv_nmos w=720u l=2u ng=24 $ Vov 0.07 V at 136 uA for 0.4 V compliance, L 2 um for output resistance

* SOURCE MIRROR 25 : 97.74 PLUS TRIM
* The legs and the shortfall are sized in full-scale balance, not in mirror ratio: a change of the
* source gain also scales the standing current of the starved side, so one unit of source mirror
* moves the balance by 1.77% of full scale at tt, not by the 1% of its ratio.
XMPMI PA PIN AVDD AVDD sg13_hv_pmos w=7u l=5u m=25 $ unit 35 um2, Vov 0.22 V at 1.37 uA, ratio sigma 0.21% in the kit's mismatch
XMPMO PB PIN AVDD AVDD sg13_hv_pmos w=7u l=5u m=97 $ same unit as the input, 97 whole units
XMPMF PB PIN AVDD AVDD sg13_hv_pmos w=5.2u l=5u $ 0.74 unit, so the untrimmed balance is 4% low
XMPCI PIN ICASP PA AVDD sg13_hv_pmos w=240u l=2u ng=8 $ quarter of the output cascode, equal Vds on both mirror devices
XMPCO OUT ICASP PB AVDD sg13_hv_pmos w=960u l=2u ng=32 $ Vov 0.09 V at 132 uA for 0.4 V compliance, L 2 um for output resistance

* TRIM LEGS
* Each LSB of leg is two 2u/5u devices in series, 0.143 unit and 20 um2 of gate, so the carry from
* 15 to 16, where 31 LSB areas change at once, holds within 0.2 step at 3 sigma.
XMPT0 PB G0 T0S AVDD sg13_hv_pmos w=1.9u l=5u $ LSB, 0.25% of full-scale balance
XMPT0S T0S G0 AVDD AVDD sg13_hv_pmos w=1.9u l=5u $ upper half of the LSB stack
XMPT1 PB G1 T1S AVDD sg13_hv_pmos w=1.9u l=5u m=2 $ 2 LSB
XMPT1S T1S G1 AVDD AVDD sg13_hv_pmos w=1.9u l=5u m=2 $ upper half
XMPT2 PB G2 T2S AVDD sg13_hv_pmos w=1.9u l=5u m=4 $ 4 LSB
XMPT2S T2S G2 AVDD AVDD sg13_hv_pmos w=1.9u l=5u m=4 $ upper half
XMPT3 PB G3 T3S AVDD sg13_hv_pmos w=1.9u l=5u m=8 $ 8 LSB
XMPT3S T3S G3 AVDD AVDD sg13_hv_pmos w=1.9u l=5u m=8 $ upper half
XMPT4 PB G4 T4S AVDD sg13_hv_pmos w=1.9u l=5u m=16 $ 16 LSB
XMPT4S T4S G4 AVDD AVDD sg13_hv_pmos w=1.9u l=5u m=16 $ upper half
XMPTR PB GR TRS AVDD sg13_hv_pmos w=0.95u l=5u $ rounding leg, half an LSB
XMPTRS TRS GR AVDD AVDD sg13_hv_pmos w=0.95u l=5u $ upper half

* TRIM GATE SWITCHES
* The pass devices are PMOS because the mirror gate sits only about 1 V below AVDD, too high for an NMOS pass gate.
XMS0 G0 TB0 PIN AVDD sg13_hv_pmos w=1u l=0.5u $ gate node only, no DC current
XMU0 G0 T0 AVDD AVDD sg13_hv_pmos w=1u l=0.5u $ holds the leg off at AVDD
XMS1 G1 TB1 PIN AVDD sg13_hv_pmos w=1u l=0.5u $ gate node only, no DC current
XMU1 G1 T1 AVDD AVDD sg13_hv_pmos w=1u l=0.5u $ holds the leg off at AVDD
XMS2 G2 TB2 PIN AVDD sg13_hv_pmos w=1u l=0.5u $ gate node only, no DC current
XMU2 G2 T2 AVDD AVDD sg13_hv_pmos w=1u l=0.5u $ holds the leg off at AVDD
XMS3 G3 TB3 PIN AVDD sg13_hv_pmos w=1u l=0.5u $ gate node only, no DC current
XMU3 G3 T3 AVDD AVDD sg13_hv_pmos w=1u l=0.5u $ holds the leg off at AVDD
XMS4 G4 TB4 PIN AVDD sg13_hv_pmos w=1u l=0.5u $ gate node only, no DC current
XMU4 G4 T4 AVDD AVDD sg13_hv_pmos w=1u l=0.5u $ holds the leg off at AVDD
XMSR GR RNDB PIN AVDD sg13_hv_pmos w=1u l=0.5u $ gate node only, no DC current
XMUR GR RND AVDD AVDD sg13_hv_pmos w=1u l=0.5u $ holds the leg off at AVDD

* CASCODE BIAS
XMBN2 ICASN ICASN NBN VSS sg13_hv_nmos w=26u l=2u $ output cascode density at 5 uA
XMBN1 NBN ICASN VSS VSS sg13_hv_nmos w=1.2u l=3u $ triode, 0.35 V for the mirror Vds, traded for output resistance
XMBP2 ICASP ICASP NBP AVDD sg13_hv_pmos w=34u l=2u $ output cascode density at 5 uA
XMBP1 NBP ICASP AVDD AVDD sg13_hv_pmos w=3u l=2u $ triode, 0.25 V for the mirror Vsd

* LOOP AMPLIFIER
XMOA OA VMID ITAIL VSS sg13_hv_nmos w=40u l=4u ng=4 $ wide for gm at 5 uA, long for output resistance
XMOB AMP X ITAIL VSS sg13_hv_nmos w=40u l=4u ng=4 $ inverting input on X, so Y falls when X rises
XMLA OA OA AVDD AVDD sg13_hv_pmos w=6u l=8u $ long for output resistance
XMLB AMP OA AVDD AVDD sg13_hv_pmos w=6u l=8u $ long for output resistance
XCC Y VSS cap_cmim w=45u l=45u $ 3 pF, unity gain 3 MHz for 67 deg margin

.ends cccs
