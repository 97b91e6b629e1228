* ctle: boost of the two CTLE stages at 8 GHz over DC, and their VCE range

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

xbias vbias vcc vdd 0 bias

* code bits
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* input
* In the receiver the bases sit behind the level shift, whose bypass caps leave them close to the
* terminated pads at 8 GHz, so we drive them directly through 50 ohm a side at 1.7 V.
vcm cm 0 1.7
vdiff sourcep cm 0 ac 0.5
emirror sourcen cm cm sourcep 1
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* two stages
xstage1 inp inn midp midn code3 code2 code1 code0 vcc vdd 0 vbias ctle_stage rcm=96 rload=33
xstage2 midp midn outp outn code3 code2 code1 code0 vcc vdd 0 vbias ctle_stage rcm=33 rload=70
cwire_midp midp 0 10f  $ wire, 50 um between stages
cwire_midn midn 0 10f  $ wire
cwire_outp outp 0 20f  $ wire, 100 um to the summer
cwire_outn outn 0 20f  $ wire

* summer input stand-in
xsummer1 summern outp summertop 0 npn13G2 Nx=2
xsummer2 summerp outn summertop 0 npn13G2 Nx=2
vccsummer vccsummer 0 {vcc}
xsummerload1 vccsummer summern 0 rppd w=4u l=2.26u b=0 m=1
xsummerload2 vccsummer summerp 0 rppd w=4u l=2.26u b=0 m=1
xsummercascode summertop vdd summertail 0 sg13_hv_nmos w=20u l=0.45u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsummertail summertail vbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The code level shifters are latches. Stepped from code 6 to 7 at ss_cold, the operating point
* failed in every strategy until a 1 Gohm shunt held the nodes that the flipping latch leaves floating.
.option rshunt=1e9

.control
set noaskquit
op
let current = -i(vcc) * 1e3
echo "CTLE supply current $&current mA"

* code sweep
* Figures start at values that fail their rows, so a code that does not simulate cannot pass.
* The DC reference is the slope of a DC sweep, because the AC analysis linearises the
* HBT self-heating differently and reads up to 0.8 dB low below the thermal corner.
setplot const
let high = op1.v(vdd)
let boost = vector(16) * 0 - 99
let boost[0] = 99
let gain = vector(16) * 0 - 99
let code = 0
foreach b3 0 $&high
  alter vcode3 dc = $b3
  foreach b2 0 $&high
    alter vcode2 dc = $b2
    foreach b1 0 $&high
      alter vcode1 dc = $b1
      foreach b0 0 $&high
        alter vcode0 dc = $b0
        dc vdiff -1m 1m 1m
        let slope = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0]) / (v(inp)[2] - v(inn)[2] - v(inp)[0] + v(inn)[0])
        let gain[code] = db(slope)
        ac lin 1 8e9 8e9
        let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
        let boost[code] = h - gain[code]
        let b = boost[code]
        let g = gain[code]
        echo "code $&code: boost $&b dB, DC gain $&g dB"
        destroy all
        let code = code + 1
      end
    end
  end
end

let step = boost[1] - boost[0]
let k = 2
while k < 16
  let d = boost[k] - boost[k - 1]
  if d < step
    let step = d
  end
  let k = k + 1
end

* VCE over input common mode and signal
dc vdiff -0.16 0.16 0.02 vcm 1.575 1.825 0.125
let vce_low = min(vecmin(v(midn) - v(xstage1.emitp)), vecmin(v(midp) - v(xstage1.emitn)))
let vce_low = min(vce_low, min(vecmin(v(outn) - v(xstage2.emitp)), vecmin(v(outp) - v(xstage2.emitn))))
let vce_high = max(vecmax(v(midn) - v(xstage1.emitp)), vecmax(v(midp) - v(xstage1.emitn)))
let vce_high = max(vce_high, max(vecmax(v(outn) - v(xstage2.emitp)), vecmax(v(outp) - v(xstage2.emitn))))
let swing1 = vecmax(v(midp) - v(midn)) / 2
let swing2 = vecmax(v(outp) - v(outn)) / 2
let tail_low = min(vecmin(v(xstage1.emitp)), vecmin(v(xstage1.emitn)))
echo "largest swing a side: first stage $&swing1 V, second stage $&swing2 V"
echo "lowest first-stage tail drain $&tail_low V"

let lowest = boost[0]
let highest = boost[15]
let gain0 = gain[0]
let gain15 = gain[15]
echo "boost_lowest_db = $&lowest"
echo "boost_highest_db = $&highest"
echo "boost_min_step_db = $&step"
echo "dc_gain_db_code0 = $&gain0"
echo "dc_gain_db_code15 = $&gain15"
echo "vce_min_v = $&vce_low"
echo "vce_max_v = $&vce_high"
.endc
.end
