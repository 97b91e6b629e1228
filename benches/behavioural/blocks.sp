* Behavioural stand-ins of the Stirna blocks, same names and ports as circuits/


* Latch with a differential state s: tracks dp - dn while the clock enables it, regenerates otherwise.
* track = 1 follows ckp > ckn, track = -1 follows ckp < ckn. Output mid +/- s/2 through 50 ohm.
.subckt blatch dp dn ckp ckn qp qn ref params: swing=0.3 mid=0 track=1 gain=0.03 tau=5p
Bstate 0 s I = {1m} * (0.5 * (1 + tanh({track} * (v(ckp) - v(ckn)) / 0.03)) * {swing} * tanh((v(dp) - v(dn)) / {gain})
+ + 0.5 * (1 - tanh({track} * (v(ckp) - v(ckn)) / 0.03)) * {swing} * tanh(v(s) / 0.01) - v(s))
Cstate s 0 {tau / 1k}
Rstate s 0 1meg
Bqp qpi 0 V = v(ref) + {mid} + v(s) / 2
Bqn qni 0 V = v(ref) + {mid} - v(s) / 2
Rqp qpi qp 50
Rqn qni qn 50
Cqp qp 0 5f
Cqn qn 0 5f
.ends blatch

* Limiting differential buffer
.subckt bbuffer inp inn outp outn ref params: swing=0.3 mid=0 gain=0.05 tau=5p
Bp pi 0 V = v(ref) + {mid} + {swing} / 2 * tanh((v(inp) - v(inn)) / {gain})
Bn ni 0 V = v(ref) + {mid} - {swing} / 2 * tanh((v(inp) - v(inn)) / {gain})
Rp pi outp {tau / 10f}
Rn ni outn {tau / 10f}
Cp outp 0 10f
Cn outn 0 10f
.ends bbuffer

.subckt bias vbias vcc vdd vss
Vbias vbias vss 0.6
.ends bias

.subckt rx_term padp padn ct vcc vss
Rp padp ct 50
Rn padn ct 50
Cct ct vss 10p
Cp padp vss 200f
Cn padn vss 200f
.ends rx_term

* Ideal level shift: bases follow the pads' difference around 1.7 V
.subckt cm_shift padp padn basep basen vcc vdd vss vbias
Bp bpi vss V = 0.68 * v(vcc) + (v(padp) - v(padn)) / 2
Bn bni vss V = 0.68 * v(vcc) - (v(padp) - v(padn)) / 2
Rp bpi basep 100
Rn bni basen 100
Cp basep vss 50f
Cn basen vss 50f
.ends cm_shift

