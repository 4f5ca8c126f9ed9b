stimcal long phases, full-scale biphasic pulses of 20 us and 100 us a phase at trim 16 into the electrode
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
* The run starts from zero. DVDD and the logic pins come up over the first 2 us, and AVDD, VMID and
* the bias ramp from 2 to 7 us, so every level shifter is driven as AVDD rises (see the compliance
* deck, which stopped at ff and -20 C with both supplies ramped together).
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
* Trim 16 with the rounding leg. Each pulse runs as ctrl sequences it on a 1 us clock: S_D opens,
* a clock later S_E takes OUT over from S_R with the code at -63 (cathodic), then +63, then code 0
* for a 4-clock tail, S_E hands OUT back to S_R, and S_D closes a clock after that. The first pulse
* has 20 us phases from 40 us, when the bias has settled, and the second 100 us phases from 106 us,
* after 20 us with ELEC shorted. Edges are 2 ns at DVDD.
Vsd sd 0 pwl(0 0 2u {vddl} 40u {vddl} 40.002u 0 86u 0 86.002u {vddl} 106u {vddl} 106.002u 0
+ 312u 0 312.002u {vddl})
Vse se 0 pwl(0 0 41u 0 41.002u {vddl} 85u {vddl} 85.002u 0 107u 0 107.002u {vddl} 311u {vddl} 311.002u 0)
Vsr sr 0 pwl(0 0 2u {vddl} 41u {vddl} 41.002u 0 85u 0 85.002u {vddl} 107u {vddl} 107.002u 0
+ 311u 0 311.002u {vddl})
Vsink snk 0 pwl(0 0 41u 0 41.002u {vddl} 61u {vddl} 61.002u 0 107u 0 107.002u {vddl} 207u {vddl} 207.002u 0)
Vsource src 0 pwl(0 0 61u 0 61.002u {vddl} 81u {vddl} 81.002u 0 207u 0 207.002u {vddl} 307u {vddl} 307.002u 0)
Vhi hi 0 pwl(0 0 2u {vddl})
Vlo lo 0 0
Xchan avdd dvdd 0 ibias vmid elec cmp lo lo lo lo hi hi snk snk snk snk snk snk src src src src src src
+ se sr lo sd hi lo stimcal

.option method=gear reltol=1e-4 trtol=1
.save v(etop) v(vmid) v(se) v(snk) v(src)
.tran 10n 315u 0 50n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata long_phase.data v(etop) v(vmid) v(se) v(snk) v(src)
.endc
.end
