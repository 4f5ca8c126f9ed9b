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
.include ../spice/stimcal.spice
.param vdd=3.0 vddl=1.08
.param sourcing=1

* SUPPLIES AND BENCH SOURCES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddl}
Vvmid vmid_src 0 {vdd/2}
Rvmid vmid_src vmid 5
Ibias ibias 0 25u
Ribias ibias 0 1G
Velec elec 0 {vdd/2}

* LOGIC PINS
* S_E closed, trim 16 with the rounding leg, one bank fully on.
Vhi hi 0 {vddl}
Vlo lo 0 0
Vsource src 0 {vddl*sourcing}
Vsink snk 0 {vddl*(1-sourcing)}
Xchan avdd dvdd 0 ibias vmid elec cmp lo lo lo lo hi hi snk snk snk snk snk snk src src src src src src
+ hi lo lo lo hi lo stimcal

.control
let result = vector(4)
let sign = 0
while sign < 2
  alterparam sourcing = $&sign
  reset
  dc Velec 0.35 2.65 0.01
  meas dc high max i(Velec) from=0.5 to=2.5
  meas dc low min i(Velec) from=0.5 to=2.5
  meas dc wide_high max i(Velec) from=0.35 to=2.65
  meas dc wide_low min i(Velec) from=0.35 to=2.65
  meas dc middle find i(Velec) when v(elec)=v(vmid)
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
echo "sink_variation_pct = $&result[0]"
echo "source_variation_pct = $&result[2]"
echo "variation_pct = $&variation"
echo "variation_wide_pct = $&wide"
.endc
.end
