* dac: monitor threshold and trim DACs on their summers over their 64 codes

* bias block guess
* With the trims on trim_dac and the re-staged summer, the first operating point at ss sent the
* bias block's npn13G2 thermal nodes to NaN in every strategy. From these levels it converges.
.nodeset v(vbias)=0.72 v(xbias.nb)=0.72 v(xbias.b5)=0.72 v(xbias.e4)=0.06 v(xbias.x4)=0.83
.nodeset v(xbias.pg1)={vcc-0.88} v(xbias.pg2)={vcc-0.83} v(xbias.y3)={vcc-0.99} v(xbias.c5)={vdd} v(xbias.xcc.1)={vdd}

* Every node gets 1 Gohm to ground. Without it the operating point failed at ss with Newton,
* gmin and source stepping alike.
.option rshunt=1e9

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

xbias vbias vcc vdd 0 bias

* power-up
* Every sweep starts at -5 with everything but the bias block unpowered and ramps vccr and vddr
* up to the supplies by 0, so the first operating point is that of the bias block alone and every
* later point is solved from the one before. The first operating point at code 0 failed in every
* strategy at sf, fs and ff with hot junctions, while the bias block alone converged at sf.
.func powerup(u) {min(max(1 + u / 5, 0), 1)}
bvccr vccr 0 v = v(vcc) * powerup(v(sweep))
bvddr vddr 0 v = v(vdd) * powerup(v(sweep))

* code levels
bhigh high 0 v = v(vddr)
vlow low 0 0

* codes
* Each dc sweep holds code[5:3] on the select sources and counts code[2:0] from 0 to 7. A bit
* ramps over 0.8 of a code about the midpoint between two codes and is flat at every whole count,
* so each code's operating point is solved from the previous code's in steps of 0.05. Abrupt bits
* sent Newton to gmin stepping at every code and lost the operating point at ss, and steps of 0.1
* lost it at tt.
* The count drives the threshold DAC and the even trim alike. The even summer's common mode
* stays put while its trim steps, because a steering DAC's total current does not change
* with its code.
.func ramp(y) {min(max(y / 0.8 + 0.5, 0), 1)}
.func phase(u, half) {u + 0.5 - 2 * half * floor((u + 0.5) / (2 * half))}
.func bit(u, half) {ramp(phase(u, half) - half) - ramp(phase(u, half) - 2 * half) - ramp(phase(u, half)) + 1}
vsweep sweep 0 0
vselect3 select3 0 0
vselect4 select4 0 0
vselect5 select5 0 0
bcount count 0 v = min(max(v(sweep), 0), 7)
bcode0 code0 0 v = v(vddr) * bit(v(count), 1)
bcode1 code1 0 v = v(vddr) * bit(v(count), 2)
bcode2 code2 0 v = v(vddr) * bit(v(count), 4)
bcode3 code3 0 v = v(vddr) * v(select3)
bcode4 code4 0 v = v(vddr) * v(select4)
bcode5 code5 0 v = v(vddr) * v(select5)

* summer inputs
* The second CTLE stage's output common mode, vcc - 0.4 V, from 50 ohm a side with no drive
binput input 0 v = v(vccr) * (1 - 0.4 / {vcc})
rinputp input inp 50
rinputn input inn 50
* wire
cwinp inp 0 24f
* wire
cwinn inn 0 24f

* clock
* Level K from 50 ohm, held with clkn high, so the masters track and the slaves hold.
bckp sckp 0 v = v(vccr) * (1 - 1.05 / {vcc})
bckn sckn 0 v = v(vccr) * (1 - 0.75 / {vcc})
rckp sckp ckp 50
rckn sckn ckn 50
* wire
cwckp ckp 0 30f
* wire
cwckn ckn 0 30f

