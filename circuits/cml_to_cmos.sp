* cml_to_cmos: CML to 1.2 V CMOS converter
.subckt cml_to_cmos inp inn out vcc vdd vss vbias ratio=0.6
.param lupper={18u*(1-ratio)/ratio}
.param cupper={1u*sqrt(40*ratio/(1-ratio))}

* input dividers
* The level K input comes down by a ratio of like resistors, so the first pair's common
* mode holds over resistor corners and no thin-oxide gate sees more than 1.3 V. The
* lines take 0.6 from the demultiplexer's followers and the clock 0.57 from its divider.
* The upper cap_cmim is sized so that the capacitive ratio, gate and wire included,
* equals the resistive one, so long runs cause no wander. The vcc port stays
* unconnected, because the dividers draw their 20 uA a side from the driving followers.
XRUP inp dp vss rhigh w=0.5u l={lupper} b=0 m=1
XRLP dp vss vss rhigh w=0.5u l=18u b=0 m=1
XCUP inp dp cap_cmim w={cupper} l={cupper}
XCLP dp vss cap_cmim w=5.8u l=5.8u
XRUN inn dn vss rhigh w=0.5u l={lupper} b=0 m=1
XRLN dn vss vss rhigh w=0.5u l=18u b=0 m=1
XCUN inn dn cap_cmim w={cupper} l={cupper}
XCLN dn vss cap_cmim w=5.8u l=5.8u
Cdp dp vss 2f
Cdn dn vss 2f

* first preamplifier
* Each preamplifier: 8u pairs run near weak inversion at 100 uA for the most gm at the
* 0.3 V tail headroom, and 5u rppd loads drop 0.28 V, which keeps the next pair's tail
* at 0.25 V or more. Three stages bring 0.12 Vppd of level D to a full switch.
XMP1 pn dp tp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 pp dn tp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRPN vdd pn vss rppd w=0.5u l=5u b=0 m=1
XRPP vdd pp vss rppd w=0.5u l=5u b=0 m=1
XMTP tp vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cpn pn vss 2f
Cpp pp vss 2f
Ctp tp vss 2f

* second preamplifier
XMS1 sn pp ts vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMS2 sp pn ts vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRSN vdd sn vss rppd w=0.5u l=5u b=0 m=1
XRSP vdd sp vss rppd w=0.5u l=5u b=0 m=1
XMTS ts vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Csn sn vss 2f
Csp sp vss 2f
Cts ts vss 2f

* third preamplifier
XMT1 tn sp tt vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT2 tq sn tt vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTN vdd tn vss rppd w=0.5u l=5u b=0 m=1
XRTQ vdd tq vss rppd w=0.5u l=5u b=0 m=1
XMTT tt vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ctn tn vss 2f
Ctq tq vss 2f
Ctt tt vss 2f

* differential to single-ended
* m=3 tail for 300 uA of slew into amp; 4u mirror keeps mir near 0.55 V.
XMN1 mir tq tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN2 amp tn tail vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMM1 mir mir vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMM2 amp mir vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT tail vbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cmir mir vss 2f
Camp amp vss 2f
Ctail tail vss 2f

* output inverters
* The first inverter's threshold sits above the kit inverter's, because amp falls about
* 0.6 V from vdd but rises only 0.4 V from its low level. 1.3u/0.65u gave 48 to 52 %
* duty over the four corners, where the kit's 1.12u/0.74u gave 50 to 54 %.
XMIN mid amp vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u
XMIP mid amp vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XI2 out mid vdd vss sg13g2_inv_4
Cmid mid vss 2f
.ends
