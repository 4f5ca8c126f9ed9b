.subckt integrator INT VMID RST AVDD VSS

* INTEGRATION CAPACITOR
XC1 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF, one of 20 for 150 pF
XC2 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC3 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC4 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC5 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC6 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC7 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC8 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC9 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC10 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC11 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC12 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC13 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC14 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC15 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC16 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC17 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC18 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC19 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF
XC20 INT VSS cap_cmim w=70.71u l=70.71u $ 7.5 pF

* RESET GATE
XMRN INT RST VMID VSS sg13_hv_nmos w=20u l=0.45u ng=4 $ with XMRP under 300 ohm at VMID 1.5 V, tau 50 ns on 165 pF
XMRP INT RSTB VMID AVDD sg13_hv_pmos w=40u l=0.45u ng=8 $ carries the gate at VMID, where the NMOS body effect bites

* RESET COMPLEMENT
XMIN RSTB RST VSS VSS sg13_hv_nmos w=1u l=0.45u $ drives 40 um of PMOS gate in about 2 ns
XMIP RSTB RST AVDD AVDD sg13_hv_pmos w=2.5u l=0.45u $ balanced with XMIN

.ends integrator