* odd master stand-in
* A master output is vcc or vcc - 0.3 V behind its 150 ohm rppd load. Over the count tapn is
* high and the tap current goes to ioffn, the side that the threshold pulls down at code 0.
* After code[2:0] = 7 the tap moves to ioffp, which code 63 pulls down.
btapside tapside 0 v = ramp(v(sweep) - 7.5)
btapp stapp 0 v = v(vccr) - 0.3 / {vcc} * v(vccr) * (1 - v(tapside))
btapn stapn 0 v = v(vccr) - 0.3 / {vcc} * v(vccr) * v(tapside)
xtapsourcep stapp tapp 0 rppd w=2u l=0.885u b=0 m=1
xtapsourcen stapn tapn 0 rppd w=2u l=0.885u b=0 m=1
* wire
cwtapp tapp 0 20f
* wire
cwtapn tapn 0 20f

* monitor half
* The threshold DAC sits beside the monitor's trim behind the summer's cascodes, its ip leg on
* dacp, so a higher code lowers ioffp. The trims take their ip leg from dacn as in the receiver.
* The tap runs at full code, where the summer loads carry the most.
xmonitor inp inn tapp tapn ckp ckn low itap_monitor ioffp_monitor ioffn_monitor dacp_monitor dacn_monitor
+ fbp_monitor fbn_monitor outp_monitor outn_monitor vccr vddr 0 vbias dfe_half
xtap_monitor high high high high high high high itap_monitor vddr 0 vbias tap_dac
xtrim_monitor high low low low low low dacn_monitor dacp_monitor vddr 0 vbias trim_dac iunit=1.25u
xthreshold code5 code4 code3 code2 code1 code0 dacp_monitor dacn_monitor vddr 0 vbias steer_dac iunit=6.25u
xdemux_monitor outp_monitor outn_monitor vccr 0 vbias tap_dummy

* even half
* The data halves carry the threshold sink, so their summers take the same common-mode current
* as the monitor's at every threshold code.
xeven inp inn tapp tapn ckp ckn low itap_even ioffp_even ioffn_even dacp_even dacn_even fbp_even fbn_even
+ outp_even outn_even vccr vddr 0 vbias dfe_half
xtap_even high high high high high high high itap_even vddr 0 vbias tap_dac
xtrim_even code5 code4 code3 code2 code1 code0 dacn_even dacp_even vddr 0 vbias trim_dac iunit=1.25u
xlevel_even dacp_even dacn_even vddr 0 vbias threshold_sink
xdummy_even fbp_even fbn_even vccr 0 vbias tap_dummy
xdemux_even outp_even outn_even vccr 0 vbias tap_dummy

* wire
cwdacp_monitor dacp_monitor 0 10f
* wire
cwdacn_monitor dacn_monitor 0 10f
* wire
cwdacp_even dacp_even 0 10f
* wire
cwdacn_even dacn_even 0 10f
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