* Linear stage: unity at DC, a high-pass branch near 1.5 GHz scaled by the code, output pole at 25 GHz
.subckt ctle_stage inp inn outp outn code3 code2 code1 code0 vcc vdd vss vbias params: rcm=96 rload=33 shift={rcm > 50 ? 0.65 : 0.40}
Bcode k vss V = (8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / (15 * v(vdd))
Bx x vss V = v(inp) - v(inn)
Rlow x low 1k
Clow low vss 0.106p
Bdiff dd vss V = v(x) + (2.0 * v(k) + 0.1) * (v(x) - v(low))
Rd dd ddo 1k
Cd ddo vss 6.4f
Bp opi vss V = v(vcc) - {shift} + v(ddo) / 2
Bn oni vss V = v(vcc) - {shift} - v(ddo) / 2
Rp opi outp 50
Rn oni outn 50
Cp outp vss 10f
Cn outn vss 10f
.ends ctle_stage

* Summer as a current-steering stage, master and slave latches; the tap current is taken from the itap port
.subckt dfe_half inp inn tapp tapn clkp clkn cal itap ioffp ioffn dacp dacn fbp fbn outp outn vcc vdd vss vbias
Vdacp ioffp dacp 0
Vdacn ioffn dacn 0
Rp vcc ioffp 300
Rn vcc ioffn 300
Cp ioffp vss 20f
Cn ioffn vss 20f
Bmainn ioffn vss I = 1.5m * (1 + (1 - v(cal) / v(vdd)) * tanh((v(inp) - v(inn)) / 0.15))
Bmainp ioffp vss I = 1.5m * (1 - (1 - v(cal) / v(vdd)) * tanh((v(inp) - v(inn)) / 0.15))
Vhold hold vss 1.2
Vsense hold itap 0
Btapp ioffp vss I = i(Vsense) / 2 * (1 + tanh((v(tapp) - v(tapn)) / 0.04))
Btapn ioffn vss I = i(Vsense) / 2 * (1 - tanh((v(tapp) - v(tapn)) / 0.04))
Xmaster ioffp ioffn clkp clkn fbp fbn vcc blatch swing=0.3 mid=-0.15 track=-1 gain=0.02 tau=4p
Xslave fbp fbn clkp clkn outp outn vcc blatch swing=0.3 mid=-0.15 track=1 gain=0.02 tau=4p
.ends dfe_half

.subckt tap_dummy inp inn vcc vss vbias
Cp inp vss 15f
Cn inn vss 15f
.ends tap_dummy

.subckt tap_dac code5 code4 code3 code2 code1 code0 enable itap vdd vss vbias
Bsink itap vss I = (v(enable) / v(vdd)) * 25u * (32 * v(code5) + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / v(vdd)
.ends tap_dac

.subckt steer_dac code5 code4 code3 code2 code1 code0 ip in vdd vss vbias params: unit=4u
Bcode k vss V = (32 * v(code5) + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / v(vdd)
Bp ip vss I = {unit} * (64 + v(k) - 32) / 2
Bn in vss I = {unit} * (64 - v(k) + 32) / 2
.ends steer_dac

* Clock outputs at level K, one VBE below vcc
.subckt clock_buffer ckp ckn clkp_e clkn_e clkp_m clkn_m clkp_d clkn_d vcc vss vbias
Rterm ckp ckn 100
Xe ckp ckn clkp_e clkn_e vcc bbuffer swing=0.6 mid=-0.9 gain=0.1 tau=4p
Xm ckp ckn clkp_m clkn_m vcc bbuffer swing=0.6 mid=-0.9 gain=0.1 tau=4p
Xd ckp ckn clkp_d clkn_d vcc bbuffer swing=0.6 mid=-0.9 gain=0.1 tau=4p
.ends clock_buffer

.subckt cml_latch dp dn ckp ckn qp qn vcc vss vbias
X1 dp dn ckp ckn qp qn vcc blatch swing=0.3 mid=-0.15 track=1 gain=0.02 tau=5p
.ends cml_latch

* Toggle: master tracks while ckp < ckn, slave while ckp > ckn; outputs shifted to level K
.subckt div2 ckp ckn ip in qp qn vcc vss vbias
Xmaster sn sp ckp ckn mp mn vcc blatch swing=0.3 mid=-0.15 track=-1 gain=0.02 tau=5p
Xslave mp mn ckp ckn sp sn vcc blatch swing=0.3 mid=-0.15 track=1 gain=0.02 tau=5p
Xi mp mn ip in vcc bbuffer swing=0.6 mid=-0.9 gain=0.1 tau=4p
Xq sp sn qp qn vcc bbuffer swing=0.6 mid=-0.9 gain=0.1 tau=4p
.ends div2

.subckt cml_to_cmos inp inn out vcc vdd vss vbias
Bo oi vss V = v(vdd) / 2 * (1 + tanh((v(inp) - v(inn)) / 0.02))
Ro oi out 500
Co out vss 10f
.ends cml_to_cmos

* 1 GHz CML clock to CMOS, then toggles to 500 and 250 MHz
.subckt cmos_clock ckp ckn clk1g clk500m clk250m vcc vdd vss vbias
Xconv ckp ckn clk1g vcc vdd vss vbias cml_to_cmos
Bhalf half vss V = v(vdd) / 2
Bclkn clkb vss V = v(vdd) - v(clk1g)
Xd1m d1 half clk1g clkb m1 m1n vss blatch swing={1.2} mid=0.6 track=-1 gain=0.1 tau=20p
Xd1s m1 half clk1g clkb s1 s1n vss blatch swing={1.2} mid=0.6 track=1 gain=0.1 tau=20p
Bd1 d1 vss V = v(vdd) - v(s1)
Bc500 c500i vss V = v(s1)
Rc500 c500i clk500m 100
Cc500 clk500m vss 10f
Bclk5n c5b vss V = v(vdd) - v(clk500m)
Xd2m d2 half clk500m c5b m2 m2n vss blatch swing={1.2} mid=0.6 track=-1 gain=0.1 tau=20p
Xd2s m2 half clk500m c5b s2 s2n vss blatch swing={1.2} mid=0.6 track=1 gain=0.1 tau=20p
Bd2 d2 vss V = v(vdd) - v(s2)
Bc250 c250i vss V = v(s2)
Rc250 c250i clk250m 100
Cc250 clk250m vss 10f
.ends cmos_clock

* First 1:2 of a tree: a on the rising edge, b a half period earlier, both updated on the rising edge
.subckt cmos_tree_first d clk1g qa qb vdd vss
Bhalf half vss V = v(vdd) / 2
Bclkn clkb vss V = v(vdd) - v(clk1g)
Xam d half clk1g clkb am amn vss blatch swing={1.2} mid=0.6 track=-1 gain=0.1 tau=15p
Xas am half clk1g clkb qa qan vss blatch swing={1.2} mid=0.6 track=1 gain=0.1 tau=15p
Xbm d half clk1g clkb bm bmn vss blatch swing={1.2} mid=0.6 track=1 gain=0.1 tau=15p
Xbs bm half clk1g clkb bs bsn vss blatch swing={1.2} mid=0.6 track=-1 gain=0.1 tau=15p
Xbt bs half clk1g clkb qb qbn vss blatch swing={1.2} mid=0.6 track=1 gain=0.1 tau=15p
.ends cmos_tree_first

* 1:2, both outputs updated on the rising edge: a holds the bit at that edge, b the one before
.subckt cml_demux dp dn ckp ckn ap an bp bn vcc vss vbias
Xam dp dn ckp ckn am amn vcc blatch swing=0.3 mid=-0.15 track=-1 gain=0.02 tau=5p
Xas am amn ckp ckn ap an vcc blatch swing=0.3 mid=-0.15 track=1 gain=0.02 tau=5p
Xbm dp dn ckp ckn bm bmn vcc blatch swing=0.3 mid=-0.15 track=1 gain=0.02 tau=5p
Xbs bm bmn ckp ckn bs bsn vcc blatch swing=0.3 mid=-0.15 track=-1 gain=0.02 tau=5p
Xbt bs bsn ckp ckn bp bn vcc blatch swing=0.3 mid=-0.15 track=1 gain=0.02 tau=5p
.ends cml_demux

.subckt cml_demux4 dp dn ck4p ck4n ck2p ck2n q0p q0n q1p q1n q2p q2n q3p q3n vcc vss vbias
Xfirst dp dn ck4p ck4n ap an bp bn vcc vss vbias cml_demux
Xlate ap an ck2p ck2n q3p q3n q1p q1n vcc vss vbias cml_demux
Xearly bp bn ck2p ck2n q2p q2n q0p q0n vcc vss vbias cml_demux
.ends cml_demux4

* 1:8 tree: q0 is the earliest bit of each word
.subckt cmos_tree d clk1g clk500m clk250m q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
X1 d clk1g a b vdd vss cmos_tree_first
X2a a clk500m aa ab vdd vss cmos_tree_first
X2b b clk500m ba bb vdd vss cmos_tree_first
X3aa aa clk250m q7 q3 vdd vss cmos_tree_first
X3ab ab clk250m q5 q1 vdd vss cmos_tree_first
X3ba ba clk250m q6 q2 vdd vss cmos_tree_first
X3bb bb clk250m q4 q0 vdd vss cmos_tree_first
.ends cmos_tree
