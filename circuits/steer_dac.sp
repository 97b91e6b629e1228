* steer_dac: 6-bit offset-binary current steering, three thermometer MSBs, into the summer loads
.subckt steer_dac code5 code4 code3 code2 code1 code0 ip in vdd vss vbias iunit=1.25u

* unit reference
* xref has the bias diode's own geometry, so it carries the bias current, which the bias block
* sets by a voltage across rppd. The unit is a fixed fraction of it and so holds its I x R on the
* summer's rppd load at every corner. xrefload at 20 um a finger puts the drain of xref near
* vbias (0.55 to 0.75 V over corners), which keeps it within 3% of the bias diode's current.
xref refgate vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefload refgate refgate vdd vdd sg13_lv_pmos w=20u l=1u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* one finger of four, 25 uA into the unit diode
xrefcopy unitgate refgate vdd vdd sg13_lv_pmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* unit diode
* 25 uA over round(25u/iunit) unit devices. The diode sits under a copy of the on-side steering
* device, so its drain follows the sink feet with vdd. The unit then stays within 3% of a
* diode device at every corner, where a plain diode was 4% low at ss_cold.
xunitcascode unitgate vdd unitfoot vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m={floor(25u/iunit+0.5)} as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xunitdiode unitfoot unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m={floor(25u/iunit+0.5)} as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}

* binary inverters
xinvp0 codeb0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn0 codeb0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp1 codeb1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn1 codeb1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xinvp2 codeb2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvn2 codeb2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* thermometer decoder
* Segment k is on when code[5:3] >= k. Each gate gives the low-true level thermb{k}, and an
* inverter the high-true therm{k}. Minimum devices do, because the code only changes between
* training or scan steps.
* thermb1 = nor(code5, code4, code3)
xt1p1 t1a code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt1p2 t1b code4 t1a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt1p3 thermb1 code3 t1b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt1n1 thermb1 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt1n2 thermb1 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt1n3 thermb1 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* thermb2 = nor(code5, code4)
xt2p1 t2a code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2p2 thermb2 code4 t2a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2n1 thermb2 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt2n2 thermb2 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* thermb3 = not(code5 or (code4 and code3))
xt3p1 t3a code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3p2 thermb3 code4 t3a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3p3 thermb3 code3 t3a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3n1 thermb3 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt3n2 thermb3 code4 t3b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt3n3 t3b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* thermb4 = not(code5)
xt4p1 thermb4 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt4n1 thermb4 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* thermb5 = not(code5 and (code4 or code3))
xt5p1 thermb5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt5p2 t5a code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt5p3 thermb5 code3 t5a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt5n1 thermb5 code5 t5b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt5n2 t5b code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt5n3 t5b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* thermb6 = nand(code5, code4)
xt6p1 thermb6 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt6p2 thermb6 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt6n1 thermb6 code5 t6a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt6n2 t6a code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* thermb7 = nand(code5, code4, code3)
xt7p1 thermb7 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt7p2 thermb7 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt7p3 thermb7 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt7n1 thermb7 code5 t7a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt7n2 t7a code4 t7b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt7n3 t7b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* thermometer inverters
xtinvp1 therm1 thermb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtinvn1 therm1 thermb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtinvp2 therm2 thermb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtinvn2 therm2 thermb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtinvp3 therm3 thermb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtinvn3 therm3 thermb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtinvp4 therm4 thermb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtinvn4 therm4 thermb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtinvp5 therm5 thermb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtinvn5 therm5 thermb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtinvp6 therm6 thermb6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtinvn6 therm6 thermb6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtinvp7 therm7 thermb7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtinvn7 therm7 thermb7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* unit sinks
* l=6u at 0.64 um per uA of iunit gives gm/ID 6 to 11 over corners (dac_unit table), which
* keeps the sink saturated at the 0.29 V foot of ss_cold. A longer or narrower unit went into
* triode at ss, and a shorter one lost its output resistance. For the threshold (w=4u) the
* kit's mismatch is under 1% a unit, so a segment carry, where 15 units change side, is about
* 0.03 LSB rms. Each thermometer segment is one device of 8 units. The fixed unit always goes
* to in, so code 32 puts equal current in both loads.
xsink0 foot0 unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=1 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsink1 foot1 unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=2 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsink2 foot2 unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=4 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsinks1 foots1 unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=8 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsinks2 foots2 unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=8 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsinks3 foots3 unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=8 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsinks4 foots4 unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=8 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsinks5 foots5 unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=8 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsinks6 foots6 unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=8 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsinks7 foots7 unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=8 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}
xsinkfix footfix unitgate vss vss sg13_lv_nmos w={0.64*iunit} l=6u ng=1 m=1 as={0.64*iunit*0.34u} ad={0.64*iunit*0.34u} ps={2*(0.64*iunit+0.34u)} pd={2*(0.64*iunit+0.34u)}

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
xsteerps1 ip therm1 foots1 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerns1 in thermb1 foots1 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerps2 ip therm2 foots2 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerns2 in thermb2 foots2 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerps3 ip therm3 foots3 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerns3 in thermb3 foots3 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerps4 ip therm4 foots4 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerns4 in thermb4 foots4 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerps5 ip therm5 foots5 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerns5 in thermb5 foots5 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerps6 ip therm6 foots6 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerns6 in thermb6 foots6 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerps7 ip therm7 foots7 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerns7 in thermb7 foots7 vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=8 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}
xsteerfix in vdd footfix vss sg13_hv_nmos w={0.24*iunit} l=0.45u ng=1 m=1 as={0.24*iunit*0.34u} ad={0.24*iunit*0.34u} ps={2*(0.24*iunit+0.34u)} pd={2*(0.24*iunit+0.34u)}

