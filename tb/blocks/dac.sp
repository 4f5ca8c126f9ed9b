dac block bench: bank full scales, linearity, settling and X capacitance
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../spice/bias.spice
.include ../../spice/dac.spice
.param vdd=3.3
.temp 27
.option method=gear reltol=1e-4

* SUPPLY, PIN AND VMID
VDD avdd 0 {vdd}
* The 10 Meg sink resistance adds about 0.95% to the reference; the *_at_25ua_ref figures scale it out.
IB ibias 0 25u
RB ibias 0 10Meg
VM vm 0 {vdd/2}
RM vm vmid 5
VX x vmid 0 ac 1

* BIAS WITH CCCS LOADS
XB avdd 0 pg pc isrc isnk itail icasn icasp bias
VSRC isrc 0 {vdd-0.9}
VSNK isnk 0 0.9
VTAIL itail 0 0.75
VCASN icasn 0 1.25
VCASP icasp 0 {vdd-1.25}

* CODE SOURCES
* Each line moves from its code-A bit to its code-B bit on the 2 ns ramp r; DC analyses see r = 0.
VPA pa 0 0
VPB pb 0 63
VNA na 0 0
VNB nb 0 0
VR r 0 dc 0 pwl(0 0 200n 0 202n 1)

* Both divisors are passed in: ngspice evaluated {2*d} inside the B source with the default d.
.subckt bitdrv ca cb r avdd t c d=1 d2=2
Bt t0 0 V = v(avdd)*((floor(v(ca)/{d}+1e-3) - 2*floor(v(ca)/{d2}+1e-3))*(1-v(r)) + (floor(v(cb)/{d}+1e-3) - 2*floor(v(cb)/{d2}+1e-3))*v(r))
Bc c0 0 V = v(avdd) - v(t0)
Rt t0 t 1k
Rc c0 c 1k
.ends bitdrv

XDP0 pa pb r avdd p0 pb0 bitdrv d=1 d2=2
XDP1 pa pb r avdd p1 pb1 bitdrv d=2 d2=4
XDP2 pa pb r avdd p2 pb2 bitdrv d=4 d2=8
XDP3 pa pb r avdd p3 pb3 bitdrv d=8 d2=16
XDP4 pa pb r avdd p4 pb4 bitdrv d=16 d2=32
XDP5 pa pb r avdd p5 pb5 bitdrv d=32 d2=64
XDN0 na nb r avdd n0 nb0 bitdrv d=1 d2=2
XDN1 na nb r avdd n1 nb1 bitdrv d=2 d2=4
XDN2 na nb r avdd n2 nb2 bitdrv d=4 d2=8
XDN3 na nb r avdd n3 nb3 bitdrv d=8 d2=16
XDN4 na nb r avdd n4 nb4 bitdrv d=16 d2=32
XDN5 na nb r avdd n5 nb5 bitdrv d=32 d2=64

* DAC
XD avdd 0 ibias pg pc x vmid p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n0 n1 n2 n3 n4 n5 nb0 nb1 nb2 nb3 nb4 nb5 dac

.save i(vx) i(vdd) v(ibias)

.control
* FULL SCALE AND LINEARITY
dc vpa 0 63 1
let ip = i(vx)
let code = vector(64)
let lsb = (ip[63] - ip[0])/63
let dnl = vecmax(abs((ip[1,63] - ip[0,62])/lsb - 1))
let inl = vecmax(abs((ip - ip[0] - code*lsb)/lsb))
let fs = ip[63]*1e6
let zero = ip[0]*1e9
let iref = (v(ibias)[0]/10e6 + 25e-6)*1e6
let norm = fs*25/iref
let unit = fs/63
set pfs = "$&fs"
set iref = "$&iref"
echo "iref_ua = $&iref"
echo "pmos_fs_ua = $&fs"
echo "pmos_fs_at_25ua_ref_ua = $&norm"
echo "unit_ua = $&unit"
echo "pmos_code0_na = $&zero"
echo "pmos_dnl_lsb = $&dnl"
echo "pmos_inl_lsb = $&inl"

