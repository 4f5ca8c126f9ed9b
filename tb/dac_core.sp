dac alone: full scale of each bank at code 63 against the 25 uA reference, X and VMID at mid-rail
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../spice/dac.spice
.param vdd=3.3

* SUPPLIES AND PIN
* X and VMID are held by sources of their own, so i(vx) is the bank current into X.
Vavdd avdd 0 {vdd}
Ibias ibias 0 25u
Vx x 0 {vdd/2}
Vvmid vmid 0 {vdd/2}

* CASCODE GATE
* A copy of the bias block's weak cascode gate diode at its 1 uA.
Ipc pc 0 1u
XMPG pc pc avdd avdd sg13_hv_pmos w=1u l=8u

* SWITCH GATES
* Each bit's X line and dump line at the AVDD rails, every bit of both banks dumped to VMID.
.param p_code=0 n_code=0
.subckt bit_lines TOX TODUMP on=0 pmos=1
Vtox tox 0 {pmos ? vdd*(1-on) : vdd*on}
Rtox tox TOX 500
Vdump dump 0 {pmos ? vdd*on : vdd*(1-on)}
Rdump dump TODUMP 500
.ends bit_lines
Xp0 pb0 p0 bit_lines on={floor(p_code/1)-2*floor(p_code/2)}
Xp1 pb1 p1 bit_lines on={floor(p_code/2)-2*floor(p_code/4)}
Xp2 pb2 p2 bit_lines on={floor(p_code/4)-2*floor(p_code/8)}
Xp3 pb3 p3 bit_lines on={floor(p_code/8)-2*floor(p_code/16)}
Xp4 pb4 p4 bit_lines on={floor(p_code/16)-2*floor(p_code/32)}
Xp5 pb5 p5 bit_lines on={floor(p_code/32)-2*floor(p_code/64)}
Xn0 n0 nb0 bit_lines on={floor(n_code/1)-2*floor(n_code/2)} pmos=0
Xn1 n1 nb1 bit_lines on={floor(n_code/2)-2*floor(n_code/4)} pmos=0
Xn2 n2 nb2 bit_lines on={floor(n_code/4)-2*floor(n_code/8)} pmos=0
Xn3 n3 nb3 bit_lines on={floor(n_code/8)-2*floor(n_code/16)} pmos=0
Xn4 n4 nb4 bit_lines on={floor(n_code/16)-2*floor(n_code/32)} pmos=0
Xn5 n5 nb5 bit_lines on={floor(n_code/32)-2*floor(n_code/64)} pmos=0

XDUT avdd 0 ibias pg pc x vmid p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n0 n1 n2 n3 n4 n5 nb0 nb1 nb2 nb3 nb4 nb5 dac

.control
* Each op opens a plot of its own, so the figures go through variables.
op
let zero_na = i(vx)*1e9
set zero_na = "$&zero_na"
alterparam p_code = 63
reset
op
let pmos_ua = i(vx)*1e6
set pmos_ua = "$&pmos_ua"
alterparam p_code = 0
alterparam n_code = 63
reset
op
let nmos_ua = -i(vx)*1e6
let pmos_ratio = $pmos_ua/25
let nmos_ratio = nmos_ua/25
let balance_pct = ($pmos_ua/nmos_ua - 1)*100
echo "pmos_fs_ua = $pmos_ua"
echo "nmos_fs_ua = $&nmos_ua"
echo "pmos_ratio = $&pmos_ratio"
echo "nmos_ratio = $&nmos_ratio"
echo "bank_balance_pct = $&balance_pct"
echo "code0_x_na = $zero_na"
.endc
.end
