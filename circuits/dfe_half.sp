* dfe_half: one-tap DFE summer with master and slave latches
.subckt dfe_half inp inn tapp tapn clkp clkn cal itap ioffp ioffn dacp dacn fbp fbn outp outn vcc vdd vss vbias

* summer loads
* 480 ohm carries main, tap at mid code, trim and the threshold at mid code (0.6 + 0.16 + 0.08 + 0.4 mA
* over the pair), 0.26 V below vcc at the common mode
xloadp vcc ioffp vss rppd w=1u l=1.577u b=0 m=1
xloadn vcc ioffn vss rppd w=1u l=1.577u b=0 m=1

* main pair
* Nx=1 at 0.3 mA a side runs at about 231 GHz fT, well under the 405 GHz peak, but puts the least
* collector capacitance on the summer
xqmainp ioffn inp emitp vss npn13G2 Nx=1
xqmainn ioffp inn emitn vss npn13G2 Nx=1
* About 850 ohm between the split tails holds the slope within 10% up to 0.2 V at the input, above
* the 0.17 V that the second CTLE stage gives at low frequency, so the summer stays linear
xdegen emitp emitn vss rppd w=1u l=3u b=0 m=1

* main tails and calibration steering
* In calibration each half-tail goes to its own load instead of the pair, so the summer keeps its
* common mode with no differential drive. The gates stay at vdd levels, which is what a cascode
* wants, so cal needs no shift to vcc.
* Calibration counts the tails' mismatch twice, with opposite signs, so the tails are six
* times the area of bias units at the same current (0.27 mA at tt, 0.29 mA at ss_cold).
xtailp footp vbias vss vss sg13_lv_nmos w=4u l=1.5u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailn footn vbias vss vss sg13_lv_nmos w=4u l=1.5u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The tail cascodes at 60 um leave the foot at 0.22 V at ss_cold, where the tails lose about 10%
* of their current against a 0.5 V foot.
xcascodep emitp calb footp vss sg13_hv_nmos w=10u l=0.45u ng=1 m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcascoden emitn calb footn vss sg13_hv_nmos w=10u l=0.45u ng=1 m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* The cal switches are twice as wide, so in calibration the foot sits at 0.26 V at ss_cold and the
* tails stay in saturation. Their drains go to the DAC cascodes' emitters, which keeps 120 um of
* hv drain off the summer. At 8 um on the summer the foot fell from 0.34 to 0.18 V in calibration
* at tt and to about 0 V at ss.
xcalp dacp cal footp vss sg13_hv_nmos w=10u l=0.45u ng=1 m=12 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcaln dacn cal footn vss sg13_hv_nmos w=10u l=0.45u ng=1 m=12 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcalinvp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcalinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DAC cascodes
* Trims, threshold and the cal half-tails reach the summer through one common-base npn13G2 a leg,
* so the summer sees its collector capacitance instead of the DACs' hv drains (about 95 um for the
* threshold alone). Nx=1 carries up to 0.8 mA, a cal half-tail with a full-scale threshold.
xqdacp ioffp dacbase dacp vss npn13G2 Nx=1
xqdacn ioffn dacbase dacn vss npn13G2 Nx=1

* DAC cascode base
* The base sits at 0.8 vcc, so the emitters stay near 1 V (0.95 V at ss_cold, 1.35 V at ff) for the
* DACs' hv steering devices, and VCE keeps 0.8 to 1.2 V at every corner and threshold code.
* rhigh keeps the divider at about 40 uA.
xrdactop vcc dacbase vss rhigh w=0.5u l=3.6u b=0 m=1
xrdacbottom dacbase vss vss rhigh w=0.5u l=14.6u b=0 m=1
xcdacbase dacbase vss cap_cmim w=6u l=6u

* idle tap hold
* With tap_enable low the tap DAC sinks nothing, and this pull-up lifts itap to vcc, so both tap
* devices are cut off and no held decision reaches the summer. With the tap on it takes about 5 uA
* (one LSB) from the tap current.
xritap vcc itap vss rhigh w=0.5u l=50u b=0 m=1

* tap pair
* A high tapp means the last bit was one, and its current then pulls ioffp down to subtract h1.
xqtapp ioffp tapp itap vss npn13G2 Nx=1
xqtapn ioffn tapn itap vss npn13G2 Nx=1

