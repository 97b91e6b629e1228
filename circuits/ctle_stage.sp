* ctle_stage: emitter-degenerated CTLE stage with switched boost

* rcm and rload are in ohms at the nominal rppd sheet resistance (260 ohm/sq) and set the output
* common mode and the DC gain of each stage. The second stage takes a larger load than the first,
* because the first must keep its swing within 0.1 V a side.
.subckt ctle_stage inp inn outp outn code3 code2 code1 code0 vcc vdd vss vbias rcm=96 rload=33

* pair
xq1 outn inp emitp vss npn13G2 Nx=6  $ Nx=6 for low emitter resistance, at most 1 mA a finger fully steered
xq2 outp inn emitn vss npn13G2 Nx=6

* split tails
xtail1 emitp vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=28 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2.9 mA, both stages within 12 mA
xtail2 emitn vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=28 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* degeneration
xre emitp emitn vss rppd w=10u l=3.4u b=0 m=1  $ 95 ohm, 12.7 dB at code 15 with slow HBTs and low-resistance passives (ss_bcs)

* loads
xload1 common outn vss rppd w=10u l={(rload-7)*10u/260} b=0 m=1
xload2 common outp vss rppd w=10u l={(rload-7)*10u/260} b=0 m=1
xcommon vcc common vss rppd w=20u l={(rcm-3.5)*20u/260} b=0 m=1

* Each bit puts two half capacitors crosswise between the emitters, each in series with a switch
* to the far emitter. The switch channels then sit at emitter DC, and the two switches work in
* parallel, so we get a quarter of the series resistance of one capacitor between two switches.

* boost bit 3
xcap3p emitp cap3p cap_cmim w=5u l=5u m=8  $ 37.5 fF unit, code 15 puts the zero near 1.7 GHz
xswitch3p cap3p on3 emitn vss sg13_hv_nmos w=10u l=0.45u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ ctle_switch table: 10 um unit, widths follow the capacitors so every bit has the same pole
xcap3n emitn cap3n cap_cmim w=5u l=5u m=8
xswitch3n cap3n on3 emitp vss sg13_hv_nmos w=10u l=0.45u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinvp3 code3_inv code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn3 code3_inv code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftn3a off3 code3 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ wide input, long weak pMOS: flips with 1.14 V at ss_cold
xshiftn3b on3 code3_inv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftp3a off3 on3 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftp3b on3 off3 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost bit 2
xcap2p emitp cap2p cap_cmim w=5u l=5u m=4
xswitch2p cap2p on2 emitn vss sg13_hv_nmos w=10u l=0.45u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcap2n emitn cap2n cap_cmim w=5u l=5u m=4
xswitch2n cap2n on2 emitp vss sg13_hv_nmos w=10u l=0.45u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinvp2 code2_inv code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn2 code2_inv code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftn2a off2 code2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftn2b on2 code2_inv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftp2a off2 on2 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftp2b on2 off2 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost bit 1
xcap1p emitp cap1p cap_cmim w=5u l=5u m=2
xswitch1p cap1p on1 emitn vss sg13_hv_nmos w=10u l=0.45u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcap1n emitn cap1n cap_cmim w=5u l=5u m=2
xswitch1n cap1n on1 emitp vss sg13_hv_nmos w=10u l=0.45u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinvp1 code1_inv code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn1 code1_inv code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftn1a off1 code1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftn1b on1 code1_inv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftp1a off1 on1 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftp1b on1 off1 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost bit 0
xcap0p emitp cap0p cap_cmim w=5u l=5u m=1
xswitch0p cap0p on0 emitn vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcap0n emitn cap0n cap_cmim w=5u l=5u m=1
xswitch0n cap0n on0 emitp vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinvp0 code0_inv code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn0 code0_inv code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftn0a off0 code0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftn0b on0 code0_inv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshiftp0a off0 on0 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshiftp0b on0 off0 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

cwire_emitp emitp vss 2f  $ wire
cwire_emitn emitn vss 2f  $ wire
cwire_common common vss 2f  $ wire
cwire_cap3p cap3p vss 2f  $ wire
cwire_cap3n cap3n vss 2f  $ wire
cwire_cap2p cap2p vss 2f  $ wire
cwire_cap2n cap2n vss 2f  $ wire
cwire_cap1p cap1p vss 2f  $ wire
cwire_cap1n cap1n vss 2f  $ wire
cwire_cap0p cap0p vss 2f  $ wire
cwire_cap0n cap0n vss 2f  $ wire
cwire_on3 on3 vss 2f  $ wire
cwire_off3 off3 vss 2f  $ wire
cwire_on2 on2 vss 2f  $ wire
cwire_off2 off2 vss 2f  $ wire
cwire_on1 on1 vss 2f  $ wire
cwire_off1 off1 vss 2f  $ wire
cwire_on0 on0 vss 2f  $ wire
cwire_off0 off0 vss 2f  $ wire
cwire_code3_inv code3_inv vss 2f  $ wire
cwire_code2_inv code2_inv vss 2f  $ wire
cwire_code1_inv code1_inv vss 2f  $ wire
cwire_code0_inv code0_inv vss 2f  $ wire

.ends ctle_stage
