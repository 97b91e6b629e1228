tap: tap pair collector-emitter voltage over tap codes, even and odd halves cross-coupled at 16 GBd

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

xbias vbias vcc vdd 0 bias

* data amplitudes
* a0 is the cursor and a1 the first post-cursor at the summer input, differential.
.param a0=80m a1=80m

* codes
vhigh high 0 {vdd}
vlow low 0 0

* clock
* 8 GHz at level K, 0.6 Vppd, from 50 ohm. Even rising edges come 15 ps after the even bit
* centres, which is about the summer delay.
vckp sckp 0 pulse({vcc-1.05} {vcc-0.75} 33.75p 25.0p 25.0p 37.5p 125.0p)
vckn sckn 0 pulse({vcc-0.75} {vcc-1.05} 33.75p 25.0p 25.0p 37.5p 125.0p)
rckp sckp ckp 50
rckn sckn ckn 50
* wire
cwckp ckp 0 20f
* wire
cwckn ckn 0 20f

* data
* PRBS-7 from seed 0x7f with 25 ps edges around the second CTLE stage's vcc - 0.4 V, from 50 ohm
vdata sdatap datamid   pwl(
+ 0 {-0.5*a0+-0.5*a1} 50.00p {-0.5*a0+-0.5*a1} 75.00p {-0.5*a0+-0.5*a1} 112.50p {-0.5*a0+-0.5*a1}
+ 137.50p {-0.5*a0+-0.5*a1} 175.00p {-0.5*a0+-0.5*a1} 200.00p {-0.5*a0+-0.5*a1} 237.50p {-0.5*a0+-0.5*a1}
+ 262.50p {-0.5*a0+-0.5*a1} 300.00p {-0.5*a0+-0.5*a1} 325.00p {-0.5*a0+-0.5*a1} 362.50p {-0.5*a0+-0.5*a1}
+ 387.50p {0.5*a0+-0.5*a1} 425.00p {0.5*a0+-0.5*a1} 450.00p {-0.5*a0+0.5*a1} 487.50p {-0.5*a0+0.5*a1}
+ 512.50p {-0.5*a0+-0.5*a1} 550.00p {-0.5*a0+-0.5*a1} 575.00p {-0.5*a0+-0.5*a1} 612.50p {-0.5*a0+-0.5*a1}
+ 637.50p {-0.5*a0+-0.5*a1} 675.00p {-0.5*a0+-0.5*a1} 700.00p {-0.5*a0+-0.5*a1} 737.50p {-0.5*a0+-0.5*a1}
+ 762.50p {0.5*a0+-0.5*a1} 800.00p {0.5*a0+-0.5*a1} 825.00p {0.5*a0+0.5*a1} 862.50p {0.5*a0+0.5*a1}
+ 887.50p {-0.5*a0+0.5*a1} 925.00p {-0.5*a0+0.5*a1} 950.00p {-0.5*a0+-0.5*a1} 987.50p {-0.5*a0+-0.5*a1}
+ 1012.50p {-0.5*a0+-0.5*a1} 1050.00p {-0.5*a0+-0.5*a1} 1075.00p {-0.5*a0+-0.5*a1} 1112.50p {-0.5*a0+-0.5*a1}
+ 1137.50p {0.5*a0+-0.5*a1} 1175.00p {0.5*a0+-0.5*a1} 1200.00p {-0.5*a0+0.5*a1} 1237.50p {-0.5*a0+0.5*a1}
+ 1262.50p {0.5*a0+-0.5*a1} 1300.00p {0.5*a0+-0.5*a1} 1325.00p {-0.5*a0+0.5*a1} 1362.50p {-0.5*a0+0.5*a1}
+ 1387.50p {-0.5*a0+-0.5*a1} 1425.00p {-0.5*a0+-0.5*a1} 1450.00p {-0.5*a0+-0.5*a1} 1487.50p {-0.5*a0+-0.5*a1}
+ 1512.50p {0.5*a0+-0.5*a1} 1550.00p {0.5*a0+-0.5*a1} 1575.00p {0.5*a0+0.5*a1} 1612.50p {0.5*a0+0.5*a1}
+ 1637.50p {0.5*a0+0.5*a1} 1675.00p {0.5*a0+0.5*a1} 1700.00p {0.5*a0+0.5*a1} 1737.50p {0.5*a0+0.5*a1}
+ 1762.50p {-0.5*a0+0.5*a1} 1800.00p {-0.5*a0+0.5*a1} 1825.00p {-0.5*a0+-0.5*a1} 1862.50p {-0.5*a0+-0.5*a1}
+ 1887.50p {0.5*a0+-0.5*a1} 1925.00p {0.5*a0+-0.5*a1} 1950.00p {-0.5*a0+0.5*a1} 1987.50p {-0.5*a0+0.5*a1}
+ 2012.50p {-0.5*a0+-0.5*a1} 2050.00p {-0.5*a0+-0.5*a1} 2075.00p {-0.5*a0+-0.5*a1} 2112.50p {-0.5*a0+-0.5*a1}
+ 2137.50p {0.5*a0+-0.5*a1} 2175.00p {0.5*a0+-0.5*a1} 2200.00p {-0.5*a0+0.5*a1} 2237.50p {-0.5*a0+0.5*a1}
+ 2262.50p {0.5*a0+-0.5*a1} 2300.00p {0.5*a0+-0.5*a1} 2325.00p {0.5*a0+0.5*a1} 2362.50p {0.5*a0+0.5*a1}
+ 2387.50p {-0.5*a0+0.5*a1} 2425.00p {-0.5*a0+0.5*a1} 2450.00p {-0.5*a0+-0.5*a1} 2487.50p {-0.5*a0+-0.5*a1}
+ 2512.50p {0.5*a0+-0.5*a1} 2550.00p {0.5*a0+-0.5*a1} 2575.00p {0.5*a0+0.5*a1} 2612.50p {0.5*a0+0.5*a1}
+ 2637.50p {0.5*a0+0.5*a1} 2675.00p {0.5*a0+0.5*a1} 2700.00p {-0.5*a0+0.5*a1} 2737.50p {-0.5*a0+0.5*a1}
+ 2762.50p {0.5*a0+-0.5*a1} 2800.00p {0.5*a0+-0.5*a1} 2825.00p {0.5*a0+0.5*a1} 2862.50p {0.5*a0+0.5*a1}
+ 2887.50p {0.5*a0+0.5*a1} 2925.00p {0.5*a0+0.5*a1} 2950.00p {0.5*a0+0.5*a1} 2987.50p {0.5*a0+0.5*a1}
+ 3012.50p {-0.5*a0+0.5*a1} 3050.00p {-0.5*a0+0.5*a1} 3075.00p {-0.5*a0+-0.5*a1} 3112.50p {-0.5*a0+-0.5*a1}
+ 3137.50p {-0.5*a0+-0.5*a1} 3175.00p {-0.5*a0+-0.5*a1} 3200.00p {-0.5*a0+-0.5*a1} 3237.50p {-0.5*a0+-0.5*a1}
+ 3262.50p {0.5*a0+-0.5*a1} 3300.00p {0.5*a0+-0.5*a1} 3325.00p {0.5*a0+0.5*a1} 3362.50p {0.5*a0+0.5*a1}
+ 3387.50p {0.5*a0+0.5*a1} 3425.00p {0.5*a0+0.5*a1} 3450.00p {0.5*a0+0.5*a1} 3487.50p {0.5*a0+0.5*a1}
+ 3512.50p {-0.5*a0+0.5*a1} 3550.00p {-0.5*a0+0.5*a1} 3575.00p {-0.5*a0+-0.5*a1} 3612.50p {-0.5*a0+-0.5*a1}
+ 3637.50p {-0.5*a0+-0.5*a1} 3675.00p {-0.5*a0+-0.5*a1} 3700.00p {-0.5*a0+-0.5*a1}
+ )
vdatacm datamid 0 {vcc-0.4}
emirror sdatan datamid datamid sdatap 1
rdatap sdatap inp 50
rdatan sdatan inn 50
* wire
cwinp inp 0 20f
* wire
cwinn inn 0 20f