* master loads
* 100 ohm at the 2 mA that twenty units carry at a 0.75 V foot is 0.2 V a side, which still
* switches the tap pairs fully. With 0.3 V the data and hold pairs fell to 0.37 V VCE at ss.
xmloadp vcc fbp vss rppd w=2u l=0.506u b=0 m=1
xmloadn vcc fbn vss rppd w=2u l=0.506u b=0 m=1

* master data, hold and clock pairs
* The master tracks while clkn is high and holds from the rising edge of clkp - clkn.
* The data pair is Nx=2 because each device carries the whole 2 mA while the summer favours its
* side. At Nx=1 (11 K/mW, about 5 ns) a run of equal decisions heated one side and shifted the
* next decision. Nx=4 put more charge on the summer than the heat it saved: in the cal-mode trim
* sweep at tt the slicer switched 5 codes apart up and down at Nx=1 and Nx=4, and 3 at Nx=2.
xqmdatap fbn ioffp mdata vss npn13G2 Nx=2
xqmdatan fbp ioffn mdata vss npn13G2 Nx=2
* Each neutralizing device puts a copy of the data device's collector-base capacitance from the
* other master output onto the same summer leg, so the master's swing cancels on the summer. Its
* emitter is tied to its base, so it never conducts. Without it the sweep switched 6 codes apart.
xqmneutp fbp ioffp ioffp vss npn13G2 Nx=2
xqmneutn fbn ioffn ioffn vss npn13G2 Nx=2
* The hold devices carry 2 mA on the side of the held decision, Nx=4 (3.3 K/mW) for the same reason.
xqmholdp fbn fbp mhold vss npn13G2 Nx=4
xqmholdn fbp fbn mhold vss npn13G2 Nx=4
xqmclkn mdata clkn mclock vss npn13G2 Nx=1
xqmclkp mhold clkp mclock vss npn13G2 Nx=1

* master tail
* A level K clock puts mclock near 1.4 V at ff with a 0.8 Vppd clock. 111 ohm drops 0.2 V,
* which keeps the lv tail under 1.3 V there and still leaves it 0.35 V at ss_cold.
xmrtail mclock mfoot vss rppd w=2u l=0.585u b=0 m=1
xmtail mfoot vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slave loads
* 170 ohm at the 1.2 mA of twelve units is 0.2 V a side. With 0.3 V the hold pair fell to
* 0.34 V VCE at ss, where VBE is lowest.
xsloadp vcc outp vss rppd w=2u l=1.05u b=0 m=1
xsloadn vcc outn vss rppd w=2u l=1.05u b=0 m=1

* slave data, hold and clock pairs
xqsdatap outn fbp sdata vss npn13G2 Nx=1
xqsdatan outp fbn sdata vss npn13G2 Nx=1
xqsholdp outn outp shold vss npn13G2 Nx=1
xqsholdn outp outn shold vss npn13G2 Nx=1
xqsclkp sdata clkp sclock vss npn13G2 Nx=1
xqsclkn shold clkn sclock vss npn13G2 Nx=1

* slave tail
* 1.1 um wide at the kit's 0.50 um least length keeps the 183 ohm of the earlier 0.44 um drawing
* within 2%
xsrtail sclock sfoot vss rppd w=1.1u l=0.5u b=0 m=1
xstail sfoot vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire
cwioffp ioffp vss 10f
* wire
cwioffn ioffn vss 10f
* wire
cwemitp emitp vss 2f
* wire
cwemitn emitn vss 2f
* wire
cwfootp footp vss 2f
* wire
cwfootn footn vss 2f
* wire
cwcalb calb vss 2f
* wire
cwdacp dacp vss 2f
* wire
cwdacn dacn vss 2f
* wire
cwdacbase dacbase vss 2f
* wire
cwmdata mdata vss 2f
* wire
cwmhold mhold vss 2f
* wire
cwmclock mclock vss 2f
* wire
cwmfoot mfoot vss 2f
* wire
cwsdata sdata vss 2f
* wire
cwshold shold vss 2f
* wire
cwsclock sclock vss 2f
* wire
cwsfoot sfoot vss 2f
.ends dfe_half
