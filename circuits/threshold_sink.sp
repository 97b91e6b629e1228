* threshold_sink: fixed common-mode copy of the threshold DAC at code 32, one sink a leg
.subckt threshold_sink ip in vdd vss vbias iunit=6.25u

* unit reference
* The reference and unit diode are steer_dac's own, so each leg carries 32 of its units and the
* data summers follow the monitor's common mode over corners.
xref refgate vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefload refgate refgate vdd vdd sg13_lv_pmos w=20u l=1u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrefcopy unitgate refgate vdd vdd sg13_lv_pmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* unit diode
xunitcascode unitgate vdd unitfoot vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m={floor(25u/iunit+0.5)} as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xunitdiode unitfoot unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m={floor(25u/iunit+0.5)} as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}

* sinks, 32 units a leg
xsinkp footp unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=32 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsinkn footn unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=32 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}

* cascodes
xcascodep ip vdd footp vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=32 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xcascoden in vdd footn vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=32 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}

* wire
cwrefgate refgate vss 2f
* wire
cwunitgate unitgate vss 2f
* wire
cwunitfoot unitfoot vss 2f
* wire
cwfootp footp vss 2f
* wire
cwfootn footn vss 2f
.ends threshold_sink
