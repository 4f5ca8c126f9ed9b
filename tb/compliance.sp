stimcal output compliance, full scale of either sign at trim 16 as ELEC spans 0.35 to 2.65 V
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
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
.param vdd=3.0 vddl=1.08
.param sourcing=1

* SUPPLIES AND BENCH SOURCES
* The run starts from zero, because the channel's operating point does not converge reliably with
* its latches. DVDD and the logic pins come up over the first 2 us, and AVDD, VMID and the bias then
* ramp from 2 to 7 us, so every level shifter is driven as AVDD rises. With both supplies ramped
* together the shifters sat balanced at their trip point through the ramp, and at ff and -20 C the
* solver stopped there. ELEC is then swept as a slow ramp, 0.01 V/us from 20 us, so the 2 pF or so
* on ELEC and OUT adds about 20 nA to the measured current.
Vavdd avdd 0 pwl(0 0 2u 0 7u {vdd})
Vdvdd dvdd 0 pwl(0 0 2u {vddl})
Vvmid vmid_src 0 pwl(0 0 2u 0 7u {vdd/2})
Rvmid vmid_src vmid 5
Cvmid vmid 0 100p
Ibias ibias 0 pwl(0 0 2u 0 7u 25u)
Ribias ibias 0 1G
Cibias ibias 0 2p
Velec elec 0 pwl(0 0 2u 0 7u {vdd/2} 15u {vdd/2} 20u 0.35 250u 2.65)

* LOGIC PINS
* S_E closed, trim 16 with the rounding leg, one bank fully on.
Vhi hi 0 pwl(0 0 2u {vddl})
Vlo lo 0 0
Vsource src 0 pwl(0 0 2u {vddl*sourcing})
Vsink snk 0 pwl(0 0 2u {vddl*(1-sourcing)})
Xchan avdd dvdd 0 ibias vmid elec cmp lo lo lo lo hi hi snk snk snk snk snk snk src src src src src src
+ hi lo lo lo hi lo stimcal

* The DVDD-good detector settles during the supply ramp, and at ngspice's default trtol of 7 the
* run stopped there with a time step too small on vmid. trtol 1 is the channel bench's value.
.option method=gear reltol=1e-4 trtol=1
.save i(Velec) v(elec) v(vmid)

.control
set wr_singlescale
set wr_vecnames
let result = vector(4)
let sign = 0
while sign < 2
  alterparam sourcing = $&sign
  reset
  tran 20n 250u 0 200n uic
  meas tran high max i(Velec) from=35u to=235u
  meas tran low min i(Velec) from=35u to=235u
  meas tran wide_high max i(Velec) from=20u to=250u
  meas tran wide_low min i(Velec) from=20u to=250u
  meas tran middle find i(Velec) when v(elec)=v(vmid) td=21u
  * curves for the datasheet
  if sign = 0
    wrdata compliance_sink.data i(Velec) v(elec)
  else
    wrdata compliance_source.data i(Velec) v(elec)
  end
  let result[2*sign] = 100*(high-low)/abs(middle)
  let result[2*sign+1] = 100*(wide_high-wide_low)/abs(middle)
  let sign = sign + 1
end
let variation = result[0]
if result[2] > variation
  let variation = result[2]
end
let wide = result[1]
if result[3] > wide
  let wide = result[3]
end
let sink_variation_pct = result[0]
let source_variation_pct = result[2]
echo "sink_variation_pct = $&sink_variation_pct"
echo "source_variation_pct = $&source_variation_pct"
echo "variation_pct = $&variation"
echo "variation_wide_pct = $&wide"
.endc
.end
