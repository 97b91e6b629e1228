* trim_dac: 6-bit offset-binary current steering into the summer loads, for the slicer trims
.subckt trim_dac code5 code4 code3 code2 code1 code0 ip in vdd vss vbias iunit=1.25u

* code inverters
xinvp0 codeb0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn0 codeb0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp1 codeb1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn1 codeb1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp2 codeb2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn2 codeb2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp3 codeb3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn3 codeb3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp4 codeb4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn4 codeb4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp5 codeb5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn5 codeb5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* binary sinks and the fixed unit
* The unit current goes as 11.7 pA m / (L + 0.41 um) at w=0.3u (dfe_sinks table), so the
* length carries iunit. 1.25 uA (l=8.95u) is a 1.2 mV step on a 480 ohm load for the trims,
* and the monitor threshold takes about 5.6 uA. The fixed unit always goes to in, so code 32
* puts equal current in both loads.
xsink0 foot0 vbias vss vss sg13_lv_nmos w=0.3u l={11.7p/iunit-0.41u} ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink1 foot1 vbias vss vss sg13_lv_nmos w=0.3u l={11.7p/iunit-0.41u} ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink2 foot2 vbias vss vss sg13_lv_nmos w=0.3u l={11.7p/iunit-0.41u} ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink3 foot3 vbias vss vss sg13_lv_nmos w=0.3u l={11.7p/iunit-0.41u} ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink4 foot4 vbias vss vss sg13_lv_nmos w=0.3u l={11.7p/iunit-0.41u} ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink5 foot5 vbias vss vss sg13_lv_nmos w=0.3u l={11.7p/iunit-0.41u} ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsinkfix footfix vbias vss vss sg13_lv_nmos w=0.3u l={11.7p/iunit-0.41u} ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* steering cascodes
* The on side of each pair has its gate at vdd, so it is also the hv cascode that keeps
* the summer's vcc nodes off the lv sinks. Its width follows iunit at about 4 uA/um, the least
* drain capacitance on the summer that still holds the sink foot near 0.3 V at ss_cold.
xsteerp0 ip code0 foot0 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=1 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteern0 in codeb0 foot0 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=1 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerp1 ip code1 foot1 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=2 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteern1 in codeb1 foot1 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=2 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerp2 ip code2 foot2 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=4 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteern2 in codeb2 foot2 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=4 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerp3 ip code3 foot3 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteern3 in codeb3 foot3 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerp4 ip code4 foot4 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=16 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteern4 in codeb4 foot4 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=16 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerp5 ip code5 foot5 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=32 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteern5 in codeb5 foot5 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=32 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerfix in vdd footfix vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=1 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}

* wire
cwcodeb0 codeb0 vss 2f
* wire
cwcodeb1 codeb1 vss 2f
* wire
cwcodeb2 codeb2 vss 2f
* wire
cwcodeb3 codeb3 vss 2f
* wire
cwcodeb4 codeb4 vss 2f
* wire
cwcodeb5 codeb5 vss 2f
* wire
cwfoot0 foot0 vss 2f
* wire
cwfoot1 foot1 vss 2f
* wire
cwfoot2 foot2 vss 2f
* wire
cwfoot3 foot3 vss 2f
* wire
cwfoot4 foot4 vss 2f
* wire
cwfoot5 foot5 vss 2f
* wire
cwfootfix footfix vss 2f
.ends trim_dac
