stimcal settling, code 0 to +63 and 0 to -63 at trim 16 into the electrode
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
.include ../spice/stimcal.spice
.param vdd=3.3 vddl=1.2

* SUPPLIES AND BENCH SOURCES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddl}
Vvmid vmid_src 0 {vdd/2}
Rvmid vmid_src vmid 5
Ibias ibias 0 25u
Ribias ibias 0 1G

* ELECTRODE
Relec elec etop 10k
Celec etop vmid 100n

* LOGIC PINS
* S_E closed, trim 16 with the rounding leg; all six bits of one bank step together with 2 ns edges.
Vhi hi 0 {vddl}
Vlo lo 0 0
Vsource src 0 pwl(0 0 10u 0 10.002u {vddl} 30u {vddl} 30.002u 0)
Vsink snk 0 pwl(0 0 50u 0 50.002u {vddl})
Xchan avdd dvdd 0 ibias vmid elec cmp lo lo lo lo hi hi snk snk snk snk snk snk src src src src src src
+ hi lo lo lo hi lo stimcal

.option method=gear reltol=1e-4
.save v(elec) v(etop)
.tran 5n 70u 0 20n
.control
run
set wr_singlescale
set wr_vecnames
wrdata settling.data v(elec) v(etop)
.endc
.end