* one sweep for each code[5:3]
* A carry into code[5:3] switches the thermometer decoder, and Newton lost the operating point
* halfway through one in tt mismatch samples, while a fresh solve at the same code converged. So each sweep holds code[5:3], powers up from its own first operating point
* and counts code[2:0] from 0 to 7, and we join the eight for the 64 codes.
* Code[2:0] = k is point 100 + 20 k of a sweep, and point 260 is code 7 with the tap on ioffp,
* which we read in the last sweep only. A sweep that failed or stopped early, points off the
* whole codes, a bit that was not set and figures that are not numbers stop the deck. Each check
* sets its flag only where it passes, because a condition on a missing vector is false and its
* branch is skipped. A failed sweep leaves the previous sweep's vectors in view, which the bit
* check catches.
let threshold = vector(65)
let trim = vector(65)
let cm_monitor = vector(65)
let cm_even = vector(65)
let vce = vector(65)
let drop_monitor = vector(65)
let drop_even = vector(65)
let segment = 0
let step = 0
let reads = 0
let code = 0
let at = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0
repeat 8
  let bit5 = floor(segment / 4)
  let bit4 = floor(segment / 2) - 2 * bit5
  let bit3 = segment - 2 * floor(segment / 2)
  alter vselect3 dc = $&bit3
  alter vselect4 dc = $&bit4
  alter vselect5 dc = $&bit5
  dc vsweep -5 8.02 0.05

  set whole = 0
  if length(v(sweep)) = 261
    set whole = 1
  end
  if $whole = 0
    echo error: sweep $&segment did not reach its 261 points
    quit 1
  end

  let reads = 8
  if segment = 7
    let reads = 9
  end
  let step = 0
  repeat 9
    if step < reads
      let at = 100 + 20 * step
      let code = 8 * segment + step
      set aligned = 0
      if abs(v(sweep)[at] - step) < 0.01
        set aligned = 1
      end
      if $aligned = 0
        echo error: point $&at of sweep $&segment is off code $&code
        quit 1
      end
      set selected = 0
      if abs(v(code3)[at] - bit3 * v(vdd)[at]) + abs(v(code4)[at] - bit4 * v(vdd)[at]) + abs(v(code5)[at] - bit5 * v(vdd)[at]) < 0.01
        set selected = 1
      end
      if $selected = 0
        echo error: code[5:3] is not set at code $&code
        quit 1
      end
      let p = v(ioffp_monitor)[at]
      let n = v(ioffn_monitor)[at]
      let p_even = v(ioffp_even)[at]
      let n_even = v(ioffn_even)[at]
      let supply = v(vcc)[at]
      let threshold[code] = n - p
      let trim[code] = p_even - n_even
      let cm_monitor[code] = supply - (p + n) / 2
      let cm_even[code] = supply - (p_even + n_even) / 2
      let vce[code] = min(p, n) - v(itap_monitor)[at]
      let drop_monitor[code] = supply - min(p, n)
      let drop_even[code] = supply - min(p_even, n_even)
    end
    let step = step + 1
  end
  let segment = segment + 1
end

* range and DNL of the threshold, read as v(n) - v(p), which rises with the code
* The range is the smaller of the two extremes about code 32, and the DNL is the worst step
* against the end-point LSB.
let counted = threshold[0,63]
let lsb = (counted[63] - counted[0]) / 63
let range_mv = 1000 * min(counted[32] - counted[0], counted[63] - counted[32])
let dnl_lsb = vecmax(abs((counted[1,63] - counted[0,62]) / lsb - 1))
let threshold_lsb_mv = 1000 * lsb

* even trim, read as v(p) - v(n) as the calibration sees it
let trim_counted = trim[0,63]
let trim_lsb = (trim_counted[63] - trim_counted[0]) / 63
let trim_lsb_mv = 1000 * trim_lsb
let trim_range_mv = 1000 * min(trim_counted[32] - trim_counted[0], trim_counted[63] - trim_counted[32])
let trim_dnl_lsb = vecmax(abs((trim_counted[1,63] - trim_counted[0,62]) / trim_lsb - 1))

* common modes as drops below vcc, and the largest monitor-to-even difference at any code
let monitor_cm_code0_v = cm_monitor[0]
let monitor_cm_code63_v = cm_monitor[63]
let even_cm_code0_v = cm_even[0]
let even_cm_code63_v = cm_even[63]
let cm_spread_mv = 1000 * vecmax(abs(cm_monitor - cm_even))

* tap pair VCE and the deepest monitor output, each with the tap on the side that the code
* pulls down
let tap_vce_code0_v = vce[0]
let tap_vce_code63_v = vce[64]
let monitor_drop_code0_v = drop_monitor[0]
let monitor_drop_code63_v = drop_monitor[64]
let data_drop_v = vecmax(drop_even)

set finite = 0
if dnl_lsb >= 0
  if abs(range_mv) < 1e6
    set finite = 1
  end
end
if $finite = 0
  echo error: range or DNL is not a number
  quit 1
end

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
