stimcal quiescent supply current at code 0, bypass trim, EN high, clock running
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/dac.spice
.include ../spice/cccs.spice
.include ../spice/steer.spice
.include ../spice/integrator.spice
.include ../spice/comparator.spice
.include ../spice/level_up.spice
.include ../spice/dvdd_good.spice
.include ../spice/stimcal.spice
.param vdd=3.3 vddl=1.2

.include channel.sp

* LOGIC INPUTS
* Reset is released at 10 us with BYPASS high, so READY rises at 12.5 us without a search. EN rises
* after READY, since only an EN rise seen with READY high arms a pulse, and the channel then idles at
* code 0 with S_D open, as between pulses.
Vrst_n rst_n 0 pwl(0 0 10u 0 10.005u {vddl})
Vrecal recal 0 0
Vbypass bypass 0 {vddl}
Ven en 0 pwl(0 0 14u 0 14.005u {vddl})
Vsign sign 0 0
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 0
Vm4 m4 0 0
Vm5 m5 0 0
Vti0 ti0 0 0
Vti1 ti1 0 0
Vti2 ti2 0 0
Vti3 ti3 0 0
Vti4 ti4 0 0
Vprog prog 0 0
Vcsn csn 0 {vddl}
Vsck sck 0 0
Vsdi sdi 0 0

.option method=gear reltol=1e-4 rshunt=1e12
.tran 10n 26u 0 50n uic
.meas tran avdd_a avg i(Vavdd) from=16u to=26u
.meas tran dvdd_a avg i(Vdvdd) from=16u to=26u
.meas tran supply_ua param='-(avdd_a+dvdd_a)*1e6'
.end