* halves
* The odd half is the same cell with its clock legs swapped.
xeven inp inn fbp_odd fbn_odd ckp ckn low itap_even ioffp_even ioffn_even dacp_even dacn_even fbp_even fbn_even
+ outp_even outn_even vcc vdd 0 vbias dfe_half
xodd inp inn fbp_even fbn_even ckn ckp low itap_odd ioffp_odd ioffn_odd dacp_odd dacn_odd fbp_odd fbn_odd
+ outp_odd outn_odd vcc vdd 0 vbias dfe_half

* monitor stand-in
* A third half in calibration mode on the odd master takes the monitor's tap pair. With the
* main pair's drive removed its summer carries the tap alone, so the tap settling is read there.
xmonitor inp inn fbp_odd fbn_odd ckp ckn high itap_monitor ioffp_monitor ioffn_monitor dacp_monitor dacn_monitor
+ fbp_monitor fbn_monitor outp_monitor outn_monitor vcc vdd 0 vbias dfe_half
xdummy fbp_even fbn_even vcc 0 vbias tap_dummy

* summer DACs
* Tap DACs on one code, trims at 32, the monitor's threshold at 32 and the threshold sinks on the
* data halves, wired as in the receiver
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
venable enable 0 {vdd}
xtap_even code5 code4 code3 code2 code1 code0 enable itap_even vdd 0 vbias tap_dac
xtrim_even high low low low low low dacn_even dacp_even vdd 0 vbias trim_dac iunit=1.25u
xlevel_even dacp_even dacn_even vdd 0 vbias threshold_sink
xtap_odd code5 code4 code3 code2 code1 code0 enable itap_odd vdd 0 vbias tap_dac
xtrim_odd high low low low low low dacn_odd dacp_odd vdd 0 vbias trim_dac iunit=1.25u
xlevel_odd dacp_odd dacn_odd vdd 0 vbias threshold_sink
xtap_monitor code5 code4 code3 code2 code1 code0 enable itap_monitor vdd 0 vbias tap_dac
xtrim_monitor high low low low low low dacn_monitor dacp_monitor vdd 0 vbias trim_dac iunit=1.25u
xthreshold high low low low low low dacp_monitor dacn_monitor vdd 0 vbias steer_dac iunit=6.25u
* wire
cwdacp_even dacp_even 0 10f
* wire
cwdacn_even dacn_even 0 10f
* wire
cwitap_even itap_even 0 10f
* wire
cwdacp_odd dacp_odd 0 10f
* wire
cwdacn_odd dacn_odd 0 10f
* wire
cwitap_odd itap_odd 0 10f
* wire
cwdacp_monitor dacp_monitor 0 10f
* wire
cwdacn_monitor dacn_monitor 0 10f
* wire
cwitap_monitor itap_monitor 0 10f

