stimcal power sequence: AVDD first, DVDD 100 us late, then DVDD falling during a full-scale phase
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
.param vdd=3.3 vddl=1.2 fall=1 stop=10m

* SUPPLIES AND BENCH SOURCES
* AVDD, VMID and IBIAS ramp over 5 us from zero. DVDD follows 100 us later and, in the first run,
* falls at 1 V/ms from 150 us. The second run (fall = 0) keeps DVDD up.
Vavdd avdd 0 pwl(0 0 5u {vdd})
Vdvdd dvdd 0 pwl(0 0 100u 0 105u {vddl} 150u {vddl} {150u+vddl*1m} {vddl*(1-fall)} 1.6m {vddl*(1-fall)})
Vvmid vmid_src 0 pwl(0 0 5u {vdd/2})
Rvmid vmid_src vmid 5
Cvmid vmid 0 100p
Ibias ibias 0 pwl(0 0 5u 25u)
Ribias ibias 0 1G
Cibias ibias 0 2p

* ELECTRODE
Relec elec etop 10k
Celec etop vmid 100n

* LOGIC PINS
* Each pin is DVDD times its level, as a ctrl output on the falling supply would be. The logic sits
* in reset (S_R, S_D, integrator reset and rounding leg high, all else low) until S_D opens at
* 130 us. At 131 us S_R hands OUT to S_E and the NMOS bank steps to 63, a sourcing full-scale
* phase. In the second run the pins return to the reset levels at the time stop.
Vphase phase 0 pwl(0 0 131u 0 131.002u 1 {stop} 1 {stop+2n} 0)
Vshort short 0 pwl(0 1 130u 1 130.002u 0 {stop} 0 {stop+2n} 1)
Bse se 0 v=v(dvdd)*v(phase)
Bsr sr 0 v=v(dvdd)*(1-v(phase))
Bsd sd 0 v=v(dvdd)*v(short)
Bn n 0 v=v(dvdd)*v(phase)
Bhi hi 0 v=v(dvdd)
Vlo lo 0 0
Xchan avdd dvdd 0 ibias vmid elec cmp lo lo lo lo lo hi lo lo lo lo lo lo n n n n n n
+ se sr lo sd hi lo stimcal

* At ngspice's default trtol of 7 the run stopped with a time step too small on vmid as the
* detector tripped. trtol 1 is the channel bench's value.
.option method=gear reltol=1e-4 trtol=1
.save v(etop) v(vmid) v(dvdd) v(avdd) v(xchan.hold)
.tran 100n 1.6m 0 500n uic

.control
run
set first = $curplot
let stored = 100n*(v(etop) - v(vmid))
let half = 0.5*v(avdd)[length(v(avdd))-1]

* POWER-UP
meas tran powerup_stored FIND stored AT=125u
let powerup_charge_pc = 1e12*abs(powerup_stored)
echo "powerup_charge_pc = $&powerup_charge_pc"

* FALL, FIRST RUN
* The moment is the hold's rise through half AVDD after DVDD starts to fall.
meas tran trip_at WHEN v(xchan.hold)=$&half RISE=1 TD=150u
meas tran trip_level FIND v(dvdd) AT=$&trip_at
let trip_dvdd_v = trip_level
meas tran trip_stored FIND stored AT=$&trip_at
let end_stored = stored[length(stored)-1]
echo "trip_dvdd_v = $&trip_dvdd_v"
set trip = "$&trip_at"

* FALL, REFERENCE RUN
* DVDD stays up and the logic itself returns the pins to the reset levels at the same moment, so
* S_D's discharge of the phase's charge is the same in both runs and cancels.
alterparam fall = 0
alterparam stop = $trip
reset
run
let stored = 100n*(v(etop) - v(vmid))
meas tran reference_trip_stored FIND stored AT=$trip
let reference_end_stored = stored[length(stored)-1]
let fall_total = {$first}.end_stored - {$first}.trip_stored
let fall_reference = reference_end_stored - reference_trip_stored
let fall_charge_pc = 1e12*abs(fall_total - fall_reference)
let fall_total_charge_pc = 1e12*abs(fall_total)
echo "fall_charge_pc = $&fall_charge_pc"
echo "fall_total_charge_pc = $&fall_total_charge_pc"
.endc
.end