* wire
cwrefgate refgate vss 2f
* wire
cwunitgate unitgate vss 2f
* wire
cwunitfoot unitfoot vss 2f
* wire
cwcodeb0 codeb0 vss 2f
* wire
cwcodeb1 codeb1 vss 2f
* wire
cwcodeb2 codeb2 vss 2f
* wire
cwt1a t1a vss 2f
* wire
cwt1b t1b vss 2f
* wire
cwt2a t2a vss 2f
* wire
cwt3a t3a vss 2f
* wire
cwt3b t3b vss 2f
* wire
cwt5a t5a vss 2f
* wire
cwt5b t5b vss 2f
* wire
cwt6a t6a vss 2f
* wire
cwt7a t7a vss 2f
* wire
cwt7b t7b vss 2f
* wire
cwthermb1 thermb1 vss 2f
* wire
cwthermb2 thermb2 vss 2f
* wire
cwthermb3 thermb3 vss 2f
* wire
cwthermb4 thermb4 vss 2f
* wire
cwthermb5 thermb5 vss 2f
* wire
cwthermb6 thermb6 vss 2f
* wire
cwthermb7 thermb7 vss 2f
* wire
cwtherm1 therm1 vss 2f
* wire
cwtherm2 therm2 vss 2f
* wire
cwtherm3 therm3 vss 2f
* wire
cwtherm4 therm4 vss 2f
* wire
cwtherm5 therm5 vss 2f
* wire
cwtherm6 therm6 vss 2f
* wire
cwtherm7 therm7 vss 2f
* wire
cwfoot0 foot0 vss 2f
* wire
cwfoot1 foot1 vss 2f
* wire
cwfoot2 foot2 vss 2f
* wire
cwfoots1 foots1 vss 2f
* wire
cwfoots2 foots2 vss 2f
* wire
cwfoots3 foots3 vss 2f
* wire
cwfoots4 foots4 vss 2f
* wire
cwfoots5 foots5 vss 2f
* wire
cwfoots6 foots6 vss 2f
* wire
cwfoots7 foots7 vss 2f
* wire
cwfootfix footfix vss 2f
.ends steer_dac