* master wires, 100 um each
* wire
cwfbp_even fbp_even 0 20f
* wire
cwfbn_even fbn_even 0 20f
* wire
cwfbp_odd fbp_odd 0 20f
* wire
cwfbn_odd fbn_odd 0 20f

* demultiplexer input stand-ins
xdemux_even outp_even outn_even vcc 0 vbias tap_dummy
* wire
cwoutp_even outp_even 0 20f
* wire
cwoutn_even outn_even 0 20f
xdemux_odd outp_odd outn_odd vcc 0 vbias tap_dummy
* wire
cwoutp_odd outp_odd 0 20f
* wire
cwoutn_odd outn_odd 0 20f
xdemux_monitor outp_monitor outn_monitor vcc 0 vbias tap_dummy
* wire
cwoutp_monitor outp_monitor 0 20f
* wire
cwoutn_monitor outn_monitor 0 20f

* start-up
* The operating point of the cross-coupled halves fails to converge at tt without these. The
* summers sit 0.26 V below vcc behind their 480 ohm loads. With guesses of 0.15 V, and no guess
* at the DAC cascode bases, the bias block went to NaN in every stepping at tt.
.nodeset v(itap_even)={vcc-0.8} v(xeven.emitp)={vcc-1.25} v(xeven.emitn)={vcc-1.25} v(xeven.footp)=0.3 v(xeven.footn)=0.3 v(ioffp_even)={vcc-0.26}
+ v(ioffn_even)={vcc-0.26} v(xtap_even.foot0)=0.35 v(xtap_even.foot1)=0.35 v(xtap_even.foot2)=0.35 v(xtap_even.foot3)=0.35 v(xtap_even.foot4)=0.35
+ v(xtap_even.foot5)=0.35 v(xtap_even.gate)=0.68 v(itap_odd)={vcc-0.8} v(xodd.emitp)={vcc-1.25} v(xodd.emitn)={vcc-1.25} v(xodd.footp)=0.3
+ v(xodd.footn)=0.3 v(ioffp_odd)={vcc-0.26} v(ioffn_odd)={vcc-0.26} v(xtap_odd.foot0)=0.35 v(xtap_odd.foot1)=0.35 v(xtap_odd.foot2)=0.35
+ v(xtap_odd.foot3)=0.35 v(xtap_odd.foot4)=0.35 v(xtap_odd.foot5)=0.35 v(xtap_odd.gate)=0.68 v(itap_monitor)={vcc-0.8} v(xmonitor.emitp)={vcc-1.25}
+ v(xmonitor.emitn)={vcc-1.25} v(xmonitor.footp)=0.3 v(xmonitor.footn)=0.3 v(ioffp_monitor)={vcc-0.26} v(ioffn_monitor)={vcc-0.26} v(xtap_monitor.foot0)=0.35
+ v(xtap_monitor.foot1)=0.35 v(xtap_monitor.foot2)=0.35 v(xtap_monitor.foot3)=0.35 v(xtap_monitor.foot4)=0.35 v(xtap_monitor.foot5)=0.35 v(xtap_monitor.gate)=0.68
+ v(vbias)=0.68 v(dacp_even)={0.8*vcc-0.9} v(dacn_even)={0.8*vcc-0.9} v(dacp_odd)={0.8*vcc-0.9} v(dacn_odd)={0.8*vcc-0.9}
+ v(dacp_monitor)={0.8*vcc-0.9} v(dacn_monitor)={0.8*vcc-0.9} v(xeven.dacbase)={0.8*vcc} v(xodd.dacbase)={0.8*vcc}
+ v(xmonitor.dacbase)={0.8*vcc}


