* dfe_half: one-tap DFE summer with master and slave latches
.subckt dfe_half inp inn tapp tapn clkp clkn cal itap ioffp ioffn fbp fbn outp outn vcc vdd vss vbias

* summer loads
* 480 ohm carries main, tap at mid code and trim (0.81 + 0.16 + 0.08 mA at tt), 0.25 V at the common mode
xloadp vcc ioffp vss rppd w=1u l=1.577u b=0 m=1
xloadn vcc ioffn vss rppd w=1u l=1.577u b=0 m=1

* main pair
* Nx=1 at 0.4 mA a side has about 260 GHz fT at tt (npn13g2 table) and little collector capacitance
xqmainp ioffn inp emitp vss npn13G2 Nx=1
xqmainn ioffp inn emitn vss npn13G2 Nx=1
* About 570 ohm between the split tails at 0.4 mA a side holds the slope within 10% up to 0.2 V
* at the input (0.18 V at ss), above the 0.17 V that the second CTLE stage gives at low
* frequency, with a summer gain of 1.24 at tt. The same range at 0.26 mA took 850 ohm and gave a
* gain of 0.85, and the summer's loads and degeneration then set the input noise at ss.
xdegen emitp emitn vss rppd w=1u l=1.91u b=0 m=1

* main tails and calibration steering
* The tail cascodes double as the cal switches, 90 um for 0.4 mA to keep the foot where 60 um
* held it at 0.26 mA (0.34 V at tt, 0.22 V at ss_cold). In calibration each half-tail goes to its own
* load instead of the pair, so the summer keeps its common mode with no differential drive.
* The gates stay at vdd levels, which is what a cascode wants, so cal needs no shift to vcc.
* The cal side is 12 um, small to keep its drain capacitance off the summer. At 4 um and 0.27 mA
* it pulled the foot low enough in calibration that the half-tails no longer matched their
* currents in normal operation, and the trims were set up to 25 mV off.
* Calibration counts the tails' mismatch twice, with opposite signs, so the tails are six
* times the area of bias units at the same current (0.40 mA at tt, 0.39 mA at ss_cold).
xtailp footp vbias vss vss sg13_lv_nmos w=6u l=1.5u ng=1 m=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtailn footn vbias vss vss sg13_lv_nmos w=6u l=1.5u ng=1 m=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcascodep emitp calb footp vss sg13_hv_nmos w=10u l=0.45u ng=1 m=9 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcascoden emitn calb footn vss sg13_hv_nmos w=10u l=0.45u ng=1 m=9 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcalp ioffp cal footp vss sg13_hv_nmos w=12u l=0.45u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xcaln ioffn cal footn vss sg13_hv_nmos w=12u l=0.45u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xcalinvp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcalinvn calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
xqmdatap fbn ioffp mdata vss npn13G2 Nx=1
xqmdatan fbp ioffn mdata vss npn13G2 Nx=1
xqmholdp fbn fbp mhold vss npn13G2 Nx=1
xqmholdn fbp fbn mhold vss npn13G2 Nx=1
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
xsrtail sclock sfoot vss rppd w=1u l=0.44u b=0 m=1
xstail sfoot vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire
cwioffp ioffp vss 2f
* wire
cwioffn ioffn vss 2f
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
