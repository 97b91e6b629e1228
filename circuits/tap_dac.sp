* tap_dac: 6-bit binary-weighted tap current sink
.subckt tap_dac code5 code4 code3 code2 code1 code0 enable itap vdd vss vbias

* enable gating of the sink gates
xinvp enableb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn enableb enable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpassn vbias enable gate vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpassp vbias enableb gate vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff gate enableb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* binary sinks
* The unit w=0.3u l=2u mirrors 4.8 uA from vbias at tt (dfe_sinks table), a 2.3 mV step on the
* 480 ohm summer load, so 63 units take off 144 mV, the 120 mV largest h1 with 20% spare at tt.
xsink0 foot0 gate vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink1 foot1 gate vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink2 foot2 gate vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink3 foot3 gate vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink4 foot4 gate vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsink5 foot5 gate vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascodes switched by the code bits
* itap sits a VBE below level D, up to 1.8 V at ff, so each sink gets an hv cascode whose gate
* is its code bit. We give it 1 um per 5 uA, which keeps the foot near 0.25 V at ss_cold
* (dfe_sinks table).
xcascode0 itap code0 foot0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascode1 itap code1 foot1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascode2 itap code2 foot2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascode3 itap code3 foot3 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascode4 itap code4 foot4 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascode5 itap code5 foot5 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keeper
* Two units follow the enable with the binary sinks, so at code 0 itap still sits a VBE under the
* higher tap base and the pair keeps its VCE. They subtract a fixed h1 of about two LSB. When
* disabled they are off as well, and dfe_half's pull-up holds the idle tap pair cut off.
xkeep footk gate vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepc itap vdd footk vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire
cwenableb enableb vss 2f
* wire
cwgate gate vss 2f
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
cwfootk footk vss 2f
.ends tap_dac
