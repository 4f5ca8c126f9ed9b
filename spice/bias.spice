.subckt bias AVDD VSS PG PC ISRC ISNK ITAIL ICASN ICASP

* CASCODE GATE
XMPG PC PC AVDD AVDD sg13_hv_pmos w=1u l=8u $ weak diode at 1 uA, leaves 0.44 to 0.53 V on the mirror devices over the corners

* PMOS COPIES
* The reference (254 fingers at 25 uA) and its replica for the NMOS bank are drawn in the dac, where
* PG comes from. Copies count whole 1 um fingers (quarter DAC units) of the reference, so their ratios
* hold at every corner. The 5 uA copies round 50.8 fingers down to 50 and land 1.6% low.
XMPA icasn_mid PG AVDD AVDD sg13_hv_pmos w=50u l=12u ng=50 $ 50 fingers, 4.9 uA
XMPAC ICASN PC icasn_mid AVDD sg13_hv_pmos w=50u l=1u ng=50 $ cascode at the reference density
XMPF feed_mid PG AVDD AVDD sg13_hv_pmos w=40u l=12u ng=40 $ 40 fingers, 4 uA into the NMOS diode, which slews the copies' gates on NB within the start-up time
XMPFC NB PC feed_mid AVDD sg13_hv_pmos w=40u l=1u ng=40 $ cascode at the reference density

* INPUT-CELL SOURCE
* ISRC sits one body-affected Vgs above VMID, 0.29 V from AVDD at slow_cold and less while AVDD
* ramps, where a cascoded copy of the reference is in triode and follows AVDD. It is a plain copy at
* a low overdrive instead, from a diode of its own that an NMOS copy feeds.
XMNIU isrc_ref NB isrc_low VSS sg13_hv_nmos w=51u l=10u ng=51 $ 51 fingers, 10 uA into the diode
XMNIL isrc_low NB VSS VSS sg13_hv_nmos w=51u l=10u ng=51 $ lower half of the stack
XMPI isrc_ref isrc_ref AVDD AVDD sg13_hv_pmos w=150u l=2u ng=15 $ Vov about 0.1 V at 10 uA
XMPS ISRC isrc_ref AVDD AVDD sg13_hv_pmos w=300u l=2u ng=30 $ twice the diode, 20 uA, saturated from about 0.15 V

* NMOS COPIES
XMNBU NB NB nb_low VSS sg13_hv_nmos w=20u l=10u ng=20 $ 20 fingers at 0.2 uA each, 2 x 10 um stack for output resistance
XMNBL nb_low NB VSS VSS sg13_hv_nmos w=20u l=10u ng=20 $ lower half of the stack
XMNSU ISNK NB isnk_low VSS sg13_hv_nmos w=102u l=10u ng=102 $ 102 fingers, 20.1 uA, equal to ISRC
XMNSL isnk_low NB VSS VSS sg13_hv_nmos w=102u l=10u ng=102 $ lower half of the stack
XMNTU ITAIL NB itail_low VSS sg13_hv_nmos w=51u l=10u ng=51 $ 51 fingers, 10 uA; a stack rather than a cascode, so it holds down to 0.3 V
XMNTL itail_low NB VSS VSS sg13_hv_nmos w=51u l=10u ng=51 $ lower half of the stack
XMNPU ICASP NB icasp_low VSS sg13_hv_nmos w=25u l=10u ng=25 $ 25 fingers, 4.9 uA
XMNPL icasp_low NB VSS VSS sg13_hv_nmos w=25u l=10u ng=25 $ lower half of the stack
XMNGU PC NB pc_low VSS sg13_hv_nmos w=5u l=10u ng=5 $ 1 uA sink for the cascode gate diode
XMNGL pc_low NB VSS VSS sg13_hv_nmos w=5u l=10u ng=5 $ lower half of the stack

* START-UP
* With no current anywhere, PC sits at AVDD and holds every cascode off, so the loop through NB
* never starts. XMSS pulls PC down until NB rises, and XMSN then turns it off.
* XMSP is a copy of the reference rather than a long pull-up to VSS. At l = 50 um (past the kit's
* 10 um) its channel pulled su to -0.37 V as AVDD crossed its threshold, and the start-up then fired
* late and abruptly, near AVDD = 1.1 V.
XMSP su PG AVDD AVDD sg13_hv_pmos w=2u l=12u ng=2 $ two reference fingers, 0.2 uA at every corner; fully on while the pin sink holds PG low
XMSN su NB VSS VSS sg13_hv_nmos w=2u l=1u $ at working NB it holds su within 4 mV of VSS against XMSP, so XMSS is off
XMSS PC su VSS VSS sg13_hv_nmos w=1u l=1u $ start-up pull-down on the cascode gate

.ends bias
