* Channel bench body, shared by the channel and quiescent benches

* SUPPLIES AND BENCH SOURCES
* The run starts from zero, because the channel's operating point with OUT and INT left open by an
* unpowered ctrl does not converge reliably. AVDD, VMID and the bias come up over the first 5 us,
* while the DVDD-good detector holds every shifter in its safe state, and DVDD follows over 2 us
* with ctrl in reset. With both supplies ramped together, or DVDD first, the run stopped at
* slow_cold within 2 us with a time step too small: the footers of the shifters' pull-downs float
* until AVDD is up.
Vavdd avdd 0 pwl(0 0 5u {vdd})
Vdvdd dvdd 0 pwl(0 0 5u 0 7u {vddl})
Vvmid vmid_src 0 pwl(0 0 5u {vdd/2})
Rvmid vmid_src vmid 5
Cvmid vmid 0 100p
Ibias ibias 0 pwl(0 0 5u 25u)
Ribias ibias 0 1G
Cibias ibias 0 2p
Vclk clk_src 0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 50
Cclk clk 0 20f

* ELECTRODE
* The 1 G across the double layer stands for its Faradaic leakage and gives the operating point a
* path to VMID while every switch on ELEC is open.
Relec elec etop 10k
Celec etop vmid 100n
Rfaradaic etop vmid 1G

* CALIBRATION LOGIC
* ERR stays a digital node; no bench reads it on the analog side.
Ain [clk rst_n recal bypass ti4 ti3 ti2 ti1 ti0 en sign m5 m4 m3 m2 m1 m0 cmp prog csn sck sdi]
+ [d_clk d_rst_n d_recal d_bypass d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_en d_sign d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_cmp
+ d_prog d_csn d_sck d_sdi] to_logic
Actrl [d_clk d_rst_n d_recal d_bypass d_ti4 d_ti3 d_ti2 d_ti1 d_ti0 d_en d_sign d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_cmp
+ d_prog d_csn d_sck d_sdi]
+ [q_ready q_tr4 q_tr3 q_tr2 q_tr1 q_tr0 q_rnd q_p5 q_p4 q_p3 q_p2 q_p1 q_p0 q_n5 q_n4 q_n3 q_n2 q_n1 q_n0 q_se q_sr q_si q_sd q_irst q_cclk
+ q_err] ctrl
Aout [q_ready q_tr4 q_tr3 q_tr2 q_tr1 q_tr0 q_rnd q_p5 q_p4 q_p3 q_p2 q_p1 q_p0 q_n5 q_n4 q_n3 q_n2 q_n1 q_n0 q_se q_sr q_si q_sd q_irst q_cclk]
+ [ready tr4 tr3 tr2 tr1 tr0 rnd p5 p4 p3 p2 p1 p0 n5 n4 n3 n2 n1 n0 se sr si sd irst cclk] to_analog
Cready ready 0 10f
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"]
* One threshold at half DVDD: with two, the band between them reaches Icarus as X, and a clock edge
* delivered again after d_cosim cuts a time step back reads as 1-X-1, a second rising edge.
.model to_logic adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n)

* CHANNEL
Xchan avdd dvdd 0 ibias vmid elec cmp tr0 tr1 tr2 tr3 tr4 rnd p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 se sr si sd irst cclk stimcal