.control
set num_threads=1
save all @q.xeven.xqtapp.qnpn13g2[ic] @q.xeven.xqtapn.qnpn13g2[ic] @q.xodd.xqtapp.qnpn13g2[ic]
save @q.xodd.xqtapn.qnpn13g2[ic] @q.xmonitor.xqtapp.qnpn13g2[ic] @q.xmonitor.xqtapn.qnpn13g2[ic]

* The code sources are altered rather than reparsed, because a reset leaves the saved device
* currents at their first values. The lowest VCE of a tap pair counts only while it carries
* over 10 uA, after the first 500 ps.
op
let level = v(vdd)
set level = "$&level"
set vce_low = 9

* code 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter venable dc = $level
tran 1p 3800p
let case_low = 9
let vce = v(ioffp_even) - v(itap_even)
let on = (@q.xeven.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xeven.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_even) - v(itap_even)
let on = (@q.xeven.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xeven.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffp_odd) - v(itap_odd)
let on = (@q.xodd.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xodd.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_odd) - v(itap_odd)
let on = (@q.xodd.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xodd.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffp_monitor) - v(itap_monitor)
let on = (@q.xmonitor.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xmonitor.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_monitor) - v(itap_monitor)
let on = (@q.xmonitor.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xmonitor.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
echo "code 0: lowest tap pair VCE $&case_low"
if case_low lt $vce_low
  set vce_low = "$&case_low"
end

* code 1
alter vcode0 dc = $level
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter venable dc = $level
tran 1p 3800p
let case_low = 9
let vce = v(ioffp_even) - v(itap_even)
let on = (@q.xeven.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xeven.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_even) - v(itap_even)
let on = (@q.xeven.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xeven.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffp_odd) - v(itap_odd)
let on = (@q.xodd.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xodd.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_odd) - v(itap_odd)
let on = (@q.xodd.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xodd.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffp_monitor) - v(itap_monitor)
let on = (@q.xmonitor.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xmonitor.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_monitor) - v(itap_monitor)
let on = (@q.xmonitor.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xmonitor.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
echo "code 1: lowest tap pair VCE $&case_low"
if case_low lt $vce_low
  set vce_low = "$&case_low"
end

* code 32
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = $level
alter venable dc = $level
tran 1p 3800p
let case_low = 9
let vce = v(ioffp_even) - v(itap_even)
let on = (@q.xeven.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xeven.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_even) - v(itap_even)
let on = (@q.xeven.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xeven.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffp_odd) - v(itap_odd)
let on = (@q.xodd.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xodd.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_odd) - v(itap_odd)
let on = (@q.xodd.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xodd.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffp_monitor) - v(itap_monitor)
let on = (@q.xmonitor.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xmonitor.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_monitor) - v(itap_monitor)
let on = (@q.xmonitor.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xmonitor.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
echo "code 32: lowest tap pair VCE $&case_low"
if case_low lt $vce_low
  set vce_low = "$&case_low"
end

* code 63
alter vcode0 dc = $level
alter vcode1 dc = $level
alter vcode2 dc = $level
alter vcode3 dc = $level
alter vcode4 dc = $level
alter vcode5 dc = $level
alter venable dc = $level
tran 1p 3800p
let case_low = 9
let vce = v(ioffp_even) - v(itap_even)
let on = (@q.xeven.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xeven.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_even) - v(itap_even)
let on = (@q.xeven.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xeven.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffp_odd) - v(itap_odd)
let on = (@q.xodd.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xodd.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_odd) - v(itap_odd)
let on = (@q.xodd.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xodd.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffp_monitor) - v(itap_monitor)
let on = (@q.xmonitor.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xmonitor.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_monitor) - v(itap_monitor)
let on = (@q.xmonitor.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xmonitor.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
echo "code 63: lowest tap pair VCE $&case_low"
if case_low lt $vce_low
  set vce_low = "$&case_low"
end

* code 63 disabled
alter vcode0 dc = $level
alter vcode1 dc = $level
alter vcode2 dc = $level
alter vcode3 dc = $level
alter vcode4 dc = $level
alter vcode5 dc = $level
alter venable dc = 0
tran 1p 3800p
let case_low = 9
let vce = v(ioffp_even) - v(itap_even)
let on = (@q.xeven.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xeven.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_even) - v(itap_even)
let on = (@q.xeven.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xeven.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffp_odd) - v(itap_odd)
let on = (@q.xodd.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xodd.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_odd) - v(itap_odd)
let on = (@q.xodd.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xodd.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffp_monitor) - v(itap_monitor)
let on = (@q.xmonitor.xqtapp.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xmonitor.xqtapp $&most $&least"
if least lt case_low
  let case_low = least
end
let vce = v(ioffn_monitor) - v(itap_monitor)
let on = (@q.xmonitor.xqtapn.qnpn13g2[ic] gt 10u) and (time gt 500p)
let least = vecmin(vce * on + 9 * (1 - on))
let most = vecmax(vce)
echo "vce xmonitor.xqtapn $&most $&least"
if least lt case_low
  let case_low = least
end
echo "code 63 disabled: lowest tap pair VCE $&case_low"
if case_low lt $vce_low
  set vce_low = "$&case_low"
end

echo "tap_vce_min_v = $vce_low"
.endc
.end
