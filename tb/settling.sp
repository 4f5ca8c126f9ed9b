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
.include ../spice/dvdd_good.spice
.include ../spice/stimcal.spice
.param vdd=3.3 vddl=1.2

* SUPPLIES AND BENCH SOURCES
* The run starts from zero, because the channel's operating point does not converge reliably with
* its latches. DVDD and the logic pins come up over the first 2 us, and AVDD, VMID and the bias then
* ramp over 5 us, so that no shifter sits at its trip point through the AVDD ramp.
Vavdd avdd 0 pwl(0 0 2u 0 7u {vdd})
Vdvdd dvdd 0 pwl(0 0 2u {vddl})
Vvmid vmid_src 0 pwl(0 0 2u 0 7u {vdd/2})
Rvmid vmid_src vmid 5
Cvmid vmid 0 100p
Ibias ibias 0 pwl(0 0 2u 0 7u 25u)
Ribias ibias 0 1G
Cibias ibias 0 2p

* ELECTRODE
Relec elec etop 10k
Celec etop vmid 100n
Rfaradaic etop vmid 1G

* LOGIC PINS
* Trim 16 with the rounding leg. S_D holds the electrode at VMID until 8 us and S_R holds OUT there
* until S_E takes over at 9 us, as ctrl sequences them; all six bits of one bank step together with
* 2 ns edges.
Vse se 0 pwl(0 0 9u 0 9.002u {vddl})
Vsr sr 0 pwl(0 0 2u {vddl} 9u {vddl} 9.002u 0)
Vsd sd 0 pwl(0 0 2u {vddl} 8u {vddl} 8.002u 0)
Vhi hi 0 pwl(0 0 2u {vddl})
Vlo lo 0 0
Vsource src 0 pwl(0 0 20u 0 20.002u {vddl} 40u {vddl} 40.002u 0)
Vsink snk 0 pwl(0 0 60u 0 60.002u {vddl})
Xchan avdd dvdd 0 ibias vmid elec cmp lo lo lo lo hi hi snk snk snk snk snk snk src src src src src src
+ se sr lo sd hi lo stimcal

* The DVDD-good detector settles during the supply ramp, and at ngspice's default trtol of 7 the
* run stopped there with a time step too small on vmid. trtol 1 is the channel bench's value.
.option method=gear reltol=1e-4 trtol=1
.save v(elec) v(etop)
.tran 5n 80u 0 20n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata settling.data v(elec) v(etop)
.endc
.end
