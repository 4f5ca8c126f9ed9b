dvdd_good block bench: trip and release against the lowest DVDD at which a shifter switches

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/level_up.spice
.include ../../spice/dvdd_good.spice
.param vdd=3.3 vddl=1.2 level=1.2
.option method=gear reltol=1e-4 trtol=1

* DETECTOR SUPPLIES
* AVDD rises in 5 us with DVDD at 0. DVDD rises at 1 V/ms from 20 us to the corner's level, stays
* there for 50 us, falls at 1 V/ms and stays at 0 for the last 100 us.
VAVDD AVDD 0 pwl(0 0 5u {vdd})
VADET AVDD ADET 0
VDVDD DVDD 0 pwl(0 0 20u 0 {20u+vddl*1m} {vddl} {70u+vddl*1m} {vddl} {70u+2*vddl*1m} 0 {170u+2*vddl*1m} 0)

* DETECTOR AND HELD SHIFTERS
* One shifter of each safe level, each with its input at the other level. Capacitors stand for
* the hold gates and wiring of the other 22 shifters.
XDET DVDD HOLD HOLDB ADET 0 dvdd_good
CHOLD HOLD 0 250f
CHOLDB HOLDB 0 1p
XBLOW INLOW DVDD DVDD 0 sg13g2_buf_1
XBHIGH INHIGH 0 DVDD 0 sg13g2_buf_1
XLOW INLOW OUTLOW OUTLOWB HOLD 0 HOLDB AVDD DVDD 0 level_up
XHIGH INHIGH OUTHIGH OUTHIGHB 0 HOLD HOLDB AVDD DVDD 0 level_up
COUTLOW OUTLOW 0 1p
COUTHIGH OUTHIGH 0 1p

* FREE SHIFTER FOR THE LOWEST SWITCHING LEVEL
* The search runs below the release, where the detector would hold the shifter, so this one has
* its hold tied off at the rails. Its DVDD is the parameter level; the input rises at 2 us and
* falls at 4 us, and each edge must be through by 1 us, one clock period.
VFAVDD FAVDD 0 pwl(0 0 1u {vdd})
VFDVDD FDVDD 0 pwl(0 0 1u {level})
VFIN FSRC 0 pwl(0 0 2u 0 2.002u {level} 4u {level} 4.002u 0)
XFBUF FIN FSRC FDVDD 0 sg13g2_buf_1
XFREE FIN FOUT FOUTB 0 0 FAVDD FAVDD FDVDD 0 level_up
CFOUT FOUT 0 1p
CFOUTB FOUTB 0 1p

.save v(DVDD) v(HOLD) v(AVDD) v(OUTLOW) v(OUTHIGH) i(VADET) v(FOUT) v(FOUTB) v(FAVDD)
.tran 1u {170u+2*vddl*1m} uic

.control
run
let avdd_top = v(AVDD)[length(v(AVDD))-1]
let half = 0.5*avdd_top
let top = vecmax(v(DVDD))

* RELEASE ON THE RISE, TRIP ON THE FALL
meas tran release_level FIND v(DVDD) WHEN v(HOLD)=$&half FALL=1
meas tran trip_level FIND v(DVDD) WHEN v(HOLD)=$&half RISE=LAST
let release_v = release_level
let trip_v = trip_level
let hysteresis_mv = 1e3*(release_v - trip_v)

* STATIC CURRENT FROM AVDD
* With DVDD at 0 before it rises, and with DVDD up on its plateau.
let plateau_from = 30u + top*1m
let plateau_to = 60u + top*1m
meas tran current_zero AVG i(VADET) FROM=10u TO=20u
meas tran current_up AVG i(VADET) FROM=$&plateau_from TO=$&plateau_to
let current_zero_ua = 1e6*abs(current_zero)
let current_up_ua = 1e6*abs(current_up)
let static_current_ua = max(current_zero_ua, current_up_ua)

* HELD OUTPUTS
* The hold must follow AVDD up from 1 V while DVDD is at 0. Each shifter must sit at its safe
* level 20 mV of DVDD before the release and after the trip, and at its input's level on the
* plateau.
let ramp_from = 5u/avdd_top
let shortfall = v(HOLD) - 0.9*v(AVDD)
meas tran ramp_shortfall MIN shortfall FROM=$&ramp_from TO=20u
let early_level = release_v - 0.02
let late_level = trip_v - 0.02
meas tran early_at WHEN v(DVDD)=$&early_level RISE=1
meas tran late_at WHEN v(DVDD)=$&late_level FALL=1
meas tran low_early FIND v(OUTLOW) AT=$&early_at
meas tran high_early FIND v(OUTHIGH) AT=$&early_at
meas tran low_late FIND v(OUTLOW) AT=$&late_at
meas tran high_late FIND v(OUTHIGH) AT=$&late_at
meas tran low_end FIND v(OUTLOW) AT=$&plateau_to
meas tran high_end FIND v(OUTHIGH) AT=$&plateau_to
let held_errors = (ramp_shortfall lt 0) + (low_early gt 0.1*avdd_top) + (high_early lt 0.9*avdd_top) + (low_late gt 0.1*avdd_top) + (high_late lt 0.9*avdd_top)
let held_errors = held_errors + (low_end lt 0.9*avdd_top) + (high_end gt 0.1*avdd_top)

echo "trip_v = $&trip_v"
echo "release_v = $&release_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "current_zero_ua = $&current_zero_ua"
echo "current_up_ua = $&current_up_ua"
echo "static_current_ua = $&static_current_ua"
echo "held_errors = $&held_errors"

* LOWEST SWITCHING LEVEL OF THE FREE SHIFTER
* Bisection between 0.5 V and the corner's DVDD, which must itself switch. Each run makes a new
* plot, so the search keeps its state in shell variables.
set trip = "$&trip_v"
set low = 0.5
set high = "$&top"
set step = 0
while $step < 11
  if $step eq 0
    set trial = $high
  else
    let trial = 0.5*($low + $high)
    set trial = "$&trial"
  end
  alterparam level = $trial
  reset
  tran 2n 5u uic
  let free_avdd = v(FAVDD)[length(v(FAVDD))-1]
  meas tran out_risen FIND v(FOUT) AT=3u
  meas tran out_fallen FIND v(FOUT) AT=5u
  meas tran outb_fallen FIND v(FOUTB) AT=3u
  meas tran outb_risen FIND v(FOUTB) AT=5u
  let switches = (out_risen gt 0.9*free_avdd) and (out_fallen lt 0.1*free_avdd) and (outb_fallen lt 0.1*free_avdd) and (outb_risen gt 0.9*free_avdd)
  if $step eq 0
    if switches eq 0
      echo "Error: the free shifter does not switch at the corner's DVDD"
    end
  else
    if switches
      set high = $trial
    else
      set low = $trial
    end
  end
  let step = $step + 1
  set step = "$&step"
end
let shifter_lowest_v = $high
let trip_margin_mv = 1e3*($trip - shifter_lowest_v)
echo "shifter_lowest_v = $&shifter_lowest_v"
echo "trip_margin_mv = $&trip_margin_mv"
.endc

.end