alter vpa dc = 0
dc vna 0 63 1
let in = -i(vx)
let code = vector(64)
let lsb = (in[63] - in[0])/63
let dnl = vecmax(abs((in[1,63] - in[0,62])/lsb - 1))
let inl = vecmax(abs((in - in[0] - code*lsb)/lsb))
let fs = in[63]*1e6
set nfs = "$&fs"
let zero = in[0]*1e9
let norm = fs*25/$iref
let ratio = (fs/$pfs - 1)*100
let iavdd = -i(vdd)[0]*1e6
echo "nmos_fs_ua = $&fs"
echo "nmos_fs_at_25ua_ref_ua = $&norm"
echo "fs_ratio_error_pct = $&ratio"
echo "nmos_code0_na = $&zero"
echo "nmos_dnl_lsb = $&dnl"
echo "nmos_inl_lsb = $&inl"
echo "iavdd_code0_ua = $&iavdd"

* OUTPUT RESISTANCE AT FULL SCALE, X 50 MV EACH SIDE OF VMID
alter vna dc = 0
alter vpa dc = 63
alter vx dc = 0.05
op
let ihi = i(vx)
set ihi = "$&ihi"
alter vx dc = -0.05
op
let rout = 0.1/abs($ihi - i(vx))/1e6
echo "pmos_rout_mohm = $&rout"
alter vpa dc = 0
alter vna dc = 63
alter vx dc = 0.05
op
let ihi = i(vx)
set ihi = "$&ihi"
alter vx dc = -0.05
op
let rout = 0.1/abs($ihi - i(vx))/1e6
echo "nmos_rout_mohm = $&rout"
alter vx dc = 0

* X CAPACITANCE
alter vna dc = 0
ac lin 1 1meg 1meg
let cx = abs(imag(i(vx)))/(2*pi*1e6)*1e15
echo "cx_code0_ff = $&cx"
alter vpa dc = 63
ac lin 1 1meg 1meg
let cx = abs(imag(i(vx)))/(2*pi*1e6)*1e15
echo "cx_pmos63_ff = $&cx"
alter vpa dc = 0
alter vna dc = 63
ac lin 1 1meg 1meg
let cx = abs(imag(i(vx)))/(2*pi*1e6)*1e15
echo "cx_nmos63_ff = $&cx"

* SETTLING AND GLITCH CHARGE
* The DC full scale is the settled value; the glitch charge is referred to an ideal step at mid-edge.
alter vna dc = 0
alter vpa dc = 0
tran 0.2n 1.2u
let final = $pfs*1e-6
let err = abs(i(vx) - final)
let t = time
let k = length(t) - 1
while k > 0
  if err[k] > 1e-3*final
    break
  end
  let k = k - 1
end
let tset = (t[k] - 202e-9)*1e9
let q = integ(i(vx))
meas tran qstart find q at=190n
meas tran qend find q at=1.2u
let glitch = (qend - qstart - final*(1.2e-6 - 201e-9))*1e15
echo "pmos_settle_ns = $&tset"
echo "pmos_glitch_fc = $&glitch"

alter vpb dc = 0
alter vnb dc = 63
tran 0.2n 1.2u
let final = -$nfs*1e-6
let err = abs(i(vx) - final)
let t = time
let k = length(t) - 1
while k > 0
  if err[k] > -1e-3*final
    break
  end
  let k = k - 1
end
let tset = (t[k] - 202e-9)*1e9
let q = integ(i(vx))
meas tran qstart find q at=190n
meas tran qend find q at=1.2u
let glitch = (qend - qstart - final*(1.2e-6 - 201e-9))*1e15
echo "nmos_settle_ns = $&tset"
echo "nmos_glitch_fc = $&glitch"
.endc
.end
