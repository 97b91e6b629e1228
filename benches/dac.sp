* dac: monitor threshold and trim DACs on their summers over their 64 codes

* supplies
* Both ramp up from zero over 10 ns, so the bias block starts as on the chip. A dc operating
* point at the full supplies failed at ss with Newton, gmin and source stepping alike.
.param settle=700n window=2n
vcc vcc 0 pwl(0 0 10n {vcc})
vdd vdd 0 pwl(0 0 10n {vdd})

xbias vbias vcc vdd 0 bias

* code levels
bhigh high 0 v = v(vdd)
vlow low 0 0

* codes
* After 700 ns for the unit diode's gate (about 13 pF on 0.2 mS) to settle, a 6-bit count
* steps through 0 to 63 once with the tap on ioffn and once with it on ioffp, a code every
* 2 ns with 50 ps edges. It drives the threshold DAC and the even trim alike. The even
* summer's common mode stays put while its trim steps, because a steering DAC's total
* current does not change with its code.
vcode0 code0 0 pulse(0 {vdd} {settle+window} 50p 50p {window-50p} {2*window})
vcode1 code1 0 pulse(0 {vdd} {settle+2*window} 50p 50p {2*window-50p} {4*window})
vcode2 code2 0 pulse(0 {vdd} {settle+4*window} 50p 50p {4*window-50p} {8*window})
vcode3 code3 0 pulse(0 {vdd} {settle+8*window} 50p 50p {8*window-50p} {16*window})
vcode4 code4 0 pulse(0 {vdd} {settle+16*window} 50p 50p {16*window-50p} {32*window})
vcode5 code5 0 pulse(0 {vdd} {settle+32*window} 50p 50p {32*window-50p} {64*window})

* summer inputs
* The second CTLE stage's output common mode, vcc - 0.4 V, from 50 ohm a side with no drive
binput input 0 v = v(vcc) * (1 - 0.4 / {vcc})
rinputp input inp 50
rinputn input inn 50
* wire
cwinp inp 0 24f
* wire
cwinn inn 0 24f

* clock
* Level K from 50 ohm, held with clkn high, so the masters track and the slaves hold.
bckp sckp 0 v = v(vcc) * (1 - 1.05 / {vcc})
bckn sckn 0 v = v(vcc) * (1 - 0.75 / {vcc})
rckp sckp ckp 50
rckn sckn ckn 50
* wire
cwckp ckp 0 30f
* wire
cwckn ckn 0 30f

* odd master stand-in
* A master output is vcc or vcc - 0.3 V behind its 150 ohm rppd load. In the first count
* tapn is high and the tap current goes to ioffn, the side that the threshold pulls down at
* code 0, and in the second it goes to ioffp.
btapp stapp 0 v = v(vcc) - 0.3 / {vcc} * v(vcc) * (1 - v(tapside))
btapn stapn 0 v = v(vcc) - 0.3 / {vcc} * v(vcc) * v(tapside)
vtapside tapside 0 pulse(0 1 {settle+64*window} 50p 50p 1 2)
xtapsourcep stapp tapp 0 rppd w=2u l=0.885u b=0 m=1
xtapsourcen stapn tapn 0 rppd w=2u l=0.885u b=0 m=1
* wire
cwtapp tapp 0 20f
* wire
cwtapn tapn 0 20f

* monitor half
* The threshold DAC sits beside the monitor's trim on the summer inputs. The tap runs at full
* code, where the summer loads carry the most.
xmonitor inp inn tapp tapn ckp ckn low itap_monitor ioffp_monitor ioffn_monitor fbp_monitor fbn_monitor
+ outp_monitor outn_monitor vcc vdd 0 vbias dfe_half
xtap_monitor high high high high high high high itap_monitor vdd 0 vbias tap_dac
xtrim_monitor high low low low low low ioffp_monitor ioffn_monitor vdd 0 vbias steer_dac iunit=1.25u
xthreshold code5 code4 code3 code2 code1 code0 ioffp_monitor ioffn_monitor vdd 0 vbias steer_dac iunit=6.25u
xdemux_monitor outp_monitor outn_monitor vcc 0 vbias tap_dummy

* even half
* The data halves carry a threshold DAC held at code 32, so their summers take the same
* common-mode current as the monitor's at every threshold code.
xeven inp inn tapp tapn ckp ckn low itap_even ioffp_even ioffn_even fbp_even fbn_even
+ outp_even outn_even vcc vdd 0 vbias dfe_half
xtap_even high high high high high high high itap_even vdd 0 vbias tap_dac
xtrim_even code5 code4 code3 code2 code1 code0 ioffp_even ioffn_even vdd 0 vbias steer_dac iunit=1.25u
xlevel_even high low low low low low ioffp_even ioffn_even vdd 0 vbias steer_dac iunit=6.25u
xdummy_even fbp_even fbn_even vcc 0 vbias tap_dummy
xdemux_even outp_even outn_even vcc 0 vbias tap_dummy

* wire
cwioffp_monitor ioffp_monitor 0 10f
* wire
cwioffn_monitor ioffn_monitor 0 10f
* wire
cwioffp_even ioffp_even 0 10f
* wire
cwioffn_even ioffn_even 0 10f
* wire
cwitap_monitor itap_monitor 0 10f
* wire
cwitap_even itap_even 0 10f
* wire
cwfbp_even fbp_even 0 20f
* wire
cwfbn_even fbn_even 0 20f
* wire
cwoutp_monitor outp_monitor 0 16f
* wire
cwoutn_monitor outn_monitor 0 16f
* wire
cwoutp_even outp_even 0 16f
* wire
cwoutn_even outn_even 0 16f

.control
set num_threads=1

* Each window is read 100 ps before its end, on a 10 ps grid. A run that stops early leaves
* too few points, and the deck stops with it.
tran 10p 956n 0 100p
linearize v(ioffp_monitor) v(ioffn_monitor) v(ioffp_even) v(ioffn_even) v(itap_monitor) v(vcc)
let samples = length(v(vcc))
if samples < 95591
  echo error: the run ended after $&samples points
  quit 1
end
let threshold = vector(128)
let trim = vector(128)
let cm_monitor = vector(128)
let cm_even = vector(128)
let vce = vector(128)
let drop_monitor = vector(128)
let drop_even = vector(128)
set point = 0
repeat 128
  let at = 70000 + 200 * ($point + 1) - 10
  let p = v(ioffp_monitor)[at]
  let n = v(ioffn_monitor)[at]
  let p_even = v(ioffp_even)[at]
  let n_even = v(ioffn_even)[at]
  let supply = v(vcc)[at]
  let tail = v(itap_monitor)[at]
  let threshold[$point] = n - p
  let trim[$point] = n_even - p_even
  let cm_monitor[$point] = supply - (p + n) / 2
  let cm_even[$point] = supply - (p_even + n_even) / 2
  let vce[$point] = min(p, n) - tail
  let drop_monitor[$point] = supply - min(p, n)
  let drop_even[$point] = supply - min(p_even, n_even)
  let next = $point + 1
  set point = "$&next"
end

* range and DNL in the first count, read as v(n) - v(p), which rises with the code
* The range is the smaller of the two extremes about code 32, and the DNL is the worst step
* against the end-point LSB. The second count is left out, because its first codes follow the
* jump from code 63 to 0 with the tap changing sides, and over both counts the nominal DNL at
* tt read 0.66 LSB against 0.07 in the first.
let first = threshold[0,63]
let lsb = (first[63] - first[0]) / 63
let range_mv = 1000 * min(first[32] - first[0], first[63] - first[32])
let dnl_lsb = vecmax(abs((first[1,63] - first[0,62]) / lsb - 1))
let threshold_lsb_mv = 1000 * lsb

* even trim
let trim_first = trim[0,63]
let trim_lsb = (trim_first[63] - trim_first[0]) / 63
let trim_lsb_mv = 1000 * trim_lsb
let trim_range_mv = 1000 * (trim_first[32] - trim_first[0])
let trim_dnl_lsb = vecmax(abs((trim_first[1,63] - trim_first[0,62]) / trim_lsb - 1))

* common modes as drops below vcc, and the largest monitor-to-even difference at any code
let monitor_cm_code0_v = cm_monitor[0]
let monitor_cm_code63_v = cm_monitor[63]
let even_cm_code0_v = cm_even[0]
let even_cm_code63_v = cm_even[63]
let cm_spread_mv = 1000 * vecmax(abs(cm_monitor - cm_even))

* tap pair VCE and the deepest summer output at codes 0 and 63, worst of both tap sides
let tap_vce_code0_v = min(vce[0], vce[64])
let tap_vce_code63_v = min(vce[63], vce[127])
let monitor_drop_code0_v = max(drop_monitor[0], drop_monitor[64])
let monitor_drop_code63_v = max(drop_monitor[63], drop_monitor[127])
let data_drop_v = vecmax(drop_even)

echo range_mv = $&range_mv
echo dnl_lsb = $&dnl_lsb
echo threshold_lsb_mv = $&threshold_lsb_mv
echo trim_lsb_mv = $&trim_lsb_mv
echo trim_range_mv = $&trim_range_mv
echo trim_dnl_lsb = $&trim_dnl_lsb
echo monitor_cm_code0_v = $&monitor_cm_code0_v
echo monitor_cm_code63_v = $&monitor_cm_code63_v
echo even_cm_code0_v = $&even_cm_code0_v
echo even_cm_code63_v = $&even_cm_code63_v
echo cm_spread_mv = $&cm_spread_mv
echo tap_vce_code0_v = $&tap_vce_code0_v
echo tap_vce_code63_v = $&tap_vce_code63_v
echo monitor_drop_code0_v = $&monitor_drop_code0_v
echo monitor_drop_code63_v = $&monitor_drop_code63_v
echo data_drop_v = $&data_drop_v
.endc

.end
